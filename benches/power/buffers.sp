* the lane's own input buffers and mux loads in its place, so the ring sees the same taps
xown0 vdd_lane 0 ph0 ph0_own lane_input
cown0 ph0_own 0 1.5e-14
xown1 vdd_lane 0 ph1 ph1_own lane_input
cown1 ph1_own 0 1.5e-14
xown2 vdd_lane 0 ph2 ph2_own lane_input
cown2 ph2_own 0 1.5e-14
xown3 vdd_lane 0 ph3 ph3_own lane_input
cown3 ph3_own 0 1.5e-14
xown4 vdd_lane 0 ph4 ph4_own lane_input
cown4 ph4_own 0 1.5e-14
xown5 vdd_lane 0 ph5 ph5_own lane_input
cown5 ph5_own 0 1.5e-14
xown6 vdd_lane 0 ph6 ph6_own lane_input
cown6 ph6_own 0 1.5e-14
xown7 vdd_lane 0 ph7 ph7_own lane_input
cown7 ph7_own 0 1.5e-14
xown8 vdd_lane 0 ph8 ph8_own lane_input
cown8 ph8_own 0 1.5e-14
xown9 vdd_lane 0 ph9 ph9_own lane_input
cown9 ph9_own 0 1.5e-14
xown10 vdd_lane 0 ph10 ph10_own lane_input
cown10 ph10_own 0 1.5e-14
xown11 vdd_lane 0 ph11 ph11_own lane_input
cown11 ph11_own 0 1.5e-14
xown12 vdd_lane 0 ph12 ph12_own lane_input
cown12 ph12_own 0 1.5e-14
xown13 vdd_lane 0 ph13 ph13_own lane_input
cown13 ph13_own 0 1.5e-14
xown14 vdd_lane 0 ph14 ph14_own lane_input
cown14 ph14_own 0 1.5e-14
xown15 vdd_lane 0 ph15 ph15_own lane_input
cown15 ph15_own 0 1.5e-14
