* four lanes' input buffers on every ring tap
* 6e-14 is the mux inputs and wiring of the four lanes, 15 fF a lane. It is not written 60f because
* ngspice reads that one bit off 6e-14, which moves the time points and a frequency by up to 0.06%.
.subckt tap_loads vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
xlanes0 vdd 0 ph0 ph0_lanes lane_input m=4
cmux0 ph0_lanes 0 6e-14
xlanes1 vdd 0 ph1 ph1_lanes lane_input m=4
cmux1 ph1_lanes 0 6e-14
xlanes2 vdd 0 ph2 ph2_lanes lane_input m=4
cmux2 ph2_lanes 0 6e-14
xlanes3 vdd 0 ph3 ph3_lanes lane_input m=4
cmux3 ph3_lanes 0 6e-14
xlanes4 vdd 0 ph4 ph4_lanes lane_input m=4
cmux4 ph4_lanes 0 6e-14
xlanes5 vdd 0 ph5 ph5_lanes lane_input m=4
cmux5 ph5_lanes 0 6e-14
xlanes6 vdd 0 ph6 ph6_lanes lane_input m=4
cmux6 ph6_lanes 0 6e-14
xlanes7 vdd 0 ph7 ph7_lanes lane_input m=4
cmux7 ph7_lanes 0 6e-14
xlanes8 vdd 0 ph8 ph8_lanes lane_input m=4
cmux8 ph8_lanes 0 6e-14
xlanes9 vdd 0 ph9 ph9_lanes lane_input m=4
cmux9 ph9_lanes 0 6e-14
xlanes10 vdd 0 ph10 ph10_lanes lane_input m=4
cmux10 ph10_lanes 0 6e-14
xlanes11 vdd 0 ph11 ph11_lanes lane_input m=4
cmux11 ph11_lanes 0 6e-14
xlanes12 vdd 0 ph12 ph12_lanes lane_input m=4
cmux12 ph12_lanes 0 6e-14
xlanes13 vdd 0 ph13 ph13_lanes lane_input m=4
cmux13 ph13_lanes 0 6e-14
xlanes14 vdd 0 ph14 ph14_lanes lane_input m=4
cmux14 ph14_lanes 0 6e-14
xlanes15 vdd 0 ph15 ph15_lanes lane_input m=4
cmux15 ph15_lanes 0 6e-14
.ends
