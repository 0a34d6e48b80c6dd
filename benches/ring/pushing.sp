* ring supply pushing at the lock point, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}
.include {{tap_loads}}

* one supply for the ring, the bias and the tap loads
vsupply vdd 0 {{supply}}
vpd pd_source 0 0
rpd pd_source pd 5k
xbias vdd 0 pd nring ncp pcp vmid bias
xncp vdd ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input

* vctrl held against ground as the loop filter's c2 holds it
vvctrl vctrl_source 0 0.6
rvctrl vctrl_source vctrl 10k
cfilter vctrl 0 3.7p

* band bits and en from the logic's own supply, set by alter
vb0 b0_source 0 0
rb0 b0_source b0 5k
vb1 b1_source 0 0
rb1 b1_source b1 5k
vb2 b2_source 0 0
rb2 b2_source b2 5k
vb3 b3_source 0 0
rb3 b3_source b3 5k
ven en_source 0 pulse(0 {{vdd}} {{enable_at}} {{edge}} {{edge}} 1 2)
ren en_source en 5k

* ring and its loads
xvco vdd 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
xloads vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tap_loads

* start from the state that en low forces
{{nodesets}}

* the step is held by maxstep, so a looser truncation test only drops edge points (0.02% in frequency)
.options method=trap trtol=20

.control
set num_threads=1
{{analyses}}
quit
.endc
.end
