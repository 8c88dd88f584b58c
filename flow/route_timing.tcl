# Routed sequencer timing
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# Write each corner's worst slacks
set report [open $::env(REPORTS_DIR)/5_route_timing.txt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_ns $corner [sta::worst_slack -max -scene $corner]"
  puts $report "hold_slack_ns $corner [sta::worst_slack -min -scene $corner]"
}

# Write the electrical rule violations over both corners
# Read the fanout limit first, since counting fanout before it crashes OpenSTA.
sta::max_fanout_check_limit
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
puts $report "end"
close $report

# Log the worst paths
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
