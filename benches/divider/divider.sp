* divider at {{mhz}} MHz, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vdd vdd 0 {{vdd}}
vsupply vdd vdd_divider 0

* ph0 as the tap buffer drives it, released from reset in a high half
vclock_src clock_src 0 pulse({{vdd}} 0 0 {{edge}} {{edge}} {{high}} {{period}})
xclock_inv clock_mid clock_src vdd 0 sg13g2_inv_2
xclock_drive tap clock_mid vdd 0 sg13g2_inv_8
xtap_n ph0_out tap 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ the vco's tap output stage, so ph0 has its edge rate
xtap_p ph0_out tap vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ the vco's tap output stage
ctap ph0_out 0 32f  $ the drawn vco's own wiring on a tap, from its extraction
xlanes vdd 0 ph0_out ph0_lanes lane_input m=4
cmux ph0_lanes 0 6e-14  $ four lanes' mux inputs and wiring, as in the ring bench
vclock_meter ph0_out ph0 0
vreset_src reset_src 0 pwl({{reset}})
xreset rst_b reset_src vdd 0 sg13g2_inv_1

xdivider vdd_divider 0 ph0 rst_b div2 fb divider

* next stages: the pfd on fb and the frequency counter's first flop on div2
vlow_in low_in 0 {{vdd}}
xlow low low_in vdd 0 sg13g2_inv_1
xpfd vdd 0 low fb up up_b dn dn_b pfd
xcounter count count_b div2 count_b vdd vdd 0 sg13g2_dfrbp_1
cfb fb 0 12f  $ estimated wire load, 100 um from the divider to the pfd and two via stacks
cdiv2 div2 0 12f  $ estimated wire load, 100 um from the divider to the counter and two via stacks

.control
set num_threads=1
option method=trap
option reltol=1e-4
tran {{step}} {{stop}} 0 {{max_step}}
wrdata divider.txt v(ph0) v(div2) v(fb) v(rst_b) i(vsupply) i(vclock_meter)
quit
.endc
.end
