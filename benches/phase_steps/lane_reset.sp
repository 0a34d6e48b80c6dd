* lane 0's reset state with its taps held at the running ring's levels, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vsupply vdd 0 {{vdd}}

* taps, words, load low and reset asserted
vph0 ph0_source 0 {{ph0}}
rph0 ph0_source ph0 2k
vph1 ph1_source 0 {{ph1}}
rph1 ph1_source ph1 2k
vph2 ph2_source 0 {{ph2}}
rph2 ph2_source ph2 2k
vph3 ph3_source 0 {{ph3}}
rph3 ph3_source ph3 2k
vph4 ph4_source 0 {{ph4}}
rph4 ph4_source ph4 2k
vph5 ph5_source 0 {{ph5}}
rph5 ph5_source ph5 2k
vph6 ph6_source 0 {{ph6}}
rph6 ph6_source ph6 2k
vph7 ph7_source 0 {{ph7}}
rph7 ph7_source ph7 2k
vph8 ph8_source 0 {{ph8}}
rph8 ph8_source ph8 2k
vph9 ph9_source 0 {{ph9}}
rph9 ph9_source ph9 2k
vph10 ph10_source 0 {{ph10}}
rph10 ph10_source ph10 2k
vph11 ph11_source 0 {{ph11}}
rph11 ph11_source ph11 2k
vph12 ph12_source 0 {{ph12}}
rph12 ph12_source ph12 2k
vph13 ph13_source 0 {{ph13}}
rph13 ph13_source ph13 2k
vph14 ph14_source 0 {{ph14}}
rph14 ph14_source ph14 2k
vph15 ph15_source 0 {{ph15}}
rph15 ph15_source ph15 2k
vf0 f0_source 0 {{f0}}
rf0 f0_source f0 2k
vf1 f1_source 0 {{f1}}
rf1 f1_source f1 2k
vf2 f2_source 0 {{f2}}
rf2 f2_source f2 2k
vf3 f3_source 0 {{f3}}
rf3 f3_source f3 2k
vf4 f4_source 0 {{f4}}
rf4 f4_source f4 2k
vf5 f5_source 0 {{f5}}
rf5 f5_source f5 2k
vf6 f6_source 0 {{f6}}
rf6 f6_source f6 2k
vf7 f7_source 0 {{f7}}
rf7 f7_source f7 2k
vf8 f8_source 0 {{f8}}
rf8 f8_source f8 2k
vf9 f9_source 0 {{f9}}
rf9 f9_source f9 2k
vf10 f10_source 0 {{f10}}
rf10 f10_source f10 2k
vf11 f11_source 0 {{f11}}
rf11 f11_source f11 2k
vf12 f12_source 0 {{f12}}
rf12 f12_source f12 2k
vf13 f13_source 0 {{f13}}
rf13 f13_source f13 2k
vf14 f14_source 0 {{f14}}
rf14 f14_source f14 2k
vf15 f15_source 0 {{f15}}
rf15 f15_source f15 2k
vp0 p0_source 0 {{p0}}
rp0 p0_source p0 2k
vp1 p1_source 0 {{p1}}
rp1 p1_source p1 2k
vp2 p2_source 0 {{p2}}
rp2 p2_source p2 2k
vp3 p3_source 0 {{p3}}
rp3 p3_source p3 2k
vload0 load0_source 0 0
rload0 load0_source load0 2k
vrst_b rst_b_source 0 0
rrst_b rst_b_source rst_b 2k

xlane vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 p0 p1 p2 p3 load0 rst_b clk lane

.options method=trap klu

.control
set num_threads=1
set filetype=ascii
tran 10p 3n 0 50p uic
write lane_reset.raw
quit
.endc
.end
