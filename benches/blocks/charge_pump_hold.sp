* charge_pump hold, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vdd vdd 0 {{vdd}}

* static levels from kit inverters
vlow_in low_in 0 0
vhigh_in high_in 0 {{vdd}}
xhigh high low_in vdd 0 sg13g2_inv_1
xlow low high_in vdd 0 sg13g2_inv_1

* shared bias
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp

* pump in hold on the loop filter
xpump vdd 0 low high low high ncp pcp vmid high vctrl charge_pump
xfilter vctrl 0 loop_filter
cvctrl vctrl 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ic v(vctrl)={{start}} v(xfilter.vc1)={{start}}

.control
set num_threads=1
option method=trap
option reltol=1e-4
tran 2n {{stop}} 0 5n
wrdata hold.txt v(xfilter.vc1) v(vmid)
.endc
.end
