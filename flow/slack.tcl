# ------------------------------------------------------------------------------
# slack.tcl  routed logic's slack at one corner, 5% derate
# ------------------------------------------------------------------------------
set corner  $::env(CUEVA_CORNER)
set results $::env(CUEVA_RESULTS)
set report  $::env(CUEVA_REPORT)

# design and parasitics
foreach lib $::env(CUEVA_LIBS) {
  read_liberty $lib
}
read_db   $results/6_final.odb
read_sdc  $::env(CUEVA_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# constraints
check_setup -verbose > $report.checks

# paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -violators >> $report

# figures, in seconds
puts "corner $corner"
puts "setup_slack_s [sta::worst_slack_cmd max]"
puts "hold_slack_s [sta::worst_slack_cmd min]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
