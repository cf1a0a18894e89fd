# Timing repair after CTS, against port budgets from the built tree
set ::clock_tree_built 1
source $::env(BIST_SDC)
repair_timing_helper
detailed_placement
