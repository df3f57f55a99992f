# Output swing at 1 dB of gain change

source [file join [file dirname [info script]] measure.tcl]

# Interpolate y at x on a rising list xs, in log x
proc log_interp {xs ys x} {
    measure::interp [measure::log10_list $xs] $ys [expr {log10($x)}]
}

# One tone's runs, sorted by drive
proc band_runs {reference band t_start t_stop} {
    set freq [dict get $reference freq_$band]
    set runs {}
    dict for {name input} $reference {
        if {![regexp "^input_${band}_(\[0-9\]+)\$" $name -> level]} {
            continue
        }
        foreach part {cg follower sink} {
            if {![dict exists $reference ${part}_${band}_$level]} {
                error "swing.ref: no ${part}_${band}_$level"
            }
        }
        if {$input <= 0} {
            error "swing.ref: $name = $input is not a positive drive"
        }
        set record [measure::read_wrdata [measure::data_path swing_${band}_$level.txt]]
        measure::require_scale $record time
        set time [measure::scale $record]
        set wave [measure::real $record vdi]
        if {[lindex $time 0] > $t_start || [lindex $time end] < $t_stop} {
            error "swing_${band}_$level.txt does not cover $t_start to $t_stop s"
        }
        set first [measure::tone_amplitude $time $wave $freq $t_start $t_stop]
        set third [measure::tone_amplitude $time $wave [expr {3.0 * $freq}] $t_start $t_stop]
        if {$first <= 0} {
            error "swing_${band}_$level.txt holds no tone"
        }

        # Single-ended output level, half the differential tone
        lappend runs [list $input [expr {$first / 2.0}] [expr {$first / $input}] \
                [expr {20.0 * log10(max($third, 1e-30) / $first)}] \
                [dict get $reference cg_${band}_$level] \
                [dict get $reference follower_${band}_$level] \
                [dict get $reference sink_${band}_$level]]
    }
    if {[llength $runs] < 3} {
        error "swing.ref: tone $band has [llength $runs] levels, at least 3 are needed"
    }
    return [lsort -real -index 0 $runs]
}

# Output level where the gain first moves 1 dB from the smallest drive's,
# either way, and the runs up to that point
proc one_db_level {runs} {
    set reference_gain [lindex $runs 0 2]
    set previous [lindex $runs 0]
    set previous_change 0.0
    set count 1
    foreach run [lrange $runs 1 end] {
        incr count
        set change [expr {20.0 * log10([lindex $run 2] / $reference_gain)}]
        if {abs($change) >= 1.0} {
            set edge [expr {$change > 0 ? 1.0 : -1.0}]
            set fraction [expr {($edge - $previous_change) / ($change - $previous_change)}]
            set low [expr {log10([lindex $previous 1])}]
            set high [expr {log10([lindex $run 1])}]
            return [list [expr {10.0 ** ($low + $fraction * ($high - $low))}] [lrange $runs 0 $count-1]]
        }
        set previous $run
        set previous_change $change
    }
    error "the gain stays within 1 dB up to [format %.1f [expr {[lindex $previous 1] * 1e3}]] mV"
}

measure::run {
    set reference [measure::read_reference [measure::data_path swing.ref] {t_start t_stop freq_1 freq_2}]
    set t_start [dict get $reference t_start]
    set t_stop [dict get $reference t_stop]

    set swing {}
    set hd3 {}
    foreach band {1 2} name {2mhz 2p5mhz} {
        lassign [one_db_level [band_runs $reference $band $t_start $t_stop]] level runs
        set runs [lsort -real -index 1 $runs]
        set levels [lmap run $runs {lindex $run 1}]
        set half [expr {$level / 2.0}]
        if {$half < [lindex $levels 0]} {
            error "half the 1 dB level, [format %.1f [expr {$half * 1e3}]] mV, lies below the smallest run"
        }
        set distortion [log_interp $levels [lmap run $runs {lindex $run 3}] $half]
        measure::figure swing_${name}_mv [expr {$level * 1e3}]
        measure::figure hd3_${name}_dbc $distortion

        # Currents and sink margin at the 1 dB level
        measure::figure cg_min_${name}_ua [expr {1e6 * [log_interp $levels [lmap run $runs {lindex $run 4}] $level]}]
        measure::figure follower_min_${name}_ua [expr {1e6 * [log_interp $levels [lmap run $runs {lindex $run 5}] $level]}]
        measure::figure sink_margin_${name}_mv [expr {1e3 * [log_interp $levels [lmap run $runs {lindex $run 6}] $level]}]
        lappend swing [expr {$level * 1e3}]
        lappend hd3 $distortion
    }

    # Smaller level and larger third harmonic of the two tones
    measure::figure swing_mv [tcl::mathfunc::min {*}$swing]
    measure::figure hd3_dbc [tcl::mathfunc::max {*}$hd3]
}
