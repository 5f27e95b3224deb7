# ROUTED DESIGN AT ONE CORNER
foreach liberty $::env(TABLE_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TABLE_RESULTS)/6_final.odb
read_spef $::env(TABLE_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(TABLE_SDC)

# The SDC sets the port loads after the parasitics, and such a load is timed
# wrongly until the SPEF is read again.
read_spef $::env(TABLE_RESULTS)/6_final.spef

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set decode [find_timing_paths -from [get_ports {state[*]}] -to [get_ports {steer[*]}] -path_delay max]
if {[llength $decode] != 1} {
  error "found [llength $decode] paths from state to steer"
}
set arrival [get_property [lindex [get_property [lindex $decode 0] points] end] arrival]
puts "state_to_steer_ns = [format %.4f $arrival]"

# WORST PATHS
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
