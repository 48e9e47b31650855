# both CNT clocks, then the repair that the stock step skips
set ::clock_tree_built 1
source $::env(RAPLOCK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
