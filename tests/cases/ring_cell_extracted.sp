* the resistor-filtered ring cell as an extractor writes it: the filter resistor in three pieces, a head in two
* lines, the foot and the nmos diode with their channel ends swapped, a second tap, and wiring capacitors
.subckt ring vdd vss vctrl b0 nring en ph0 ph1
xr1 nring net_a vss rppd w=1u l=44u
xr2 net_b net_a vss rppd w=1u l=45u
xr3 net_b nring_f vss rppd w=1u l=45u
xfiltercap vss nring_f vss vss sg13_lv_nmos w=20u l=20u
xenable en_on en vss vss sg13_lv_nmos w=1u l=0.13u
xdiode ps ps vdd vdd sg13_lv_pmos w=4u l=0.5u
xcopy ns ps vdd vdd sg13_lv_pmos w=4u l=0.5u
xndiode vss ns ns vss sg13_lv_nmos w=2u l=0.5u
xband ps nring_f vss vss sg13_lv_nmos w=2u l=2u
xswitch ps b0 dac vss sg13_lv_nmos w=1u l=0.13u
xbit dac nring_f vss vss sg13_lv_nmos w=2u l=2u
xgain ps gv vss vss sg13_lv_nmos w=2u l=2u
xinput gv vctrl tail vss sg13_lv_nmos w=2u l=1u
xtail tail nring_f vss vss sg13_lv_nmos w=2u l=1u
xhead0 vp0 ps vdd vdd sg13_lv_pmos w=4u l=0.26u ad=0.4p m=1
xhead0b vp0 ps vdd vdd sg13_lv_pmos w=4u l=0.26u ad=0.8p m=1
xfoot0 vb0 ns vn0 vss sg13_lv_nmos w=4u l=0.26u
xbottom0 vb0 en_on vss vss sg13_lv_nmos w=4u l=0.13u
xp0 q0 q1 vp0 vdd sg13_lv_pmos w=2u l=0.13u
xn0 q0 q1 vn0 vss sg13_lv_nmos w=1u l=0.13u
xhead1 vp1 ps vdd vdd sg13_lv_pmos w=8u l=0.26u
xfoot1 vn1 ns vss vss sg13_lv_nmos w=4u l=0.26u
xp1 q1 q0 vp1 vdd sg13_lv_pmos w=2u l=0.13u
xn1 vn1 q0 q1 vss sg13_lv_nmos w=1u l=0.13u
xtap t0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtapn t0 q0 vss vss sg13_lv_nmos w=1u l=0.13u
xout ph0 t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xoutn ph0 t0 vss vss sg13_lv_nmos w=1u l=0.13u
xtap1 t1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtapn1 t1 q1 vss vss sg13_lv_nmos w=1u l=0.13u
xout1 ph1 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xoutn1 vss t1 ph1 vss sg13_lv_nmos w=1u l=0.13u
c1 q0 q1 0.5f
c2 net_a vss 0.2f
.ends
