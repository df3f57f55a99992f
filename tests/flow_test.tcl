# Flow report tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_report.tcl]
set cases [file join $root tests cases]
source [file join $root tests checks.tcl]

# Read one corner
set slow [flow_report::read_corner [file join $cases flow_corner_slow.txt]]
set fast [flow_report::read_corner [file join $cases flow_corner_fast.txt]]
check_equal "corner setup slack" [dict get $slow setup_ns] 997.1004428790793
check_equal "corner hold slack" [dict get $slow hold_ns] 0.8234248516103619
check_equal "corner antenna nets" [dict get $fast antenna_nets] 2

# Reject broken corner reports
check_error "corner report missing" {flow_report::read_corner [file join $cases flow_corner_none.txt]}
check_error "corner report garbled" {flow_report::read_corner [file join $cases flow_corner_garbled.txt]}
check_error "corner report without hold" {flow_report::read_corner [file join $cases flow_corner_no_hold.txt]}
check_error "corner report with nan" {flow_report::read_corner [file join $cases flow_corner_nan.txt]}
check_error "corner report with nothing timed" {flow_report::read_corner [file join $cases flow_corner_untimed.txt]}
check_error "corner report with a key twice" {flow_report::read_corner [file join $cases flow_corner_twice.txt]}

# Read the router's final count, not an iteration's
check_equal "route violations" [flow_report::read_route_drc [file join $cases flow_route_metrics.json]] 1
check_error "route metrics missing" {flow_report::read_route_drc [file join $cases flow_route_none.json]}
check_error "route metrics without a final count" {flow_report::read_route_drc [file join $cases flow_route_no_drc.json]}
check_error "route metrics truncated" {flow_report::read_route_drc [file join $cases flow_route_truncated.json]}

# Pick the least slack and the most antenna nets, in both orders
foreach {order corners} [list \
        "slow first" [dict create slow $slow fast $fast] \
        "fast first" [dict create fast $fast slow $slow]] {
    set summary [flow_report::summary 1 $corners]
    check_equal "worst slack, $order" [dict get $summary worst_slack_ns] 0.09124978808617418
    check_equal "violations, $order" [dict get $summary route_violations] 3
}
set late [dict create setup_ns -0.5 hold_ns 0.3 antenna_nets 0]
set summary [flow_report::summary 0 [dict create slow $late fast $fast]]
check_equal "negative setup slack wins" [dict get $summary worst_slack_ns] -0.5
check_error "no corner" {flow_report::summary 0 [dict create]}

puts "flow report tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
