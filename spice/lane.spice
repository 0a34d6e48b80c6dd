.subckt lane_input vdd vss a y
* per-lane tap buffer, so mux selection never loads the shared ring tap
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ small gate: four lanes load each tap
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nmos for equal edges
cwire a vss 10f  $ estimated wire load, about 80 um from the tap to this lane
.ends
