# port budgets and exceptions again, now against the built tree
set ::clock_tree_built 1
read_sdc $::env(COPTRA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
