* loop and lane power in lock, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

* one supply a block, so each share is measured apart
vring vdd_ring 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vpump vdd_pump 0 {{vdd}}
vdivider vdd_divider 0 {{vdd}}
vlane vdd_lane 0 {{vdd}}
vothers vdd_others 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* static controls
rpd pd 0 10k
rhold hold 0 10k
vb0 b0_source 0 {{b0}}
rb0 b0_source b0 10k
vb1 b1_source 0 {{b1}}
rb1 b1_source b1 10k
vb2 b2_source 0 {{b2}}
rb2 b2_source b2 10k
vb3 b3_source 0 {{b3}}
rb3 b3_source b3 10k

* reference through a source resistance
vreference reference_source 0 pulse(0 {{vdd}} {{reference_delay}} {{edge}} {{edge}} {{reference_width}} {{reference_period}})
rreference reference_source ref 2k
cref ref 0 2e-14  $ estimated wire load, about 180 um from the pad side and two via stacks

* divider reset and ring enable
vreset reset_source 0 pwl({{reset}})
rreset reset_source rst_b 2k
venable enable_source 0 pwl({{enable}})
renable enable_source en 2k

* loop
xbias vdd_bias 0 pd nring ncp pcp vmid bias
xpfd vdd_pump 0 ref fb up up_b dn dn_b pfd
xpump vdd_pump 0 up up_b dn dn_b ncp pcp vmid hold vctrl charge_pump
xfilter vctrl 0 loop_filter
xvco vdd_ring 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
xdivider vdd_divider 0 ph0 rst_b div2 fb divider

* wire loads of the loop's top level
cvctrl vctrl 0 2.2e-14  $ about 200 um joining pump, filter and ring, two via stacks
cfb fb 0 1.2e-14  $ about 100 um from the divider to the pfd, two via stacks
cup up 0 7e-15  $ about 50 um from the pfd to the pump, two via stacks
cup_b up_b 0 7e-15  $ same run as up
cdn dn 0 7e-15  $ same run as up
cdn_b dn_b 0 7e-15  $ same run as up
cvmid vmid 0 2.2e-14  $ about 200 um from the bias to the pump, two via stacks
cncp ncp 0 2.2e-14  $ same run as vmid
cpcp pcp 0 2.2e-14  $ same run as vmid
cnring nring 0 1.2e-14  $ about 100 um from the bias to the ring's dac, two via stacks
ccounter div2 0 8e-15  $ the logic's counter, a flop clock pin and about 50 um of wire
cdetector fb 0 8e-15  $ the logic's lock detector, a flop clock pin and about 50 um of wire

* the other three lanes' input buffers, each driving two mux inputs and their wiring, 15 fF a lane
xothers0 vdd_others 0 ph0 ph0_others lane_input m=3
cothers0 ph0_others 0 4.5e-14
xothers1 vdd_others 0 ph1 ph1_others lane_input m=3
cothers1 ph1_others 0 4.5e-14
xothers2 vdd_others 0 ph2 ph2_others lane_input m=3
cothers2 ph2_others 0 4.5e-14
xothers3 vdd_others 0 ph3 ph3_others lane_input m=3
cothers3 ph3_others 0 4.5e-14
xothers4 vdd_others 0 ph4 ph4_others lane_input m=3
cothers4 ph4_others 0 4.5e-14
xothers5 vdd_others 0 ph5 ph5_others lane_input m=3
cothers5 ph5_others 0 4.5e-14
xothers6 vdd_others 0 ph6 ph6_others lane_input m=3
cothers6 ph6_others 0 4.5e-14
xothers7 vdd_others 0 ph7 ph7_others lane_input m=3
cothers7 ph7_others 0 4.5e-14
xothers8 vdd_others 0 ph8 ph8_others lane_input m=3
cothers8 ph8_others 0 4.5e-14
xothers9 vdd_others 0 ph9 ph9_others lane_input m=3
cothers9 ph9_others 0 4.5e-14
xothers10 vdd_others 0 ph10 ph10_others lane_input m=3
cothers10 ph10_others 0 4.5e-14
xothers11 vdd_others 0 ph11 ph11_others lane_input m=3
cothers11 ph11_others 0 4.5e-14
xothers12 vdd_others 0 ph12 ph12_others lane_input m=3
cothers12 ph12_others 0 4.5e-14
xothers13 vdd_others 0 ph13 ph13_others lane_input m=3
cothers13 ph13_others 0 4.5e-14
xothers14 vdd_others 0 ph14 ph14_others lane_input m=3
cothers14 ph14_others 0 4.5e-14
xothers15 vdd_others 0 ph15 ph15_others lane_input m=3
cothers15 ph15_others 0 4.5e-14

* lane words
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
rload load 0 2k

* lane reset leaves through a kit flop clocked as tap 8 rises
vrequest request_source 0 pwl({{request}})
rrequest request_source request 2k
vclear clear_source 0 pwl({{clear}})
rclear clear_source clear 2k
xrelease lane_rst_b ph0_others request clear vdd_bench 0 sg13g2_dfrbpq_1

* the lane, or its input buffers alone while the start is timed
.include {{lane}}

* filter charged to the preset vctrl
.ic v(vctrl)={{vctrl}} v(xfilter.vc1)={{vctrl}}
{{nodesets}}

* A 10 Gohm shunt on every node gives the operating point a path at its floating nodes. It draws
* nothing from the supplies.
* The step is held by the cap, so a looser truncation test only drops rejected points. Against the
* shared step control it moved the total by 0.1% and no share by more than 0.8% at tt.
.options method=trap rshunt=1e10 klu trtol=20

.control
set num_threads=1
{{analyses}}
quit
.endc
.end
