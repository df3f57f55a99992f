# Settling after release from hold

source [file join [file dirname [info script]] measure.tcl]

set final_span 2e-6

# Time at which one column enters the band for good
proc settled_at {time deviation tolerance} {
    set last_out -1
    set i 0
    foreach value $deviation {
        if {abs($value) > $tolerance} {
            set last_out $i
        }
        incr i
    }
    if {$last_out < 0} {
        return [lindex $time 0]
    }

    # Interpolate to the band edge on the way back in
    set d0 [lindex $deviation $last_out]
    set d1 [lindex $deviation $last_out+1]
    set t0 [lindex $time $last_out]
    set t1 [lindex $time $last_out+1]
    set edge [expr {$d0 > 0 ? $tolerance : -$tolerance}]
    return [expr {$t0 + ($edge - $d0) * ($t1 - $t0) / ($d1 - $d0)}]
}

measure::run {
    # Read the release time and the band
    set reference [measure::read_reference [measure::data_path settle.ref] {t_release tolerance}]
    set t_release [dict get $reference t_release]
    set tolerance [dict get $reference tolerance]
    if {$tolerance <= 0} {
        error "settle tolerance must be positive"
    }

    # Read the transient
    set record [measure::read_wrdata [measure::data_path settle_tran.txt]]
    measure::require_scale $record time
    set time [measure::scale $record]
    set record_end [lindex $time end]
    if {$t_release < [lindex $time 0] || $t_release > $record_end} {
        error "t_release = $t_release lies outside the record [lindex $time 0] to $record_end"
    }
    if {$record_end - $t_release < $final_span} {
        error "the record ends less than [expr {$final_span * 1e6}] us after t_release"
    }
    set final_start [expr {$record_end - $final_span}]

    set settle $t_release
    foreach name {vdi vdq vcm} {
        set values [measure::real $record $name]

        # Take the final value from the last 2 us, which must be flat
        set final($name) [measure::mean $time $values $final_start $record_end]
        lassign [measure::window $time $values $final_start $record_end] tail_time tail_values
        foreach t $tail_time value $tail_values {
            if {abs($value - $final($name)) > 0.5 * $tolerance} {
                error [format "%s is still moving at %g s (%.3g V from its final value), so the run ended before settling" \
                        $name $t [expr {$value - $final($name)}]]
            }
        }

        # Track the deviation from release to the end
        lassign [measure::window $time $values $t_release $record_end] after_time after_values
        set deviation [lmap value $after_values {expr {$value - $final($name)}}]
        set peak($name) 0.0
        foreach value $deviation {
            set peak($name) [expr {max($peak($name), abs($value))}]
        }
        set settle [expr {max($settle, [settled_at $after_time $deviation $tolerance])}]
    }

    measure::figure settle_us [expr {($settle - $t_release) * 1e6}]
    measure::figure vdi_final_mv [expr {$final(vdi) * 1e3}]
    measure::figure vdq_final_mv [expr {$final(vdq) * 1e3}]
    measure::figure vcm_final_v $final(vcm)
    measure::figure vdi_peak_mv [expr {$peak(vdi) * 1e3}]
    measure::figure vdq_peak_mv [expr {$peak(vdq) * 1e3}]
}
