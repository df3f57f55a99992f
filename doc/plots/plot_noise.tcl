# Noise figure plot

source [file join [file dirname [info script]] plot_data.tcl]

plot::run {
    lassign [plot::corner_arguments plot_noise.tcl $argv] output runs

    # Compute each corner's spot noise figure at its own temperature
    set curves {}
    foreach {corner folder} $runs {
        set temperature [plot::simulation_temperature [file join $folder run.sp]]
        set spectrum [plot::noise_figure_spectrum [file join $folder noise_onoise.txt] \
                [file join $folder noise_zii.txt] [file join $folder noise_zqi.txt] $temperature]
        set rows [lmap point $spectrum {
            lassign $point frequency figure
            list [expr {$frequency / 1e6}] $figure
        }]
        set data [file join [file dirname $output] noise_$corner.dat]
        plot::write_rows $data $rows
        lappend curves $corner $data
        puts "plot_noise: $corner at $temperature C from $folder"
    }

    # Draw the band and the specification's limit behind the curves
    set lines {}
    foreach {corner data} $curves {
        lappend lines "\"$data\" using 1:2 with lines lw 2 lc rgb \"[plot::colour $corner]\" title \"$corner\""
    }
    set script [string map [list @OUT@ $output] {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "@OUT@"
set xrange [1:4]
set yrange [4:9]
set grid
set key outside right top
set xlabel "Frequency (MHz)"
set ylabel "Spot noise figure against 10 kohm (dB)"
set title "Noise figure, extracted core"
set object 1 rectangle from 1.5, graph 0 to 2.5, graph 1 fillcolor rgb "#eeeeee" fillstyle solid noborder behind
set arrow 1 from 1, 7 to 4, 7 nohead dashtype 2 lc rgb "#808080"
set label 1 "7 dB, averaged over 1.5 to 2.5 MHz" at 2.55, 7.2 textcolor rgb "#606060"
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
