* lane on the ring, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vsupply vdd 0 {{vdd}}
.param ring_supply={{vdd}} ring_vctrl={{vctrl}} ring_enable_from={{vdd}} ring_enable_at={{enable_at}}
.param ring_b0={{b0}} ring_b1={{b1}} ring_b2={{b2}} ring_b3={{b3}} ring_lanes={{lanes}}
.include {{fixture}}

* running ring and lane reset state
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
cnext clk_next 0 5e-15  $ estimated wire load of the lane clock's next stage

.options method=trap klu

.control
set num_threads=1
save {{vectors}}
tran 5p {{stop}} 0 {{maxstep}}
rusage all
wrdata lane.txt {{vectors}}
quit
.endc
.end
