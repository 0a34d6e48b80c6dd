* ring open loop with current injection and charge kicks, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}
.include {{tap_loads}}

* supplies, bias and the pump's mirror inputs
vring vdd_ring 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vload vdd_load 0 {{vdd}}
vpd pd_source 0 0
rpd pd_source pd 5k
xbias vdd_bias 0 pd nring ncp pcp vmid bias
xncp vdd_bias ncp 0 0 sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ pump mirror input
xpcp 0 pcp vdd_bias vdd_bias sg13_lv_pmos w=18u l=1u ad=6.12p as=6.12p pd=36.68u ps=36.68u  $ pump mirror input

* control at the preset point, vctrl set by alter
vvctrl vctrl_source 0 {{vctrl}}
rvctrl vctrl_source vctrl 10k
vb0 b0_source 0 {{b0}}
rb0 b0_source b0 5k
vb1 b1_source 0 {{b1}}
rb1 b1_source b1 5k
vb2 b2_source 0 {{b2}}
rb2 b2_source b2 5k
vb3 b3_source 0 {{b3}}
rb3 b3_source b3 5k
ven en_source 0 pulse(0 {{vdd}} {{enable_at}} {{edge}} {{edge}} 1 2)
ren en_source en 5k

* ring and its loads
xvco vdd_ring 0 vctrl b0 b1 b2 b3 nring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vco
xloads vdd_load ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tap_loads

* probes, set by alter: extra sink current on the pmos mirror gate, extra source current on the nmos one,
* and charge kicks into the stage output that drives ph0
ips xvco.ps 0 dc 0
ins 0 xvco.ns dc 0
ikick 0 xvco.{{stage_node}} pwl({{kicks}})

* start from the state that en low forces
{{nodesets}}

.options method=trap trtol=20

.control
set num_threads=1
{{analyses}}
quit
.endc
.end
