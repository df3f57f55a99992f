# Sequencer through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_report.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc tail_log {path} {
    if {[file isfile $path]} {
        set channel [open $path r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
}

# Find the work folder, the flow and the kit
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    fail "usage: tclsh flow/run_flow.tcl WORK_FOLDER"
}
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    set env(FLOW_HOME) /opt/orfs/flow
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "no stock flow at FLOW_HOME = $env(FLOW_HOME)"
}
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corner_libs [dict create \
        slow [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v60.lib] \
        fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
dict for {corner lib} $corner_libs {
    if {![file isfile $lib]} {
        fail "the $corner corner's Liberty $lib is missing"
    }
}

# Start from an empty work folder. Yosys's abc hangs under a long TMPDIR.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set env(TMPDIR) /tmp

# Run synthesis, placement, clock tree and routing
set log [file join $work flow.log]
puts "flow: stock flow on sky130hd, log in $log"
set config [file join $root flow config.mk]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work finish >& $log}]} {
    tail_log $log
    fail "the stock flow failed (log: $log)"
}
set design [file join sky130hd hoalif_seq base]
set results [file join $work results $design]
foreach name {6_final.odb 6_final.spef 6_final.v} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}
puts "flow: routed, final netlist [file join $results 6_final.v]"

# Read the detailed router's violations
if {[catch {flow_report::read_route_drc [file join $work logs $design 5_2_route.json]} drc]} {
    fail $drc
}
puts "flow: $drc violations after detailed routing"

# Time each corner in its own OpenROAD session
set corners [dict create]
dict for {corner lib} $corner_libs {
    set report [file join $work timing_$corner.txt]
    set corner_log [file join $work timing_$corner.log]
    file delete $report
    set env(FLOW_LIB) $lib
    set env(FLOW_ODB) [file join $results 6_final.odb]
    set env(FLOW_SDC) [file join $root flow hoalif_seq.sdc]
    set env(FLOW_SPEF) [file join $results 6_final.spef]
    set env(FLOW_REPORT) $report
    if {[catch {exec openroad -exit -no_init [file join $root flow report_timing.tcl] >& $corner_log}]} {
        tail_log $corner_log
        fail "timing at the $corner corner failed (log: $corner_log)"
    }
    if {[catch {flow_report::read_corner $report} values]} {
        fail $values
    }
    dict set corners $corner $values
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns, %d antenna nets" \
            $corner [dict get $values setup_ns] [dict get $values hold_ns] [dict get $values antenna_nets]]
}

# Print the figures
set summary [flow_report::summary $drc $corners]
puts "route_violations = [dict get $summary route_violations]"
puts [format "worst_slack_ns = %.4f" [dict get $summary worst_slack_ns]]
