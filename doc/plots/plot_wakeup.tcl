# Wake-up timing diagram

source [file join [file dirname [info script]] plot_data.tcl]

set logic_traces {wake wake en en hold hold holdi xdut.xcore.holdi ready ready}

plot::run {
    lassign $argv output folder
    if {$output eq "" || $folder eq "" || [llength $argv] != 2} {
        error "usage: tclsh doc/plots/plot_wakeup.tcl OUTPUT.png WAKEUP_RUN_FOLDER"
    }

    # Read the record, its supply and the post's figures
    set reference [measure::read_reference [file join $folder wakeup_ref.txt] {vdd itone ftone vcm}]
    set vdd [dict get $reference vdd]
    set figures [measure::read_reference [file join $folder post.log] {t_wake_us t_ready_us}]
    set record [measure::read_wrdata [file join $folder wakeup_tran.txt]]
    set marks [plot::wakeup_marks $record $vdd $figures]
    puts [format "plot_wakeup: wake at %.2f us, settled at %.2f us, ready at %.2f us" \
            [expr {[dict get $marks wake] * 1e6}] [expr {[dict get $marks settled] * 1e6}] \
            [expr {[dict get $marks ready] * 1e6}]]

    # Stack the logic traces over each other, scaled to VDD
    set columns [list [lmap t [measure::scale $record] {expr {$t * 1e6}}]]
    set count [expr {[llength $logic_traces] / 2}]
    set tics {}
    set index 0
    foreach {label vector} $logic_traces {
        set offset [expr {1.5 * ($count - 1 - $index)}]
        lappend columns [lmap v [measure::real $record $vector] {expr {$v / $vdd + $offset}}]
        lappend tics "\"$label\" [expr {$offset + 0.5}]"
        incr index
    }
    lappend columns [measure::real $record vcm]
    lappend columns [lmap v [measure::real $record vdi] {expr {$v * 1e3}}]
    set rows {}
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    set data [file join [file dirname $output] wakeup.dat]
    plot::write_rows $data $rows

    # Mark the wake edge, the settled point and ready on every panel
    set wake [expr {[dict get $marks wake] * 1e6}]
    set settled [expr {[dict get $marks settled] * 1e6}]
    set ready [expr {[dict get $marks ready] * 1e6}]
    set marks_script [format {
set arrow 1 from %1$g, graph 0 to %1$g, graph 1 nohead dashtype 2 lc rgb "#808080"
set arrow 2 from %2$g, graph 0 to %2$g, graph 1 nohead dashtype 2 lc rgb "#c0392b"
set arrow 3 from %3$g, graph 0 to %3$g, graph 1 nohead dashtype 2 lc rgb "#1f5fbf"
} $wake $settled $ready]
    set vcm_column [expr {$count + 2}]
    set vdi_column [expr {$count + 3}]

    set script [string map [list @OUT@ $output @DATA@ $data @MARKS@ $marks_script @TICS@ [join $tics ", "] \
            @T_WAKE@ [format %.1f [dict get $figures t_wake_us]] @T_READY@ [format %.1f [dict get $figures t_ready_us]] \
            @SETTLED@ $settled @READY@ $ready @LAST@ [expr {$count + 1}] @CM@ $vcm_column @DI@ $vdi_column \
            @TOP@ [expr {1.5 * $count}] @END@ [lindex $columns 0 end]] {
set terminal pngcairo size 800,560 font ",10" noenhanced
set output "@OUT@"
set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange [0:@END@]
set grid xtics
unset key
@MARKS@

# Logic
set tmargin at screen 0.93
set bmargin at screen 0.50
set title "Wake-up through the sequencer, extracted core, tt"
set format x ""
set yrange [-0.3:@TOP@]
set ytics (@TICS@)
set label 1 "t_wake = @T_WAKE@ us" at @SETTLED@, graph 1.02 center textcolor rgb "#c0392b"
set label 2 "ready = @T_READY@ us" at @READY@, graph 1.02 center textcolor rgb "#1f5fbf"
plot for [column=2:@LAST@] "@DATA@" using 1:column with lines lw 1.5 lc rgb "#000000"
unset label 1
unset label 2
unset title

# Output common mode
set tmargin at screen 0.49
set bmargin at screen 0.30
set yrange [0.8:2.0]
set ytics 0.2
set ylabel "Common mode (V)"
plot "@DATA@" using 1:@CM@ with lines lw 1.5 lc rgb "#000000"

# Differential I output
set tmargin at screen 0.29
set bmargin at screen 0.09
set format x "%g"
set xlabel "Time (us), wake raised at the first dashed line"
set yrange [*:*]
set ytics 50
set ylabel "I output (mV)"
plot "@DATA@" using 1:@DI@ with lines lw 1 lc rgb "#000000"
unset multiplot
}]
    try {
        plot::draw $script $output
    } finally {
        file delete $data
    }
}
