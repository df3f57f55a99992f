# Mean supply current over a window

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    if {$argc != 3} {
        error "usage: post_supply.tcl NAME T0_US T1_US"
    }
    lassign $argv name start_text stop_text
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "bad figure name '$name'"
    }
    set start [expr {[measure::number $start_text T0_US] * 1e-6}]
    set stop [expr {[measure::number $stop_text T1_US] * 1e-6}]

    # Add the reference current to the supply current
    set record [measure::read_wrdata [measure::data_path supply_tran.txt]]
    measure::require_scale $record time
    set total [lmap idd [measure::real $record idd] iref [measure::real $record iref] {
        expr {$idd + $iref}
    }]

    measure::figure $name [expr {[measure::mean [measure::scale $record] $total $start $stop] * 1e6}]
}
