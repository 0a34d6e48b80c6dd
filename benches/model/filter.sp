* loop filter admittance, {{corner}}
.include {{header}}
.include {{netlist}}

vdrive vctrl 0 dc {{vctrl}} ac 1
xfilter vctrl 0 loop_filter

.control
set num_threads=1
ac dec {{per_decade}} {{start}} {{stop}}
let conductance = -real(i(vdrive))
let susceptance = -imag(i(vdrive))
let hertz = real(frequency)
wrdata filter.txt hertz conductance susceptance
.endc
.end
