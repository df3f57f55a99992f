# Datasheet plot data

source [file join [file dirname [info script]] .. .. benches measure.tcl]

namespace eval plot {
    variable boltzmann 1.380649e-23
    variable corner_colours {tt #000000 ss_hot #c0392b ff_cold #1f5fbf ss_cold #2e8b57}
}

# Simulation temperature of a run, from the .temp line of its deck
proc plot::simulation_temperature {deck} {
    if {![file readable $deck]} {
        error "missing deck $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)\s*$} $line -> value]} {
            lappend found [measure::number $value "$deck .temp"]
        }
    }
    if {[llength $found] != 1} {
        error "$deck: expected one .temp line, found [llength $found]"
    }
    return [lindex $found 0]
}

# |Z|^2 of one AC sweep at the given frequencies
proc plot::power_at {table frequencies} {
    measure::require_scale $table frequency
    set scale [measure::scale $table]
    set power [lmap value [measure::magnitude [measure::complex $table vdi]] {expr {$value * $value}}]
    return [lmap frequency $frequencies {measure::interp $scale $power $frequency}]
}

# Spot noise figure against both paths' source resistors
#
# Returns {frequency nf_db} pairs on the noise run's own grid. The AC runs
# are interpolated onto it and must cover it.
proc plot::noise_figure_spectrum {onoise_path zii_path zqi_path temperature_c {source_resistance 10e3}} {
    variable boltzmann
    set temperature [expr {$temperature_c + 273.15}]
    if {$temperature <= 0} {
        error "temperature $temperature_c C is below absolute zero"
    }

    set noise [measure::read_wrdata $onoise_path]
    measure::require_scale $noise frequency
    set frequencies [measure::scale $noise]
    set density [measure::real $noise onoise_spectrum]

    set zii [power_at [measure::read_wrdata $zii_path] $frequencies]
    set zqi [power_at [measure::read_wrdata $zqi_path] $frequencies]

    set result {}
    foreach frequency $frequencies value $density ii $zii qi $zqi {
        set source [expr {4.0 * $boltzmann * $temperature / $source_resistance * ($ii + $qi)}]
        if {$source <= 0} {
            error "the source resistors make no output noise at [format %g $frequency] Hz"
        }
        set ratio [expr {$value * $value / $source}]

        # A ratio under one means the noise and AC runs disagree
        if {$ratio < 1.0} {
            error [format "output noise at %g Hz is %.3f of the source resistors' own part" $frequency $ratio]
        }
        lappend result [list $frequency [expr {10.0 * log10($ratio)}]]
    }
    return $result
}

# Model image rejection across the band, as {corner {{f_mhz irr_db} ...}}
proc plot::read_irr_band {path} {
    if {![file readable $path]} {
        error "missing image-rejection table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [string trim [lindex $lines 0]]
    if {$header ne "corner,f_mhz,irr_db"} {
        error "$path: header is '$header', expected 'corner,f_mhz,irr_db'"
    }

    set curves [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            error "$path line $line_number: blank line"
        }
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            error "$path line $line_number: [llength $fields] fields, expected 3"
        }
        lassign $fields corner frequency rejection
        if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
            error "$path line $line_number: '$corner' is not a corner name"
        }
        set frequency [measure::number [string trim $frequency] "$path line $line_number f_mhz"]
        set rejection [measure::number [string trim $rejection] "$path line $line_number irr_db"]
        if {[dict exists $curves $corner]} {
            set previous [lindex [dict get $curves $corner] end 0]
            if {$frequency <= $previous} {
                error "$path line $line_number: f_mhz does not rise for $corner"
            }
        }
        dict lappend curves $corner [list $frequency $rejection]
    }
    if {[dict size $curves] == 0} {
        error "$path: no data rows"
    }
    dict for {corner points} $curves {
        if {[llength $points] < 2} {
            error "$path: $corner has fewer than two points"
        }
    }
    return $curves
}

proc plot::require_corners {curves corners what} {
    foreach corner $corners {
        if {![dict exists $curves $corner]} {
            error "$what has no $corner"
        }
    }
}

# Wake edge, settling and ready times of a wake-up run, in seconds
#
# The wake-up post's own figures give the settling and ready times. The
# ready edge in the record must agree with its figure, so that marks from
# another run are never drawn.
proc plot::wakeup_marks {record vdd figures} {
    measure::require_scale $record time
    set time [measure::scale $record]
    set threshold [expr {$vdd / 2.0}]
    set wake_edge [measure::first_crossing $time [measure::real $record wake] $threshold rising [lindex $time 0]]
    if {$wake_edge eq ""} {
        error "wake never rises through VDD/2"
    }
    set ready_edge [measure::first_crossing $time [measure::real $record ready] $threshold rising $wake_edge]
    if {$ready_edge eq ""} {
        error "ready never rises through VDD/2 after the wake edge"
    }
    set ready_time [expr {$wake_edge + [dict get $figures t_ready_us] * 1e-6}]
    if {abs($ready_time - $ready_edge) > 0.05e-6} {
        error [format "ready rises at %.3f us in the record but %.3f us by the post's figure" \
                [expr {$ready_edge * 1e6}] [expr {$ready_time * 1e6}]]
    }
    set settled [expr {$wake_edge + [dict get $figures t_wake_us] * 1e-6}]
    if {$settled <= $wake_edge || $settled > [lindex $time end]} {
        error "t_wake_us = [dict get $figures t_wake_us] lies outside the record"
    }
    return [dict create wake $wake_edge settled $settled ready $ready_edge]
}

# Corner and run folder pairs from CORNER=FOLDER arguments
proc plot::corner_folders {arguments} {
    set pairs {}
    foreach argument $arguments {
        if {![regexp {^([a-z][a-z0-9_]*)=(.+)$} $argument -> corner folder]} {
            error "'$argument' is not CORNER=FOLDER"
        }
        if {![file isdirectory $folder]} {
            error "missing run folder $folder"
        }
        lappend pairs $corner $folder
    }
    if {[llength $pairs] == 0} {
        error "no run folders given"
    }
    return $pairs
}

# Output file and corner run folders from OUTPUT.png CORNER=FOLDER ...
proc plot::corner_arguments {script arguments} {
    set output [lindex $arguments 0]
    if {$output eq "" || [llength $arguments] < 2} {
        error "usage: tclsh doc/plots/$script OUTPUT.png CORNER=RUN_FOLDER ..."
    }
    return [list $output [plot::corner_folders [lrange $arguments 1 end]]]
}

proc plot::colour {corner} {
    variable corner_colours
    if {[dict exists $corner_colours $corner]} {
        return [dict get $corner_colours $corner]
    }
    return #7f7f7f
}

proc plot::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9g $value}] " "]
    }
    close $channel
}

# Draw a gnuplot script into a PNG, failing on any gnuplot message
proc plot::draw {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    file delete $output
    set pipe [open "|gnuplot 2>@1" r+]
    puts $pipe $script
    puts $pipe "unset output"
    close $pipe write
    set messages [string trim [read $pipe]]
    set failed [catch {close $pipe} status]
    if {$messages ne "" || $failed} {
        error "gnuplot: [expr {$messages ne "" ? $messages : $status}]"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    puts "plot: wrote $output ([file size $output] bytes)"
}

# Run a plot script body, exiting non-zero with its message on failure
proc plot::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
