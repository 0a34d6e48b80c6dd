.subckt vco vdd vss vctrl b0 b1 b2 b3 nring en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15

* enable
* en_b and en_on reach stage 0 together, three inversions against two and an always-on transmission gate,
* with en_on a little ahead, so stage 0 is never released with both outputs held high.
xen1n en_x en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ small, so en from a flop or 5 kohm carries little; squares a slow edge into about 50 fF
xen1p en_x en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xen2n en_y en_x vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ twice the first, the taper toward the en_b driver
xen2p en_y en_x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xenbn en_b en_y vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ drives the 192 um supply switch, the override, the bypass and about 190 fF of wire
xenbp en_b en_y vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xendn en_d vdd en_x vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ always on, delays en_on's path by about the second inverter's delay
xendp en_d vss en_x vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xenn en_on en_d vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ drives the 96 um supply switch, the override, the dummy and about 160 fF of wire
xenp en_on en_d vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u

* band reference filter
* The band units' gates leak about 7 nA through the resistor, and the filtered node drifts by that drop
* once en releases the bypass. The capacitor is cmim, with no gate leakage of its own, and large enough
* that the drop stays near 0.7 mV with the corner far below the loop bandwidth.
xrfilter nring_f nring vss rppd w=0.5u l=192u  $ 100 kohm, with 44 pF a corner near 36 kHz
xbypass nring_f en_b nring vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ nmos, since a pmos has only 0.45 V of gate drive at nring; on only while en is low
xbypass_dummy nring_f en_on nring_f vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ half the bypass, shorted and switched the other way, takes up the bypass's channel charge as en rises
xfiltercap nring_f vss cap_cmim w=70.1u l=70.1u m=6  $ 44 pF, units of the loop filter's size

* stage current mirrors
xpsdiode ps ps vdd vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u  $ a whole header, so its own noise is as small relative to its current as a header's
xpscopy ns ps vdd vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u  $ same as xpsdiode
xnsdiode ns ns vss vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u  $ a whole footer

* band current
* every unit copies the degenerated reference in the bias block, 0.15 V across its source resistor, so gate noise moves the current a third as much
xbase ps nring_f base_s vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=4  $ keeps band 0 running at the window bottom
xrbase base_s vss vss rppd w=4u l=12.7u
xbit0 dac0 nring_f dac0_s vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=4  $ four units, each a copy of the reference device
xrbit0 dac0_s vss vss rppd w=4u l=12.7u  $ 3.3 kohm a unit, as under the reference device
xsw0 ps b0 dac0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ width follows the weight for equal drops
xbit1 dac1 nring_f dac1_s vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=8
xrbit1 dac1_s vss vss rppd w=8u l=12.7u
xsw1 ps b1 dac1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xbit2 dac2 nring_f dac2_s vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=16
xrbit2 dac2_s vss vss rppd w=16u l=12.7u
xsw2 ps b2 dac2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xbit3 dac3 nring_f dac3_s vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=32
xrbit3 dac3_s vss vss rppd w=32u l=12.7u
xsw3 ps b3 dac3 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* v-to-i
xrv x vss vss rppd w=18u l=193u  $ with xrlift, sets the gain
xrlift vdd x vss rppd w=9u l=333u  $ moves the zero-current point to 0.22 vdd, below the window
xpass x gv vdd vdd sg13_lv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.12u ps=269.72u  $ wide, so it stays saturated with 0.3 V across it; large area for low flicker
xmirror nv gv vdd vdd sg13_lv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.12u ps=269.72u  $ copy of xpass
xvdiode nv nv vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=16  $ sixteen units, the reference of the gain array
xvbase ps nv vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=12  $ gain of band 0, three quarters of the v-to-i current
xvbit0 vdac0 nv vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=7  $ seven units a band step, so the slow corner, which locks three bands higher than the fast one, gets its tuning slope back on the extracted ring
xvsw0 ps b0 vdac0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvbit1 vdac1 nv vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=14
xvsw1 ps b1 vdac1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xvbit2 vdac2 nv vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=28
xvsw2 ps b2 vdac2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xvbit3 vdac3 nv vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=56
xvsw3 ps b3 vdac3 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* v-to-i amplifier, nmos pair
xna na x ns_tail vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ works from about 0.55 V up
xnb gv vctrl ns_tail vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xntail ns_tail nring_f ntail_s vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ a third of a band unit, about 14 uA
xrntail ntail_s vss vss rppd w=1u l=38u  $ three units' resistance at a third of the width
xnla na na vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ mirror load, long for a low offset
xnlb gv na vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* v-to-i amplifier, pmos pair
xpa pa x ps_tail ps_tail sg13_lv_pmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ narrow and long, so its source sits high enough for gv to shut xpass at the window bottom
xpb gv vctrl ps_tail ps_tail sg13_lv_pmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xptail ps_tail pbias vdd vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ wide, keeps its drop small at the window top
xpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xpref pbias nring_f pref_s vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ same as xntail
xrpref pref_s vss vss rppd w=1u l=38u
xpla pa pa vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ mirror load, long for a low offset
xplb gv pa vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 0, crossed inputs
xtop0 vt0 en_b vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u  $ supply switch, cuts stage 0 while en is low so the override wins; minimum length for a small drop
xbottom0 vb0 en_on vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u  $ supply switch, on in every other stage so all stages match
xhead0 vp0 ps vt0 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u  $ 0.5 um long for flicker, wide for headroom at the window top
xfoot0 vn0 ns vb0 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u  $ long for flicker
xtp0 q0 q7 vp0 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u  $ twice the nmos for even edges
xtn0 q0 q7 vn0 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u  $ six times the first landing's area, for about 2.5 ps of step sigma; minimum length, a longer one compresses the tuning curve
xcp0 qb0 qb7 vp0 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn0 qb0 qb7 vn0 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp0 q0 qb0 vp0 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ a quarter of the main inverter, holds the pair complementary, sized with it for matching
xltn0 q0 qb0 vn0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp0 qb0 q0 vp0 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn0 qb0 q0 vn0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn0 q0 en_b vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ holds q low while en is low; at 1 um the operating point did not converge at ss
xfp0 q0 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ off, matches the load of qb
xgp0 qb0 en_on vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ holds qb high while en is low
xgn0 qb0 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ off, matches the load of q

* stage 1
xtop1 vt1 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom1 vb1 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead1 vp1 ps vt1 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot1 vn1 ns vb1 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp1 q1 qb0 vp1 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn1 q1 qb0 vn1 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp1 qb1 q0 vp1 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn1 qb1 q0 vn1 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp1 q1 qb1 vp1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn1 q1 qb1 vn1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp1 qb1 q1 vp1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn1 qb1 q1 vn1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn1 q1 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp1 q1 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp1 qb1 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn1 qb1 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 2
xtop2 vt2 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom2 vb2 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead2 vp2 ps vt2 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot2 vn2 ns vb2 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp2 q2 qb1 vp2 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn2 q2 qb1 vn2 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp2 qb2 q1 vp2 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn2 qb2 q1 vn2 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp2 q2 qb2 vp2 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn2 q2 qb2 vn2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp2 qb2 q2 vp2 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn2 qb2 q2 vn2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn2 q2 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp2 q2 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp2 qb2 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn2 qb2 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 3
xtop3 vt3 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom3 vb3 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead3 vp3 ps vt3 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot3 vn3 ns vb3 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp3 q3 qb2 vp3 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn3 q3 qb2 vn3 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp3 qb3 q2 vp3 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn3 qb3 q2 vn3 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp3 q3 qb3 vp3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn3 q3 qb3 vn3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp3 qb3 q3 vp3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn3 qb3 q3 vn3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn3 q3 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp3 q3 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp3 qb3 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn3 qb3 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 4
xtop4 vt4 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom4 vb4 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead4 vp4 ps vt4 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot4 vn4 ns vb4 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp4 q4 qb3 vp4 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn4 q4 qb3 vn4 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp4 qb4 q3 vp4 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn4 qb4 q3 vn4 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp4 q4 qb4 vp4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn4 q4 qb4 vn4 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp4 qb4 q4 vp4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn4 qb4 q4 vn4 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn4 q4 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp4 q4 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp4 qb4 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn4 qb4 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 5
xtop5 vt5 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom5 vb5 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead5 vp5 ps vt5 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot5 vn5 ns vb5 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp5 q5 qb4 vp5 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn5 q5 qb4 vn5 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp5 qb5 q4 vp5 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn5 qb5 q4 vn5 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp5 q5 qb5 vp5 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn5 q5 qb5 vn5 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp5 qb5 q5 vp5 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn5 qb5 q5 vn5 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn5 q5 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp5 q5 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp5 qb5 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn5 qb5 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 6
xtop6 vt6 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom6 vb6 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead6 vp6 ps vt6 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot6 vn6 ns vb6 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp6 q6 qb5 vp6 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn6 q6 qb5 vn6 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp6 qb6 q5 vp6 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn6 qb6 q5 vn6 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp6 q6 qb6 vp6 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn6 q6 qb6 vn6 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp6 qb6 q6 vp6 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn6 qb6 q6 vn6 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn6 q6 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp6 q6 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp6 qb6 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn6 qb6 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage 7
xtop7 vt7 vss vdd vdd sg13_lv_pmos w=192u l=0.13u ng=32 ad=36.48p as=38.28p pd=204.16u ps=216.76u
xbottom7 vb7 vdd vss vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u
xhead7 vp7 ps vt7 vdd sg13_lv_pmos w=432u l=0.5u ng=36 ad=82.08p as=85.68p pd=445.68u ps=470.28u
xfoot7 vn7 ns vb7 vss sg13_lv_nmos w=324u l=0.7u ng=36 ad=61.56p as=64.26p pd=337.68u ps=356.28u
xtp7 q7 qb6 vp7 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xtn7 q7 qb6 vn7 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xcp7 qb7 q6 vp7 vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xcn7 qb7 q6 vn7 vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xltp7 q7 qb7 vp7 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xltn7 q7 qb7 vn7 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xlcp7 qb7 q7 vp7 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xlcn7 qb7 q7 vn7 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xfn7 q7 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xfp7 q7 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgp7 qb7 vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgn7 qb7 vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tap buffers
xan0 t0 q0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ sixteen times the first landing's gate area, for about 1.7 ps of step sigma
xap0 t0 q0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn0 ph0 t0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ drives four lane inputs, the divider and the tap wire
xbp0 ph0 t0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan1 t1 q1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap1 t1 q1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn1 ph1 t1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp1 ph1 t1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan2 t2 q2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap2 t2 q2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn2 ph2 t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp2 ph2 t2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan3 t3 q3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap3 t3 q3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn3 ph3 t3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp3 ph3 t3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan4 t4 q4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap4 t4 q4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn4 ph4 t4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp4 ph4 t4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan5 t5 q5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap5 t5 q5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn5 ph5 t5 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp5 ph5 t5 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan6 t6 q6 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap6 t6 q6 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn6 ph6 t6 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp6 ph6 t6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan7 t7 q7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap7 t7 q7 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn7 ph7 t7 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp7 ph7 t7 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan8 t8 qb0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap8 t8 qb0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn8 ph8 t8 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp8 ph8 t8 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan9 t9 qb1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap9 t9 qb1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn9 ph9 t9 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp9 ph9 t9 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan10 t10 qb2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap10 t10 qb2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn10 ph10 t10 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp10 ph10 t10 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan11 t11 qb3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap11 t11 qb3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn11 ph11 t11 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp11 ph11 t11 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan12 t12 qb4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap12 t12 qb4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn12 ph12 t12 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp12 ph12 t12 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan13 t13 qb5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap13 t13 qb5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn13 ph13 t13 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp13 ph13 t13 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan14 t14 qb6 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap14 t14 qb6 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn14 ph14 t14 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp14 ph14 t14 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xan15 t15 qb7 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xap15 t15 qb7 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xbn15 ph15 t15 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xbp15 ph15 t15 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
.ends
