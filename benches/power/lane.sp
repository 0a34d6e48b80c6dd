* one lane on every tap, and the next stage on its clock
xlane vdd_lane 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 p0 p1 p2 p3 load lane_rst_b clk lane
xnext clk_next clk vdd_bench 0 sg13g2_buf_4
cnext clk_next 0 5e-15  $ estimated wire load of the lane clock's next stage
