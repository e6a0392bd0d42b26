# The port budgets are set again against the built tree before timing is repaired.
set ::clock_tree_built 1
source $::env(OUTSTEP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
