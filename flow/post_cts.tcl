# the port delays count from the mean clock arrival, known once the tree is built
set ::clock_tree_built 1
read_sdc $::env(AKENO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
