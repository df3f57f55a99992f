# Noise figure against the source resistors

source [file join [file dirname [info script]] measure.tcl]

set boltzmann 1.380649e-23
set source_resistance 10e3
set band_low 1.5e6
set band_high 2.5e6

# Integrate a power density over the band
proc band_integral {table density} {
    global band_low band_high
    set frequency [measure::scale $table]
    if {[lindex $frequency 0] > $band_low || [lindex $frequency end] < $band_high} {
        error "[dict get $table file] does not cover $band_low to $band_high Hz"
    }
    return [measure::integrate $frequency $density $band_low $band_high]
}

# Integrate |vdi|^2 of one transimpedance sweep over the band
proc band_power {path} {
    set table [measure::read_wrdata $path]
    measure::require_scale $table frequency
    set power [lmap value [measure::magnitude [measure::complex $table vdi]] {expr {$value * $value}}]
    return [band_integral $table $power]
}

measure::run {
    set temperature [expr {[measure::env_number SIGNOFF_TEMP] + 273.15}]
    if {$temperature <= 0} {
        error "SIGNOFF_TEMP is below absolute zero"
    }

    # Integrate the total output noise
    set noise [measure::read_wrdata [measure::data_path noise_onoise.txt]]
    measure::require_scale $noise frequency
    set noise_power [lmap value [measure::real $noise onoise_spectrum] {expr {$value * $value}}]
    set output_noise [band_integral $noise $noise_power]

    # Integrate the part due to both paths' source resistors
    set transimpedance [expr {[band_power [measure::data_path noise_zii.txt]] \
            + [band_power [measure::data_path noise_zqi.txt]]}]
    set source_noise [expr {4.0 * $boltzmann * $temperature / $source_resistance * $transimpedance}]
    if {$source_noise <= 0} {
        error "the source resistors make no output noise in the band"
    }

    # A ratio under one means the noise and AC runs disagree
    set ratio [expr {$output_noise / $source_noise}]
    if {$ratio < 1.0} {
        error [format "output noise is %.3f of the source resistors' own part" $ratio]
    }

    measure::figure nf_db [expr {10.0 * log10($ratio)}]
    measure::figure onoise_uv [expr {sqrt($output_noise) * 1e6}]
}
