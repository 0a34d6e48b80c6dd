* two 400 mhz clocks through kit inverters, the second 300 ps late
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

vsupply vdd 0 1.2
vearly early_in 0 pulse(0 1.2 0.2n 80p 80p 1.17n 2.5n)
vlate late_in 0 pulse(0 1.2 0.5n 80p 80p 1.17n 2.5n)

* identical paths, so the outputs keep the sources' 300 ps offset
xe1 early_b early_in vdd 0 sg13g2_inv_1
xe2 clock early_b vdd 0 sg13g2_inv_1
ce clock 0 10f
xl1 late_b late_in vdd 0 sg13g2_inv_1
xl2 late late_b vdd 0 sg13g2_inv_1
cl late 0 10f

.control
set num_threads=1
option method=trap
tran 10p 13.5n 1n 25p
wrdata measure_kit_inverters.txt v(clock) v(late)
.endc
.end
