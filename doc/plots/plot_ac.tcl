# AC response plot

source [file join [file dirname [info script]] plot_data.tcl]

plot::run {
    lassign [plot::corner_arguments plot_ac.tcl $argv] output runs

    # Convert each corner's sweeps to dB ohm
    set curves {}
    foreach {corner folder} $runs {
        set wanted [measure::read_wrdata [file join $folder ac_wanted.txt]]
        set image [measure::read_wrdata [file join $folder ac_image.txt]]
        measure::require_scale $wanted frequency
        measure::require_scale $image frequency
        if {[measure::scale $wanted] ne [measure::scale $image]} {
            error "$folder: the wanted and image sweeps have different frequencies"
        }
        set rows [lmap f [measure::scale $wanted] \
                w [measure::magnitude [measure::complex $wanted vdi]] \
                i [measure::magnitude [measure::complex $image vdi]] {
            list [expr {$f / 1e6}] [measure::db $w] [measure::db $i]
        }]
        set data [file join [file dirname $output] ac_$corner.dat]
        plot::write_rows $data $rows
        lappend curves $corner $data
        puts "plot_ac: $corner from $folder"
    }

    # Draw wanted solid and image dashed, one colour a corner
    set lines {}
    foreach {corner data} $curves {
        set colour [plot::colour $corner]
        lappend lines "\"$data\" using 1:2 with lines lw 2 lc rgb \"$colour\" dt 1 title \"$corner wanted\""
        lappend lines "\"$data\" using 1:3 with lines lw 2 lc rgb \"$colour\" dt 2 title \"$corner image\""
    }
    set script [string map [list @OUT@ $output] {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "@OUT@"
set logscale x
set xrange [0.3:10]
set yrange [60:115]
set xtics (0.3, 0.5, 1, 1.5, 2, 2.5, 3, 5, 10)
set grid
set key outside right top
set xlabel "Frequency (MHz)"
set ylabel "Differential I transimpedance (dBohm)"
set title "Wanted and image response, extracted core"
}]
    append script "plot [join $lines {, }]\n"
    try {
        plot::draw $script $output
    } finally {
        foreach {corner data} $curves {
            file delete $data
        }
    }
}
