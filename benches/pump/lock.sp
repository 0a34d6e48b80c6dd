* pfd, pump and filter in lock, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}
.include {{branch}}

vdd vdd 0 {{vdd}}
vlow_in low_in 0 {{vdd}}
xlow low low_in vdd 0 sg13g2_inv_1

* shared bias
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp
cnring nring 0 12f  $ estimated wire load, 100 um from the bias to the ring's dac and two via stacks

* reference, and fb from a source at the phase that moves no net charge
vref ref_source 0 pulse(0 {{vdd}} {{ref_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb fb_source 0 pulse(0 {{vdd}} {{fb_delay}} {{edge}} {{edge}} {{high}} {{period}})
xlock vdd ref_source fb_source ncp pcp vmid low out vctrl pump_branch
vmeter out vctrl 0

* the ring's V-to-I loads vctrl; en low keeps the ring stopped at its band's bias
xvco vdd 0 vctrl b0 b1 b2 b3 nring low ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
vb0 b0 0 {{b0}}
vb1 b1 0 {{b1}}
vb2 b2 0 {{b2}}
vb3 b3 0 {{b3}}

.ic v(vctrl)={{vctrl}} v(xlock.xfilter.vc1)={{vctrl}}

.control
set num_threads=1
option method=trap
option reltol=1e-4
tran {{step}} {{stop}} 0 {{max_step}}
wrdata lock.txt v(vctrl) i(vmeter) v(xlock.up) v(xlock.up_b) v(xlock.dn) v(xlock.dn_b) v(xlock.xpfd.both_b) v(xlock.xpfd.reset_b)
.endc
.end
