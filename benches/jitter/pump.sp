* pump current, lock pulse, pump noise and filter impedance, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vdd vdd 0 {{vdd}}

* static levels from kit inverters
vlow_in low_in 0 {{vdd}}
vhigh_in high_in 0 0
xlow low low_in vdd 0 sg13g2_inv_1
xhigh high high_in vdd 0 sg13g2_inv_1

* shared bias
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp

* pumps held at the locked vctrl: up alone, down alone, both as during the lock pulse
vlocked locked 0 {{vctrl}} ac 1
vup_meter locked vctrl_up 0
vdown_meter locked vctrl_down 0
vboth_meter locked vctrl_both 0
xup vdd 0 high low low high ncp pcp vmid low vctrl_up charge_pump
xdown vdd 0 low high high low ncp pcp vmid low vctrl_down charge_pump
xboth vdd 0 high low high low ncp pcp vmid low vctrl_both charge_pump
hpump pump_current 0 vboth_meter 1  $ pump current noise as a voltage, 1 V/A

* pfd and pump in lock, fb and ref from one source
vclock clock 0 pulse(0 {{vdd}} {{start}} {{edge}} {{edge}} {{high}} {{period}})
xref_inv ref_mid clock vdd 0 sg13g2_inv_1
xref_drive ref ref_mid vdd 0 sg13g2_inv_1
xfb_inv fb_mid clock vdd 0 sg13g2_inv_1
xfb_drive fb fb_mid vdd 0 sg13g2_inv_1
xpfd vdd 0 ref fb up up_b dn dn_b pfd
xpump vdd 0 up up_b dn dn_b ncp pcp vmid low vctrl charge_pump
xfilter vctrl 0 loop_filter
cup up 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b up_b 0 7f  $ estimated wire load, as up
cdn dn 0 7f  $ estimated wire load, as up
cdn_b dn_b 0 7f  $ estimated wire load, as up
cvctrl vctrl 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ic v(vctrl)={{vctrl}} v(xfilter.vc1)={{vctrl}}

* filter impedance, 1 A of ac current into a second filter
iprobe 0 probe dc 0 ac 1
xprobe probe 0 loop_filter
rprobe probe 0 1g  $ dc path only, far above the filter's impedance in the band

.control
set num_threads=1
set filetype=ascii
{{analyses}}
quit
.endc
.end
