* pump charge with ref and fb in phase, {{corner}}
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

* ref and fb from one source, each through its own two inverters
vclock_src clock_src 0 pulse(0 {{vdd}} {{delay}} {{edge}} {{edge}} {{high}} {{period}})
xfb_inv fb_mid clock_src vdd 0 sg13g2_inv_1
xfb_drive fb fb_mid vdd 0 sg13g2_inv_1
xref_inv ref_mid clock_src vdd 0 sg13g2_inv_1
xref_drive ref ref_mid vdd 0 sg13g2_inv_1

* pfd, pump and filter as in the loop, the pump's output through a meter
xpfd vdd 0 ref fb up up_b dn dn_b pfd
xpump vdd 0 up up_b dn dn_b ncp pcp vmid low pump_out charge_pump
vmeter pump_out vctrl 0
xfilter vctrl 0 loop_filter
cup up 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b up_b 0 7f  $ estimated wire load, as up
cdn dn 0 7f  $ estimated wire load, as up
cdn_b dn_b 0 7f  $ estimated wire load, as up
cvctrl vctrl 0 22f  $ estimated wire load, 200 um joining pump, filter and ring

.ic v(vctrl)={{vctrl}} v(xfilter.vc1)={{vctrl}}

.control
set num_threads=1
option method=trap
* as in the pfd deck, the default reltol stopped a pfd and pump run at a reference edge
option reltol=1e-4
tran 2p {{stop}} 0 10p
wrdata pump_charge.txt i(vmeter)
.endc
.end
