# The port budgets follow the built tree, so the constraints are read again before timing is repaired.
set ::clock_tree_built 1
source $::env(HERQUA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
