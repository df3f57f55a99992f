# Return time from the latched states

source [file join [file dirname [info script]] measure.tcl]

set gain_tolerance_db 1.0
set cm_tolerance 10e-3
set reference_periods 4
set steady_tolerance_db 0.05
set working_window 20e-3

measure::run {
    # Read the pulse end, the tone and VCM
    set reference [measure::read_reference [measure::data_path recover_ref.txt] {t_start ftone vcm}]
    set t_start [dict get $reference t_start]
    set ftone [dict get $reference ftone]
    set vcm [dict get $reference vcm]
    if {$ftone <= 0} {
        error "recover reference ftone must be positive"
    }

    # Read both channels
    set record [measure::read_wrdata [measure::data_path recover_tran.txt]]
    measure::require_scale $record time
    set time [measure::scale $record]
    set record_end [lindex $time end]
    set span [expr {$reference_periods / $ftone}]
    if {$t_start < [lindex $time 0] || $record_end - 2.0 * $span < $t_start} {
        error "the record is too short for its own reference"
    }

    set slowest 0.0
    foreach {state tone_name cm_name} {high vdh vch low vdl vcl} {
        set tone [measure::real $record $tone_name]
        set cm_wave [measure::real $record $cm_name]

        # Take the working point from the record's last periods
        set amplitude [measure::tone_amplitude $time $tone $ftone [expr {$record_end - $span}] $record_end]
        set earlier [measure::tone_amplitude $time $tone $ftone \
                [expr {$record_end - 2.0 * $span}] [expr {$record_end - $span}]]
        if {$amplitude <= 0 || $earlier <= 0} {
            error "the channel started $state carries no tone at the end"
        }
        if {abs(20.0 * log10($amplitude / $earlier)) > $steady_tolerance_db} {
            error "the channel started $state has no steady tone at the end"
        }
        set cm [measure::mean $time $cm_wave [expr {$record_end - $span}] $record_end]
        if {abs($cm - $vcm) > $working_window} {
            error [format "the channel started %s ends at a common mode of %.3f V, not at its working point" $state $cm]
        }

        set settle [measure::settle_time $time $tone $cm_wave $ftone $t_start \
                $amplitude $cm $gain_tolerance_db $cm_tolerance]
        measure::figure recover_${state}_us [expr {$settle * 1e6}]
        measure::figure cm_${state}_v $cm
        set slowest [expr {max($slowest, $settle)}]
    }
    measure::figure recover_us [expr {$slowest * 1e6}]
}
