current_design pll_ctrl

# clocks
# div2 is the ring over two at its fastest during the band search, band 15 at vmid at ff_1v26_m40c, which the
# ring bench's tuning table gives as 1056.9 MHz on the extracted vco (528.5 MHz here)
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
create_clock -name div2 -period 1.89 [get_ports div2]

set_clock_uncertainty -setup 0.20 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
set_clock_uncertainty -setup 0.10 [get_clocks div2]
set_clock_uncertainty -hold 0.05 [get_clocks div2]
set_clock_transition 0.15 [get_clocks {clk_ref div2}]

# 5% on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port and outputs, all on clk_ref
# The register port and the outputs get a fifth of the reference period each for the top level's wiring.
set register_inputs [get_ports {reg_write reg_address* reg_data*}]
set_input_delay -max 8.0 -clock clk_ref $register_inputs
set_input_delay -min 0.5 -clock clk_ref $register_inputs
set_output_delay -max 8.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# reset
# rst_n reaches only the clear pins of the two reset synchronisers, and each releases its own domain's
# resets on its second clock edge, so the paths from the port carry no timing.
set_false_path -from [get_ports rst_n]

# crossings
# The enable and ack bits cross through two flops, and the held count is read on clk_ref only after ack
# has crossed, at least two reference cycles after the word settles. Every crossing path is held to one div2
# period without clock latency, so the bus settles long before it is read, and to no less than zero for hold.
set_max_delay 1.89 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div2]
set_max_delay 1.89 -ignore_clock_latency -from [get_clocks div2] -to [get_clocks clk_ref]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div2]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks div2] -to [get_clocks clk_ref]
