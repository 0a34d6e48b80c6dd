.subckt divider vdd vss clk rst_b div2 div16

* clock input and reset
xin_n clock_1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ light on ph0: with xin_p, a seventh of a lane input's gate area
xin_p clock_1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ light on ph0
xreset_n reset rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static control
xreset_p reset rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static control
cclk clk vss 5f  $ estimated wire load, 40 um from the ph0 tap and one via stack
creset reset vss 4f  $ estimated wire load, 30 um to four stages and one via stack

* stage 1
xs1_a_p1 a1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ three in series
xs1_a_p3 h1 reset a1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ three in series, opens in reset
xs1_a_p2 x1 clock_1 h1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ three in series
xs1_a_n x1 q1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clocked at the full ph0 rate
xs1_a_r x1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds x low in reset, so release is not taken as a clock edge
xs1_b_p y1 clock_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ clocked at the full ph0 rate
xs1_b_n1 y1 x1 b1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ two in series
xs1_b_n2 b1 clock_1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ two in series
xs1_b_r y1 rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds y high in reset
xs1_c_p q1 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ clocked at the full ph0 rate
xs1_c_n1 q1 clock_1 f1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ two in series
xs1_c_n2 f1 y1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ two in series
xs1_c_r q1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds q low in reset
xs1_o_n clock_2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ keeps the next stage off the dynamic output
xs1_o_p clock_2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ keeps the next stage off the dynamic output
cq1 q1 vss 1f  $ estimated wire load, 10 um
cclock_2 clock_2 vss 1f  $ estimated wire load, 10 um

* stage 2
xs2_a_p1 a2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ three in series
xs2_a_p3 h2 reset a2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ three in series, opens in reset
xs2_a_p2 x2 clock_2 h2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ three in series
xs2_a_n x2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ half rate, half size
xs2_a_r x2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds x low in reset, so release is not taken as a clock edge
xs2_b_p y2 clock_2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ half rate, half size
xs2_b_n1 y2 x2 b2 vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ two in series
xs2_b_n2 b2 clock_2 vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ two in series
xs2_b_r y2 rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds y high in reset
xs2_c_p q2 y2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ half rate, half size
xs2_c_n1 q2 clock_2 f2 vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ two in series
xs2_c_n2 f2 y2 vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ two in series
xs2_c_r q2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds q low in reset
xs2_o_n clock_3 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ keeps the next stage off the dynamic output
xs2_o_p clock_3 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ keeps the next stage off the dynamic output
cq2 q2 vss 1f  $ estimated wire load, 10 um
cclock_3 clock_3 vss 1f  $ estimated wire load, 10 um

* stage 3
xs3_a_p1 a3 q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ three in series
xs3_a_p3 h3 reset a3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ three in series, opens in reset
xs3_a_p2 x3 clock_3 h3 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ three in series
xs3_a_n x3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ slow stage, near minimum
xs3_a_r x3 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds x low in reset, so release is not taken as a clock edge
xs3_b_p y3 clock_3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ slow stage, near minimum
xs3_b_n1 y3 x3 b3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs3_b_n2 b3 clock_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs3_b_r y3 rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds y high in reset
xs3_c_p q3 y3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ slow stage, near minimum
xs3_c_n1 q3 clock_3 f3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs3_c_n2 f3 y3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs3_c_r q3 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds q low in reset
xs3_o_n clock_4 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ keeps the next stage off the dynamic output
xs3_o_p clock_4 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ keeps the next stage off the dynamic output
cq3 q3 vss 1f  $ estimated wire load, 10 um
cclock_4 clock_4 vss 1f  $ estimated wire load, 10 um

* stage 4
xs4_a_p1 a4 q4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ three in series
xs4_a_p3 h4 reset a4 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ three in series, opens in reset
xs4_a_p2 x4 clock_4 h4 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ three in series
xs4_a_n x4 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ slow stage, near minimum
xs4_a_r x4 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds x low in reset, so release is not taken as a clock edge
xs4_b_p y4 clock_4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ slow stage, near minimum
xs4_b_n1 y4 x4 b4 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs4_b_n2 b4 clock_4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs4_b_r y4 rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds y high in reset
xs4_c_p q4 y4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ slow stage, near minimum
xs4_c_n1 q4 clock_4 f4 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs4_c_n2 f4 y4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two in series
xs4_c_r q4 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds q low in reset
cq4 q4 vss 1f  $ estimated wire load, 10 um

* outputs
xdiv2_n1 div2_b q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ light load on the first stage
xdiv2_p1 div2_b q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ light load on the first stage
xdiv2_n2 div2 div2_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the counter wire
xdiv2_p2 div2 div2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the counter wire
xdiv16_n1 div16_b q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ light load on the last stage
xdiv16_p1 div16_b q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ light load on the last stage
xdiv16_n2 div16 div16_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sharp edge into the pfd
xdiv16_p2 div16 div16_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ sharp edge into the pfd

.ends
