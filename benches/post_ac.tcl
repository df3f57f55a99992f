# Centre frequency, gain, bandwidth and image rejection

source [file join [file dirname [info script]] measure.tcl]

set minimum_density 200.0

measure::run {
    # Read both sweeps
    set wanted [measure::read_wrdata [measure::data_path ac_wanted.txt]]
    set image [measure::read_wrdata [measure::data_path ac_image.txt]]
    foreach table [list $wanted $image] {
        measure::require_scale $table frequency
    }
    set frequency [measure::scale $wanted]
    set image_frequency [measure::scale $image]
    if {[llength $frequency] != [llength $image_frequency]} {
        error "wanted and image sweeps have different frequency grids"
    }
    foreach f $frequency g $image_frequency {
        if {abs($f - $g) > 1e-6 * abs($f)} {
            error "wanted and image sweeps have different frequency grids ($f Hz against $g Hz)"
        }
    }

    # Find the peak
    lassign [measure::peak $wanted] fc gain_db peak
    set log_fc [expr {log10($fc)}]
    set log_f [measure::log10_list $frequency]
    set wanted_db [measure::db_list [measure::magnitude [measure::complex $wanted vdi]]]
    set image_db [measure::db_list [measure::magnitude [measure::complex $image vdi]]]

    # Find the half-power points either side of it
    set level [expr {$gain_db - 10.0 * log10(2.0)}]
    set lower {}
    for {set i $peak} {$i > 0} {incr i -1} {
        if {[lindex $wanted_db $i-1] < $level} {
            set lower $i
            break
        }
    }
    set upper {}
    for {set i $peak} {$i < [llength $frequency] - 1} {incr i} {
        if {[lindex $wanted_db $i+1] < $level} {
            set upper $i
            break
        }
    }
    if {$lower eq "" || $upper eq ""} {
        error "the sweep does not reach 3 dB below the peak on both sides"
    }
    set lower_log_f [measure::interp \
            [lrange $wanted_db $lower-1 $lower] [lrange $log_f $lower-1 $lower] $level]
    set upper_log_f [measure::interp \
            [lreverse [lrange $wanted_db $upper $upper+1]] [lreverse [lrange $log_f $upper $upper+1]] $level]

    # Check the grid density across the pass band
    for {set i [expr {$lower - 1}]} {$i <= $upper} {incr i} {
        set density [expr {1.0 / ([lindex $log_f $i+1] - [lindex $log_f $i])}]
        if {$density < $minimum_density * 0.999} {
            error [format "sweep has %.1f points a decade at %g Hz, needs %g" \
                    $density [lindex $frequency $i] $minimum_density]
        }
    }

    set image_at_fc [measure::interp $log_f $image_db $log_fc]

    measure::figure fc_mhz [expr {$fc / 1e6}]
    measure::figure gain_dbohm $gain_db
    measure::figure irr_db [expr {$gain_db - $image_at_fc}]
    measure::figure bw_mhz [expr {(10.0 ** $upper_log_f - 10.0 ** $lower_log_f) / 1e6}]
}
