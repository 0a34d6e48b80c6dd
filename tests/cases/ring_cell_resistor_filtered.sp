* ring cell for the netlist tests whose band reference is filtered by a resistor, with no bypass
.subckt ring vdd vss vctrl b0 nring en ph0
xrfilter nring_f nring vss rppd w=1u l=134u
xfiltercap vss nring_f vss vss sg13_lv_nmos w=20u l=20u
xenable en_on en vss vss sg13_lv_nmos w=1u l=0.13u
xdiode ps ps vdd vdd sg13_lv_pmos w=4u l=0.5u
xcopy ns ps vdd vdd sg13_lv_pmos w=4u l=0.5u
xndiode ns ns vss vss sg13_lv_nmos w=2u l=0.5u
xband ps nring_f vss vss sg13_lv_nmos w=2u l=2u
xswitch ps b0 dac vss sg13_lv_nmos w=1u l=0.13u
xbit dac nring_f vss vss sg13_lv_nmos w=2u l=2u
xgain ps gv vss vss sg13_lv_nmos w=2u l=2u
xinput gv vctrl tail vss sg13_lv_nmos w=2u l=1u
xtail tail nring_f vss vss sg13_lv_nmos w=2u l=1u
xhead0 vp0 ps vdd vdd sg13_lv_pmos w=8u l=0.26u
xfoot0 vn0 ns vb0 vss sg13_lv_nmos w=4u l=0.26u
xbottom0 vb0 en_on vss vss sg13_lv_nmos w=4u l=0.13u
xp0 q0 q1 vp0 vdd sg13_lv_pmos w=2u l=0.13u
xn0 q0 q1 vn0 vss sg13_lv_nmos w=1u l=0.13u
xhead1 vp1 ps vdd vdd sg13_lv_pmos w=8u l=0.26u
xfoot1 vn1 ns vss vss sg13_lv_nmos w=4u l=0.26u
xp1 q1 q0 vp1 vdd sg13_lv_pmos w=2u l=0.13u
xn1 q1 q0 vn1 vss sg13_lv_nmos w=1u l=0.13u
xtap t0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xtapn t0 q0 vss vss sg13_lv_nmos w=1u l=0.13u
xout ph0 t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xoutn ph0 t0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
