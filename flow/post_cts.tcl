# ------------------------------------------------------------------------------
# post_cts.tcl  Port budgets against the built tree, then repair
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(BATON_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
