# ------------------------------------------------------------------------------
# post_cts.tcl  Port budgets against the built tree, then repair
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(BATON_SDC)
estimate_parasitics -placement
repair_timing_helper
source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
