# Sequencer timing at one corner

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "error: $name is not set"
    exit 1
  }
}

# Load the routed block at this corner alone
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Apply the sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Write the worst slacks in ns, and the antenna check of the final database
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set antenna_nets [check_antennas]

set report [open $::env(FLOW_REPORT) w]
puts $report "setup_ns $setup"
puts $report "hold_ns $hold"
puts $report "antenna_nets $antenna_nets"
close $report
exit 0
