* settling run, fitted oscillator and divider
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

* supply and static controls
vsupply vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
rpd pd low 10k
rhold hold low 10k

* reference through a source resistance
vreference reference_source 0 pulse(0 {{vdd}} {{reference_delay}} {{edge}} {{edge}} {{reference_width}} {{reference_period}})
rreference reference_source ref 2k
cref ref 0 20f  $ estimated wire load, about 180 um from the pad side and two via stacks

* bias, pfd, pump and filter on transistors
xbias vdd 0 pd nring ncp pcp vmid bias
xpfd vdd 0 ref fb up up_b dn dn_b pfd
xpump vdd 0 up up_b dn dn_b ncp pcp vmid hold vctrl charge_pump
xfilter vctrl 0 loop_filter
cvctrl vctrl 0 22f  $ estimated wire load, as in the loop's wiring
cfb fb 0 20f  $ estimated wire load and the logic's flop, as in the loop

* the oscillator's phase in ring cycles, from the fitted frequency in Hz
* The coefficients go into the expression as numbers, not as .param names, because numparam passes
* some values on one ulp off and the loop's edges move by picoseconds.
bring 0 cycles i=({{fit0}} + {{fit1}}*v(vctrl) + {{fit2}}*pow(v(vctrl),2))*1e-12
cring cycles 0 1p

* the fitted divider
bdivider divider_out 0 v={{vdd}}*(0.5+0.5*tanh(100*sin(2*pi*v(cycles)/{{divide}})))
rdivider divider_out fb 2k

.ic v(cycles)={{start_cycles}}
.ic v(vctrl)={{vctrl}} v(xfilter.vc1)={{vctrl}}

* A 10 Gohm shunt on every node gives the operating point a path at its floating nodes. Without it
* ngspice falls back to a transient op at some corners and loses the initial vctrl.
.options method=trap rshunt=1e10

.control
set num_threads=1
save {{saved}}
tran 10p {{stop}} 0 {{maxstep}}
wrdata trace.txt {{saved}}
.endc
.end
