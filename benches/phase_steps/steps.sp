* phase steps of the ring with four lanes' input buffers on every tap, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vsupply vdd 0 {{vdd}}

* bias and the pump's mirror inputs
vpd pd_source 0 0
rpd pd_source pd 5k
xbias vdd 0 pd nring ncp pcp vmid bias
xncp vdd ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd vdd sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input

* band and vctrl, both set by alter
vvctrl vctrl_source 0 {{vctrl}}
rvctrl vctrl_source vctrl 10k
vb0 b0_source 0 0
rb0 b0_source b0 5k
vb1 b1_source 0 0
rb1 b1_source b1 5k
vb2 b2_source 0 0
rb2 b2_source b2 5k
vb3 b3_source 0 0
rb3 b3_source b3 5k
ven en_source 0 pwl({{enable}})
ren en_source en 5k

* ring
xvco vdd 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco

* divider on ph0, out of reset and wired as in the loop
vdivider_reset divider_rst_b 0 {{vdd}}
xdivider vdd 0 ph0 divider_rst_b div2 fb divider
cfb fb 0 12f

* four lanes' input buffers on every tap, each loaded by its lane's tap inverter and wire (lane 0 is measured)
* The lanes behind the buffers are left out. With their latches and flops in reset the operating point had no
* solution after 12 and 19 minutes, even from nodesets of the converged ring and of a lane's own reset run, and
* a lane costs several times the ring's time a point.
xlanes0_0 vdd 0 ph0 lane0_tap0_b lane_input
clanes0_0 lane0_tap0_b 0 5e-15
xlanes1_0 vdd 0 ph0 lane1_tap0_b lane_input
clanes1_0 lane1_tap0_b 0 5e-15
xlanes2_0 vdd 0 ph0 lane2_tap0_b lane_input
clanes2_0 lane2_tap0_b 0 5e-15
xlanes3_0 vdd 0 ph0 lane3_tap0_b lane_input
clanes3_0 lane3_tap0_b 0 5e-15
xlanes0_1 vdd 0 ph1 lane0_tap1_b lane_input
clanes0_1 lane0_tap1_b 0 5e-15
xlanes1_1 vdd 0 ph1 lane1_tap1_b lane_input
clanes1_1 lane1_tap1_b 0 5e-15
xlanes2_1 vdd 0 ph1 lane2_tap1_b lane_input
clanes2_1 lane2_tap1_b 0 5e-15
xlanes3_1 vdd 0 ph1 lane3_tap1_b lane_input
clanes3_1 lane3_tap1_b 0 5e-15
xlanes0_2 vdd 0 ph2 lane0_tap2_b lane_input
clanes0_2 lane0_tap2_b 0 5e-15
xlanes1_2 vdd 0 ph2 lane1_tap2_b lane_input
clanes1_2 lane1_tap2_b 0 5e-15
xlanes2_2 vdd 0 ph2 lane2_tap2_b lane_input
clanes2_2 lane2_tap2_b 0 5e-15
xlanes3_2 vdd 0 ph2 lane3_tap2_b lane_input
clanes3_2 lane3_tap2_b 0 5e-15
xlanes0_3 vdd 0 ph3 lane0_tap3_b lane_input
clanes0_3 lane0_tap3_b 0 5e-15
xlanes1_3 vdd 0 ph3 lane1_tap3_b lane_input
clanes1_3 lane1_tap3_b 0 5e-15
xlanes2_3 vdd 0 ph3 lane2_tap3_b lane_input
clanes2_3 lane2_tap3_b 0 5e-15
xlanes3_3 vdd 0 ph3 lane3_tap3_b lane_input
clanes3_3 lane3_tap3_b 0 5e-15
xlanes0_4 vdd 0 ph4 lane0_tap4_b lane_input
clanes0_4 lane0_tap4_b 0 5e-15
xlanes1_4 vdd 0 ph4 lane1_tap4_b lane_input
clanes1_4 lane1_tap4_b 0 5e-15
xlanes2_4 vdd 0 ph4 lane2_tap4_b lane_input
clanes2_4 lane2_tap4_b 0 5e-15
xlanes3_4 vdd 0 ph4 lane3_tap4_b lane_input
clanes3_4 lane3_tap4_b 0 5e-15
xlanes0_5 vdd 0 ph5 lane0_tap5_b lane_input
clanes0_5 lane0_tap5_b 0 5e-15
xlanes1_5 vdd 0 ph5 lane1_tap5_b lane_input
clanes1_5 lane1_tap5_b 0 5e-15
xlanes2_5 vdd 0 ph5 lane2_tap5_b lane_input
clanes2_5 lane2_tap5_b 0 5e-15
xlanes3_5 vdd 0 ph5 lane3_tap5_b lane_input
clanes3_5 lane3_tap5_b 0 5e-15
xlanes0_6 vdd 0 ph6 lane0_tap6_b lane_input
clanes0_6 lane0_tap6_b 0 5e-15
xlanes1_6 vdd 0 ph6 lane1_tap6_b lane_input
clanes1_6 lane1_tap6_b 0 5e-15
xlanes2_6 vdd 0 ph6 lane2_tap6_b lane_input
clanes2_6 lane2_tap6_b 0 5e-15
xlanes3_6 vdd 0 ph6 lane3_tap6_b lane_input
clanes3_6 lane3_tap6_b 0 5e-15
xlanes0_7 vdd 0 ph7 lane0_tap7_b lane_input
clanes0_7 lane0_tap7_b 0 5e-15
xlanes1_7 vdd 0 ph7 lane1_tap7_b lane_input
clanes1_7 lane1_tap7_b 0 5e-15
xlanes2_7 vdd 0 ph7 lane2_tap7_b lane_input
clanes2_7 lane2_tap7_b 0 5e-15
xlanes3_7 vdd 0 ph7 lane3_tap7_b lane_input
clanes3_7 lane3_tap7_b 0 5e-15
xlanes0_8 vdd 0 ph8 lane0_tap8_b lane_input
clanes0_8 lane0_tap8_b 0 5e-15
xlanes1_8 vdd 0 ph8 lane1_tap8_b lane_input
clanes1_8 lane1_tap8_b 0 5e-15
xlanes2_8 vdd 0 ph8 lane2_tap8_b lane_input
clanes2_8 lane2_tap8_b 0 5e-15
xlanes3_8 vdd 0 ph8 lane3_tap8_b lane_input
clanes3_8 lane3_tap8_b 0 5e-15
xlanes0_9 vdd 0 ph9 lane0_tap9_b lane_input
clanes0_9 lane0_tap9_b 0 5e-15
xlanes1_9 vdd 0 ph9 lane1_tap9_b lane_input
clanes1_9 lane1_tap9_b 0 5e-15
xlanes2_9 vdd 0 ph9 lane2_tap9_b lane_input
clanes2_9 lane2_tap9_b 0 5e-15
xlanes3_9 vdd 0 ph9 lane3_tap9_b lane_input
clanes3_9 lane3_tap9_b 0 5e-15
xlanes0_10 vdd 0 ph10 lane0_tap10_b lane_input
clanes0_10 lane0_tap10_b 0 5e-15
xlanes1_10 vdd 0 ph10 lane1_tap10_b lane_input
clanes1_10 lane1_tap10_b 0 5e-15
xlanes2_10 vdd 0 ph10 lane2_tap10_b lane_input
clanes2_10 lane2_tap10_b 0 5e-15
xlanes3_10 vdd 0 ph10 lane3_tap10_b lane_input
clanes3_10 lane3_tap10_b 0 5e-15
xlanes0_11 vdd 0 ph11 lane0_tap11_b lane_input
clanes0_11 lane0_tap11_b 0 5e-15
xlanes1_11 vdd 0 ph11 lane1_tap11_b lane_input
clanes1_11 lane1_tap11_b 0 5e-15
xlanes2_11 vdd 0 ph11 lane2_tap11_b lane_input
clanes2_11 lane2_tap11_b 0 5e-15
xlanes3_11 vdd 0 ph11 lane3_tap11_b lane_input
clanes3_11 lane3_tap11_b 0 5e-15
xlanes0_12 vdd 0 ph12 lane0_tap12_b lane_input
clanes0_12 lane0_tap12_b 0 5e-15
xlanes1_12 vdd 0 ph12 lane1_tap12_b lane_input
clanes1_12 lane1_tap12_b 0 5e-15
xlanes2_12 vdd 0 ph12 lane2_tap12_b lane_input
clanes2_12 lane2_tap12_b 0 5e-15
xlanes3_12 vdd 0 ph12 lane3_tap12_b lane_input
clanes3_12 lane3_tap12_b 0 5e-15
xlanes0_13 vdd 0 ph13 lane0_tap13_b lane_input
clanes0_13 lane0_tap13_b 0 5e-15
xlanes1_13 vdd 0 ph13 lane1_tap13_b lane_input
clanes1_13 lane1_tap13_b 0 5e-15
xlanes2_13 vdd 0 ph13 lane2_tap13_b lane_input
clanes2_13 lane2_tap13_b 0 5e-15
xlanes3_13 vdd 0 ph13 lane3_tap13_b lane_input
clanes3_13 lane3_tap13_b 0 5e-15
xlanes0_14 vdd 0 ph14 lane0_tap14_b lane_input
clanes0_14 lane0_tap14_b 0 5e-15
xlanes1_14 vdd 0 ph14 lane1_tap14_b lane_input
clanes1_14 lane1_tap14_b 0 5e-15
xlanes2_14 vdd 0 ph14 lane2_tap14_b lane_input
clanes2_14 lane2_tap14_b 0 5e-15
xlanes3_14 vdd 0 ph14 lane3_tap14_b lane_input
clanes3_14 lane3_tap14_b 0 5e-15
xlanes0_15 vdd 0 ph15 lane0_tap15_b lane_input
clanes0_15 lane0_tap15_b 0 5e-15
xlanes1_15 vdd 0 ph15 lane1_tap15_b lane_input
clanes1_15 lane1_tap15_b 0 5e-15
xlanes2_15 vdd 0 ph15 lane2_tap15_b lane_input
clanes2_15 lane2_tap15_b 0 5e-15
xlanes3_15 vdd 0 ph15 lane3_tap15_b lane_input
clanes3_15 lane3_tap15_b 0 5e-15

* cycle counter, the falls of the measured lane's phase 0 input, for the runs' stops
* The bridge draws no current, so the counter loads no node. Event delays are 1 ps, not the default
* 1 ns, so a run stops one time point after the edge it needs.
acycles_in [lane0_tap0_b] [cycles_edge] cycles_adc
acycles_clock cycles_edge cycles_clock cycles_inverter
acycles0 cycles_one cycles_clock cycles_zero cycles_zero cycles_q0 cycles_q0b cycles_toggle
acycles1 cycles_one cycles_q0b cycles_zero cycles_zero cycles_q1 cycles_q1b cycles_toggle
acycles2 cycles_one cycles_q1b cycles_zero cycles_zero cycles_q2 cycles_q2b cycles_toggle
acycles3 cycles_one cycles_q2b cycles_zero cycles_zero cycles_q3 cycles_q3b cycles_toggle
acycles_one cycles_one cycles_high
acycles_zero cycles_zero cycles_low
acycles_out [cycles_q0 cycles_q1 cycles_q2 cycles_q3] [cycles_b0 cycles_b1 cycles_b2 cycles_b3] cycles_dac
bcycles cycles 0 v = v(cycles_b0) + 2 * v(cycles_b1) + 4 * v(cycles_b2) + 8 * v(cycles_b3)
.model cycles_adc adc_bridge(in_low={{half}} in_high={{half}} rise_delay=1e-12 fall_delay=1e-12)
.model cycles_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model cycles_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model cycles_high d_pullup
.model cycles_low d_pulldown
.model cycles_dac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)

* start from an operating point with en low
{{nodesets}}

* the step is held by maxstep, so a looser truncation test only drops edge points; xtrtol keeps it with
* the counter's event devices, which would otherwise force trtol to 1
.options method=trap trtol=20 xtrtol=20

.control
set num_threads=1
save {{vectors}}

* band search, vctrl trim and the measured run in this same run, because mismatch is drawn as the deck is read
{{analyses}}
quit
.endc
.end
