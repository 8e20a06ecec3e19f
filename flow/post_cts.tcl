# ports against the built tree, then the repair that the stock step skipped
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
