# Hoalif drawn core

# Work in internal units of 5 nm
snap internal

# Convert microns to internal units
proc internal {microns} {
    expr {int(round($microns * 200))}
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a square around a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal1 up to the given metal
proc via_stack {x y top} {
    square metal1 $x $y 32
    square metal2 $x $y 40
    square via1 $x $y 26
    if {$top >= 3} {
        square metal3 $x $y 60
        square via2 $x $y 30
    }
    if {$top >= 4} {
        square metal4 $x $y 60
        square via3 $x $y 32
    }
}

# Read the rectangles of one generated cell
proc shapes {def} {
    global shape_cache
    if {[info exists shape_cache($def)]} {
        return $shape_cache($def)
    }
    writeall force $def
    set file [open $def.mag]
    set layer ""
    set result [dict create]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set result fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    set shape_cache($def) $result
    return $result
}

# List the rectangles of some layers, left to right
proc layer_rects {geometry layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $geometry $layer]} {
            lappend result {*}[dict get $geometry $layer]
        }
    }
    return [lsort -integer -index 0 $result]
}

# Generate a device cell once and return its name
proc generate {gencell params} {
    global generated
    set key [list $gencell $params]
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    box values 0 0 0 0
    magic::gencell sky130::$gencell scratch {*}$params
    select cell scratch
    set def [instance list celldef]
    delete
    select clear
    set generated($key) $def
    return $def
}

# Place a cell with its origin at x y
proc place {def x y} {
    lassign [dict get [shapes $def] fixed] fx1 fy1
    box values [expr {$x + $fx1}] [expr {$y + $fy1}] [expr {$x + $fx1}] [expr {$y + $fy1}]
    getcell $def
    select clear
}

# Record a terminal: a metal1 column x1..x2 ending at y, wired to the bus of net on side
proc terminal {net side x1 x2 y} {
    global terminals
    lappend terminals [list $net $side $x1 $x2 $y]
}

# Guard ring: its left side joins the bus of the body net
proc ring {geometry x y net} {
    set sides {}
    foreach r [layer_rects $geometry {psubdiffcont nsubdiffcont}] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            lappend sides $r
        }
    }
    lassign [lindex $sides 0] x1 y1 x2 y2
    terminal $net bottom [expr {$x + $x1 - 6}] [expr {$x + $x2 + 6}] [expr {$y + $y1}]
}

# One MOS cell with its left edge at left; pins maps d, g, s and b to nets
proc mos {kind w l nf left pins {ring 1}} {
    set params [list w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100]
    set def [generate sky130_fd_pr__${kind}_01v8 $params]
    set geometry [shapes $def]
    lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
    set x [expr {$left - $fx1}]
    place $def $x 0
    set contacts [layer_rects $geometry {ndiffc pdiffc}]
    set index 0
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        set net [dict get $pins [expr {$index % 2 == 0 ? "d" : "s"}]]
        terminal $net bottom [expr {$x + $x1 - 6}] [expr {$x + $x2 + 6}] [expr {$y1 - 12}]
        incr index
    }
    foreach r [layer_rects $geometry polycont] {
        lassign $r x1 y1 x2 y2
        set middle [expr {$x + ($x1 + $x2) / 2}]
        terminal [dict get $pins g] top [expr {$middle - 30}] [expr {$middle + 30}] [expr {$y2 + 6}]
    }
    if {$ring} {
        ring $geometry $x 0 [dict get $pins b]
    }
    return [expr {$x + $fx2}]
}

# A matched group: one single-finger unit for each letter of pattern, sharing
# one ring on the body net, which also takes every terminal of a dummy
proc group {kind l pattern devices dummy body x} {
    set counts [dict create]
    foreach letter [split $pattern ""] {
        dict incr counts $letter
    }
    set first 1
    foreach letter [split $pattern ""] {
        if {$letter eq "d"} {
            set w $dummy
            set pins [dict create d $body g $body s $body]
        } else {
            lassign [dict get $devices $letter] w pins
            set w [expr {$w / double([dict get $counts $letter])}]
        }
        dict set pins b $body
        set x [mos $kind $w $l 1 $x $pins $first]
        set first 0
    }
    return $x
}

# Length that Magic extracts from a generated resistor cell
proc extracted_length {def} {
    global current_cell
    load $def -silent
    extract all
    ext2spice lvs
    ext2spice -o $def.spice
    load $current_cell -silent
    set file [open $def.spice]
    set found [regexp { l=([0-9.]+)(k?)} [read $file] -> length kilo]
    close $file
    if {!$found} {
        error "no resistor length extracted from $def"
    }

    # Lengths of 1000 um and more are written in kilo
    if {$kilo ne ""} {
        set length [expr {$length * 1000}]
    }
    return $length
}

# A poly resistor folded into segments of at most 30 um, left edge at left.
# Segment lengths stay on a 10 nm grid, because the generator draws broken
# bends from others. Extraction counts ends and bends apart from the drawn
# segments, so the segments are corrected once by what it reports.
proc resistor {w l left top bottom body {ring 1}} {
    set segments [expr {int(ceil($l / 30.0))}]
    if {$segments % 2 == 0} {
        incr segments
    }
    set name [string map {. p} [format %.2f $w]]
    set length [format %.2f [expr {double($l) / $segments}]]
    set def [generate sky130_fd_pr__res_high_po_$name [list w $w l $length nx $segments snake 1 guard 1]]
    set length [format %.2f [expr {$length + ($l - [extracted_length $def]) / $segments}]]
    set params [list w $w l $length nx $segments snake 1 guard 1]
    set def [generate sky130_fd_pr__res_high_po_$name $params]
    set geometry [shapes $def]
    lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
    set x [expr {$left - $fx1}]
    place $def $x 0
    set ends [lsort -integer -index 1 [layer_rects $geometry xpolycontact]]

    # An unfolded resistor comes with its own contacts, whose metal1 stops
    # short of the contact's edge, and a second set of cuts off their grid
    # breaks the mcon spacing. Its ends get metal1 only.
    foreach r $ends net [list $bottom $top] side {bottom top} {
        lassign $r x1 y1 x2 y2
        set middle [expr {$x + ($x1 + $x2) / 2}]
        rect metal1 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2

        # Contact the ends where the generator left them bare, as it does on a fold
        if {![dict exists $geometry viali]} {
            rect locali [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
            rect viali [expr {$middle - 17}] [expr {$y1 + 20}] [expr {$middle + 17}] [expr {$y2 - 20}]
        }
        terminal $net $side [expr {$middle - 30}] [expr {$middle + 30}] [expr {$side eq "top" ? $y2 : $y1}]
    }
    if {$ring} {
        ring $geometry $x 0 $body
    }
    return [expr {$x + $fx2}]
}

# A matched resistor array: one unit for each letter of pattern, abutted so
# that neighbours share their guard ring. A device of n letters is n units in
# series, turned alternately so that every link between two units stays on one
# side, and d is a dummy of the given length with both ends on the body net.
proc resistor_array {w pattern devices dummy body x} {
    set counts [dict create]
    foreach letter [split $pattern ""] {
        dict incr counts $letter
    }
    set placed [dict create]
    set first 1
    foreach letter [split $pattern ""] {
        if {$letter eq "d"} {
            set x [resistor $w $dummy $x $body $body $body $first]
        } else {
            lassign [dict get $devices $letter] l top bottom
            set count [dict get $counts $letter]
            dict incr placed $letter
            set index [expr {[dict get $placed $letter] - 1}]
            set upper [expr {$index == 0 ? $top : "${top}_${bottom}_$index"}]
            set lower [expr {$index == $count - 1 ? $bottom : "${top}_${bottom}_[expr {$index + 1}]"}]
            if {$index % 2} {
                lassign [list $lower $upper] upper lower
            }
            set x [resistor $w [expr {double($l) / $count}] $x $upper $lower $body $first]
        }
        set first 0
    }
    return $x
}

# A MIM capacitor over the row, split into a square array of at most 30 um units
proc mim {w l x y top bottom} {
    global capacitors device_extent right_edge
    if {![info exists device_extent]} {
        set device_extent [row_extent]
    }
    set units [expr {int(ceil(max($w, $l) / 30.0))}]
    set params [list w [format %.2f [expr {$w / $units}]] l [format %.2f [expr {$l / $units}]] nx $units ny $units]
    set def [generate sky130_fd_pr__cap_mim_m3_1 $params]
    set geometry [shapes $def]
    place $def $x $y
    set plates [layer_rects $geometry mimcapcontact]
    set tabs [layer_rects $geometry via3]
    set high [lindex [lsort -integer -index 3 -decreasing $plates] 0 3]
    set low [lindex [lsort -integer -index 1 $tabs] 0 1]
    set metal [layer_rects $geometry {metal3 metal4}]
    set fx1 [lindex [lsort -integer -index 0 $metal] 0 0]
    set fy1 [lindex [lsort -integer -index 1 $metal] 0 1]
    set fx2 [lindex [lsort -integer -index 2 -decreasing $metal] 0 2]
    set fy2 [lindex [lsort -integer -index 3 -decreasing $metal] 0 3]
    set right_edge [expr {max($right_edge, $x + $fx2 + 400)}]
    set bar_top [expr {$y + $fy2 + 260}]
    set bar_bottom [expr {$y + $fy1 - 260}]
    foreach r $plates {
        lassign $r x1 y1 x2 y2
        if {$y2 == $high} {
            set middle [expr {$x + ($x1 + $x2) / 2}]
            rect metal4 [expr {$middle - 52}] [expr {$y + $y2}] [expr {$middle + 52}] [expr {$bar_top + 60}]
        }
    }
    foreach r $tabs {
        lassign $r x1 y1 x2 y2
        if {$y1 == $low} {
            rect metal4 [expr {$x + $x1 - 16}] [expr {$y + $y1}] [expr {$x + $x2 + 16}] [expr {$bar_bottom - 60}]
        }
    }
    lappend capacitors [list $top $bar_top [expr {$x + $fx1}] [expr {$x + $fx2}]]
    lappend capacitors [list $bottom $bar_bottom [expr {$x + $fx1}] [expr {$x + $fx2}]]
}

# Wire every recorded terminal. Each cell is one row of devices centred on
# y = 0: gate pads run up and diffusion stripes down, each by a metal1 stub to
# a metal2 bus of its net, and a net with buses on both sides is joined by a
# metal1 link right of the row. Capacitor plates reach their buses there too.
proc wire {cell row_top row_bottom right ports} {
    global terminals capacitors port_spot
    set order {top {} bottom {}}
    foreach t $terminals {
        lassign $t net side
        if {[lsearch [dict get $order $side] $net] < 0} {
            dict lappend order $side $net
        }
    }
    foreach c $capacitors {
        lassign $c net bar
        set side [expr {$bar > 0 ? "top" : "bottom"}]
        if {[lsearch [dict get $order $side] $net] < 0} {
            dict lappend order $side $net
        }
    }

    # Bus heights
    set level [dict create]
    set index 0
    foreach net [dict get $order top] {
        dict set level top,$net [expr {$row_top + 200 + $index * 160}]
        incr index
    }
    set index 0
    foreach net [dict get $order bottom] {
        dict set level bottom,$net [expr {$row_bottom - 200 - $index * 160}]
        incr index
    }

    # Stubs with a via onto their bus
    set span [dict create]
    foreach t $terminals {
        lassign $t net side x1 x2 y
        set bus [dict get $level $side,$net]
        set middle [expr {($x1 + $x2) / 2}]
        rect metal1 $x1 $y $x2 $bus
        via_stack $middle $bus 2
        dict lappend span $side,$net $middle
    }

    # Links between a net's two buses, then capacitor drops
    set link [expr {$right + 300}]
    foreach net [dict get $order top] {
        if {[dict exists $level bottom,$net]} {
            set high [dict get $level top,$net]
            set low [dict get $level bottom,$net]
            rect metal1 [expr {$link - 30}] $high [expr {$link + 30}] $low
            via_stack $link $high 2
            via_stack $link $low 2
            dict lappend span top,$net $link
            dict lappend span bottom,$net $link
            incr link 200
        }
    }
    incr link 400
    foreach c $capacitors {
        lassign $c net bar x1 x2
        set side [expr {$bar > 0 ? "top" : "bottom"}]
        set bus [dict get $level $side,$net]
        rect metal4 $x1 [expr {$bar - 60}] $link [expr {$bar + 60}]
        via_stack $link $bar 4
        rect metal1 [expr {$link - 30}] $bar [expr {$link + 30}] $bus
        via_stack $link $bus 2
        dict lappend span $side,$net $link
        incr link 400
    }

    # Buses and port labels
    dict for {key xs} $span {
        lassign [split $key ,] side net
        set xs [lsort -integer $xs]
        set bus [dict get $level $key]
        rect metal2 [expr {[lindex $xs 0] - 60}] [expr {$bus - 40}] [expr {[lindex $xs end] + 60}] [expr {$bus + 40}]
    }
    foreach net $ports {
        set key [expr {[dict exists $level bottom,$net] ? "bottom,$net" : "top,$net"}]
        set x [lindex [lsort -integer [dict get $span $key]] 0]
        set bus [dict get $level $key]
        box values [expr {$x - 40}] [expr {$bus - 30}] [expr {$x + 40}] [expr {$bus + 30}]
        label $net c metal2
        set port_spot($cell,$net) [list $x $bus]
    }
}

# Start a cell from nothing
proc begin {cell} {
    global terminals capacitors device_extent right_edge current_cell
    set current_cell $cell
    set terminals {}
    set capacitors {}
    set right_edge 0
    unset -nocomplain device_extent
    load $cell -silent
    select top cell
    erase
}

# Row extents of everything placed so far
proc row_extent {} {
    select top cell
    set extent [box values]
    select clear
    return $extent
}

# Wire a cell, label its ports and report its size
proc finish {cell ports} {
    global device_extent right_edge cell_box
    if {![info exists device_extent]} {
        set device_extent [row_extent]
    }
    lassign $device_extent x1 y1 x2 y2
    wire $cell $y2 $y1 [expr {max($x2, $right_edge)}] $ports
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set cell_box($cell) [list $x1 $y1 $x2 $y2]
    set area [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]
    puts [format "layout: %s %.1f x %.1f um, %.0f um2" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $area]
}

# Device tables give each device its total width, length and fingers. A matched
# group is drawn as single-finger units, one for each letter of its pattern,
# where d is a dummy of the given width with every terminal on the body net.

# Input quad
proc input_quad {} {
    set cg {kind nfet w 20 l 1 pattern dABCDDCBAd dummy 10 body VSS}

    begin hoalif_input_quad
    dict with cg {
        set devices [dict create \
            A [list $w {d OIP g GIP s SIP}] \
            B [list $w {d OQP g GQP s SQP}] \
            C [list $w {d OIN g GIN s SIN}] \
            D [list $w {d OQN g GQN s SQN}]]
        group $kind $l $pattern $devices $dummy $body 0
    }
    finish hoalif_input_quad {VSS GIP GIN GQP GQN SIP SIN SQP SQN OIP OIN OQP OQN}
}

# Booster
proc booster {} {
    set tail {w 100 l 1 nf 10}
    set pair {kind pfet w 300 l 1 pattern dABBAABBAABBAABBAABBAd dummy 30 body TAIL}
    set mirror {kind nfet w 16 l 4 pattern dABBAd dummy 8 body VSS}
    set degeneration {w 1.41 l 85.07}
    set lead {w 1.41 l 97.5}
    set compensation {w 32 l 32}
    set powerdown {w 1 l 0.15 nf 1}
    set gap 500

    begin hoalif_booster
    set x 0
    dict with tail {
        set x [mos pfet [expr {double($w) / $nf}] $l $nf $x {d TAIL g PB s VDD b VDD}]
    }
    incr x $gap
    dict with pair {
        set devices [dict create A [list $w {d DIO g INP s TAIL}] B [list $w {d OUT g INN s TAIL}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with mirror {
        set devices [dict create A [list $w {d DIO g DIO s SD}] B [list $w {d OUT g DIO s SO}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    foreach r [list $degeneration $degeneration $lead] nets {{SD VSS} {SO VSS} {OUT CZ}} {
        incr x $gap
        dict with r {
            set x [resistor $w $l $x {*}$nets VSS]
        }
    }
    incr x $gap
    dict with powerdown {
        set x [mos nfet $w $l $nf $x {d OUT g ENB s VSS b VSS}]
    }
    lassign [row_extent] x1 y1 x2 y2
    dict with compensation {
        mim $w $l [expr {($x1 + $x2) / 2}] 0 CZ VSS
    }
    finish hoalif_booster {VDD VSS INP INN OUT PB ENB}
}

# Offset loop
proc offset_loop {} {
    set enable {w 2 l 0.15 nf 1}
    set mirror {kind pfet w 1 l 4 pattern dABBAd dummy 0.5 body VDD}
    set main {kind nfet w 4 l 16 pattern dABBAd dummy 2 body VSS}
    set rotation {kind nfet w 4 l 16 pattern dABBAd dummy 2 body VSS}
    set tails {kind nfet w 0.5 l 20 pattern BAC dummy 0 body VSS}
    set switches {
        pfet {w 1 l 0.15 nf 1} {d GATE g HOLDB s PRE b VDD}
        nfet {w 2 l 0.15 nf 1} {d GATE g HOLD s PRE b VSS}
        nfet {w 1 l 0.15 nf 1} {d GATE g ENB s VSS b VSS}
    }
    set shunt {w 32 l 2 nf 4}
    set degeneration {w 1.41 l 50.9}
    set lowpass {w 0.35 l 550}
    set loop_capacitor {w 44 l 44}
    set lowpass_capacitor {w 22 l 22}
    set gap 500

    begin hoalif_offset_loop
    set x 0
    dict with enable {
        set x [mos pfet $w $l $nf $x {d MSRC g ENB s VDD b VDD}]
    }
    incr x $gap
    dict with mirror {
        set devices [dict create A [list $w {d DIO g DIO s MSRC}] B [list $w {d GATE g DIO s MSRC}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with main {
        set devices [dict create A [list $w {d DIO g SENSE s TL1}] B [list $w {d GATE g VCM s TL1}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with rotation {
        set devices [dict create A [list $w {d DIO g ROTP s TL2}] B [list $w {d GATE g ROTN s TL2}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with tails {
        set devices [dict create A [list $w {d TL1 g NBO s VSS}] B [list $w {d TL2 g NBO s VSS}] C [list $w {d TL2 g NBO s VSS}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    foreach {kind size pins} $switches {
        incr x $gap
        dict with size {
            set x [mos $kind $w $l $nf $x $pins]
        }
    }
    incr x $gap
    dict with shunt {
        set x [mos nfet [expr {double($w) / $nf}] $l $nf $x {d SH g GATE s SDEG b VSS}]
    }
    incr x $gap
    dict with degeneration {
        set x [resistor $w $l $x SDEG VSS VSS]
    }
    incr x $gap
    dict with lowpass {
        set x [resistor $w $l $x OUT LP VSS]
    }
    lassign [row_extent] x1 y1 x2 y2
    dict with loop_capacitor {
        mim $w $l [expr {$x1 + [internal $w] / 2}] 0 GATE VSS
    }
    dict with lowpass_capacitor {
        mim $w $l [expr {$x2 - [internal $w] / 2}] 0 LP VSS
    }
    finish hoalif_offset_loop {VDD VSS SENSE OUT VCM ROTP ROTN LP SH NBO PRE HOLD HOLDB ENB}
}

# Complex load. R_L and R_X share one array of 0.35 um units, each R_L four
# units in series around the R_X, so that their ratio holds over a gradient.
proc complex_load {} {
    set resistors {w 0.35 pattern dABCDDCBAEGHFABCDDCBAd dummy 16.7 body VSS}
    set load_length 66.8
    set cross_length 16.9
    set capacitor {kind nfet w 28.6 l 8 pattern dABCDDCBAd dummy 14.3 body VSS}
    set follower {kind nfet w 20 l 1 pattern dABCDDCBAd dummy 10 body VSS}
    set sink {kind nfet w 20 l 2 pattern dABCDDCBAd dummy 10 body VSS}
    set divider {w 1.41 l 220.4 pattern dABCDd dummy 24.49 body VSS}
    set switches {
        pfet {w 16 l 0.15 nf 2} {d FSUP g ENB s VDD b VDD}
        pfet {w 4 l 0.15 nf 1} {d DFIP g HOLD s FSUP b VDD}
        pfet {w 4 l 0.15 nf 1} {d DFIN g HOLD s FSUP b VDD}
        pfet {w 4 l 0.15 nf 1} {d DFQP g HOLD s FSUP b VDD}
        pfet {w 4 l 0.15 nf 1} {d DFQN g HOLD s FSUP b VDD}
        nfet {w 4 l 0.15 nf 1} {d KIP g HOLDB s VSS b VSS}
        nfet {w 4 l 0.15 nf 1} {d KIN g HOLDB s VSS b VSS}
        nfet {w 4 l 0.15 nf 1} {d KQP g HOLDB s VSS b VSS}
        nfet {w 4 l 0.15 nf 1} {d KQN g HOLDB s VSS b VSS}
        nfet {w 5 l 2 nf 1} {d MEAN g NB s KDL b VSS}
        nfet {w 1 l 0.15 nf 1} {d KDL g HOLDB s VSS b VSS}
        nfet {w 4 l 0.15 nf 1} {d MEAN g HOLDB s REF b VSS}
        nfet {w 4 l 0.15 nf 1} {d VREP g HOLD s REF b VSS}
        nfet {w 1 l 0.15 nf 1} {d MEAN g ENB s VSS b VSS}
    }
    set gap 500

    begin hoalif_load
    set x 0
    dict with resistors {
        set devices [dict create \
            A [list $load_length VTOP OIP] \
            B [list $load_length VTOP OIN] \
            C [list $load_length VTOP OQP] \
            D [list $load_length VTOP OQN] \
            E [list $cross_length FIP SQP] \
            F [list $cross_length FIN SQN] \
            G [list $cross_length FQP SIN] \
            H [list $cross_length FQN SIP]]
        set x [resistor_array $w $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with capacitor {
        set devices [dict create \
            A [list $w {d VSS g OIP s VSS}] \
            B [list $w {d VSS g OIN s VSS}] \
            C [list $w {d VSS g OQP s VSS}] \
            D [list $w {d VSS g OQN s VSS}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with follower {
        set devices [dict create \
            A [list $w {d DFIP g OIP s FIP}] \
            B [list $w {d DFIN g OIN s FIN}] \
            C [list $w {d DFQP g OQP s FQP}] \
            D [list $w {d DFQN g OQN s FQN}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with sink {
        set devices [dict create \
            A [list $w {d FIP g NB s KIP}] \
            B [list $w {d FIN g NB s KIN}] \
            C [list $w {d FQP g NB s KQP}] \
            D [list $w {d FQN g NB s KQN}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }

    # Draw each finger of a switch as a device of its own, because at the
    # shortest gates the generator puts every other gate pad below the row
    foreach {kind size pins} $switches {
        dict with size {
            for {set finger 0} {$finger < $nf} {incr finger} {
                incr x $gap
                set x [mos $kind [expr {double($w) / $nf}] $l 1 $x $pins]
            }
        }
    }
    incr x $gap
    dict with divider {
        set devices [dict create \
            A [list $l FIP MEAN] \
            B [list $l FIN MEAN] \
            C [list $l FQP MEAN] \
            D [list $l FQN MEAN]]
        set x [resistor_array $w $pattern $devices $dummy $body $x]
    }
    finish hoalif_load {VDD VSS OIP OIN OQP OQN SIP SIN SQP SQN REF VREP HOLD HOLDB NB ENB VTOP}
}

# Bias
proc bias {} {
    # IREF diode M0 (A) and its copies MRK (D), MRD (E), MTA (F), MTB (G). The
    # 5 um unit is half a finger of the load's sinks, so NB sets them as the
    # schematic does.
    set reference {
        kind nfet l 2 dummy 5 body VSS pattern dDGFDAEADFGDd
        devices {
            A {10 {d NB g NB s VSS}}
            D {20 {d FRP g NB s VSS}}
            E {5 {d VREP g NB s VSS}}
            F {10 {d OTA g NB s OTS}}
            G {10 {d OTB g NB s OTS}}
        }
    }

    # Copies of other widths beside the array: MB1, MDX and MO1. A unit of
    # another width inside it breaks the mcon spacing where the rings overlap.
    set tail_source {
        kind nfet l 2 dummy 6 body VSS pattern dAAd
        devices {A {12 {d PB g NB s VSS}}}
    }
    set delta_source {
        kind nfet l 2 dummy 3.7 body VSS pattern dAd
        devices {A {3.7 {d DXD g NB s VSS}}}
    }
    set offset_source {
        kind nfet l 2 dummy 0.7 body VSS pattern dAd
        devices {A {0.7 {d NBOP g NB s VSS}}}
    }

    # NBO diode MO0, in units of the offset loops' tails
    set offset_diode {
        kind nfet l 20 dummy 0.5 body VSS pattern dAAAAAd
        devices {A {2.5 {d NBO g NBO s VSS}}}
    }

    # Preset driver pair MOA (A) and MOB (B)
    set driver_pair {
        kind nfet l 1 dummy 4 body VSS pattern dABBAd
        devices {A {8 {d OAD g XR s OTA}} B {8 {d PRE g VCM s OTB}}}
    }

    # Booster tail diode MB2
    set tail_diode {
        kind pfet l 1 dummy 5 body VDD pattern dAAAAAd
        devices {A {25 {d PB g PB s VDD}}}
    }

    # Offset bias mirror MO2 (A) and MO3 (B)
    set offset_mirror {
        kind pfet l 2 dummy 1 body VDD pattern dABBAd
        devices {A {2 {d NBOP g NBOP s VDD}} B {2 {d NBO g NBOP s VDD}}}
    }

    # Preset driver mirror MOP (A) and MOQ (B)
    set driver_mirror {
        kind pfet l 1 dummy 10 body VDD pattern dABBAd
        devices {A {20 {d OAD g OAD s OAS}} B {20 {d PRE g OAD s OAS}}}
    }

    # Delta diode MDY (A), replica feed MDZ (B) and the HOLD feeds MHIP (C),
    # MHIN (D), MHQP (E), MHQN (F)
    set feed {
        kind pfet l 4 dummy 2 body VDD pattern dCEBDFAAFDBECd
        devices {
            A {4 {d DXP g DXP s VDD}}
            B {4 {d XRC g DXP s VDD}}
            C {4 {d HIP g DXP s VDD}}
            D {4 {d HIN g DXP s VDD}}
            E {4 {d HQP g DXP s VDD}}
            F {4 {d HQN g DXP s VDD}}
        }
    }

    # Replica follower MRF, preset cascode MCR and replica shunt MSR
    set replicas {
        MRF nfet 20 1 2 {d DRP g VCM s FRP b VSS}
        MCR nfet 20 1 2 {d XR g VCM s XRC b VSS}
        MSR nfet 32 2 4 {d XRC g REPGATE s SRD b VSS}
    }

    # Replica delta RRD, replica R_L RLR, replica degeneration RDR and
    # driver degeneration ROD
    set resistors {
        RRD {1.41 55.25 FRP VREP}
        RLR {0.35 69.6 VTOP XR}
        RDR {1.41 50.9 SRD SRF}
        ROD {0.35 28 OTA OTB}
    }

    # Inverters and power-down switches
    set pmos_switches {
        IEP pfet 1 0.15 1 {d ENB g EN s VDD b VDD}
        IHP pfet 1 0.15 1 {d HOLDB g HOLD s VDD b VDD}
        SIU pfet 1 0.15 1 {d IREF g EN s VDD b VDD}
        SPB pfet 1 0.15 1 {d PB g EN s VDD b VDD}
        SRP pfet 4 0.15 1 {d DRP g ENB s VDD b VDD}
        SHH pfet 8 0.15 1 {d OAH g HOLDB s VDD b VDD}
        SHE pfet 8 0.15 1 {d OAS g ENB s OAH b VDD}
        SDA pfet 1 0.15 1 {d DXP g HOLD s VDD b VDD}
        SDE pfet 1 0.15 1 {d DXP g EN s VDD b VDD}
    }

    # SRF is drawn as two single-finger halves, because at L 0.15 the generator
    # puts every other gate contact below the device, where no stub can reach it
    set nmos_switches {
        IEN nfet 0.5 0.15 1 {d ENB g EN s VSS b VSS}
        IHN nfet 0.5 0.15 1 {d HOLDB g HOLD s VSS b VSS}
        SIR nfet 2 0.15 1 {d IREF g EN s NB b VSS}
        SNB0 nfet 1 0.15 1 {d NB g ENB s VSS b VSS}
        SNBO nfet 1 0.15 1 {d NBO g ENB s VSS b VSS}
        SVR nfet 1 0.15 1 {d VREP g ENB s VSS b VSS}
        SRF nfet 5 0.15 1 {d SRF g HOLD s VSS b VSS}
        SRF nfet 5 0.15 1 {d SRF g HOLD s VSS b VSS}
        SOT nfet 4 0.15 1 {d OTS g HOLD s VSS b VSS}
        SPD nfet 1 0.15 1 {d PRE g ENB s VSS b VSS}
        SPH nfet 1 0.15 1 {d PRE g HOLDB s VSS b VSS}
        SDX nfet 1 0.15 1 {d DXP g HOLD s DXD b VSS}
    }
    set feed_switches {
        SHIP pfet 1 0.15 1 {d SIP g HOLDB s HIP b VDD}
        SHIN pfet 1 0.15 1 {d SIN g HOLDB s HIN b VDD}
        SHQP pfet 1 0.15 1 {d SQP g HOLDB s HQP b VDD}
        SHQN pfet 1 0.15 1 {d SQN g HOLDB s HQN b VDD}
    }
    set gap 500

    begin hoalif_bias
    set x 0

    # Switches
    foreach {name kind w l nf pins} [concat $pmos_switches $nmos_switches] {
        set x [expr {[mos $kind [expr {double($w) / $nf}] $l $nf $x $pins] + $gap}]
    }

    # NMOS mirrors, replicas and the driver pair
    foreach table [list $tail_source $reference $delta_source $offset_source $offset_diode] {
        dict with table {
            set x [expr {[group $kind $l $pattern $devices $dummy $body $x] + $gap}]
        }
    }
    foreach {name kind w l nf pins} $replicas {
        set x [expr {[mos $kind [expr {double($w) / $nf}] $l $nf $x $pins] + $gap}]
    }
    dict with driver_pair {
        set x [expr {[group $kind $l $pattern $devices $dummy $body $x] + $gap}]
    }

    # Resistors
    foreach {name size} $resistors {
        lassign $size w l top bottom
        set x [expr {[resistor $w $l $x $top $bottom VSS] + $gap}]
    }

    # PMOS mirrors, the HOLD feed and its switches
    foreach table [list $tail_diode $offset_mirror $driver_mirror $feed] {
        dict with table {
            set x [expr {[group $kind $l $pattern $devices $dummy $body $x] + $gap}]
        }
    }
    foreach {name kind w l nf pins} $feed_switches {
        set x [expr {[mos $kind [expr {double($w) / $nf}] $l $nf $x $pins] + $gap}]
    }
    finish hoalif_bias {VDD VSS IREF EN HOLD VCM VTOP REPGATE NB PB NBO VREP PRE ENB HOLDB SIP SIN SQP SQN}
}

# Core: the quad and the four boosters in ring order, the offset loops below
# them, then the bias beside the window detector and the top beside the load,
# the pairs whose widths fill the rows above. The cells share only VSS, which
# is labelled on each one's bus.
# Load top
proc load_top {} {
    set degeneration {w 1.41 l 320}
    set replica {w 1.41 l 343 dummy 26.38}
    set temperature {kind nfet l 4 pattern dCCCCABCCCCd dummy 2 body VSS}
    set fixed {w 0.35 l 3760}
    set switches {
        nfet {w 1 l 0.5 nf 1} {d FIXED g EN s VSS b VSS}
        pfet {w 20 l 0.5 nf 1} {d REPLICA g ENB s VTOP b VDD}
        pfet {w 3.125 l 1 nf 1} {d BIAS g PB s VDD b VDD}
        pfet {w 4 l 0.5 nf 1} {d HEAD g ENB s VDD b VDD}
    }
    set mirror {kind pfet w 2 l 2 pattern dABBAd dummy 1 body VDD}
    set pair {kind nfet w 4 l 2 pattern dABBAd dummy 2 body VSS}
    set pulldown {w 1 l 0.15 nf 1}
    set pass {w 240 l 0.35 nf 24}
    set miller {w 1.41 l 20}
    set miller_capacitor {w 25 l 25}
    set gap 500

    begin hoalif_top
    set x 0
    dict with degeneration {
        set x [resistor $w $l $x VSS DEGEN VSS]
    }

    # Replica string, one array with a dummy at each end. Each segment is
    # turned so that it meets the next at the same side, which keeps the
    # inner nets off the long buses.
    incr x $gap
    dict with replica {
        set x [resistor $w $dummy $x VSS VSS VSS]
        foreach nets {{REP1 VTOP} {REP1 REP2} {REP3 REP2} {REP3 FB}} {
            set x [resistor $w $l $x {*}$nets VSS]
        }
        set x [resistor $w $dummy $x VSS VSS VSS]
    }
    incr x $gap
    dict with temperature {
        set devices [dict create \
            A [list 2 {d BIAS g BIAS s VSS}] \
            B [list 2 {d TAIL g BIAS s VSS}] \
            C [list 16 {d FB g BIAS s DEGEN}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with fixed {
        set x [resistor $w $l $x FIXED FB VSS]
    }
    foreach {kind size pins} $switches {
        incr x $gap
        dict with size {
            set x [mos $kind $w $l $nf $x $pins]
        }
    }

    # Error amplifier and pass device at the right, next to the links of
    # GATE and MIRROR
    incr x $gap
    dict with mirror {
        set devices [dict create A [list $w {d MIRROR g MIRROR s HEAD}] B [list $w {d GATE g MIRROR s HEAD}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with pair {
        set devices [dict create A [list $w {d MIRROR g SENSE s TAIL}] B [list $w {d GATE g VCM s TAIL}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with pulldown {
        set x [mos nfet $w $l $nf $x {d GATE g ENB s VSS b VSS}]
    }
    incr x $gap
    set pass_left $x
    dict with pass {
        set x [mos pfet [expr {double($w) / $nf}] $l $nf $x {d VTOP g GATE s VDD b VDD}]
    }
    incr x $gap
    dict with miller {
        set x [resistor $w $l $x MILLER GATE VSS]
    }

    # Miller capacitor over the pass device
    dict with miller_capacitor {
        mim $w $l [expr {($pass_left + $x) / 2}] 0 MILLER VTOP
    }
    finish hoalif_top {VDD VSS VCM PB EN ENB SENSE VTOP FB REPLICA}
}

# Window detector
proc window {} {
    set tail {w 4 l 1 nf 1}
    set pair {kind pfet w 8 l 1 pattern dABBAd dummy 4}
    set mirror {kind nfet w 2 l 2 pattern dABBAd dummy 1 body VSS}
    set degeneration {w 0.35 l 250}
    set disable {w 1 l 0.15 nf 1}
    set timer {
        pfet {w 1 l 1 nf 1} {d TIM g PB s VDD b VDD}
        nfet {w 1 l 0.15 nf 1} {d TIM g DHB s VSS b VSS}
        nfet {w 1 l 0.15 nf 1} {d TIM g DLA s VSS b VSS}
        pfet {w 1 l 0.15 nf 1} {d TIM g EN s VDD b VDD}
    }
    set logic {
        pfet {w 1 l 0.15 nf 1} {d SCP g TIM s VDD b VDD}
        pfet {w 1 l 0.15 nf 1} {d TIMB g TIM s SCP b VDD}
        pfet {w 0.5 l 0.15 nf 1} {d SCP g TIMB s VSS b VDD}
        nfet {w 0.5 l 0.15 nf 1} {d SCN g TIM s VSS b VSS}
        nfet {w 0.5 l 0.15 nf 1} {d TIMB g TIM s SCN b VSS}
        nfet {w 0.5 l 0.15 nf 1} {d SCN g TIMB s VDD b VSS}
        pfet {w 2 l 0.15 nf 1} {d HNM g HOLD s VDD b VDD}
        pfet {w 2 l 0.15 nf 1} {d HOLDN g TIMB s HNM b VDD}
        nfet {w 0.5 l 0.15 nf 1} {d HOLDN g HOLD s VSS b VSS}
        nfet {w 0.5 l 0.15 nf 1} {d HOLDN g TIMB s VSS b VSS}
        pfet {w 4 l 0.15 nf 1} {d HOLDI g HOLDN s VDD b VDD}
        nfet {w 2 l 0.15 nf 1} {d HOLDI g HOLDN s VSS b VSS}
    }
    set timer_capacitor {w 32 l 32}
    set gap 500

    begin hoalif_window

    # High comparator
    set x 0
    dict with tail {
        set x [mos pfet $w $l $nf $x {d THI g PB s VDD b VDD}]
    }
    incr x $gap
    dict with pair {
        set devices [dict create A [list $w {d DHA g REF s THI}] B [list $w {d DHB g VREP s SHB}]]
        set x [group $kind $l $pattern $devices $dummy THI $x]
    }
    incr x $gap
    dict with mirror {
        set devices [dict create A [list $w {d DHA g DHA s VSS}] B [list $w {d DHB g DHA s VSS}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with disable {
        set x [mos nfet $w $l $nf $x {d DHB g ENB s VSS b VSS}]
    }

    # Degeneration of both comparators, one array
    incr x $gap
    dict with degeneration {
        set x [resistor $w $l $x THI SHB VSS]
        set x [resistor $w $l $x TLO SLA VSS]
    }

    # Low comparator, mirrored
    incr x $gap
    dict with disable {
        set x [mos nfet $w $l $nf $x {d DLA g ENB s VSS b VSS}]
    }
    incr x $gap
    dict with mirror {
        set devices [dict create A [list $w {d DLB g DLB s VSS}] B [list $w {d DLA g DLB s VSS}]]
        set x [group $kind $l $pattern $devices $dummy $body $x]
    }
    incr x $gap
    dict with pair {
        set devices [dict create A [list $w {d DLA g REF s SLA}] B [list $w {d DLB g VREP s TLO}]]
        set x [group $kind $l $pattern $devices $dummy TLO $x]
    }
    incr x $gap
    dict with tail {
        set x [mos pfet $w $l $nf $x {d TLO g PB s VDD b VDD}]
    }

    # Timer, Schmitt trigger and the internal HOLD
    foreach {kind size pins} [concat $timer $logic] {
        incr x $gap
        dict with size {
            set x [mos $kind $w $l $nf $x $pins]
        }
    }
    lassign [row_extent] x1 y1 x2 y2
    dict with timer_capacitor {
        mim $w $l [expr {($x1 + $x2) / 2}] 0 TIM VSS
    }
    finish hoalif_window {VDD VSS REF VREP PB EN ENB HOLD HOLDI}
}

# Core: the quad and the four boosters in ring order, the offset loops, the
# load top and the window detector below. The cells share only VSS, which is labelled on each
# one's bus.
proc core {} {
    global cell_box port_spot
    set gap 2000
    load hoalif_core -silent
    select top cell
    erase
    set rows {
        {hoalif_input_quad hoalif_booster hoalif_booster hoalif_booster hoalif_booster}
        {hoalif_offset_loop hoalif_offset_loop}
        {hoalif_offset_loop hoalif_offset_loop}
        {hoalif_bias hoalif_window}
        {hoalif_top hoalif_load}
    }
    set y 0
    foreach row $rows {
        set x 0
        set height 0
        foreach cell $row {
            lassign $cell_box($cell) x1 y1 x2 y2
            set dx [expr {$x - $x1}]
            set dy [expr {$y - $y2}]
            box values [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
            getcell $cell
            select clear
            lassign $port_spot($cell,VSS) px py
            rect metal2 [expr {$px + $dx - 40}] [expr {$py + $dy - 30}] [expr {$px + $dx + 40}] [expr {$py + $dy + 30}]
            label VSS c metal2
            set x [expr {$x + ($x2 - $x1) + $gap}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        set y [expr {$y - $height - $gap}]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "layout: hoalif_core %.1f x %.1f um, %.0f um2" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]]
}

# Draw everything and write the GDS of one cell, named by LAYOUT_CELL. Magic
# leaves the resistor marker out of a cell that it writes a second time, so
# every GDS comes from its own run.
if {[catch {
    input_quad
    booster
    offset_loop
    complex_load
    bias
    load_top
    window
    core
    set cell $env(LAYOUT_CELL)
    load $cell -silent
    gds write $cell.gds
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
