# Wake-up time and ready timing

source [file join [file dirname [info script]] measure.tcl]

set gain_tolerance_db 1.0
set cm_tolerance 10e-3
set reference_periods 4
set steady_tolerance_db 0.05
set working_window 50e-3

measure::run {
    # Read the corner's supply and the tone
    set reference [measure::read_reference [measure::data_path wakeup_ref.txt] {vdd itone ftone vcm}]
    foreach name {vdd itone ftone} {
        set $name [dict get $reference $name]
        if {[set $name] <= 0} {
            error "wakeup reference $name must be positive"
        }
    }
    if {abs($vdd - [measure::env_number SIGNOFF_VDD]) > 1e-3} {
        error "wakeup reference vdd = $vdd is not the corner's supply"
    }

    # Read the transient
    set record [measure::read_wrdata [measure::data_path wakeup_tran.txt]]
    measure::require_scale $record time
    set time [measure::scale $record]
    set wake [measure::real $record wake]
    set ready [measure::real $record ready]
    set vdi [measure::real $record vdi]
    set vcm [measure::real $record vcm]
    set vdr [measure::real $record vdr]
    set vcmr [measure::real $record vcmr]
    set record_end [lindex $time end]

    # Take the final values from the awake copy's last periods
    set period [expr {1.0 / $ftone}]
    set span [expr {$reference_periods * $period}]
    if {$record_end - 2.0 * $span < [lindex $time 0]} {
        error "the record is too short for the awake copy's reference"
    }
    set expected_amplitude [measure::tone_amplitude $time $vdr $ftone [expr {$record_end - $span}] $record_end]
    set earlier_amplitude [measure::tone_amplitude $time $vdr $ftone \
            [expr {$record_end - 2.0 * $span}] [expr {$record_end - $span}]]
    set vcm_op [measure::mean $time $vcmr [expr {$record_end - $span}] $record_end]
    if {$expected_amplitude <= 0 || $earlier_amplitude <= 0} {
        error "the awake copy carries no tone"
    }
    if {abs(20.0 * log10($expected_amplitude / $earlier_amplitude)) > $steady_tolerance_db} {
        error "the awake copy's tone is not steady"
    }
    set vcm_reference [dict get $reference vcm]
    if {abs($vcm_op - $vcm_reference) > $working_window} {
        error [format "the awake copy's common mode %.3f V is not at VCM = %.3f V, so it is not at its working point" \
                $vcm_op $vcm_reference]
    }

    # Find the wake edge and the ready rise after it
    set threshold [expr {$vdd / 2.0}]
    set wake_edge [measure::first_crossing $time $wake $threshold rising [lindex $time 0]]
    if {$wake_edge eq ""} {
        error "wake never rises through VDD/2"
    }
    set ready_rise [measure::first_crossing $time $ready $threshold rising $wake_edge]
    if {$ready_rise eq ""} {
        error "ready never rises through VDD/2 after the wake edge"
    }

    # Settle from the wake edge, then read the last whole tone period
    set settle [expr {$wake_edge + [measure::settle_time $time $vdi $vcm $ftone $wake_edge \
            $expected_amplitude $vcm_op $gain_tolerance_db $cm_tolerance]}]
    set count [expr {int(floor(($record_end - $wake_edge) / $period + 1e-9))}]
    set last_start [expr {$wake_edge + ($count - 1) * $period}]
    set amplitude [measure::tone_amplitude $time $vdi $ftone $last_start [expr {$last_start + $period}]]
    set cm [measure::mean $time $vcm $last_start [expr {$last_start + $period}]]
    if {$amplitude <= 0} {
        error "no tone in the last period"
    }

    measure::figure t_wake_us [expr {($settle - $wake_edge) * 1e6}]
    measure::figure t_ready_us [expr {($ready_rise - $wake_edge) * 1e6}]
    measure::figure ready_margin_us [expr {($ready_rise - $settle) * 1e6}]
    measure::figure end_gain_err_db [expr {20.0 * log10($amplitude / $expected_amplitude)}]
    measure::figure end_cm_err_mv [expr {($cm - $vcm_op) * 1e3}]
}
