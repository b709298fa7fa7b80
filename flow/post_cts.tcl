# After the clock tree: the SDC again with the tree built (its port budgets then count from the mean
# clock arrival at the registers), timing repair at both corners, and legal placement.
set ::clock_tree_built 1
source $::env(SINC3_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
