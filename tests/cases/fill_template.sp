* fill test deck
vsupply vdd 0 {{vdd}}
rload vdd out {{load}}
.end
