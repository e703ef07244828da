# ------------------------------------------------------------------------------
# corner_timing.tcl  Routed baton_ctrl timed at one corner alone
# ------------------------------------------------------------------------------
read_db $::env(BATON_ODB)
read_liberty $::env(BATON_LIB)

# ---------------------------------------------------------------- parasitics
define_process_corner -ext_model_index 0 $::env(BATON_CORNER)
extract_parasitics -ext_model_file $::env(BATON_RULES)

# The timer sees the extraction only once it is read back as SPEF
write_spef $::env(BATON_SPEF)
read_spef $::env(BATON_SPEF)

# ---------------------------------------------------------------- constraints
set ::clock_tree_built 1
source $::env(BATON_SDC)

# ---------------------------------------------------------------- reports
puts "corner $::env(BATON_CORNER)"
puts "liberty [file tail $::env(BATON_LIB)]"
puts "rules [file tail $::env(BATON_RULES)]"
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -digits 4 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 4 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -min_pulse_width -violators
report_cell_usage
report_design_area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts [format "%s_size_um %.2f %.2f" $name [expr {double([$box dx]) / $micron}] [expr {double([$box dy]) / $micron}]]
  puts [format "%s_area_um2 %.1f" $name [expr {double([$box dx]) * [$box dy] / $micron / $micron}]]
}
check_antennas
