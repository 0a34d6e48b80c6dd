.subckt pfd vdd vss ref fb up up_b dn dn_b

* phase flops
xflop_up q_up q_up_b ref vdd reset_b vdd vss sg13g2_dfrbp_1
xflop_dn q_dn q_dn_b fb vdd reset_b vdd vss sg13g2_dfrbp_1

* reset delay
* an rppd ramp into the gates of a ratioed inverter spreads far less over the corners than a chain of gates
xboth both_b q_up q_dn vdd vss sg13g2_nand2_1
xramp vdd head vss rppd w=0.5u l=7u  $ about 4 kohm sets the ramp
xcharge slow both_b head vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wide so rppd dominates the ramp
xclear slow both_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ fast release of reset
xtrip_n reset_b slow vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ sharp fall on both reset pins shortens the flops' reset-to-output
xtrip_p reset_b slow vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ high trip point, and its gate is the ramp capacitance
cslow slow vss 1f  $ estimated wire load, 5 um
creset reset_b vss 3f  $ estimated wire load, 20 um to both flops and one via stack
cboth both_b vss 1f  $ estimated wire load, 5 um
cq_up q_up vss 2f  $ estimated wire load, 10 um to the nand and a driver and one via stack
cq_up_b q_up_b vss 2f  $ estimated wire load, 10 um to a driver and one via stack
cq_dn q_dn vss 2f  $ estimated wire load, as q_up
cq_dn_b q_dn_b vss 2f  $ estimated wire load, as q_up_b

* up outputs
* both pmos switches of a pair are off when their gates cross near mid-rail, so these drivers pull
* down faster than they pull up to keep one switch on through every edge. The skew is kept small
* because a slow release edge lengthens the pump's on-time in lock.
xdrive_up up q_up_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ fall faster than rise
xdrive_up_p up q_up_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, loads q_up_b lightly
xdrive_up_b up_b q_up vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ wider than xdrive_up because q_up lags q_up_b by a gate
xdrive_up_b_p up_b q_up vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, loads q_up lightly

* dn outputs
* the nmos switches need the opposite skew
xdrive_dn dn q_dn_b vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ fall slower than rise
xdrive_dn_p dn q_dn_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ rise
xdrive_dn_b dn_b q_dn vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u  $ fall slower than rise
xdrive_dn_b_p dn_b q_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ wider than xdrive_dn_p because q_dn lags q_dn_b by a gate

.ends
