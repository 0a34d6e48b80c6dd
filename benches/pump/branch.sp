* one pfd, pump and filter, with ref and fb buffered by kit inverters
.subckt pump_branch vdd ref_source fb_source ncp pcp vmid low pump_out vctrl
xref_inv ref_mid ref_source vdd 0 sg13g2_inv_1
xref_drive ref ref_mid vdd 0 sg13g2_inv_1
xfb_inv fb_mid fb_source vdd 0 sg13g2_inv_1
xfb_drive fb fb_mid vdd 0 sg13g2_inv_1
cfb fb 0 12f  $ estimated wire load, 100 um from the divider and two via stacks
xpfd vdd 0 ref fb up up_b dn dn_b pfd
xpump vdd 0 up up_b dn dn_b ncp pcp vmid low pump_out charge_pump
xfilter vctrl 0 loop_filter
cup up 0 7f  $ estimated wire load, 50 um from the pfd to the pump and two via stacks
cup_b up_b 0 7f  $ estimated wire load, as up
cdn dn 0 7f  $ estimated wire load, as up
cdn_b dn_b 0 7f  $ estimated wire load, as up
cvctrl vctrl 0 22f  $ estimated wire load, 200 um joining pump, filter and ring
.ends
