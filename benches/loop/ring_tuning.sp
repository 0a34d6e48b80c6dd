* ring, bias and divider of the loop under the loop's own step control, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

* supply and static controls
vsupply vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
rpd pd low 10k

* vctrl: a level that alter sets, as the filter holds it between pump pulses, or a step
vvctrl vctrl 0 {{vctrl}}

* divider reset and ring enable
vreset reset_source 0 pwl(0 0 {{release_start}} 0 {{release_end}} {{vdd}})
rreset reset_source rst_b 2k
venable enable_source 0 pwl(0 0 {{enable_start}} 0 {{enable_end}} {{vdd}})
renable enable_source en 2k

* band bits, each tied to a rail
.param bit0={{bit0}} bit1={{bit1}} bit2={{bit2}} bit3={{bit3}}
.if (bit0 == 1)
rband0 high b0 10k
.else
rband0 low b0 10k
.endif
.if (bit1 == 1)
rband1 high b1 10k
.else
rband1 low b1 10k
.endif
.if (bit2 == 1)
rband2 high b2 10k
.else
rband2 low b2 10k
.endif
.if (bit3 == 1)
rband3 high b3 10k
.else
rband3 low b3 10k
.endif

* the loop's blocks on the ring side, with its wire loads
xbias vdd 0 pd nring ncp pcp vmid bias
xvco vdd 0 vctrl b0 b1 b2 b3 nring en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
xdivider vdd 0 ph0 rst_b div2 fb divider
xncp vdd ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input
cfb fb 0 20f  $ the wiring and the lock detector as in the loop, and about the pfd input
cvmid vmid 0 22f  $ about 200 um from the bias to the pump, two via stacks
cncp ncp 0 22f  $ same run as vmid
cpcp pcp 0 22f  $ same run as vmid
cnring nring 0 12f  $ about 100 um from the bias to the ring's dac, two via stacks

* four lanes on every tap
* The mux loads are written 6e-14 because ngspice reads 60f one ulp higher, which moves the loop's
* edges by picoseconds.
xlanes0 vdd 0 ph0 ph0_lanes lane_input m=4
cmux0 ph0_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes1 vdd 0 ph1 ph1_lanes lane_input m=4
cmux1 ph1_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes2 vdd 0 ph2 ph2_lanes lane_input m=4
cmux2 ph2_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes3 vdd 0 ph3 ph3_lanes lane_input m=4
cmux3 ph3_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes4 vdd 0 ph4 ph4_lanes lane_input m=4
cmux4 ph4_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes5 vdd 0 ph5 ph5_lanes lane_input m=4
cmux5 ph5_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes6 vdd 0 ph6 ph6_lanes lane_input m=4
cmux6 ph6_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes7 vdd 0 ph7 ph7_lanes lane_input m=4
cmux7 ph7_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes8 vdd 0 ph8 ph8_lanes lane_input m=4
cmux8 ph8_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes9 vdd 0 ph9 ph9_lanes lane_input m=4
cmux9 ph9_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes10 vdd 0 ph10 ph10_lanes lane_input m=4
cmux10 ph10_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes11 vdd 0 ph11 ph11_lanes lane_input m=4
cmux11 ph11_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes12 vdd 0 ph12 ph12_lanes lane_input m=4
cmux12 ph12_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes13 vdd 0 ph13 ph13_lanes lane_input m=4
cmux13 ph13_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes14 vdd 0 ph14 ph14_lanes lane_input m=4
cmux14 ph14_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane
xlanes15 vdd 0 ph15 ph15_lanes lane_input m=4
cmux15 ph15_lanes 0 6e-14  $ two mux inputs and their wiring, 15f a lane

* the logic's counter and lock detector
ccounter div2 0 8f  $ a flop clock pin and about 50 um of wire

* from the operating point at the middle vctrl, without which some points found none at ff
{{nodesets}}

* the loop deck's options, so the ring runs at the frequency that the loop run sees
.options method=trap rshunt=1e10 klu trtol=20

.control
set num_threads=1
{{analyses}}
quit
.endc
.end
