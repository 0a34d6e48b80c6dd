* held ring, bias network noise, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

* supplies, bias and the pump's mirror inputs
vring vdd_ring 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vpd pd_source 0 0
rpd pd_source pd 5k
xbias vdd_bias 0 pd nring ncp pcp vmid bias
xncp vdd_bias ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd_bias vdd_bias sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input

* control at the preset point; en high as in operation, so the band filter's bypass is off, and
* the operating point is the ring's latched dc state
vvctrl vctrl 0 {{vctrl}} ac 1
vb0 b0 0 {{b0}}
vb1 b1 0 {{b1}}
vb2 b2 0 {{b2}}
vb3 b3 0 {{b3}}
ven en 0 {{vdd}}

* ring, with the stage mirror gates read out
xvco vdd_ring 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco

* ring frequency deviation as a voltage, 1 V a hertz, from the gate voltages and the measured df/dv
eps frequency_ps 0 xvco.ps 0 {{gain_ps}}
ens frequency frequency_ps xvco.ns 0 {{gain_ns}}

.control
set num_threads=1
{{analyses}}
quit
.endc
.end
