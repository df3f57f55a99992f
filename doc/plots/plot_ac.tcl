# AC response plot
#
# Writes doc/plots/ac_response.png from the ac bench's run at the typical
# corner. Run `make plots` after `make`; the PNG is committed with this script.

source [file join [file dirname [info script]] .. .. benches measure.tcl]

set run [lindex $argv 0]
set output [lindex $argv 1]
if {$run eq "" || $output eq ""} {
    puts stderr "usage: tclsh doc/plots/plot_ac.tcl RUN_FOLDER OUTPUT.png"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_ac.tcl: gnuplot is not on PATH"
    exit 1
}

# Convert both sweeps to dB ohm
set data [file join [file dirname $output] ac_response.dat]
set channel [open $data w]
set wanted [measure::read_wrdata [file join $run ac_wanted.txt]]
set image [measure::read_wrdata [file join $run ac_image.txt]]
foreach f [measure::scale $wanted] w [measure::magnitude [measure::complex $wanted vdi]] \
        i [measure::magnitude [measure::complex $image vdi]] {
    puts $channel [format "%g %g %g" [expr {$f / 1e6}] [measure::db $w] [measure::db $i]]
}
close $channel

# Draw with gnuplot
puts "plot_ac.tcl: writing $output"
set script [string map [list @OUT@ $output @DATA@ $data] {
set terminal pngcairo size 720,420 font ",10"
set output "@OUT@"
set logscale x
set xrange [0.3:10]
set yrange [60:115]
set grid
set xlabel "Frequency (MHz)"
set ylabel "Transimpedance (dB ohm)"
set title "Hoalif differential I transimpedance, schematic, tt"
plot "@DATA@" using 1:2 with lines lw 2 title "wanted sequence", \
     "@DATA@" using 1:3 with lines lw 2 title "image sequence"
}]
set pipe [open "|gnuplot" w]
puts $pipe $script
close $pipe
file delete $data
