# Supply rejection: output for 1 V on VDD, in dB, at 100 kHz and 2 MHz

source [file join [file dirname [info script]] measure.tcl]

# At least this many points a decade, so that the log interpolation holds
set minimum_density 20.0

measure::run {
    set table [measure::read_wrdata [measure::data_path psrr.txt]]
    measure::require_scale $table frequency
    set frequency [measure::scale $table]
    set log_f [measure::log10_list $frequency]
    set span [expr {[lindex $log_f end] - [lindex $log_f 0]}]
    if {$span <= 0 || ([llength $log_f] - 1) / $span < $minimum_density} {
        error "psrr.txt has fewer than $minimum_density points a decade"
    }

    # Gain of each output pair and of the common mode, in dB of V/V
    foreach name {vdi vdq vcmo} {
        set level($name) [measure::db_list [measure::magnitude [measure::complex $table $name]]]
    }
    foreach {tag freq} {100khz 1e5 2mhz 2e6} {
        foreach name {vdi vdq vcmo} {
            set at($name) [measure::interp $log_f $level($name) [expr {log10($freq)}]]
        }

        # The worse of the I and Q pairs
        set diff($tag) [expr {max($at(vdi), $at(vdq))}]
        set cm($tag) $at(vcmo)
        measure::figure diff_${tag}_db $diff($tag)
        measure::figure cm_${tag}_db $cm($tag)
    }
    measure::figure diff_db [expr {max($diff(100khz), $diff(2mhz))}]
    measure::figure cm_db [expr {max($cm(100khz), $cm(2mhz))}]
}
