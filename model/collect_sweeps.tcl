# Collect the model's sweeps into model/results

# The CSV files start with their header line, so that plots read them as they
# are; model/results/README.md says what made them.

source [file join [file dirname [info script]] model_measure.tcl]

set corners {tt ss_hot ff_cold ss_cold}

# Figures that a run printed, from its command log, or the reason it has none
proc run_figures {folder} {
    set log [file join $folder command.log]
    if {![file readable $log]} {
        return [list failed "no command.log"]
    }
    set figures [dict create]
    foreach line [split [model::read_text $log] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {![dict exists $figures gain_error_db]} {
        set last [lindex [lsearch -all -inline -not -exact [split [model::read_text $log] \n] ""] end]
        return [list failed [string map {, ";"} $last]]
    }
    return [list ok $figures]
}

proc band_rows {folder} {
    set path [file join $folder irr_band.csv]
    set lines [split [string trim [model::read_text $path]] \n]
    if {[lindex $lines 0] ne "f_mhz,irr_db" || [llength $lines] < 3} {
        error "$path: not a band sweep"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] f irr
        lappend rows [list [measure::number $f $path] [measure::number $irr $path]]
    }
    return $rows
}

proc write_csv {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    puts "collect: wrote $path ([llength $rows] rows)"
}

lassign $argv band_root mismatch_root results
if {$results eq ""} {
    puts stderr "usage: collect_sweeps.tcl BAND_RUNS MISMATCH_RUNS RESULTS"
    exit 2
}
set status 0

# Band sweep at each corner
set rows {}
set summary {}
foreach corner $corners {
    set folder [file join $band_root spec model $corner]
    lassign [run_figures $folder] state figures
    if {$state ne "ok"} {
        puts stderr "collect: band run at $corner failed: $figures"
        set status 1
        continue
    }
    foreach row [band_rows $folder] {
        lassign $row f irr
        lappend rows [list $corner [format %.3f $f] [format %.3f $irr]]
    }
    lappend summary [list $corner [dict get $figures model_fc_mhz] [dict get $figures channel_fc_mhz] \
            [dict get $figures model_gain_dbohm] [dict get $figures channel_gain_dbohm] \
            [dict get $figures model_irr_db] [dict get $figures channel_irr_db] \
            [dict get $figures gain_error_db] [dict get $figures model_irr_band_min_db] \
            [dict get $figures model_irr_band_min_mhz] [dict get $figures model_wake_us]]
}
write_csv [file join $results irr_band.csv] corner,f_mhz,irr_db $rows
write_csv [file join $results corners.csv] \
        corner,model_fc_mhz,channel_fc_mhz,model_gain_dbohm,channel_gain_dbohm,model_irr_db,channel_irr_db,gain_error_db,model_irr_band_min_db,model_irr_band_min_mhz,model_wake_us \
        $summary

# Mismatch samples: every sample's band, and one line a sample, failures too
set band {}
set samples {}
foreach corner $corners {
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $mismatch_root spec model ${corner}_sample_*]]]
    if {[llength $folders] == 0} {
        puts stderr "collect: no mismatch runs at $corner"
        set status 1
    }
    foreach folder $folders {
        set sample [lindex [split [file tail $folder] _] end]
        lassign [run_figures $folder] state figures
        if {$state ne "ok"} {
            lappend samples [list $corner $sample failed {} {} {} {} {} $figures]
            set status 1
            continue
        }
        foreach row [band_rows $folder] {
            lassign $row f irr
            lappend band [list $corner $sample [format %.3f $f] [format %.3f $irr]]
        }
        lappend samples [list $corner $sample ok [dict get $figures model_irr_db] \
                [dict get $figures channel_irr_db] [dict get $figures model_irr_band_min_db] \
                [dict get $figures model_irr_band_min_mhz] [dict get $figures gain_error_db] {}]
    }
}
write_csv [file join $results irr_mismatch_band.csv] corner,sample,f_mhz,irr_db $band
write_csv [file join $results irr_mismatch.csv] \
        corner,sample,status,model_irr_db,channel_irr_db,model_irr_band_min_db,model_irr_band_min_mhz,gain_error_db,failure \
        $samples
exit $status
