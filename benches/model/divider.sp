* divider delay at {{mhz}} MHz, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vdd vdd 0 {{vdd}}

* ph0 with real edges, released from reset early in a high half
vclock_src clock_src 0 pulse(0 {{vdd}} 0 {{edge}} {{edge}} {{high}} {{period}})
xclock_inv clock_mid clock_src vdd 0 sg13g2_inv_1
xclock_drive ph0 clock_mid vdd 0 sg13g2_inv_4
vreset_src reset_src 0 pwl({{reset}})
xreset rst_b reset_src vdd 0 sg13g2_inv_1

xdivider vdd 0 ph0 rst_b div2 fb divider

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
tran {{step}} {{stop}} 0 {{max_step}}
wrdata divider.txt v(ph0) v(fb) v(rst_b)
.endc
.end
