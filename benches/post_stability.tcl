# Loop margins and kick responses

source [file join [file dirname [info script]] measure.tcl]

set pi [expr {acos(-1)}]

# Return ratio from the two injections at one break
#
# The series voltage source gives tv = -vret/vfwd and the shunt current
# source tc = iret/ifwd; t = (tv tc - 1)/(tv + tc + 2) holds for any load
# on either side of the break.
proc return_ratio {table} {
    set ratio {}
    foreach vret [measure::complex $table vret] vfwd [measure::complex $table vfwd] \
            iret [measure::complex $table iret] ifwd [measure::complex $table ifwd] {
        set tv [complex_divide [complex_scale $vret -1.0] $vfwd]
        set tc [complex_divide $iret $ifwd]
        lassign [complex_multiply $tv $tc] product_re product_im
        lassign $tv vr vi
        lassign $tc cr ci
        lappend ratio [complex_divide [list [expr {$product_re - 1.0}] $product_im] \
                [list [expr {$vr + $cr + 2.0}] [expr {$vi + $ci}]]]
    }
    return $ratio
}

proc complex_scale {a k} {
    return [list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero injection response"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Phase margin and unity-gain frequency of one return ratio
proc loop_margin {path} {
    set table [measure::read_wrdata $path]
    measure::require_scale $table frequency
    set frequency [measure::scale $table]
    set ratio [return_ratio $table]
    set log_f [measure::log10_list $frequency]
    set gain_db [measure::db_list [measure::magnitude $ratio]]
    set phase [measure::phase_deg $ratio]

    # Take a return ratio that starts large and either positive, or negative
    # as a loop with a right-half-plane pole of its own gives it
    set start_phase [lindex $phase 0]
    set negative [expr {abs($start_phase) >= 135}]
    if {[lindex $gain_db 0] <= 0 || (!$negative && ($start_phase <= -135 || $start_phase >= 45))} {
        error [format "%s: the return ratio is neither positive nor negative and large at %g Hz (%.1f dB, %.1f deg)" \
                $path [lindex $frequency 0] [lindex $gain_db 0] $start_phase]
    }

    set crossings [measure::crossings $log_f $gain_db 0.0 either]
    if {[llength $crossings] == 0} {
        error "$path: |t| never crosses 1"
    }
    # Wrap each margin into (-180, 180], the angle between t and -1 at the
    # crossing: a ring that is unstable open loop (a right-half-plane pole)
    # unwraps its phase upward by whole turns, which are no margin.
    set margin {}
    foreach log_fu $crossings {
        set crossing_margin [expr {180.0 + [measure::interp $log_f $phase $log_fu]}]
        set crossing_margin [expr {$crossing_margin - 360.0 * ceil(($crossing_margin - 180.0) / 360.0)}]
        if {$margin eq "" || $crossing_margin < $margin} {
            set margin $crossing_margin
        }
    }
    set turns [encirclements $path $ratio $negative]

    # A negative start needs an odd count of counter-clockwise turns, one for
    # each open-loop pole in the right half-plane; any other count leaves a
    # closed-loop pole there, whatever the margin reads
    if {$negative && ($turns <= 0 || $turns % 2 == 0)} {
        error "$path: the return ratio starts negative and 1 + t turns $turns times round the origin, so the closed loop is unstable"
    }
    return [list $margin [expr {10.0 ** [lindex $crossings 0]}] $turns]
}

# Counter-clockwise turns of 1 + t around the origin, over the whole jw axis
#
# The closed loop is stable when this count equals the number of right-half-plane
# poles of the open loop. The negative frequencies mirror the positive ones, so
# the count is twice the phase travelled from DC, where t is taken as real,
# positive or negative, to the top of the sweep, where t must have died away.
proc encirclements {path ratio negative} {
    lassign [lindex $ratio end] last_re last_im
    if {hypot($last_re, $last_im) > 0.1} {
        error "$path: |t| is still [format %.3g [expr {hypot($last_re, $last_im)}]] at the top of the sweep"
    }
    set one_plus {}
    foreach pair $ratio {
        lassign $pair re im
        lappend one_plus [list [expr {1.0 + $re}] $im]
    }
    set phase [measure::phase_deg $one_plus]
    set start 0.0
    if {$negative} {
        set start [expr {[lindex $phase 0] >= 0 ? 180.0 : -180.0}]
    }
    return [expr {round(2.0 * ([lindex $phase end] - $start) / 360.0)}]
}

# Turning points of a record, each a change of direction by more than the
# threshold, as {x y} pairs; the record's first sample is not one
proc turning_points {xs ys threshold} {
    set turns {}
    set direction 0
    set extreme_x [lindex $xs 0]
    set extreme_y [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {$direction >= 0 && $y > $extreme_y || $direction <= 0 && $y < $extreme_y} {
            if {$direction == 0} {
                set direction [expr {$y > $extreme_y ? 1 : -1}]
            }
            set extreme_x $x
            set extreme_y $y
        } elseif {abs($y - $extreme_y) > $threshold} {
            if {$extreme_x != [lindex $xs 0]} {
                lappend turns [list $extreme_x $extreme_y]
            }
            set direction [expr {-$direction}]
            set extreme_x $x
            set extreme_y $y
        }
    }
    return $turns
}

# Full-cycle log decrement from the levels of successive turning points, or
# an empty string where fewer than two swings follow the widest
#
# Peak-to-peak swings cancel a slow drift of the operating point, such as the
# offset loops' own settling. Start from the largest swing, because kicks
# spread in time (the sequence kicks) leave small turns before the free ring.
# A small rise in a heavily damped fall can make the last swing the widest,
# and no swing before it belongs to the ring.
proc swing_decrement {levels} {
    set start 0
    set widest 0.0
    for {set k 0} {$k < [llength $levels] - 1} {incr k} {
        set swing [expr {abs([lindex $levels $k] - [lindex $levels $k+1])}]
        if {$swing > $widest} {
            set widest $swing
            set start $k
        }
    }
    if {$start + 2 >= [llength $levels]} {
        return ""
    }
    lassign [lrange $levels $start $start+2] y0 y1 y2
    return [expr {2.0 * log(abs($y0 - $y1) / abs($y1 - $y2))}]
}

# Full-cycle log decrement from the lobes of a response with too few turns
# for the swings, or an empty string where it never overshoots
proc lobe_decrement {path lobes} {
    set overshoot 0
    foreach lobe $lobes {
        if {[lindex $lobe 0] != [lindex $lobes 0 0]} {
            set overshoot 1
        }
    }
    if {!$overshoot} {
        return ""
    }

    # Skip a lobe whose peak is the sample at t_end, not a true extreme
    set first 0
    while {$first < [llength $lobes] && ![lindex $lobes $first 3]} {
        incr first
    }
    set peak [lindex $lobes $first 2]
    if {$first + 2 < [llength $lobes] && [lindex $lobes $first+2 3]} {
        return [expr {log(abs($peak / [lindex $lobes $first+2 2]))}]
    } elseif {$first + 1 < [llength $lobes] && [lindex $lobes $first+1 3]} {
        # A heavily damped response leaves one overshoot, so take the half-cycle decrement
        return [expr {2.0 * log(abs($peak / [lindex $lobes $first+1 2]))}]
    } elseif {$first == 1 && [llength $lobes] == 2} {
        # A well-damped response falls from its value at t_end and overshoots
        # once, so compare that overshoot with the value at t_end
        return [expr {2.0 * log(abs([lindex $lobes 0 2] / [lindex $lobes 1 2]))}]
    }
    error "$path: the overshoot after t_end has no peak within the record"
}

# Damping ratio and residual of one kick response
proc kick_response {path reference_path} {
    global pi
    set reference [measure::read_reference $reference_path {t_kick t_end}]
    set t_kick [dict get $reference t_kick]
    set t_end [dict get $reference t_end]
    if {$t_end <= $t_kick} {
        error "$reference_path: t_end is not after t_kick"
    }

    set table [measure::read_wrdata $path]
    measure::require_scale $table time
    set time [measure::scale $table]
    set x [measure::real $table x]
    set check_time [expr {$t_end + 5e-6}]
    if {$t_kick - 1e-6 < [lindex $time 0] || $check_time > [lindex $time end]} {
        error "$path: the record must run from 1 us before t_kick to 5 us after t_end"
    }
    set operating_point [measure::mean $time $x [expr {$t_kick - 1e-6}] $t_kick]

    # Take the deviation from the operating point after the pulse
    lassign [measure::window $time $x $t_end [lindex $time end]] after_time after_x
    set deviation [lmap value $after_x {expr {$value - $operating_point}}]
    set largest 0.0
    foreach value $deviation {
        set largest [expr {max($largest, abs($value))}]
    }
    if {$largest == 0} {
        error "$path: x does not move after the kick"
    }

    # Ignore wiggles under 0.1 % of the largest excursion, which are solver noise
    set threshold [expr {1e-3 * $largest}]
    set turns [turning_points $after_time $deviation $threshold]
    set decrement [swing_decrement [lmap turn $turns {lindex $turn 1}]]
    if {$decrement eq ""} {
        set decrement [lobe_decrement $path [measure::lobes $after_time $deviation $threshold]]
    }
    if {$decrement eq ""} {
        set damping 1.0
    } else {
        set damping [expr {$decrement / sqrt(4.0 * $pi * $pi + $decrement * $decrement)}]
    }

    set residual [expr {abs([measure::interp $time $x $check_time] - $operating_point)}]
    return [list $damping [expr {$residual * 1e3}] [expr {$largest * 1e3}]]
}

measure::run {
    set directory [measure::env_text SIGNOFF_DIR]
    set loop_files [lsort [glob -nocomplain -directory $directory loop_*.txt]]
    set kick_files [lsort [glob -nocomplain -directory $directory kick_*.txt]]

    # Require every kind of result
    set kinds {boost 0 cm 0}
    foreach path $loop_files {
        set stem [file rootname [file tail $path]]
        if {![regexp {^loop_(boost|cm)_[A-Za-z0-9_]+$} $stem -> kind]} {
            error "$path: a loop file is named loop_boost_NAME.txt or loop_cm_NAME.txt"
        }
        dict incr kinds $kind
    }
    dict for {kind count} $kinds {
        if {$count == 0} {
            error "no loop_${kind}_*.txt in $directory"
        }
    }
    if {[llength $kick_files] == 0} {
        error "no kick_*.txt in $directory"
    }

    foreach path $loop_files {
        set stem [file rootname [file tail $path]]
        regexp {^loop_(boost|cm)_} $stem -> kind
        lassign [loop_margin $path] margin unity turns
        measure::figure ${kind}_pm_deg $margin
        measure::figure ${stem}_pm_deg $margin
        measure::figure ${stem}_fu_khz [expr {$unity / 1e3}]
        measure::figure ${stem}_encirclements $turns
    }

    foreach path $kick_files {
        set stem [file rootname [file tail $path]]
        if {![regexp {^kick_[A-Za-z0-9_]+$} $stem]} {
            error "$path: bad kick file name"
        }
        lassign [kick_response $path [file rootname $path].ref] damping residual peak
        measure::figure ${stem}_damping $damping
        measure::figure ${stem}_residual_mv $residual
        measure::figure ${stem}_peak_mv $peak
    }
}
