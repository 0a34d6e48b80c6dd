* phase steps of the ring with lane 0 whole and lanes 1 to 3's input buffers on every tap, {{corner}}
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

* band and vctrl found by the bench's own search and trim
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
ven en_source 0 {{vdd}}
ren en_source en 5k

* ring
xvco vdd 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco

* divider on ph0, out of reset and wired as in the loop
vdivider_reset divider_rst_b 0 {{vdd}}
xdivider vdd 0 ph0 divider_rst_b div2 fb divider
cfb fb 0 12f

* lane 0, whole, right after the ring so that its input buffers draw the mismatch that they draw in the twin run
xlane vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 p0 p1 p2 p3 load0 rst_b clk lane

* lanes 1 to 3 as their input buffers only
* Every lane buffers each tap at its own input, so what lanes 1 to 3 select reaches the shared tap only through
* their buffers' input capacitance, which is the same in every select state. Their muxes are left out for that
* reason, and lane 0 shows whether its own selection loads the tap.
xlanes1_0 vdd 0 ph0 lane1_tap0_b lane_input
clanes1_0 lane1_tap0_b 0 5e-15
xlanes2_0 vdd 0 ph0 lane2_tap0_b lane_input
clanes2_0 lane2_tap0_b 0 5e-15
xlanes3_0 vdd 0 ph0 lane3_tap0_b lane_input
clanes3_0 lane3_tap0_b 0 5e-15
xlanes1_1 vdd 0 ph1 lane1_tap1_b lane_input
clanes1_1 lane1_tap1_b 0 5e-15
xlanes2_1 vdd 0 ph1 lane2_tap1_b lane_input
clanes2_1 lane2_tap1_b 0 5e-15
xlanes3_1 vdd 0 ph1 lane3_tap1_b lane_input
clanes3_1 lane3_tap1_b 0 5e-15
xlanes1_2 vdd 0 ph2 lane1_tap2_b lane_input
clanes1_2 lane1_tap2_b 0 5e-15
xlanes2_2 vdd 0 ph2 lane2_tap2_b lane_input
clanes2_2 lane2_tap2_b 0 5e-15
xlanes3_2 vdd 0 ph2 lane3_tap2_b lane_input
clanes3_2 lane3_tap2_b 0 5e-15
xlanes1_3 vdd 0 ph3 lane1_tap3_b lane_input
clanes1_3 lane1_tap3_b 0 5e-15
xlanes2_3 vdd 0 ph3 lane2_tap3_b lane_input
clanes2_3 lane2_tap3_b 0 5e-15
xlanes3_3 vdd 0 ph3 lane3_tap3_b lane_input
clanes3_3 lane3_tap3_b 0 5e-15
xlanes1_4 vdd 0 ph4 lane1_tap4_b lane_input
clanes1_4 lane1_tap4_b 0 5e-15
xlanes2_4 vdd 0 ph4 lane2_tap4_b lane_input
clanes2_4 lane2_tap4_b 0 5e-15
xlanes3_4 vdd 0 ph4 lane3_tap4_b lane_input
clanes3_4 lane3_tap4_b 0 5e-15
xlanes1_5 vdd 0 ph5 lane1_tap5_b lane_input
clanes1_5 lane1_tap5_b 0 5e-15
xlanes2_5 vdd 0 ph5 lane2_tap5_b lane_input
clanes2_5 lane2_tap5_b 0 5e-15
xlanes3_5 vdd 0 ph5 lane3_tap5_b lane_input
clanes3_5 lane3_tap5_b 0 5e-15
xlanes1_6 vdd 0 ph6 lane1_tap6_b lane_input
clanes1_6 lane1_tap6_b 0 5e-15
xlanes2_6 vdd 0 ph6 lane2_tap6_b lane_input
clanes2_6 lane2_tap6_b 0 5e-15
xlanes3_6 vdd 0 ph6 lane3_tap6_b lane_input
clanes3_6 lane3_tap6_b 0 5e-15
xlanes1_7 vdd 0 ph7 lane1_tap7_b lane_input
clanes1_7 lane1_tap7_b 0 5e-15
xlanes2_7 vdd 0 ph7 lane2_tap7_b lane_input
clanes2_7 lane2_tap7_b 0 5e-15
xlanes3_7 vdd 0 ph7 lane3_tap7_b lane_input
clanes3_7 lane3_tap7_b 0 5e-15
xlanes1_8 vdd 0 ph8 lane1_tap8_b lane_input
clanes1_8 lane1_tap8_b 0 5e-15
xlanes2_8 vdd 0 ph8 lane2_tap8_b lane_input
clanes2_8 lane2_tap8_b 0 5e-15
xlanes3_8 vdd 0 ph8 lane3_tap8_b lane_input
clanes3_8 lane3_tap8_b 0 5e-15
xlanes1_9 vdd 0 ph9 lane1_tap9_b lane_input
clanes1_9 lane1_tap9_b 0 5e-15
xlanes2_9 vdd 0 ph9 lane2_tap9_b lane_input
clanes2_9 lane2_tap9_b 0 5e-15
xlanes3_9 vdd 0 ph9 lane3_tap9_b lane_input
clanes3_9 lane3_tap9_b 0 5e-15
xlanes1_10 vdd 0 ph10 lane1_tap10_b lane_input
clanes1_10 lane1_tap10_b 0 5e-15
xlanes2_10 vdd 0 ph10 lane2_tap10_b lane_input
clanes2_10 lane2_tap10_b 0 5e-15
xlanes3_10 vdd 0 ph10 lane3_tap10_b lane_input
clanes3_10 lane3_tap10_b 0 5e-15
xlanes1_11 vdd 0 ph11 lane1_tap11_b lane_input
clanes1_11 lane1_tap11_b 0 5e-15
xlanes2_11 vdd 0 ph11 lane2_tap11_b lane_input
clanes2_11 lane2_tap11_b 0 5e-15
xlanes3_11 vdd 0 ph11 lane3_tap11_b lane_input
clanes3_11 lane3_tap11_b 0 5e-15
xlanes1_12 vdd 0 ph12 lane1_tap12_b lane_input
clanes1_12 lane1_tap12_b 0 5e-15
xlanes2_12 vdd 0 ph12 lane2_tap12_b lane_input
clanes2_12 lane2_tap12_b 0 5e-15
xlanes3_12 vdd 0 ph12 lane3_tap12_b lane_input
clanes3_12 lane3_tap12_b 0 5e-15
xlanes1_13 vdd 0 ph13 lane1_tap13_b lane_input
clanes1_13 lane1_tap13_b 0 5e-15
xlanes2_13 vdd 0 ph13 lane2_tap13_b lane_input
clanes2_13 lane2_tap13_b 0 5e-15
xlanes3_13 vdd 0 ph13 lane3_tap13_b lane_input
clanes3_13 lane3_tap13_b 0 5e-15
xlanes1_14 vdd 0 ph14 lane1_tap14_b lane_input
clanes1_14 lane1_tap14_b 0 5e-15
xlanes2_14 vdd 0 ph14 lane2_tap14_b lane_input
clanes2_14 lane2_tap14_b 0 5e-15
xlanes3_14 vdd 0 ph14 lane3_tap14_b lane_input
clanes3_14 lane3_tap14_b 0 5e-15
xlanes1_15 vdd 0 ph15 lane1_tap15_b lane_input
clanes1_15 lane1_tap15_b 0 5e-15
xlanes2_15 vdd 0 ph15 lane2_tap15_b lane_input
clanes2_15 lane2_tap15_b 0 5e-15
xlanes3_15 vdd 0 ph15 lane3_tap15_b lane_input
clanes3_15 lane3_tap15_b 0 5e-15

* words held, so that both of lane 0's paths select one tap from the first edge after release
vf0 f0_source 0 {{f0}}
rf0 f0_source f0 2k
vf1 f1_source 0 {{f1}}
rf1 f1_source f1 2k
vf2 f2_source 0 {{f2}}
rf2 f2_source f2 2k
vf3 f3_source 0 {{f3}}
rf3 f3_source f3 2k
vf4 f4_source 0 {{f4}}
rf4 f4_source f4 2k
vf5 f5_source 0 {{f5}}
rf5 f5_source f5 2k
vf6 f6_source 0 {{f6}}
rf6 f6_source f6 2k
vf7 f7_source 0 {{f7}}
rf7 f7_source f7 2k
vf8 f8_source 0 {{f8}}
rf8 f8_source f8 2k
vf9 f9_source 0 {{f9}}
rf9 f9_source f9 2k
vf10 f10_source 0 {{f10}}
rf10 f10_source f10 2k
vf11 f11_source 0 {{f11}}
rf11 f11_source f11 2k
vf12 f12_source 0 {{f12}}
rf12 f12_source f12 2k
vf13 f13_source 0 {{f13}}
rf13 f13_source f13 2k
vf14 f14_source 0 {{f14}}
rf14 f14_source f14 2k
vf15 f15_source 0 {{f15}}
rf15 f15_source f15 2k
vp0 p0_source 0 {{p0}}
rp0 p0_source p0 2k
vp1 p1_source 0 {{p1}}
rp1 p1_source p1 2k
vp2 p2_source 0 {{p2}}
rp2 p2_source p2 2k
vp3 p3_source 0 {{p3}}
rp3 p3_source p3 2k
vload0 load0_source 0 0
rload0 load0_source load0 2k

* reset leaves through a kit flop clocked as tap 8 rises, after the ring has clocked the lane's pipeline a cycle
vrequest request_source 0 pwl({{request}})
rrequest request_source request 2k
vpower power_source 0 pwl({{power}})
rpower power_source power_good 2k
xrelease rst_b lane3_tap0_b request power_good vdd 0 sg13g2_dfrbpq_1

* next stage on the lane clock
xnext clk_next clk vdd 0 sg13g2_buf_4
cnext clk_next 0 5e-15  $ estimated wire load of the lane clock's next stage

* running ring held through the operating point, lane reset state as a nodeset
{{initial}}

.options method=trap trtol=20 klu

.control
set num_threads=1
save {{vectors}}
tran {{step}} {{stop}} 0 {{maxstep}}
rusage all
wrdata lane.txt {{vectors}}
quit
.endc
.end
