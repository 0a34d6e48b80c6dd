.subckt charge_pump vdd vss up up_b dn dn_b ncp pcp vmid hold vctrl

* hold control
xhold_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, static control
xhold_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum, static control

* gated mirror gates
xpass_n sink_gate hold_b ncp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ carries no dc current
xoff_n sink_gate hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only has to hold the gate low
xpass_p source_gate hold pcp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ carries no dc current
xoff_p source_gate hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only has to hold the gate high
csink_gate sink_gate vss 4f  $ estimated wire load, 30 um from the bias pin and one via stack
csource_gate source_gate vss 4f  $ estimated wire load, 30 um from the bias pin and one via stack

* cascode bias
* the stack repeats the ncp diode under a cascode replica, so the sink sees the diode's own drain voltage
xstack_source stack_top pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ one pcp unit, 30 uA
xstack_cascode stack_top stack_top stack_mid vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ replica of xcascode
xstack_diode stack_mid stack_mid vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ replica of the ncp diode
cstack stack_top vss 3f  $ estimated wire load, 20 um and one via stack

* pump currents
xsink sink_foot sink_gate vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ same size as the ncp diode, 30 uA
xcascode sink stack_top sink_foot vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ nmos output conductance is high even at long l, so the sink needs a cascode
xsource source source_gate vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ same size as the pcp diode, 30 uA

* steering switches
xdn_out vctrl dn sink vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 30 mV drop keeps the sink saturated at the bottom of the window
xdn_dump dump dn_b sink vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches xdn_out
xup_out vctrl up_b source vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 30 mV drop keeps the source saturated at the top of the window
xup_dump dump up source vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xup_out
csink sink vss 3f  $ estimated wire load, 20 um and one via stack
csource source vss 3f  $ estimated wire load, 20 um and one via stack

* amplifier input select
xsel_ctrl follow hold_b vctrl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate load only
xsel_ctrl_p follow hold vctrl vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate load only
xsel_mid follow hold vmid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ gate load only
xsel_mid_p follow hold_b vmid vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate load only
cfollow follow vss 3f  $ estimated wire load, 25 um and one via stack

* replica amplifier bias
xtop_sink top_bias ncp vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ one ncp unit, 30 uA
xtop_diode top_bias top_bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u  $ wide for a low saturation voltage, so the output reaches vdd - 0.3 V
xpcas_sink pcas ncp vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ one ncp unit, 30 uA
xpcas_diode pcas pcas vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ narrow, sets the pmos cascode gate
xncas_source ncas pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ one pcp unit, 30 uA
xncas_diode ncas ncas vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ narrow, sets the nmos cascode gate
cbias_wire top_bias vss 3f  $ estimated wire load, 20 um and one via stack
cpcas pcas vss 3f  $ estimated wire load, 20 um and one via stack
cncas ncas vss 3f  $ estimated wire load, 20 um and one via stack

* replica amplifier input pairs
xtail_n tail_n ncp vss vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ one ncp unit, 30 uA
xin_n1 fold_left follow tail_n vss sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  $ weak inversion, low vgs for headroom
xin_n2 fold_right dump tail_n vss sg13_lv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u  $ weak inversion, low vgs for headroom
xtail_p tail_p pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ one pcp unit, 30 uA
xin_p1 sink_left follow tail_p vdd sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ weak inversion, low vgs for headroom
xin_p2 sink_right dump tail_p vdd sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ weak inversion, low vgs for headroom

* replica amplifier folded cascode
xtop_left fold_left top_bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u  $ copy of xtop_diode, 30 uA
xtop_right fold_right top_bias vdd vdd sg13_lv_pmos w=48u l=1u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u  $ copy of xtop_diode, 30 uA
xpc_left out_left pcas fold_left vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ wide, small saturation voltage
xpc_right dump pcas fold_right vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ wide, small saturation voltage
xnc_left out_left ncas sink_left vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ wide, small saturation voltage
xnc_right dump ncas sink_right vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ wide, small saturation voltage
xbottom_left sink_left out_left vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ long for matching, 30 uA
xbottom_right sink_right out_left vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ long for matching, 30 uA
cfold fold_left vss 3f  $ estimated wire load, 20 um and one via stack
cfold_right fold_right vss 3f  $ estimated wire load, as fold_left
csink_left sink_left vss 2f  $ estimated wire load, 10 um and one via stack
csink_right sink_right vss 2f  $ estimated wire load, as sink_left
cout_left out_left vss 2f  $ estimated wire load, 10 um and one via stack
ctail_n tail_n vss 1f  $ estimated wire load, 5 um
ctail_p tail_p vss 1f  $ estimated wire load, 5 um

* dump reservoir
xreservoir dump vss cap_cmim w=26u l=26u  $ about 1 pF holds the dump node through a pump pulse
cdump dump vss 5f  $ estimated wire load, 40 um and one via stack

* hold path
xtie vctrl hold dump vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ low resistance into the filter in hold
xtie_p vctrl hold_b dump vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ low resistance into the filter in hold

.ends
