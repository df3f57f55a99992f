# Model image rejection plot

source [file join [file dirname [info script]] plot_data.tcl]

set corners {tt ss_hot ff_cold ss_cold}

plot::run {
    lassign $argv output table
    if {$output eq "" || $table eq "" || [llength $argv] != 2} {
        error "usage: tclsh doc/plots/plot_irr.tcl OUTPUT.png IRR_BAND.csv"
    }

    # Read the sweep and keep the four corners
    set curves [plot::read_irr_band $table]
    plot::require_corners $curves $corners $table
    set files {}
    foreach corner $corners {
        set data [file join [file dirname $output] irr_$corner.dat]
        plot::write_rows $data [dict get $curves $corner]
        lappend files $corner $data
        puts "plot_irr: $corner, [llength [dict get $curves $corner]] points"
    }

    # Draw the corners over the specification's limit
    set lines [lmap {corner data} $files {
        format {"%s" using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb "%s" title "%s"} \
                $data [plot::colour $corner] $corner
    }]
    set script [string map [list @OUT@ $output] {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "@OUT@"
set xrange [1.5:2.5]
set yrange [10:*]
set grid
set key outside right top
set xlabel "Tone frequency (MHz)"
set ylabel "Image rejection (dB)"
set title "Image rejection across the band, real-number model"
set arrow 1 from 1.5, 14 to 2.5, 14 nohead dashtype 2 lc rgb "#808080"
set label 1 "14 dB, held at the centre frequency" at 1.52, 14.4 textcolor rgb "#606060"
}]
    append script "plot [join $lines {, }]\n"
    try {
        plot::draw $script $output
    } finally {
        foreach {corner data} $files {
            file delete $data
        }
    }
}
