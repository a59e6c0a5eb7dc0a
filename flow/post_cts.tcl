# port budgets move to the registers' mean clock arrival once the tree is built
set ::clock_tree_built 1
source $::env(LORBAND_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
