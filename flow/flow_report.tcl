# Sequencer flow reports

package require json

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Accept a finite decimal number only (no nan, inf or hex)
proc flow_report::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Read one corner's timing report: "key value" lines, every key once
proc flow_report::read_corner {path} {
    set keys {setup_ns hold_ns antenna_nets}
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "unparsed line in $path: $line"
        }
        lassign $line key value
        if {$key ni $keys} {
            error "unknown key $key in $path"
        }
        if {[dict exists $values $key]} {
            error "key $key appears twice in $path"
        }
        if {![is_number $value]} {
            error "$key in $path is not a number: $value"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$key is missing from $path"
        }
    }
    if {![string is integer -strict [dict get $values antenna_nets]] || [dict get $values antenna_nets] < 0} {
        error "antenna_nets in $path is not a count"
    }

    # OpenSTA gives 1e30 s where no path was timed (no clock, say)
    foreach key {setup_ns hold_ns} {
        if {abs([dict get $values $key]) >= 1e6} {
            error "no path was timed for $key in $path"
        }
    }
    return $values
}

# Read the detailed router's final violation count from its metrics
proc flow_report::read_route_drc {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "route metrics $path are not JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$key is missing from $path"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "$key in $path is not a count: $count"
    }
    return $count
}

# Combine the corners: violations add up, the least slack wins
proc flow_report::summary {drc corners} {
    if {[dict size $corners] == 0} {
        error "no corner was reported"
    }
    set antenna 0
    set worst ""
    dict for {corner values} $corners {
        set antenna [expr {max($antenna, [dict get $values antenna_nets])}]
        foreach key {setup_ns hold_ns} {
            set slack [dict get $values $key]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return [dict create route_violations [expr {$drc + $antenna}] worst_slack_ns $worst]
}
