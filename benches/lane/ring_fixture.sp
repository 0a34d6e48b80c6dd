* ring with the other lanes' tap buffers, included by the lane decks after their ring_* parameters

* bias and the pump's mirror inputs
vpd pd_source 0 0
rpd pd_source pd 5k
xbias vdd 0 pd nring ncp pcp vmid bias
xncp vdd ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input

* preset band and vctrl
vvctrl vctrl_source 0 {ring_vctrl}
rvctrl vctrl_source vctrl 10k
vb0 b0_source 0 {ring_b0}
rb0 b0_source b0 5k
vb1 b1_source 0 {ring_b1}
rb1 b1_source b1 5k
vb2 b2_source 0 {ring_b2}
rb2 b2_source b2 5k
vb3 b3_source 0 {ring_b3}
rb3 b3_source b3 5k
ven en_source 0 pwl(0 {ring_enable_from} {ring_enable_at} {ring_enable_from} {ring_enable_at + 8e-11} {ring_supply})
ren en_source en 5k

* ring
xvco vdd 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco

* the other lanes' tap buffers
xothers0 vdd 0 ph0 ph0_others lane_input m={ring_lanes}
cothers0 ph0_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers1 vdd 0 ph1 ph1_others lane_input m={ring_lanes}
cothers1 ph1_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers2 vdd 0 ph2 ph2_others lane_input m={ring_lanes}
cothers2 ph2_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers3 vdd 0 ph3 ph3_others lane_input m={ring_lanes}
cothers3 ph3_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers4 vdd 0 ph4 ph4_others lane_input m={ring_lanes}
cothers4 ph4_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers5 vdd 0 ph5 ph5_others lane_input m={ring_lanes}
cothers5 ph5_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers6 vdd 0 ph6 ph6_others lane_input m={ring_lanes}
cothers6 ph6_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers7 vdd 0 ph7 ph7_others lane_input m={ring_lanes}
cothers7 ph7_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers8 vdd 0 ph8 ph8_others lane_input m={ring_lanes}
cothers8 ph8_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers9 vdd 0 ph9 ph9_others lane_input m={ring_lanes}
cothers9 ph9_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers10 vdd 0 ph10 ph10_others lane_input m={ring_lanes}
cothers10 ph10_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers11 vdd 0 ph11 ph11_others lane_input m={ring_lanes}
cothers11 ph11_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers12 vdd 0 ph12 ph12_others lane_input m={ring_lanes}
cothers12 ph12_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers13 vdd 0 ph13 ph13_others lane_input m={ring_lanes}
cothers13 ph13_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers14 vdd 0 ph14 ph14_others lane_input m={ring_lanes}
cothers14 ph14_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
xothers15 vdd 0 ph15 ph15_others lane_input m={ring_lanes}
cothers15 ph15_others 0 {ring_lanes * 5e-15}  $ the tap inverter and its wiring, 5 fF a lane
