.subckt vco vdd vss vctrl b0 b1 b2 b3 nring en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15

* enable
xenbn en_b en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the stage 0 supply switch and override
xenbp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xenn en_on en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same load as en_b, so stage 0 is let go on both sides at once
xenp en_on en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cen en vss 5f  $ estimated wire load, 40 um from the pin

* stage current mirrors
xpsdiode ps ps vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ half a header, so the bias branches carry half the stage current
xpscopy ns ps vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ same as xpsdiode
xnsdiode ns ns vss vss sg13_lv_nmos w=18u l=0.35u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u  $ half a footer
cps ps vss 20f  $ estimated wire load, 150 um along the stages and 5 via stacks
cns ns vss 20f  $ estimated wire load, 150 um along the stages and 5 via stacks

* band current
xbase ps nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ keeps band 0 running at the window bottom
xbit0 dac0 nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ unit of the nring reference device
xsw0 ps b0 dac0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ width follows the weight for equal drops
xbit1 dac1 nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xsw1 ps b1 dac1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbit2 dac2 nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xsw2 ps b2 dac2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbit3 dac3 nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8
xsw3 ps b3 dac3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cnring nring vss 5f  $ estimated wire load, 40 um inside the block

* v-to-i
xrv x vss vss rppd w=2u l=193u  $ with xrlift, sets the gain
xrlift vdd x vss rppd w=1u l=333u  $ moves the zero-current point to 0.22 vdd, below the window
xpass x gv vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u  $ wide, so it stays saturated with 0.3 V across it
xmirror nv gv vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u  $ copy of xpass
xvdiode nv nv vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8  $ eight units, the reference of the gain array
xvbase ps nv vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=12  $ gain of band 0, 1.5 times the v-to-i current
xvbit0 vdac0 nv vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ higher bands get more gain to hold the tuning slope
xvsw0 ps b0 vdac0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xvbit1 vdac1 nv vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
xvsw1 ps b1 vdac1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvbit2 vdac2 nv vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
xvsw2 ps b2 vdac2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvbit3 vdac3 nv vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=8
xvsw3 ps b3 vdac3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cx x vss 3f  $ estimated wire load, 20 um
cnv nv vss 4f  $ estimated wire load, 30 um

* v-to-i amplifier, nmos pair
xna na x ns_tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ works from about 0.55 V up
xnb gv vctrl ns_tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xntail ns_tail nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ two dac units
xnla na na vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ mirror load, long for a low offset
xnlb gv na vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* v-to-i amplifier, pmos pair
xpa pa x ps_tail ps_tail sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ own well at its source, so it works up to vdd - 0.3 V
xpb gv vctrl ps_tail ps_tail sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xptail ps_tail pbias vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ wide, keeps its drop small at the window top
xpbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpref pbias nring vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ two dac units
xpla pa pa vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror load, long for a low offset
xplb gv pa vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcomp vdd gv vdd vdd sg13_lv_pmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ compensation, dominant pole of the v-to-i loop
cvctrl vctrl vss 3f  $ estimated wire load, 25 um

* stage 0, crossed inputs
xtop0 vt0 en_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u  $ supply switch, cuts stage 0 while en is low so the override always wins
xbottom0 vb0 en_on vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ supply switch, on in every other stage so all stages match
xhead0 vp0 ps vt0 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u  $ 12.5 um2 for stage delay matching, twice minimum length for flicker
xfoot0 vn0 ns vb0 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u  $ 12.6 um2 for stage delay matching, long for flicker
xtp0 q0 q7 vp0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ twice the nmos for even edges, wide so the starving devices set the delay
xtn0 q0 q7 vn0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ minimum length, a longer one compresses the tuning curve
xcp0 qb0 qb7 vp0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn0 qb0 qb7 vn0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp0 q0 qb0 vp0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ a quarter of the main inverter, holds the pair complementary
xltn0 q0 qb0 vn0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp0 qb0 q0 vp0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn0 qb0 q0 vn0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn0 q0 en_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ holds q low while en is low
xfp0 q0 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ off, matches the load of qb
xgp0 qb0 en_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ holds qb high while en is low
xgn0 qb0 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ off, matches the load of q
cq0 q0 vss 4.5f  $ estimated wire load, 25 um and two via stacks
cqb0 qb0 vss 4.5f

* stage 1
xtop1 vt1 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom1 vb1 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead1 vp1 ps vt1 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot1 vn1 ns vb1 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp1 q1 qb0 vp1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn1 q1 qb0 vn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp1 qb1 q0 vp1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn1 qb1 q0 vn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp1 q1 qb1 vp1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn1 q1 qb1 vn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp1 qb1 q1 vp1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn1 qb1 q1 vn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn1 q1 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp1 q1 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp1 qb1 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn1 qb1 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq1 q1 vss 4.5f
cqb1 qb1 vss 4.5f

* stage 2
xtop2 vt2 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom2 vb2 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead2 vp2 ps vt2 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot2 vn2 ns vb2 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp2 q2 qb1 vp2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn2 q2 qb1 vn2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp2 qb2 q1 vp2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn2 qb2 q1 vn2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp2 q2 qb2 vp2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn2 q2 qb2 vn2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp2 qb2 q2 vp2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn2 qb2 q2 vn2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn2 q2 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp2 q2 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp2 qb2 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn2 qb2 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq2 q2 vss 4.5f
cqb2 qb2 vss 4.5f

* stage 3
xtop3 vt3 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom3 vb3 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead3 vp3 ps vt3 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot3 vn3 ns vb3 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp3 q3 qb2 vp3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn3 q3 qb2 vn3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp3 qb3 q2 vp3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn3 qb3 q2 vn3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp3 q3 qb3 vp3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn3 q3 qb3 vn3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp3 qb3 q3 vp3 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn3 qb3 q3 vn3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn3 q3 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp3 q3 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp3 qb3 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn3 qb3 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq3 q3 vss 4.5f
cqb3 qb3 vss 4.5f

* stage 4
xtop4 vt4 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom4 vb4 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead4 vp4 ps vt4 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot4 vn4 ns vb4 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp4 q4 qb3 vp4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn4 q4 qb3 vn4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp4 qb4 q3 vp4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn4 qb4 q3 vn4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp4 q4 qb4 vp4 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn4 q4 qb4 vn4 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp4 qb4 q4 vp4 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn4 qb4 q4 vn4 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn4 q4 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp4 q4 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp4 qb4 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn4 qb4 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq4 q4 vss 4.5f
cqb4 qb4 vss 4.5f

* stage 5
xtop5 vt5 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom5 vb5 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead5 vp5 ps vt5 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot5 vn5 ns vb5 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp5 q5 qb4 vp5 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn5 q5 qb4 vn5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp5 qb5 q4 vp5 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn5 qb5 q4 vn5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp5 q5 qb5 vp5 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn5 q5 qb5 vn5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp5 qb5 q5 vp5 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn5 qb5 q5 vn5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn5 q5 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp5 q5 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp5 qb5 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn5 qb5 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq5 q5 vss 4.5f
cqb5 qb5 vss 4.5f

* stage 6
xtop6 vt6 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom6 vb6 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead6 vp6 ps vt6 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot6 vn6 ns vb6 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp6 q6 qb5 vp6 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn6 q6 qb5 vn6 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp6 qb6 q5 vp6 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn6 qb6 q5 vn6 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp6 q6 qb6 vp6 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn6 q6 qb6 vn6 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp6 qb6 q6 vp6 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn6 qb6 q6 vn6 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn6 q6 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp6 q6 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp6 qb6 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn6 qb6 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq6 q6 vss 4.5f
cqb6 qb6 vss 4.5f

* stage 7
xtop7 vt7 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xbottom7 vb7 vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xhead7 vp7 ps vt7 vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xfoot7 vn7 ns vb7 vss sg13_lv_nmos w=36u l=0.35u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xtp7 q7 qb6 vp7 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtn7 q7 qb6 vn7 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcp7 qb7 q6 vp7 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcn7 qb7 q6 vn7 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xltp7 q7 qb7 vp7 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xltn7 q7 qb7 vn7 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlcp7 qb7 q7 vp7 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn7 qb7 q7 vn7 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfn7 q7 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp7 q7 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgp7 qb7 vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xgn7 qb7 vss vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cq7 q7 vss 4.5f
cqb7 qb7 vss 4.5f

* tap buffers
xan0 t0 q0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, loads the stage lightly
xap0 t0 q0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn0 ph0 t0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ drives four lanes and the divider
xbp0 ph0 t0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct0 t0 vss 1.5f  $ estimated wire load, 5 um and one via stack
cph0 ph0 vss 3f  $ estimated wire load, 20 um to the tap pin and one via stack
xan1 t1 q1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap1 t1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn1 ph1 t1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp1 ph1 t1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct1 t1 vss 1.5f
cph1 ph1 vss 3f
xan2 t2 q2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap2 t2 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn2 ph2 t2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp2 ph2 t2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct2 t2 vss 1.5f
cph2 ph2 vss 3f
xan3 t3 q3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap3 t3 q3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn3 ph3 t3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp3 ph3 t3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct3 t3 vss 1.5f
cph3 ph3 vss 3f
xan4 t4 q4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap4 t4 q4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn4 ph4 t4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp4 ph4 t4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct4 t4 vss 1.5f
cph4 ph4 vss 3f
xan5 t5 q5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap5 t5 q5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn5 ph5 t5 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp5 ph5 t5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct5 t5 vss 1.5f
cph5 ph5 vss 3f
xan6 t6 q6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap6 t6 q6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn6 ph6 t6 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp6 ph6 t6 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct6 t6 vss 1.5f
cph6 ph6 vss 3f
xan7 t7 q7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap7 t7 q7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn7 ph7 t7 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp7 ph7 t7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct7 t7 vss 1.5f
cph7 ph7 vss 3f
xan8 t8 qb0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap8 t8 qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn8 ph8 t8 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp8 ph8 t8 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct8 t8 vss 1.5f
cph8 ph8 vss 3f
xan9 t9 qb1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap9 t9 qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn9 ph9 t9 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp9 ph9 t9 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct9 t9 vss 1.5f
cph9 ph9 vss 3f
xan10 t10 qb2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap10 t10 qb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn10 ph10 t10 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp10 ph10 t10 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct10 t10 vss 1.5f
cph10 ph10 vss 3f
xan11 t11 qb3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap11 t11 qb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn11 ph11 t11 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp11 ph11 t11 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct11 t11 vss 1.5f
cph11 ph11 vss 3f
xan12 t12 qb4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap12 t12 qb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn12 ph12 t12 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp12 ph12 t12 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct12 t12 vss 1.5f
cph12 ph12 vss 3f
xan13 t13 qb5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap13 t13 qb5 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn13 ph13 t13 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp13 ph13 t13 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct13 t13 vss 1.5f
cph13 ph13 vss 3f
xan14 t14 qb6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap14 t14 qb6 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn14 ph14 t14 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp14 ph14 t14 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct14 t14 vss 1.5f
cph14 ph14 vss 3f
xan15 t15 qb7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xap15 t15 qb7 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbn15 ph15 t15 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xbp15 ph15 t15 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
ct15 t15 vss 1.5f
cph15 ph15 vss 3f
.ends
