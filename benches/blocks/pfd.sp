* pfd block bench, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vdd vdd 0 {{vdd}}
vlow_in low_in 0 {{vdd}}
xlow low low_in vdd 0 sg13g2_inv_1

* shared bias
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp

* clocks
vref_src ref_src 0 pulse(0 {{vdd}} {{ref_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb0_src fb0_src 0 pulse(0 {{vdd}} {{fb0_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb2_src fb2_src 0 pulse(0 {{vdd}} {{fb2_delay}} {{edge}} {{edge}} {{high}} {{period}})

* branch 0, fb early
xfb0_inv fb0_mid fb0_src vdd 0 sg13g2_inv_1
xfb0_drive fb0_pin fb0_mid vdd 0 sg13g2_inv_1
vfb0_meter fb0_pin fb0 0
xref0_inv ref0_mid ref_src vdd 0 sg13g2_inv_1
xref0_drive ref0_pin ref0_mid vdd 0 sg13g2_inv_1
vref0_meter ref0_pin ref0 0
xpfd0 vdd 0 ref0 fb0 up0 up_b0 dn0 dn_b0 pfd
xpump0 vdd 0 up0 up_b0 dn0 dn_b0 ncp pcp vmid low vctrl0 charge_pump
xfilter0 vctrl0 0 loop_filter
cup0 up0 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b0 up_b0 0 7f  $ estimated wire load, as up
cdn0 dn0 0 7f  $ estimated wire load, as up
cdn_b0 dn_b0 0 7f  $ estimated wire load, as up
cvctrl0 vctrl0 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ic v(vctrl0)={{vctrl_start}} v(xfilter0.vc1)={{vctrl_start}}

* branch 1, fb on the ref source
xfb1_inv fb1_mid ref_src vdd 0 sg13g2_inv_1
xfb1_drive fb1_pin fb1_mid vdd 0 sg13g2_inv_1
vfb1_meter fb1_pin fb1 0
xref1_inv ref1_mid ref_src vdd 0 sg13g2_inv_1
xref1_drive ref1_pin ref1_mid vdd 0 sg13g2_inv_1
vref1_meter ref1_pin ref1 0
xpfd1 vdd 0 ref1 fb1 up1 up_b1 dn1 dn_b1 pfd
xpump1 vdd 0 up1 up_b1 dn1 dn_b1 ncp pcp vmid low vctrl1 charge_pump
xfilter1 vctrl1 0 loop_filter
cup1 up1 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b1 up_b1 0 7f  $ estimated wire load, as up
cdn1 dn1 0 7f  $ estimated wire load, as up
cdn_b1 dn_b1 0 7f  $ estimated wire load, as up
cvctrl1 vctrl1 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ic v(vctrl1)={{vctrl_start}} v(xfilter1.vc1)={{vctrl_start}}

* branch 2, fb late
xfb2_inv fb2_mid fb2_src vdd 0 sg13g2_inv_1
xfb2_drive fb2_pin fb2_mid vdd 0 sg13g2_inv_1
vfb2_meter fb2_pin fb2 0
xref2_inv ref2_mid ref_src vdd 0 sg13g2_inv_1
xref2_drive ref2_pin ref2_mid vdd 0 sg13g2_inv_1
vref2_meter ref2_pin ref2 0
xpfd2 vdd 0 ref2 fb2 up2 up_b2 dn2 dn_b2 pfd
xpump2 vdd 0 up2 up_b2 dn2 dn_b2 ncp pcp vmid low vctrl2 charge_pump
xfilter2 vctrl2 0 loop_filter
cup2 up2 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b2 up_b2 0 7f  $ estimated wire load, as up
cdn2 dn2 0 7f  $ estimated wire load, as up
cdn_b2 dn_b2 0 7f  $ estimated wire load, as up
cvctrl2 vctrl2 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ic v(vctrl2)={{vctrl_start}} v(xfilter2.vc1)={{vctrl_start}}

.control
set num_threads=1
option method=trap
* with the default reltol, one run of a pfd and pump deck stopped at a reference edge on timestep too small
option reltol=1e-4
tran 2p {{stop}} 0 10p
wrdata pfd.txt {{vectors}}
.endc
.end
