* ring with all four lanes' tap buffers, {{corner}}
.include {{header}}
.include {{netlist}}
.include {{stdcells}}

vsupply vdd 0 {{vdd}}
.param ring_supply={{vdd}} ring_vctrl={{vctrl}} ring_enable_from=0 ring_enable_at={{enable_at}}
.param ring_b0={{b0}} ring_b1={{b1}} ring_b2={{b2}} ring_b3={{b3}} ring_lanes={{lanes}}
.include {{fixture}}

.options method=trap klu

.control
set num_threads=1
{{analysis}}
quit
.endc
.end
