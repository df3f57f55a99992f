# Model bench measurements

source [file join [file dirname [info script]] .. benches measure.tcl]

namespace eval model {
    variable paths {ip qp in qn}
    variable block_frequencies {1e6 2e6 3e6}
}

# Read a whole text file, failing on a missing one
proc model::read_text {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The one value that an ngspice log printed as "name = value"
proc model::printed_value {log name} {
    set values [regexp -all -inline "(?n)^$name = (\\S*)\$" $log]
    if {[llength $values] != 2} {
        error "the log printed [expr {[llength $values] / 2}] values of $name, not one"
    }
    return [measure::number [lindex $values 1] $name]
}

# Values of a complex vector at each frequency of a wrdata table
proc model::at_frequencies {table name frequencies} {
    set scale [measure::scale $table]
    set values [measure::complex $table $name]
    set result {}
    foreach f $frequencies {
        set found {}
        foreach g $scale value $values {
            if {abs($g - $f) <= 1e-6 * $f} {
                set found $value
                break
            }
        }
        if {$found eq ""} {
            error "[dict get $table file]: no point at [format %g $f] Hz"
        }
        lappend result $found
    }
    return $result
}

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Load, follower and cross resistor of each path, at 2 MHz
#
# The drive table holds each output's voltage for 1 A into it (vo_PATH), the
# current that its R_X delivers into the next CG source held still (ix_PATH),
# its CG device's source current (id_PATH) and its offset loop's low-passed
# output (lp_PATH). The source table holds the
# current that each R_X takes from a CG source driven with 1 V (is_PATH).
proc model::load_parameters {drive source} {
    variable paths
    set pi [expr {acos(-1)}]
    set f 2e6
    set result [dict create]
    foreach path $paths {
        lassign [at_frequencies $drive vo_$path $f] vo
        lassign [at_frequencies $drive ix_$path $f] ix
        lassign [at_frequencies $drive id_$path $f] id
        lassign [at_frequencies $source is_$path $f] is
        lassign [at_frequencies $drive lp_$path $f] lp
        lassign [cdiv {1.0 0.0} $vo] yl_re yl_im
        lassign [cdiv $ix $vo] transfer
        lassign [cdiv $id $vo] g_ds
        set g_x [expr {-[lindex $is 0]}]
        set g_l [expr {$yl_re - $g_ds}]
        if {$g_l <= 0 || $yl_im <= 0 || $g_x <= 0 || $transfer <= 0} {
            error "load of path $path is not a resistor and capacitor with a follower\
                    (G_L $g_l S, B $yl_im S, G_X $g_x S, a G_X $transfer S)"
        }
        dict set result $path r_l [expr {1.0 / $g_l}]
        dict set result $path c_l [expr {$yl_im / (2.0 * $pi * $f)}]
        dict set result $path g_ds $g_ds
        dict set result $path g_x $g_x
        dict set result $path a_f [expr {$transfer / $g_x}]
        lassign [cdiv {1.0 0.0} $lp] lp_re lp_im
        if {$lp_im <= 0} {
            error "offset loop low-pass of path $path does not lag"
        }
        dict set result $path f_lp [expr {$f / $lp_im}]
    }
    return $result
}

# Boosted CG of each path at the block frequencies: Y_CG is the drain
# current per source volt and Y_IN the current that the source takes,
# from the vectors vs_PATH, id_PATH and in_PATH
proc model::cg_parameters {table} {
    variable paths
    variable block_frequencies
    set result [dict create]
    foreach path $paths {
        set vs [at_frequencies $table vs_$path $block_frequencies]
        set id [at_frequencies $table id_$path $block_frequencies]
        set in [at_frequencies $table in_$path $block_frequencies]
        set index 1
        foreach v $vs d $id i $in {
            dict set result $path y_cg_$index [cdiv $d $v]
            dict set result $path y_in_$index [cdiv $i $v]
            incr index
        }
        lassign [dict get $result $path y_cg_2] re
        if {$re <= 0} {
            error "CG of path $path passes no current at 2 MHz"
        }
    }
    return $result
}

# Frequency where a falling magnitude first crosses 1, interpolated on log-log axes
proc model::unity_crossing {frequencies magnitudes} {
    set previous_f {}
    foreach f $frequencies m $magnitudes {
        if {$m <= 0 || $f <= 0} {
            error "loop gain $m at $f Hz cannot be put on a log scale"
        }
        if {$previous_f ne "" && $previous_m > 1.0 && $m <= 1.0} {
            set x0 [expr {log10($previous_f)}]
            set x1 [expr {log10($f)}]
            set y0 [expr {log10($previous_m)}]
            set y1 [expr {log10($m)}]
            return [expr {10.0 ** ($x0 + (0.0 - $y0) * ($x1 - $x0) / ($y1 - $y0))}]
        }
        set previous_f $f
        set previous_m $m
    }
    error "the loop gain never falls through 1"
}

# Offset loops: the unity-gain frequency of each, from its loop gain t_PATH
# through its own R_L, and at 2 MHz its shunt current per volt on its sense
# input and the gain of its rotation input against its sense input. With the loop closed, 1 V on the rotation input gives the
# shunt current r = Y_ROT / (1 - t), and the sense input's Y = -t / R_L.
proc model::offset_parameters {sweep loop rotation load} {
    variable paths
    set result [dict create]
    set frequencies [measure::scale $sweep]
    foreach path $paths {
        set gain [measure::magnitude [measure::complex $sweep t_$path]]
        dict set result $path f_ol [unity_crossing $frequencies $gain]
        lassign [at_frequencies $loop t_$path 2e6] t
        lassign [at_frequencies $rotation r_$path 2e6] r
        lassign $t t_re t_im
        set y_rot [cmul $r [list [expr {1.0 - $t_re}] [expr {-$t_im}]]]
        set y_sense [list [expr {-$t_re / [dict get $load $path r_l]}] [expr {-$t_im / [dict get $load $path r_l]}]]
        dict set result $path k_rot [cdiv $y_rot $y_sense]
        dict set result $path y_ol $y_sense
    }
    return $result
}

# Centre frequency, gain and image rejection of the channel's two sweeps
proc model::channel_figures {wanted image} {
    measure::require_scale $wanted frequency
    measure::require_scale $image frequency
    set frequency [measure::scale $wanted]
    if {$frequency ne [measure::scale $image]} {
        error "wanted and image sweeps have different frequency grids"
    }
    lassign [measure::peak $wanted] fc gain_db
    set log_f [measure::log10_list $frequency]
    set image_db [measure::db_list [measure::magnitude [measure::complex $image vdi]]]
    set image_at_fc [measure::interp $log_f $image_db [expr {log10($fc)}]]
    return [dict create fc $fc gain_db $gain_db irr_db [expr {$gain_db - $image_at_fc}]]
}

# Lines that the model's testbench prints: "model NAME VALUE" and
# "band FREQUENCY IRR"; anything else is an error
proc model::parse_model_output {text required} {
    set values [dict create]
    set band {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^model ([a-z_0-9]+) (\S+)$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "model output line $line_number: $name given twice"
            }
            dict set values $name [measure::number $value "model output line $line_number"]
        } elseif {[regexp {^band (\S+) (\S+)$} $line -> f irr]} {
            lappend band [measure::number $f "model output line $line_number"] \
                    [measure::number $irr "model output line $line_number"]
        } elseif {[regexp {(^|/)hoalif_model_tb\.sv:[0-9]+: \$finish called at [0-9]+ \(1ps\)$} $line]} {
            continue
        } else {
            error "model output line $line_number: unparsed line '$line'"
        }
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "model output has no value for $name"
        }
    }
    dict set values band $band
    return $values
}

# Lowest image rejection of a band, as {frequency irr}
proc model::band_minimum {band} {
    if {[llength $band] < 4 || [llength $band] % 2} {
        error "the band holds fewer than two points"
    }
    set best {}
    foreach {f irr} $band {
        if {$best eq "" || $irr < [lindex $best 1]} {
            set best [list $f $irr]
        }
    }
    return $best
}

# Wake-up time constants from the woken transient
#
# The record holds the outputs' common mode (cm), the internal HOLD
# (holdi), the window timer's hold (timb), the bias PB (pb) and EN (en).
# Times are in us, levels in V against the working common mode.
proc model::wake_parameters {table vdd vcm_op} {
    set time [measure::scale $table]
    set cm [measure::real $table cm]
    set holdi [measure::real $table holdi]
    set timb [measure::real $table timb]
    set pb [measure::real $table pb]
    set en [measure::real $table en]
    set half [expr {$vdd / 2.0}]

    set en_rise [measure::first_crossing $time $en $half rising [lindex $time 0]]
    if {$en_rise eq ""} {
        error "EN never rises in the woken record"
    }
    set release [measure::first_crossing $time $holdi $half falling $en_rise]
    if {$release eq ""} {
        error "the internal HOLD never falls after EN"
    }

    # Bias: PB's 1/e time from its level at EN to its level at the release
    set pb_start [measure::interp $time $pb $en_rise]
    set pb_end [measure::interp $time $pb $release]
    set pb_level [expr {$pb_end + ($pb_start - $pb_end) / exp(1.0)}]
    set direction [expr {$pb_start > $pb_end ? "falling" : "rising"}]
    set pb_cross [measure::first_crossing $time $pb $pb_level $direction $en_rise]
    if {$pb_cross eq ""} {
        error "PB never settles after EN"
    }

    # Window timer: its hold after EN, or none if it never fired
    if {[measure::interp $time $timb $release] > $half} {
        error "the window timer still holds at the release"
    }
    set window 0.0
    foreach t [measure::crossings $time $timb $half falling] {
        if {$t > $en_rise && $t <= $release} {
            set window [expr {($t - $en_rise) * 1e6}]
        }
    }

    # Preset: the time constant that brings the common mode within 5 mV of
    # its held level when the record does. The preset slews before it
    # settles, so a 1/e time would leave the model far off at the release.
    set band 5e-3
    set held_time [expr {$release - 20e-9}]
    set cm_start [measure::interp $time $cm $en_rise]
    set cm_held [measure::interp $time $cm $held_time]
    if {abs($cm_start - $cm_held) <= $band} {
        error "the common mode starts at its held level"
    }
    if {abs([measure::interp $time $cm [expr {$held_time - 0.5e-6}]] - $cm_held) > $band} {
        error "the common mode is still moving when HOLD is released"
    }
    set cm_in {}
    foreach t $time level $cm {
        if {$t > $en_rise && $t <= $held_time && abs($level - $cm_held) > $band} {
            set cm_in $t
        }
    }
    if {$cm_in eq "" || $cm_in >= $held_time - 20e-9} {
        error "the common mode does not reach its held level during HOLD"
    }
    set preset_tau [expr {($cm_in - $en_rise) / log(abs($cm_start - $cm_held) / $band)}]

    # Release: the step that the common mode takes in the first 0.5 us
    set cm_after [measure::interp $time $cm [expr {$release + 0.5e-6}]]

    return [dict create \
            t_bias_us [expr {($pb_cross - $en_rise) * 1e6}] \
            t_window_us $window \
            t_preset_us [expr {$preset_tau * 1e6}] \
            cm_asleep [expr {$cm_start - $vcm_op}] \
            cm_held [expr {$cm_held - $vcm_op}] \
            cm_step [expr {$cm_after - $cm_held}] \
            release_us [expr {($release - $en_rise) * 1e6}]]
}

# Parameter overrides for hoalif_model, in the order of its list
proc model::parameter_list {load cg offset wake} {
    variable paths
    set items {}
    foreach {name key} {R_L r_l C_L c_l G_DS g_ds A_F a_f G_X g_x F_LP f_lp} {
        foreach path $paths {
            lappend items [format ".%s_%s(%.9g)" $name [string toupper $path] [dict get $load $path $key]]
        }
    }
    foreach {name key} {Y_CG y_cg Y_IN y_in} {
        foreach path $paths {
            foreach index {1 2 3} {
                lassign [dict get $cg $path ${key}_$index] re im
                lappend items [format ".%s_%s_%d_RE(%.9g)" $name [string toupper $path] $index $re]
                lappend items [format ".%s_%s_%d_IM(%.9g)" $name [string toupper $path] $index $im]
            }
        }
    }
    foreach path $paths {
        lappend items [format ".F_OL_%s(%.9g)" [string toupper $path] [dict get $offset $path f_ol]]
    }
    foreach {name key} {K_ROT k_rot Y_OL y_ol} {
        foreach path $paths {
            lassign [dict get $offset $path $key] re im
            lappend items [format ".%s_%s_RE(%.9g)" $name [string toupper $path] $re]
            lappend items [format ".%s_%s_IM(%.9g)" $name [string toupper $path] $im]
        }
    }
    foreach {name key} {T_BIAS_US t_bias_us T_WINDOW_US t_window_us T_PRESET_US t_preset_us
            CM_ASLEEP cm_asleep CM_HELD cm_held CM_STEP cm_step} {
        lappend items [format ".%s(%.9g)" $name [dict get $wake $key]]
    }
    set fol 0.0
    foreach path $paths {
        set fol [expr {$fol + [dict get $offset $path f_ol] / 4.0}]
    }
    lappend items [format ".T_RELEASE_US(%.9g)" [expr {1e6 / (2.0 * acos(-1) * $fol)}]]
    return $items
}
