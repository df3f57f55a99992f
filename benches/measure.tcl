# Waveform measurements

namespace eval measure {
    variable figures {}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Parse one number, rejecting hex, nan and overflow
proc measure::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$what: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) == Inf} {
        error "$what: '$text' is out of range"
    }
    return $value
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_wrdata {path} {
    if {![file readable $path]} {
        error "missing data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }

    # Pair up repeated names as complex vectors
    set header [regexp -inline -all {\S+} [lindex $lines 0]]
    set width [llength $header]
    set names {}
    set kinds [dict create]
    set first [dict create]
    for {set i 0} {$i < $width} {incr i} {
        set name [lindex $header $i]
        if {[dict exists $kinds $name]} {
            error "$path: vector $name appears twice"
        }
        dict set first $name $i
        if {$i > 0 && [lindex $header $i+1] eq $name} {
            dict set kinds $name complex
            incr i
        } else {
            dict set kinds $name real
        }
        lappend names $name
    }
    if {[llength $names] < 2} {
        error "$path: header names no vector besides the scale"
    }

    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} {
        error "$path: fewer than two data rows"
    }

    # Screen each row by its characters before splitting it as a list. This
    # keeps out hex, nan and quoting, and is several times faster than a
    # pattern on every field.
    for {set i 0} {$i < $width} {incr i} {
        set values($i) {}
    }
    set row_number 0
    foreach line $rows {
        incr row_number
        if {![regexp {^[\s0-9eE.+-]*$} $line]} {
            error "$path data row $row_number: non-numeric field in '[string trim $line]'"
        }
        set fields [string trim $line]
        if {[llength $fields] != $width} {
            error "$path data row $row_number: [llength $fields] fields, header has $width"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field] || abs($field) == Inf} {
                error "$path data row $row_number: '$field' is not a finite number"
            }
            lappend values($i) $field
            incr i
        }
    }

    set columns [dict create]
    foreach name $names {
        set i [dict get $first $name]
        if {[dict get $kinds $name] eq "complex"} {
            dict set columns $name [lmap re $values($i) im $values([expr {$i + 1}]) {list $re $im}]
        } else {
            dict set columns $name $values($i)
        }
    }

    # Require a strictly rising scale
    set scale_name [lindex $names 0]
    set scale [dict get $columns $scale_name]
    for {set i 1} {$i < [llength $scale]} {incr i} {
        if {[lindex $scale $i] <= [lindex $scale $i-1]} {
            error "$path data row [expr {$i + 1}]: $scale_name does not rise"
        }
    }

    return [dict create file $path scale $scale_name names $names kinds $kinds columns $columns]
}

proc measure::require_scale {table name} {
    if {[dict get $table scale] ne $name} {
        error "[dict get $table file]: scale is [dict get $table scale], expected $name"
    }
}

proc measure::scale {table} {
    return [dict get $table columns [dict get $table scale]]
}

proc measure::vector {table name kind} {
    set path [dict get $table file]
    if {![dict exists $table kinds $name]} {
        error "$path: no vector $name"
    }
    if {[dict get $table kinds $name] ne $kind} {
        error "$path: vector $name is [dict get $table kinds $name], expected $kind"
    }
    return [dict get $table columns $name]
}

proc measure::real {table name} {
    return [vector $table $name real]
}

proc measure::complex {table name} {
    return [vector $table $name complex]
}

proc measure::magnitude {pairs} {
    return [lmap pair $pairs {
        lassign $pair re im
        expr {hypot($re, $im)}
    }]
}

# Phase in degrees, unwrapped from the first point
proc measure::phase_deg {pairs} {
    set pi [expr {acos(-1)}]
    set phases {}
    set offset 0.0
    set previous {}
    foreach pair $pairs {
        lassign $pair re im
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set step [expr {$raw + $offset - $previous}]
            set offset [expr {$offset - 360.0 * round($step / 360.0)}]
        }
        set previous [expr {$raw + $offset}]
        lappend phases $previous
    }
    return $phases
}

proc measure::db {value} {
    if {$value <= 0} {
        error "cannot take dB of $value"
    }
    return [expr {20.0 * log10($value)}]
}

proc measure::db_list {values} {
    return [lmap value $values {db $value}]
}

proc measure::log10_list {values} {
    return [lmap value $values {
        if {$value <= 0} {
            error "cannot take the logarithm of $value"
        }
        expr {log10($value)}
    }]
}

# Read name = value lines and require the given names
proc measure::read_reference {path required} {
    if {![file readable $path]} {
        error "missing reference file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name text]} {
            error "$path line $line_number: unparsed line '$line'"
        }
        if {[dict exists $values $name]} {
            error "$path line $line_number: $name given twice"
        }
        dict set values $name [number $text "$path line $line_number"]
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

proc measure::env_number {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "environment variable $name is not set"
    }
    return [number [string trim $::env($name)] $name]
}

# Index i with xs(i) <= x <= xs(i+1)
proc measure::locate {xs x} {
    set last [expr {[llength $xs] - 1}]
    if {$last < 1} {
        error "need at least two points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interp {xs ys x} {
    set i [locate $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Cut the samples to [x0, x1], interpolating at both limits
proc measure::window {xs ys x0 x1} {
    if {!($x1 > $x0)} {
        error "empty window $x0 to $x1"
    }
    if {$x0 < [lindex $xs 0] || $x1 > [lindex $xs end]} {
        error "window $x0 to $x1 is not inside the record [lindex $xs 0] to [lindex $xs end]"
    }
    set first [locate $xs $x0]
    set last [locate $xs $x1]
    set window_x [list $x0]
    set window_y [list [interp $xs $ys $x0]]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        if {[lindex $xs $i] > $x0 && [lindex $xs $i] < $x1} {
            lappend window_x [lindex $xs $i]
            lappend window_y [lindex $ys $i]
        }
    }
    lappend window_x $x1
    lappend window_y [interp $xs $ys $x1]
    return [list $window_x $window_y]
}

proc measure::integrate {xs ys x0 x1} {
    lassign [window $xs $ys $x0 $x1] window_x window_y
    set sum 0.0
    set previous_x [lindex $window_x 0]
    set previous_y [lindex $window_y 0]
    foreach x [lrange $window_x 1 end] y [lrange $window_y 1 end] {
        set sum [expr {$sum + 0.5 * ($y + $previous_y) * ($x - $previous_x)}]
        set previous_x $x
        set previous_y $y
    }
    return $sum
}

proc measure::mean {xs ys x0 x1} {
    return [expr {[integrate $xs $ys $x0 $x1] / ($x1 - $x0)}]
}

# Crossing times of a level, direction rising, falling or either
proc measure::crossings {xs ys level direction} {
    if {$direction ni {rising falling either}} {
        error "unknown crossing direction $direction"
    }
    set found {}
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set rising [expr {$previous_y < $level && $y >= $level}]
        set falling [expr {$previous_y > $level && $y <= $level}]
        if {($rising && $direction ne "falling") || ($falling && $direction ne "rising")} {
            lappend found [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return $found
}

# First crossing after a given time, or an empty list
proc measure::first_crossing {xs ys level direction after} {
    foreach x [crossings $xs $ys $level $direction] {
        if {$x > $after} {
            return $x
        }
    }
    return {}
}

# Vertex of the parabola through three points
proc measure::parabola_vertex {x0 y0 x1 y1 x2 y2} {
    set u0 [expr {$x0 - $x1}]
    set u2 [expr {$x2 - $x1}]
    if {$u0 >= 0 || $u2 <= 0} {
        error "parabola points are not in order"
    }
    set slope0 [expr {($y1 - $y0) / (0.0 - $u0)}]
    set slope2 [expr {($y2 - $y1) / $u2}]
    set a [expr {($slope2 - $slope0) / ($u2 - $u0)}]
    if {$a == 0} {
        error "three points on a line have no vertex"
    }
    set b [expr {$slope0 - $a * $u0}]
    set u [expr {-$b / (2.0 * $a)}]
    return [list [expr {$x1 + $u}] [expr {$y1 + $b * $u + $a * $u * $u}]]
}

proc measure::max_index {ys} {
    set best 0
    set i 0
    foreach y $ys {
        if {$y > [lindex $ys $best]} {
            set best $i
        }
        incr i
    }
    return $best
}

# Peak of a complex response, refined on log frequency
#
# Returns {frequency dB index}. A parabola through the highest sample and
# its neighbours, in dB against log frequency, places the peak between
# grid points. Both neighbours must lie within 3 dB of the peak, or the
# grid is too coarse for the parabola to mean anything.
proc measure::peak {table {name vdi}} {
    require_scale $table frequency
    set log_f [log10_list [scale $table]]
    set response_db [db_list [magnitude [complex $table $name]]]
    set index [max_index $response_db]
    if {$index == 0 || $index == [llength $log_f] - 1} {
        error "[dict get $table file]: $name peaks at the end of the sweep\
                ([format %g [expr {10.0 ** [lindex $log_f $index]}]] Hz)"
    }
    lassign [parabola_vertex \
            [lindex $log_f $index-1] [lindex $response_db $index-1] \
            [lindex $log_f $index] [lindex $response_db $index] \
            [lindex $log_f $index+1] [lindex $response_db $index+1]] log_peak peak_db
    set half_power [expr {$peak_db - 10.0 * log10(2.0)}]
    if {[lindex $response_db $index-1] < $half_power || [lindex $response_db $index+1] < $half_power} {
        error "[dict get $table file]: the sweep is too coarse to resolve the peak of $name"
    }
    return [list [expr {10.0 ** $log_peak}] $peak_db $index]
}

proc measure::peak_gain_db {table} {
    return [lindex [peak $table] 1]
}

# Excursions beyond +-threshold, each with its peak
#
# A lobe ends only when the sign changes, so a same-sign dip under the
# threshold stays in one lobe. Each entry is {sign x y interior}, where
# interior says whether the peak is a true local extreme refined by a
# parabola rather than a sample at either end of the record.
proc measure::lobes {xs ys threshold} {
    set last [expr {[llength $ys] - 1}]
    set spans {}
    set sign 0
    set i 0
    foreach y $ys {
        if {abs($y) > $threshold} {
            set s [expr {$y > 0 ? 1 : -1}]
            if {$s != $sign} {
                if {$sign != 0} {
                    lappend spans [list $sign $best]
                }
                set sign $s
                set best $i
            } elseif {$s * $y > $s * [lindex $ys $best]} {
                set best $i
            }
        }
        incr i
    }
    if {$sign != 0} {
        lappend spans [list $sign $best]
    }

    set result {}
    foreach span $spans {
        lassign $span s i
        set x [lindex $xs $i]
        set y [lindex $ys $i]
        set interior 0
        if {$i > 0 && $i < $last
                && $s * [lindex $ys $i-1] <= $s * $y && $s * [lindex $ys $i+1] <= $s * $y
                && ([lindex $ys $i-1] != $y || [lindex $ys $i+1] != $y)} {
            lassign [parabola_vertex [lindex $xs $i-1] [lindex $ys $i-1] $x $y \
                    [lindex $xs $i+1] [lindex $ys $i+1]] x y
            set interior 1
        }
        lappend result [list $s $x $y $interior]
    }
    return $result
}

# Amplitude of the fundamental at freq over [t0, t1]
#
# The one-bin DFT is a trapezoid integral on the simulator's own time
# points, which are not uniform. Use whole periods so that DC drops out.
proc measure::tone_amplitude {ts ys freq t0 t1} {
    lassign [window $ts $ys $t0 $t1] window_t window_y
    set omega [expr {2.0 * acos(-1) * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    set previous_t {}
    foreach t $window_t y $window_y {
        set c [expr {$y * cos($omega * ($t - $t0))}]
        set s [expr {$y * sin($omega * ($t - $t0))}]
        if {$previous_t ne ""} {
            set step [expr {0.5 * ($t - $previous_t)}]
            set in_phase [expr {$in_phase + $step * ($c + $previous_c)}]
            set quadrature [expr {$quadrature + $step * ($s + $previous_s)}]
        }
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / ($t1 - $t0)}]
}

# Time from t0 until every whole tone period after it keeps the tone within
# gain_db of amplitude and its mean within cm_tolerance of cm; a record that
# still misses in its last period gives the record's end
proc measure::settle_time {ts tone cm_wave freq t0 amplitude cm gain_db cm_tolerance} {
    set period [expr {1.0 / $freq}]
    set record_end [lindex $ts end]
    set count [expr {int(floor(($record_end - $t0) / $period + 1e-9))}]
    if {$count < 1} {
        error "the record holds no whole tone period after [format %g $t0] s"
    }
    set last_bad -1
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$t0 + $k * $period}]
        set stop [expr {$start + $period}]
        set measured [tone_amplitude $ts $tone $freq $start $stop]
        set mean_cm [mean $ts $cm_wave $start $stop]
        if {!($measured > 0
                && abs(20.0 * log10($measured / $amplitude)) <= $gain_db
                && abs($mean_cm - $cm) <= $cm_tolerance)} {
            set last_bad $k
        }
    }
    if {$last_bad == $count - 1} {
        return [expr {$record_end - $t0}]
    }
    return [expr {($last_bad + 1) * $period}]
}

# Queue a figure for printing once the script has finished
proc measure::figure {name value} {
    variable figures
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "bad figure name '$name'"
    }
    if {![string is double -strict $value] || abs($value) == Inf} {
        error "$name: $value is not a finite number"
    }
    lappend figures $name [format %.6f $value]
}

# Run a post script, printing its figures only when all were measured
proc measure::run {body} {
    variable figures
    set figures {}
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

proc measure::data_path {name} {
    return [file join [env_text SIGNOFF_DIR] $name]
}

proc measure::env_text {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}
