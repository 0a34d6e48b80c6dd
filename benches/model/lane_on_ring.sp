* lane on the ring, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vsupply vdd 0 {{vdd}}

* bias and the pump's mirror inputs
vpd pd_source 0 0
rpd pd_source pd 5k
xbias vdd 0 pd nring ncp pcp vmid bias
xncp vdd ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input

* preset band and vctrl
vvctrl vctrl_source 0 {{vctrl}}
rvctrl vctrl_source vctrl 10k
vb0 b0_source 0 {{b0}}
rb0 b0_source b0 5k
vb1 b1_source 0 {{b1}}
rb1 b1_source b1 5k
vb2 b2_source 0 {{b2}}
rb2 b2_source b2 5k
vb3 b3_source 0 {{b3}}
rb3 b3_source b3 5k
ven en_source 0 pwl({{enable}})
ren en_source en 5k

* ring
xvco vdd 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco

* the other three lanes' tap buffers
xothers0 vdd 0 ph0 ph0_others lane_input m=3
cothers0 ph0_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers1 vdd 0 ph1 ph1_others lane_input m=3
cothers1 ph1_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers2 vdd 0 ph2 ph2_others lane_input m=3
cothers2 ph2_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers3 vdd 0 ph3 ph3_others lane_input m=3
cothers3 ph3_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers4 vdd 0 ph4 ph4_others lane_input m=3
cothers4 ph4_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers5 vdd 0 ph5 ph5_others lane_input m=3
cothers5 ph5_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers6 vdd 0 ph6 ph6_others lane_input m=3
cothers6 ph6_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers7 vdd 0 ph7 ph7_others lane_input m=3
cothers7 ph7_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers8 vdd 0 ph8 ph8_others lane_input m=3
cothers8 ph8_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers9 vdd 0 ph9 ph9_others lane_input m=3
cothers9 ph9_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers10 vdd 0 ph10 ph10_others lane_input m=3
cothers10 ph10_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers11 vdd 0 ph11 ph11_others lane_input m=3
cothers11 ph11_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers12 vdd 0 ph12 ph12_others lane_input m=3
cothers12 ph12_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers13 vdd 0 ph13 ph13_others lane_input m=3
cothers13 ph13_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers14 vdd 0 ph14 ph14_others lane_input m=3
cothers14 ph14_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
xothers15 vdd 0 ph15 ph15_others lane_input m=3
cothers15 ph15_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane

* ring operating point and lane reset state
{{initial}}

* words, set half a nanosecond before their load toggles as the register block does
vf0 f0_source 0 pwl({{f0}})
rf0 f0_source f0 2k
vf1 f1_source 0 pwl({{f1}})
rf1 f1_source f1 2k
vf2 f2_source 0 pwl({{f2}})
rf2 f2_source f2 2k
vf3 f3_source 0 pwl({{f3}})
rf3 f3_source f3 2k
vf4 f4_source 0 pwl({{f4}})
rf4 f4_source f4 2k
vf5 f5_source 0 pwl({{f5}})
rf5 f5_source f5 2k
vf6 f6_source 0 pwl({{f6}})
rf6 f6_source f6 2k
vf7 f7_source 0 pwl({{f7}})
rf7 f7_source f7 2k
vf8 f8_source 0 pwl({{f8}})
rf8 f8_source f8 2k
vf9 f9_source 0 pwl({{f9}})
rf9 f9_source f9 2k
vf10 f10_source 0 pwl({{f10}})
rf10 f10_source f10 2k
vf11 f11_source 0 pwl({{f11}})
rf11 f11_source f11 2k
vf12 f12_source 0 pwl({{f12}})
rf12 f12_source f12 2k
vf13 f13_source 0 pwl({{f13}})
rf13 f13_source f13 2k
vf14 f14_source 0 pwl({{f14}})
rf14 f14_source f14 2k
vf15 f15_source 0 pwl({{f15}})
rf15 f15_source f15 2k
vp0 p0_source 0 pwl({{p0}})
rp0 p0_source p0 2k
vp1 p1_source 0 pwl({{p1}})
rp1 p1_source p1 2k
vp2 p2_source 0 pwl({{p2}})
rp2 p2_source p2 2k
vp3 p3_source 0 pwl({{p3}})
rp3 p3_source p3 2k

* load toggles
vload0 load0_source 0 pwl({{load0}})
rload0 load0_source load0 2k

* reset leaves through a kit flop clocked as tap 8 rises, eight taps before tap 0 rises
vrequest request_source 0 pwl({{request}})
rrequest request_source request 2k
vpower power_source 0 pwl({{power}})
rpower power_source power_good 2k
xrelease rst_b ph0_others request power_good vdd 0 sg13g2_dfrbpq_1

* lane and the next stage on its clock
xlane vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 p0 p1 p2 p3 load0 rst_b clk lane
xnext clk_next clk vdd 0 sg13g2_buf_4
cnext clk_next 0 5f  $ estimated wire load of the lane clock's next stage

.options method=trap klu

.control
set num_threads=1
save {{vectors}}
tran 5p {{stop}} 0 {{maxstep}}
wrdata lane.txt {{vectors}}
quit
.endc
.end
