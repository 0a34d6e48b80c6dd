* lane select and interlock delays on driven taps, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vsupply vdd 0 {{vdd}}

* sixteen taps at 400 MHz, each shaped by two kit inverters and loaded by the other three lanes
vph0_source ph0_source 0 pulse(0 {{vdd}} {{delay0}} {{edge}} {{edge}} {{high}} {{period}})
xph0_inv ph0_mid ph0_source vdd 0 sg13g2_inv_2
xph0_drive ph0 ph0_mid vdd 0 sg13g2_inv_4
xothers0 vdd 0 ph0 ph0_others lane_input m=3
cothers0 ph0_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph1_source ph1_source 0 pulse(0 {{vdd}} {{delay1}} {{edge}} {{edge}} {{high}} {{period}})
xph1_inv ph1_mid ph1_source vdd 0 sg13g2_inv_2
xph1_drive ph1 ph1_mid vdd 0 sg13g2_inv_4
xothers1 vdd 0 ph1 ph1_others lane_input m=3
cothers1 ph1_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph2_source ph2_source 0 pulse(0 {{vdd}} {{delay2}} {{edge}} {{edge}} {{high}} {{period}})
xph2_inv ph2_mid ph2_source vdd 0 sg13g2_inv_2
xph2_drive ph2 ph2_mid vdd 0 sg13g2_inv_4
xothers2 vdd 0 ph2 ph2_others lane_input m=3
cothers2 ph2_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph3_source ph3_source 0 pulse(0 {{vdd}} {{delay3}} {{edge}} {{edge}} {{high}} {{period}})
xph3_inv ph3_mid ph3_source vdd 0 sg13g2_inv_2
xph3_drive ph3 ph3_mid vdd 0 sg13g2_inv_4
xothers3 vdd 0 ph3 ph3_others lane_input m=3
cothers3 ph3_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph4_source ph4_source 0 pulse(0 {{vdd}} {{delay4}} {{edge}} {{edge}} {{high}} {{period}})
xph4_inv ph4_mid ph4_source vdd 0 sg13g2_inv_2
xph4_drive ph4 ph4_mid vdd 0 sg13g2_inv_4
xothers4 vdd 0 ph4 ph4_others lane_input m=3
cothers4 ph4_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph5_source ph5_source 0 pulse(0 {{vdd}} {{delay5}} {{edge}} {{edge}} {{high}} {{period}})
xph5_inv ph5_mid ph5_source vdd 0 sg13g2_inv_2
xph5_drive ph5 ph5_mid vdd 0 sg13g2_inv_4
xothers5 vdd 0 ph5 ph5_others lane_input m=3
cothers5 ph5_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph6_source ph6_source 0 pulse(0 {{vdd}} {{delay6}} {{edge}} {{edge}} {{high}} {{period}})
xph6_inv ph6_mid ph6_source vdd 0 sg13g2_inv_2
xph6_drive ph6 ph6_mid vdd 0 sg13g2_inv_4
xothers6 vdd 0 ph6 ph6_others lane_input m=3
cothers6 ph6_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph7_source ph7_source 0 pulse(0 {{vdd}} {{delay7}} {{edge}} {{edge}} {{high}} {{period}})
xph7_inv ph7_mid ph7_source vdd 0 sg13g2_inv_2
xph7_drive ph7 ph7_mid vdd 0 sg13g2_inv_4
xothers7 vdd 0 ph7 ph7_others lane_input m=3
cothers7 ph7_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph8_source ph8_source 0 pulse(0 {{vdd}} {{delay8}} {{edge}} {{edge}} {{high}} {{period}})
xph8_inv ph8_mid ph8_source vdd 0 sg13g2_inv_2
xph8_drive ph8 ph8_mid vdd 0 sg13g2_inv_4
xothers8 vdd 0 ph8 ph8_others lane_input m=3
cothers8 ph8_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph9_source ph9_source 0 pulse(0 {{vdd}} {{delay9}} {{edge}} {{edge}} {{high}} {{period}})
xph9_inv ph9_mid ph9_source vdd 0 sg13g2_inv_2
xph9_drive ph9 ph9_mid vdd 0 sg13g2_inv_4
xothers9 vdd 0 ph9 ph9_others lane_input m=3
cothers9 ph9_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph10_source ph10_source 0 pulse(0 {{vdd}} {{delay10}} {{edge}} {{edge}} {{high}} {{period}})
xph10_inv ph10_mid ph10_source vdd 0 sg13g2_inv_2
xph10_drive ph10 ph10_mid vdd 0 sg13g2_inv_4
xothers10 vdd 0 ph10 ph10_others lane_input m=3
cothers10 ph10_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph11_source ph11_source 0 pulse(0 {{vdd}} {{delay11}} {{edge}} {{edge}} {{high}} {{period}})
xph11_inv ph11_mid ph11_source vdd 0 sg13g2_inv_2
xph11_drive ph11 ph11_mid vdd 0 sg13g2_inv_4
xothers11 vdd 0 ph11 ph11_others lane_input m=3
cothers11 ph11_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph12_source ph12_source 0 pulse(0 {{vdd}} {{delay12}} {{edge}} {{edge}} {{high}} {{period}})
xph12_inv ph12_mid ph12_source vdd 0 sg13g2_inv_2
xph12_drive ph12 ph12_mid vdd 0 sg13g2_inv_4
xothers12 vdd 0 ph12 ph12_others lane_input m=3
cothers12 ph12_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph13_source ph13_source 0 pulse(0 {{vdd}} {{delay13}} {{edge}} {{edge}} {{high}} {{period}})
xph13_inv ph13_mid ph13_source vdd 0 sg13g2_inv_2
xph13_drive ph13 ph13_mid vdd 0 sg13g2_inv_4
xothers13 vdd 0 ph13 ph13_others lane_input m=3
cothers13 ph13_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph14_source ph14_source 0 pulse(0 {{vdd}} {{delay14}} {{edge}} {{edge}} {{high}} {{period}})
xph14_inv ph14_mid ph14_source vdd 0 sg13g2_inv_2
xph14_drive ph14 ph14_mid vdd 0 sg13g2_inv_4
xothers14 vdd 0 ph14 ph14_others lane_input m=3
cothers14 ph14_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane
vph15_source ph15_source 0 pulse(0 {{vdd}} {{delay15}} {{edge}} {{edge}} {{high}} {{period}})
xph15_inv ph15_mid ph15_source vdd 0 sg13g2_inv_2
xph15_drive ph15 ph15_mid vdd 0 sg13g2_inv_4
xothers15 vdd 0 ph15 ph15_others lane_input m=3
cothers15 ph15_others 0 15f  $ the tap inverter and its wiring, 5 fF a lane

* word, load low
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

* reset leaves through a kit flop clocked as tap 8 rises, as in the lane bench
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

* every node starts at zero with reset asserted, so the lane's latches need no operating point

.control
set num_threads=1
save {{vectors}}
tran 5p {{stop}} 0 {{maxstep}} uic
wrdata lane.txt {{vectors}}
quit
.endc
.end
