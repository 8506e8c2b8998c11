# timing repair once the tree is built, against the SDC with propagated clocks
set ::clock_tree_built 1
source $::env(BADTICK_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
