* the core as the wiring tests expect it

.subckt lorband_core vdd vss in out
xa vdd vss in link cell_a
xb vdd vss link out cell_a
.ends lorband_core
