* pump in hold from both window ends, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vdd vdd 0 {{vdd}}

* static levels from kit inverters
vlow_in low_in 0 {{vdd}}
xlow low low_in vdd 0 sg13g2_inv_1
vhigh_in high_in 0 0
xhigh high high_in vdd 0 sg13g2_inv_1

* shared bias
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp

* one pump and filter from each end, held
xpump_low vdd 0 low high low high ncp pcp vmid high vctrl_low charge_pump
xfilter_low vctrl_low 0 loop_filter
cvctrl_low vctrl_low 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
xpump_high vdd 0 low high low high ncp pcp vmid high vctrl_high charge_pump
xfilter_high vctrl_high 0 loop_filter
cvctrl_high vctrl_high 0 22f  $ estimated wire load, as vctrl_low
.ic v(vctrl_low)={{low}} v(xfilter_low.vc1)={{low}} v(vctrl_high)={{high}} v(xfilter_high.vc1)={{high}}

.control
set num_threads=1
option method=trap
option reltol=1e-4
tran {{step}} {{stop}} 0 {{max_step}}
wrdata hold.txt v(xfilter_low.vc1) v(xfilter_high.vc1) v(vmid) v(vctrl_low) v(vctrl_high)
.endc
.end
