.subckt loop_filter vctrl vss
xr vctrl vc1 vss rppd w=2u l=86u  $ 11.2 kohm, 43 squares at the 2 um width that the bias block's rcp shares, so icp*r tracks only the supply
xc1 vc1 vss cap_cmim w=70.1u l=70.1u m=8  $ 59 pF in eight units, because a single cmim is limited to 8 pF
xc2 vctrl vss cap_cmim w=49.6u l=49.6u  $ 3.7 pF, c1/c2 = 16 puts the pole at 4.1 MHz against the 240 kHz zero
cwire vc1 vss 6f  $ estimated wire load, about 50 um from the resistor to the capacitor bank and one via stack
.ends
