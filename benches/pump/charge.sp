* pump charge against phase error, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}
.include {{branch}}

vdd vdd 0 {{vdd}}
vlow_in low_in 0 {{vdd}}
xlow low low_in vdd 0 sg13g2_inv_1

* shared bias
xbias vdd 0 low nring ncp pcp vmid bias
cncp ncp 0 22f  $ estimated wire load, 200 um from the bias to the pump and two via stacks
cpcp pcp 0 22f  $ estimated wire load, as ncp
cvmid vmid 0 22f  $ estimated wire load, as ncp

* reference and five feedback phases
vref ref_source 0 pulse(0 {{vdd}} {{ref_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb0 fb_source0 0 pulse(0 {{vdd}} {{fb0_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb1 fb_source1 0 pulse(0 {{vdd}} {{fb1_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb2 fb_source2 0 pulse(0 {{vdd}} {{fb2_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb3 fb_source3 0 pulse(0 {{vdd}} {{fb3_delay}} {{edge}} {{edge}} {{high}} {{period}})
vfb4 fb_source4 0 pulse(0 {{vdd}} {{fb4_delay}} {{edge}} {{edge}} {{high}} {{period}})

* branches, each pump's output through a meter
xbranch0 vdd ref_source fb_source0 ncp pcp vmid low out0 vctrl0 pump_branch
vmeter0 out0 vctrl0 0
xbranch1 vdd ref_source fb_source1 ncp pcp vmid low out1 vctrl1 pump_branch
vmeter1 out1 vctrl1 0
xbranch2 vdd ref_source fb_source2 ncp pcp vmid low out2 vctrl2 pump_branch
vmeter2 out2 vctrl2 0
xbranch3 vdd ref_source fb_source3 ncp pcp vmid low out3 vctrl3 pump_branch
vmeter3 out3 vctrl3 0
xbranch4 vdd ref_source fb_source4 ncp pcp vmid low out4 vctrl4 pump_branch
vmeter4 out4 vctrl4 0

.ic {{initial}}

.control
set num_threads=1
option method=trap
* with the default reltol a pfd and pump deck can stop at a reference edge on timestep too small
option reltol=1e-4
tran {{step}} {{stop}} 0 {{max_step}}
wrdata charge.txt i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4)
.endc
.end
