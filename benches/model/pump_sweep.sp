* pump currents against vctrl, {{corner}}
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

* up held on, down held on
vsweep sweep 0 0.6
vup sweep vctrl_up 0
vdown sweep vctrl_down 0
xup vdd 0 high low low high ncp pcp vmid low vctrl_up charge_pump
xdown vdd 0 low high high low ncp pcp vmid low vctrl_down charge_pump

.control
set num_threads=1
dc vsweep {{start}} {{stop}} {{step}}
wrdata pump.txt i(vup) i(vdown) v(vmid)
.endc
.end
