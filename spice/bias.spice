.subckt bias vdd vss pd nring ncp pcp vmid

* power-down
xpdn pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static control, smallest practical
xpdp pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static control, smallest practical

* constant-gm reference
xg1 gn gn vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long, so the current follows Rg rather than lambda
xg2 gp gn gs vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ four times xg1
xrg gs vss vss rppd w=1u l=64u  $ 16.6 kohm, about 8 uA
xg3 gp gp vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long for matching with xg4 and the copies
xg4 gn gp vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ same as xg3

* constant-gm start-up
xgs1 gp gkick vss vss sg13_lv_nmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about a microampere, so the kick cannot hold a wrong state
xgs2 gkick gn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ releases the kick once xg1 conducts
xgs3 gkick pd vdd vdd sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak pull-up, under a microampere
xgs4 gkick pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ no kick in power-down

* vgs/r reference
xv1 vb va vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ near weak inversion, for a steep negative tc of vgs
xv2 vc vb va vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ follower, sized like xv1
xrv va vss vss rppd w=1u l=300u  $ 78 kohm, about 3.5 uA
xv3 vc vc vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long for matching with xv4 and the copies
xv4 vb vc vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ same as xv3

* vgs/r start-up
xvs1 vc vkick vss vss sg13_lv_nmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about a microampere, too weak to hold vc below the drain headroom of xv2
xvs2 vkick va vss vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ wide, va sits near threshold
xvs3 vkick pd vdd vdd sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak pull-up, under a microampere
xvs4 vkick pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ no kick in power-down

* ring reference current
xsg nring gp vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ constant-gm share, rises with temperature; small, because the larger ring speeds up more with temperature at a given current
xsv nring vc vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=36  $ vgs/r share, falls with temperature
xnring nring nring nring_s vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u  $ reference device of the band dac unit, about 45 uA; wide and lightly degenerated so nring sits low and the copies keep their drain room at ss and -40 C
xrnring nring_s vss vss rppd w=1u l=12.7u  $ 3.3 kohm, about 0.15 V of degeneration copied under every band unit
cnring nring vss 5f  $ estimated wire load, 40 um

* window centre
xrtop vdd vmid vss rppd w=2u l=22.5u  $ 2.9 kohm, with xrbot vmid = 0.52 vdd from 1.5 kohm, so it pulls the 63 pF filter within 0.5 us in hold
xrbot vmid vsw vss rppd w=2u l=24.5u  $ 3.2 kohm
xvsw vsw pd_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  $ wide, a few ohms in series with the divider
cvmid vmid vss 10f  $ estimated wire load, 80 um

* pump current, icp = vmid / rcp
* the amplifier's pmos load runs near the current density of xcpass, so its diode sits where cg must and the systematic offset cancels
xca ca xcp cs vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ small, its gate on xcp sets the second pole of the icp loop
xcb cg vmid cs vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ same as xca
xct cs gn vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2  $ twice the constant-gm current for the amplifier tail
xcl ca ca vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ a third of xcpass at about a third of its current
xcm cg ca vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ same as xcl
xcpass pass_drain cg vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ same as the pcp diode
xcpass_cascode xcp ncp pass_drain pass_drain sg13_lv_pmos w=36u l=0.5u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u  $ gate on ncp, own well and wide, so xcpass keeps 0.3 V of drain room at ss
xccap vdd cg vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ compensation, dominant pole of the icp loop, under 10% undershoot at every corner
xrcp xcp vss vss rppd w=2u l=165u  $ 21.5 kohm at the loop filter's 2 um width, icp = 29 uA at typical, which keeps fc under 1.3 MHz over the ramps at ff

* ncp and pcp copies
* every copy runs at its reference's drain voltage, because the lambda of these lv devices would otherwise set the ratio
xccopy copy_drain cg vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ copy of xcpass
xccopy_cascode ncp ncp copy_drain copy_drain sg13_lv_pmos w=36u l=0.5u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u  $ same as xcpass_cascode, so both drains sit together
xncp ncp ncp vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ size fixed by the pump mirrors
xstack_source stack_top cg vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ copy of xcpass
xstack_cascode stack_top stack_top stack_middle vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ replica of xpcopy_cascode
xstack_diode stack_middle stack_middle vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ replica of xncp, so pcp_foot settles at ncp
cstack stack_top vss 3f  $ estimated wire load, 20 um and one via stack
xpcopy pcp_foot ncp vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ copy of xncp
xpcopy_cascode pcp stack_top pcp_foot vss sg13_lv_nmos w=12u l=0.5u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ wide, so it stays saturated with 0.2 V across it at ss
xpcp pcp pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ size fixed by the pump mirrors

* held off in power-down
xoffg gp pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ switches only hold gates, so they stay small
xoffv vc pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffc cg pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffp pcp pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffr nring pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn ncp pd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
