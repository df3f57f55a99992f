# Saturation margins over a sweep

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    if {[llength $argv] == 0} {
        error "usage: post_margin.tcl SWEEP_FILE ..."
    }

    # Keep the least value of each group and its sweep point, over every file
    set groups {}
    foreach file $argv {
        set record [measure::read_wrdata [measure::data_path $file]]
        set sweep [measure::scale $record]
        foreach name [lrange [dict get $record names] 1 end] {
            if {![regexp {^(.*?)__(.*)$} $name -> group device]} {
                error "$file: column $name is not named GROUP__DEVICE"
            }
            if {$group eq "" || $device eq ""} {
                error "$file: column $name has an empty group or device name"
            }
            set index 0
            foreach value [measure::real $record $name] {
                if {![dict exists $groups $group] || $value < [lindex [dict get $groups $group] 0]} {
                    dict set groups $group [list $value [lindex $sweep $index]]
                }
                incr index
            }
        }
    }

    dict for {group worst} $groups {
        lassign $worst margin at
        measure::figure ${group}_margin_mv [expr {$margin * 1e3}]
        measure::figure ${group}_margin_at $at
    }
}
