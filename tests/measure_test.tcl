# Measurement library tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]
set scratch /tmp/hoalif_measure_test_[pid]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]
set boltzmann 1.380649e-23
source [file join $root tests checks.tcl]

# Write a wrdata-style file, repeating a complex vector's name
proc write_wrdata {path header rows} {
    set channel [open $path w]
    puts $channel " [join [lmap name $header {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format {% .8e} $value}] { }]"
    }
    close $channel
}

proc write_reference {path values} {
    set channel [open $path w]
    dict for {name value} $values {
        puts $channel "$name = $value"
    }
    close $channel
}

proc new_folder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    return $folder
}

proc copy_case {case folder name} {
    global cases
    file copy -force [file join $cases $case] [file join $folder $name]
}

# Run a post script as the sign-off tool does, in a clean environment
proc run_post {script folder {settings {}} args} {
    global root scratch
    set environment [list PATH=$::env(PATH) SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt \
            SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27]
    foreach setting $settings {
        lappend environment $setting
    }
    set error_file [file join $scratch stderr.txt]
    set code [catch {exec env -i {*}$environment [info nameofexecutable] \
            [file join $root benches $script] {*}$args 2> $error_file} output options]
    set status 0
    if {$code} {
        set status -1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set status [lindex $error_code 2]
        }
    }
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    set figures {}
    set stray {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {$line ne ""} {
            lappend stray $line
        }
    }
    return [dict create status $status figures $figures stray $stray errors $errors]
}

proc values_named {result name} {
    set values {}
    foreach {figure value} [dict get $result figures] {
        if {$figure eq $name} {
            lappend values $value
        }
    }
    return $values
}

# Check that a run passed and printed one figure of each name
proc check_figures {label result expected} {
    if {[dict get $result status] != 0 || [llength [dict get $result stray]] > 0} {
        check "$label runs" 0 "(exit [dict get $result status]: [string trim [dict get $result errors]])"
        return
    }
    check "$label runs" 1
    foreach {name value tolerance} $expected {
        set values [values_named $result $name]
        if {[llength $values] != 1} {
            check "$label $name" 0 "(printed [llength $values] times)"
        } else {
            check_near "$label $name" [lindex $values 0] $value $tolerance
        }
    }
}

proc check_failure {label result} {
    set ok [expr {[dict get $result status] != 0 && [llength [dict get $result figures]] == 0
            && [string trim [dict get $result errors]] ne ""}]
    check "$label fails" $ok "(exit [dict get $result status], figures [dict get $result figures])"
    if {$ok} {
        puts "     [string trim [dict get $result errors]]"
    }
}

# Logarithmic frequency grid, points per decade from start
proc log_grid {start stop per_decade} {
    set grid {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$start * 10.0 ** ($k / double($per_decade))}]
    }
    return $grid
}

# Time grid with uneven steps, as a simulator gives
proc uneven_grid {stop steps} {
    set grid {}
    set t 0.0
    set k 0
    set margin [expr {0.5 * [tcl::mathfunc::min {*}$steps]}]
    while {$t < $stop - $margin} {
        lappend grid $t
        set t [expr {$t + [lindex $steps [expr {$k % [llength $steps]}]]}]
        incr k
    }
    lappend grid $stop
    return $grid
}

# Complex first-order band-pass, the channel's own shape
proc complex_pole {f gain centre bandwidth} {
    set x [expr {2.0 * ($f - $centre) / $bandwidth}]
    set d [expr {1.0 + $x * $x}]
    return [list [expr {$gain / $d}] [expr {-$gain * $x / $d}]]
}

# Real second-order band-pass
proc band_pass {f gain centre q} {
    set x [expr {$q * ($f / $centre - $centre / $f)}]
    set d [expr {1.0 + $x * $x}]
    return [list [expr {$gain / $d}] [expr {-$gain * $x / $d}]]
}

proc write_sweep {path grid script} {
    set response [list f $script]
    set rows {}
    foreach f $grid {
        lappend rows [list $f {*}[apply $response $f]]
    }
    write_wrdata $path {frequency vdi vdi} $rows
}

# Run every section, counting a crash as a failure
if {[catch {
    puts "== library"

    set table [measure::read_wrdata [file join $cases wrdata_ngspice_ac.txt]]
    check "ngspice AC names" [expr {[dict get $table names] eq {frequency v(b) vdi v(a)}}] ([dict get $table names])
    check "ngspice AC kinds" [expr {[dict get $table kinds vdi] eq "complex" && [dict get $table kinds v(a)] eq "complex"}]
    check_near "ngspice AC real part" [lindex [measure::complex $table v(b)] 0 0] 0.999960523 1e-12
    check_near "ngspice AC imaginary part" [lindex [measure::complex $table v(b)] 0 1] -6.28293727e-03 1e-12
    check_near "ngspice AC negative real part" [lindex [measure::complex $table vdi] 4 0] -1.56919786e-03 1e-12
    check_near "ngspice AC scale" [lindex [measure::scale $table] 2] 2.51188643e+03 1e-6
    check_error "complex read as real" {measure::real $table vdi}
    check_error "missing vector" {measure::complex $table v(c)}

    set table [measure::read_wrdata [file join $cases wrdata_ngspice_tran.txt]]
    check "ngspice tran kinds" [expr {[dict get $table scale] eq "time" && [dict get $table kinds v(a)] eq "real"}]
    check_near "ngspice tran negative value" [lindex [measure::real $table v(a)] 3] -1.02308391e-01 1e-12
    check_error "tran read as AC" {measure::require_scale $table frequency}

    foreach case {wrdata_header_only.txt wrdata_non_numeric.txt wrdata_nan.txt wrdata_short_row.txt} {
        check_error "reader rejects $case" {measure::read_wrdata [file join $cases $case]}
    }
    check_error "reader rejects a missing file" {measure::read_wrdata [file join $scratch absent.txt]}
    foreach text {0x10 nan inf 1e400 1,5 {}} {
        check_error "number rejects '$text'" {measure::number $text test}
    }
    check_near "number takes 1.e-3" [measure::number 1.e-3 test] 1e-3 0

    check_near "interp inside" [measure::interp {0 1 3} {0 2 -2} 2.0] 0.0 1e-12
    check_near "interp first half" [measure::interp {0 1 3} {0 2 -2} 0.5] 1.0 1e-12
    check_error "interp outside" {measure::interp {0 1 3} {0 2 -2} 3.5}

    set xs {0 0.1 0.35 0.5 1.0}
    set ys [lmap x $xs {expr {3.0 * $x + 1.0}}]
    check_near "integral between samples" [measure::integrate $xs $ys 0.2 0.9] 1.855 1e-12
    check_near "integral whole record" [measure::integrate $xs $ys 0 1.0] 2.5 1e-12
    check_near "mean in one segment" [measure::mean $xs $ys 0.4 0.45] [expr {3.0 * 0.425 + 1.0}] 1e-12
    check_error "integral past the record" {measure::integrate $xs $ys 0.2 1.1}
    check_error "integral with limits swapped" {measure::integrate $xs $ys 0.9 0.2}

    set xs {0 1 2 3 4}
    set ys {0 2 0 2 0}
    check "rising crossings" [expr {[measure::crossings $xs $ys 1.0 rising] eq {0.5 2.5}}]
    check "falling crossings" [expr {[measure::crossings $xs $ys 1.0 falling] eq {1.5 3.5}}]
    check "either crossings" [expr {[measure::crossings $xs $ys 1.0 either] eq {0.5 1.5 2.5 3.5}}]
    check_near "first rising after 1" [measure::first_crossing $xs $ys 1.0 rising 1.0] 2.5 1e-12
    check "no rising after 3" [expr {[measure::first_crossing $xs $ys 1.0 rising 3.0] eq ""}]

    set vertex [measure::parabola_vertex 0.0 1.91 0.5 1.96 1.7 0.04]
    check_near "parabola vertex x" [lindex $vertex 0] 0.3 1e-12
    check_near "parabola vertex y" [lindex $vertex 1] 2.0 1e-12

    set phases [measure::phase_deg {{1 0} {0 -1} {-0.9848 -0.1736} {-0.9848 0.1736} {0 1}}]
    check_near "unwrap past -180" [lindex $phases 3] -190.0 0.01
    check_near "unwrap to -270" [lindex $phases 4] -270.0 0.01

    set ts [uneven_grid 0.5e-6 {2e-9 5e-9 3e-9 7e-9 4e-9}]
    set ys [lmap t $ts {expr {0.1 + 0.25 * sin(2.0 * $pi * 2e6 * $t + 1.0)}}]
    check_near "tone amplitude with DC" [measure::tone_amplitude $ts $ys 2e6 0.0 0.5e-6] 0.25 2.5e-4

    set ts {}
    set ys {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-2}]
        lappend ts $t
        lappend ys [expr {exp(-0.2 * $t) * sin(2.0 * $pi * $t)}]
    }
    set lobes [measure::lobes $ts $ys 1e-3]
    check "lobes alternate" [expr {[lindex $lobes 0 0] == 1 && [lindex $lobes 1 0] == -1 && [lindex $lobes 2 0] == 1}]
    check_near "lobe peak ratio" [expr {log([lindex $lobes 0 2] / [lindex $lobes 2 2])}] 0.2 1e-4

    set path [file join $scratch peak.txt]
    write_sweep $path [log_grid 1e6 4e6 400] {complex_pole $f 2e5 2.05e6 1e6}
    set table [measure::read_wrdata $path]
    check_near "peak gain" [measure::peak_gain_db $table] [expr {20.0 * log10(2e5)}] 0.01
    check_near "peak frequency" [lindex [measure::peak $table] 0] 2.05e6 200.0
    write_sweep $path [log_grid 2.5e6 4e6 400] {complex_pole $f 2e5 2.05e6 1e6}
    check_error "peak at the sweep start" {measure::peak_gain_db [measure::read_wrdata $path]}
    write_sweep $path [log_grid 1e6 4e6 400] {complex_pole $f 2e5 2.05e6 1e3}
    check_error "peak narrower than the grid" {measure::peak_gain_db [measure::read_wrdata $path]}

    check_error "reference without ftone" {
        measure::read_reference [file join $cases wakeup_ref_no_ftone.txt] {vdd itone ftone}
    }
    check_error "reference with a garbled line" {
        measure::read_reference [file join $cases wakeup_ref_garbled.txt] {vdd}
    }

    puts "== post_ac"

    set f_centre 2.0123e6
    set gain 3e5
    set grid [log_grid 1e5 1e7 200]
    set folder [new_folder ac_complex]
    write_sweep $folder/ac_wanted.txt $grid {complex_pole $f 3e5 2.0123e6 1e6}
    write_sweep $folder/ac_image.txt $grid {complex_pole [expr {-$f}] 3e5 2.0123e6 1e6}
    set irr [expr {10.0 * log10(1.0 + (4.0 * $f_centre / 1e6) ** 2)}]
    check_figures "complex pole" [run_post post_ac.tcl $folder] [list \
            fc_mhz 2.0123 2e-4 gain_dbohm [expr {20.0 * log10($gain)}] 0.01 \
            irr_db $irr 0.01 bw_mhz 1.0 2e-3]

    set folder [new_folder ac_real]
    write_sweep $folder/ac_wanted.txt $grid {band_pass $f 1e5 1.8e6 3.0}
    write_sweep $folder/ac_image.txt $grid {band_pass $f 2e5 1.1e6 2.0}
    set x [expr {2.0 * (1.8 / 1.1 - 1.1 / 1.8)}]
    check_figures "second-order band-pass" [run_post post_ac.tcl $folder] [list \
            fc_mhz 1.8 2e-4 gain_dbohm 100.0 0.01 \
            irr_db [expr {20.0 * log10(0.5 * sqrt(1.0 + $x * $x))}] 0.01 bw_mhz 0.6 2e-3]

    set folder [new_folder ac_edge]
    write_sweep $folder/ac_wanted.txt [log_grid 2.5e6 2.5e7 200] {complex_pole $f 3e5 2e6 1e6}
    write_sweep $folder/ac_image.txt [log_grid 2.5e6 2.5e7 200] {complex_pole [expr {-$f}] 3e5 2e6 1e6}
    check_failure "peak at the sweep start" [run_post post_ac.tcl $folder]

    set folder [new_folder ac_narrow]
    write_sweep $folder/ac_wanted.txt [log_grid 1.7e6 1.7e7 200] {complex_pole $f 3e5 2e6 1e6}
    write_sweep $folder/ac_image.txt [log_grid 1.7e6 1.7e7 200] {complex_pole [expr {-$f}] 3e5 2e6 1e6}
    check_failure "missing lower 3 dB point" [run_post post_ac.tcl $folder]

    set folder [new_folder ac_coarse]
    write_sweep $folder/ac_wanted.txt [log_grid 1e5 1e7 100] {complex_pole $f 3e5 2e6 1e6}
    write_sweep $folder/ac_image.txt [log_grid 1e5 1e7 100] {complex_pole [expr {-$f}] 3e5 2e6 1e6}
    check_failure "100 points a decade" [run_post post_ac.tcl $folder]

    set folder [new_folder ac_sharp]
    write_sweep $folder/ac_wanted.txt $grid {complex_pole $f 3e5 2e6 1e4}
    write_sweep $folder/ac_image.txt $grid {complex_pole [expr {-$f}] 3e5 2e6 1e4}
    check_failure "peak narrower than the grid" [run_post post_ac.tcl $folder]

    set folder [new_folder ac_grids]
    write_sweep $folder/ac_wanted.txt $grid {complex_pole $f 3e5 2e6 1e6}
    write_sweep $folder/ac_image.txt [log_grid 1.01e5 1.01e7 200] {complex_pole [expr {-$f}] 3e5 2e6 1e6}
    check_failure "different grids" [run_post post_ac.tcl $folder]

    set folder [new_folder ac_real_vdi]
    write_wrdata $folder/ac_wanted.txt {frequency vdi} [lmap f $grid {list $f 1.0}]
    write_sweep $folder/ac_image.txt $grid {complex_pole [expr {-$f}] 3e5 2e6 1e6}
    check_failure "real vdi" [run_post post_ac.tcl $folder]

    set folder [new_folder ac_missing]
    write_sweep $folder/ac_wanted.txt $grid {complex_pole $f 3e5 2e6 1e6}
    check_failure "missing image sweep" [run_post post_ac.tcl $folder]
    copy_case wrdata_header_only.txt $folder ac_image.txt
    check_failure "image header only" [run_post post_ac.tcl $folder]
    copy_case wrdata_non_numeric.txt $folder ac_image.txt
    check_failure "image non-numeric" [run_post post_ac.tcl $folder]

    puts "== post_noise"

    # Write output noise a fixed factor above the sources' part, with Z_QI half of Z_II
    proc write_noise {folder factor temperature onoise_grid} {
        global boltzmann
        set grid [log_grid 1e5 1e7 200]
        write_sweep $folder/noise_zii.txt $grid {complex_pole $f 3e5 2e6 1e6}
        write_sweep $folder/noise_zqi.txt $grid {
            lassign [complex_pole $f 3e5 2e6 1e6] re im
            list [expr {0.5 * $im}] [expr {-0.5 * $re}]
        }
        set density [expr {4.0 * $boltzmann * $temperature / 10e3}]
        set rows {}
        foreach f $onoise_grid {
            lassign [complex_pole $f 3e5 2e6 1e6] re im
            lappend rows [list $f [expr {sqrt($factor * $density * 1.25 * ($re * $re + $im * $im))}]]
        }
        write_wrdata $folder/noise_onoise.txt {frequency onoise_spectrum} $rows
    }

    set linear_grid {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend linear_grid [expr {1e6 + $k * 5e3}]
    }
    set folder [new_folder noise]
    write_noise $folder 3.9 300.15 $linear_grid
    set source_power [expr {4.0 * $boltzmann * 300.15 / 10e3 * 1.25 * 9e10 * 0.5e6 * $pi / 2.0}]
    check_figures "noise factor 3.9 at 27 C" [run_post post_noise.tcl $folder] [list \
            nf_db [expr {10.0 * log10(3.9)}] 0.005 \
            onoise_uv [expr {sqrt(3.9 * $source_power) * 1e6}] [expr {1e-3 * sqrt(3.9 * $source_power) * 1e6}]]
    check_figures "same noise at 85 C" [run_post post_noise.tcl $folder {SIGNOFF_TEMP=85}] [list \
            nf_db [expr {10.0 * log10(3.9 * 300.15 / 358.15)}] 0.005]
    check_failure "no temperature" [run_post post_noise.tcl $folder {SIGNOFF_TEMP=}]

    set folder [new_folder noise_low]
    write_noise $folder 0.8 300.15 $linear_grid
    check_failure "output below the sources" [run_post post_noise.tcl $folder]

    set folder [new_folder noise_band]
    write_noise $folder 3.9 300.15 [lrange $linear_grid 120 end]
    check_failure "band not covered" [run_post post_noise.tcl $folder]

    set folder [new_folder noise_missing]
    write_noise $folder 3.9 300.15 $linear_grid
    file delete $folder/noise_zqi.txt
    check_failure "missing Q-path sweep" [run_post post_noise.tcl $folder]
    write_noise $folder 3.9 300.15 $linear_grid
    copy_case wrdata_nan.txt $folder noise_onoise.txt
    check_failure "onoise with nan" [run_post post_noise.tcl $folder]

    puts "== post_wakeup"

    # Wake and ready ramp through VDD/2 at the given times
    proc write_wakeup {folder stop wake_at ready_at amplitude_script cm_script {gain 3e5} {awake_script {expr {1.0}}} {vcm 1.0}} {
        global pi
        set awake_of [list t $awake_script]
        write_reference $folder/wakeup_ref.txt [dict create vdd 1.8 itone 1e-6 ftone 2e6 vcm $vcm]
        set amplitude_of [list {t since} $amplitude_script]
        set cm_of [list {t since} $cm_script]
        set rows {}
        foreach t [uneven_grid $stop {3e-9 8e-9 5e-9 11e-9 6e-9}] {
            set wake [expr {min(1.8, max(0.0, 0.9 + 0.9 * ($t - $wake_at) / 1e-6))}]
            set ready [expr {$t < 0.5e-6 ? 1.8 : min(1.8, max(0.0, 1.8 * ($t - $ready_at + 0.5e-6) / 1e-6))}]
            set since [expr {$t - $wake_at}]
            set amplitude [apply $amplitude_of $t $since]
            set vdi [expr {4e-3 + $amplitude * sin(2.0 * $pi * 2e6 * $t + 0.7)}]
            set vcm [apply $cm_of $t $since]
            set vdr [expr {$gain * 1e-6 * [apply $awake_of $t] * sin(2.0 * $pi * 2e6 * $t + 1.3)}]
            lappend rows [list $t $wake $ready $vdi $vcm $vdr 1.0]
        }
        write_wrdata $folder/wakeup_tran.txt {time wake ready vdi vcm vdr vcmr} $rows
    }

    set folder [new_folder wakeup_cm_last]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3}} {expr {$since < 12.25e-6 ? 1.6 : 1.003}}
    check_figures "common mode settles last" [run_post post_wakeup.tcl $folder] {
        t_wake_us 12.5 1e-6 t_ready_us 20.0 1e-3 ready_margin_us 7.5 1e-3
        end_gain_err_db 0.0 0.02 end_cm_err_mv 3.0 0.05}

    set folder [new_folder wakeup_tone_last]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 9.75e-6 ? 0.0 : 0.3}} {expr {$since < 5.25e-6 ? 1.6 : 0.996}}
    check_figures "tone settles last" [run_post post_wakeup.tcl $folder] {
        t_wake_us 10.0 1e-6 ready_margin_us 10.0 1e-3 end_cm_err_mv -4.0 0.05}

    set folder [new_folder wakeup_smooth]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 0 ? 0.0 : 0.3 * (1.0 - exp(-$since / 2e-6))}} \
            {expr {$since < 0 ? 1.6 : 1.0 + 0.6 * exp(-$since / 1.5e-6)}}
    check_figures "exponential settling" [run_post post_wakeup.tcl $folder] {t_wake_us 6.0 1e-6}

    set folder [new_folder wakeup_early_ready]
    write_wakeup $folder 30e-6 2e-6 10e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3}} {expr {$since < 12.25e-6 ? 1.6 : 1.0}}
    check_figures "ready before settling" [run_post post_wakeup.tcl $folder] {
        t_wake_us 12.5 1e-6 t_ready_us 8.0 1e-3 ready_margin_us -4.5 1e-3}

    set folder [new_folder wakeup_short_of_reference]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3 * 10.0 ** (-1.5 / 20.0)}} {expr {1.0}}
    check_figures "never reaches the reference" [run_post post_wakeup.tcl $folder] {
        t_wake_us 28.0 1e-6 ready_margin_us -8.0 1e-3 end_gain_err_db -1.5 0.02}

    set folder [new_folder wakeup_own_reference]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3}} {expr {1.0}} 1.5e5
    check_figures "reference gain, not the record's end" [run_post post_wakeup.tcl $folder] {
        t_wake_us 28.0 1e-6 end_gain_err_db 6.0206 0.02}

    check_failure "reference from another corner" [run_post post_wakeup.tcl $folder {SIGNOFF_VDD=1.62}]

    set folder [new_folder wakeup_no_wake]
    write_wakeup $folder 12e-6 1.0 8e-6 {expr {0.3}} {expr {1.0}}
    check_failure "no wake edge" [run_post post_wakeup.tcl $folder]

    set folder [new_folder wakeup_no_ready]
    write_wakeup $folder 12e-6 2e-6 1.0 {expr {0.3}} {expr {1.0}}
    check_failure "no ready rise" [run_post post_wakeup.tcl $folder]

    set folder [new_folder wakeup_short]
    write_wakeup $folder 2.3e-6 2e-6 2.1e-6 {expr {0.3}} {expr {1.0}}
    check_failure "record shorter than a period" [run_post post_wakeup.tcl $folder]

    set folder [new_folder wakeup_garbled]
    write_wakeup $folder 12e-6 2e-6 8e-6 {expr {0.3}} {expr {1.0}}
    copy_case wakeup_ref_no_ftone.txt $folder wakeup_ref.txt
    check_failure "reference without ftone" [run_post post_wakeup.tcl $folder]

    # An awake copy stuck away from VCM gives no final values
    set folder [new_folder wakeup_awake_latched]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3}} {expr {1.0}} 3e5 {expr {1.0}} 1.06
    check_failure "awake copy away from VCM" [run_post post_wakeup.tcl $folder]
    set folder [new_folder wakeup_awake_near]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3}} {expr {1.0}} 3e5 {expr {1.0}} 0.96
    check_figures "awake copy 40 mV from VCM" [run_post post_wakeup.tcl $folder] {t_wake_us 5.5 1e-6}

    set folder [new_folder wakeup_awake_unsteady]
    write_wakeup $folder 30e-6 2e-6 22e-6 {expr {$since < 5.25e-6 ? 0.0 : 0.3}} {expr {1.0}} 3e5 \
            {expr {1.0 - exp(-$t / 8e-6)}}
    check_failure "awake copy still settling" [run_post post_wakeup.tcl $folder]
    copy_case wakeup_ref_garbled.txt $folder wakeup_ref.txt
    check_failure "garbled reference" [run_post post_wakeup.tcl $folder]
    file delete $folder/wakeup_ref.txt
    check_failure "missing reference" [run_post post_wakeup.tcl $folder]
    write_reference $folder/wakeup_ref.txt {vdd 1.8 itone 1e-6 ftone 2e6 gain 3e5 vcm_op 1.0}
    copy_case wrdata_time_header_only.txt $folder wakeup_tran.txt
    check_failure "transient header only" [run_post post_wakeup.tcl $folder]

    puts "== post_supply"

    set folder [new_folder supply]
    set rows {}
    foreach t [uneven_grid 40e-6 {13e-9 29e-9 17e-9 41e-9}] {
        set idd [expr {$t < 25e-6 ? 1e-3 : 150e-6 + 50e-6 * ($t - 25e-6) / 10e-6}]
        lappend rows [list $t $idd 5e-6]
    }
    write_wrdata $folder/supply_tran.txt {time idd iref} $rows
    check_figures "enabled window" [run_post post_supply.tcl $folder {} idd_ua 30 32] {idd_ua 185.0 1e-3}
    check_figures "start-up window" [run_post post_supply.tcl $folder {} ipd_ua 0.5 1.7] {ipd_ua 1005.0 1e-3}
    check_failure "window past the record" [run_post post_supply.tcl $folder {} idd_ua 39 41]
    check_failure "empty window" [run_post post_supply.tcl $folder {} idd_ua 30 30]
    check_failure "window reversed" [run_post post_supply.tcl $folder {} idd_ua 32 30]
    check_failure "non-numeric limit" [run_post post_supply.tcl $folder {} idd_ua 3O 32]
    check_failure "missing limit" [run_post post_supply.tcl $folder {} idd_ua 30]
    copy_case wrdata_short_row.txt $folder supply_tran.txt
    check_failure "truncated row" [run_post post_supply.tcl $folder {} idd_ua 0 0.01]
    file delete $folder/supply_tran.txt
    check_failure "missing record" [run_post post_supply.tcl $folder {} idd_ua 30 32]

    puts "== post_stability"

    # Return ratio given as magnitude and phase scripts of f
    # Two-injection record of a return ratio t, as a transconductor g
    # with 2 ohm of output impedance driving a 3 ohm load would give it:
    # t = g (2 || 3), tv = 2 g + 2/3 and tc = 1.5 + 3 g.
    proc write_loop {path grid magnitude_script phase_script} {
        global pi
        set magnitude_of [list f $magnitude_script]
        set phase_of [list f $phase_script]
        set rows {}
        foreach f $grid {
            set magnitude [apply $magnitude_of $f]
            set phase [expr {[apply $phase_of $f] * $pi / 180.0}]
            set gr [expr {$magnitude * cos($phase) / 1.2}]
            set gi [expr {$magnitude * sin($phase) / 1.2}]
            set tvr [expr {2.0 * $gr + 2.0 / 3.0}]
            set tvi [expr {2.0 * $gi}]
            set tcr [expr {1.5 + 3.0 * $gr}]
            set tci [expr {3.0 * $gi}]
            lappend rows [list $f [expr {-$tvr}] [expr {-$tvi}] 1.0 0.0 $tcr $tci 1.0 0.0]
        }
        write_wrdata $path {frequency vret vret vfwd vfwd iret iret ifwd ifwd} $rows
    }

    # Two poles at 1 kHz and 10 MHz, DC gain 1e4
    proc two_pole_loop {path {sign 1.0}} {
        write_loop $path [log_grid 10 1e9 50] \
                {expr {1e4 / hypot(1.0, $f / 1e3) / hypot(1.0, $f / 1e7)}} \
                [list expr "-atan(\$f / 1e3) * 180.0 / acos(-1) - atan(\$f / 1e7) * 180.0 / acos(-1) + ($sign < 0 ? 180.0 : 0.0)"]
    }

    # Integrator at 80 kHz with a pole at 200 kHz
    proc integrator_loop {path} {
        write_loop $path [log_grid 10 1e8 50] \
                {expr {8e4 / $f / hypot(1.0, $f / 2e5)}} \
                {expr {-90.0 - atan($f / 2e5) * 180.0 / acos(-1)}}
    }

    # Damped ring after the pulse, starting as sin or cos at t_end, with a
    # ripple on the operating point and another level before it
    proc write_kick {folder stem damping natural amplitude shape {stop 9.05e-6}} {
        global pi
        set t_kick 3e-6
        set t_end 3.05e-6
        write_reference $folder/$stem.ref [dict create t_kick $t_kick t_end $t_end]
        set decay [expr {$damping * 2.0 * $pi * $natural}]
        set ring [expr {2.0 * $pi * $natural * sqrt(1.0 - $damping * $damping)}]
        set rows {}
        foreach t [uneven_grid $stop {2e-9 5e-9 3e-9 6e-9}] {
            set since [expr {$t - $t_end}]
            if {$t < 1.5e-6} {
                set x 0.7
            } elseif {$t < $t_kick} {
                set x [expr {0.9 + 1e-3 * sin(2.0 * $pi * 1e7 * $t)}]
            } elseif {$t < $t_end} {
                set x [expr {$shape eq "cos" ? 0.9 + $amplitude * ($t - $t_kick) / ($t_end - $t_kick) : 0.9}]
            } elseif {$shape eq "sin"} {
                set x [expr {0.9 + $amplitude * exp(-$decay * $since) * sin($ring * $since)}]
            } elseif {$shape eq "late"} {
                set delay 60e-9
                if {$since < $delay} {
                    set x [expr {0.9 + 0.05 * $amplitude * sin($pi * $since / $delay)}]
                } else {
                    set x [expr {0.9 + $amplitude * exp(-$decay * ($since - $delay)) * sin($ring * ($since - $delay))}]
                }
            } elseif {$shape eq "drift"} {
                set x [expr {0.9 + $amplitude * exp(-$decay * $since) * sin($ring * $since)
                        - 0.13 * $amplitude * (1.0 - exp(-$since / 3e-6))}]
            } elseif {$shape eq "bump"} {
                set x [expr {0.9 + $amplitude * exp(-$decay * $since) * sin($ring * $since)
                        + 0.02 * $amplitude * exp(-pow(($since - 195e-9) / 4e-9, 2))}]
            } elseif {$shape eq "cos"} {
                set x [expr {0.9 + $amplitude * exp(-$decay * $since) * cos($ring * $since)}]
            } else {
                set x [expr {0.9 + $amplitude * (exp(-$since / 1e-6) - exp(-$since / 0.2e-6))}]
            }
            lappend rows [list $t $x]
        }
        write_wrdata $folder/$stem.txt {time x} $rows
    }

    proc two_pole_margin {} {
        set a [expr {1.0 / (1e3 * 1e3 * 1e7 * 1e7)}]
        set b [expr {1.0 / (1e3 * 1e3) + 1.0 / (1e7 * 1e7)}]
        set c [expr {1.0 - 1e8}]
        set unity [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
        return [list [expr {180.0 - (atan($unity / 1e3) + atan($unity / 1e7)) * 180.0 / acos(-1)}] $unity]
    }
    lassign [two_pole_margin] two_pole_pm two_pole_fu
    set integrator_fu [expr {sqrt((-1.0 + sqrt(1.0 + 4.0 * (8e4 / 2e5) ** 2)) / 2.0) * 2e5}]
    set integrator_pm [expr {90.0 - atan($integrator_fu / 2e5) * 180.0 / $pi}]

    set base [new_folder stability]
    two_pole_loop $base/loop_boost_ip.txt
    integrator_loop $base/loop_cm_ip.txt
    write_kick $base kick_common 0.2 2e6 10e-3 sin
    set result [run_post post_stability.tcl $base]
    check_figures "two-pole and integrator loops" $result [list \
            boost_pm_deg $two_pole_pm 0.1 loop_boost_ip_pm_deg $two_pole_pm 0.1 \
            loop_boost_ip_fu_khz [expr {$two_pole_fu / 1e3}] [expr {2e-3 * $two_pole_fu / 1e3}] \
            cm_pm_deg $integrator_pm 0.1 loop_cm_ip_fu_khz [expr {$integrator_fu / 1e3}] [expr {2e-3 * $integrator_fu / 1e3}] \
            loop_boost_ip_encirclements 0 0 loop_cm_ip_encirclements 0 0 \
            kick_common_damping 0.2 2e-3 kick_common_residual_mv 0.0 1e-3 \
            kick_common_peak_mv [expr {10.0 * exp(-0.2 * atan(sqrt(1.0 - 0.04) / 0.2) / sqrt(1.0 - 0.04)) * sqrt(1.0 - 0.04)}] 0.01]

    # Copy the passing folder for one change
    proc stability_variant {name} {
        global base
        set folder [new_folder $name]
        foreach file [glob -directory $base *] {
            file copy $file $folder
        }
        return $folder
    }

    # Crossings at 1 and 3.16 MHz, with a phase dip centred on one of them
    proc two_crossing_loop {path dip centre} {
        write_loop $path [log_grid 1e4 1e8 100] \
                {expr {10.0 ** ((log10($f) - 6.0) * (log10($f) - 6.5)) * exp(-(($f / 3e7) ** 4))}} \
                [list expr "-90.0 - $dip * exp(-(((log10(\$f) - $centre) / 0.3) ** 2))"]
    }

    set folder [stability_variant stability_crossings]
    two_crossing_loop $folder/loop_boost_first.txt 60.0 6.0
    two_crossing_loop $folder/loop_boost_second.txt 70.0 6.5
    write_kick $folder kick_ring 0.05 1e6 20e-3 cos
    write_kick $folder kick_slow 0.0 0.0 50e-3 overdamped
    write_kick $folder kick_heavy 0.8 2e6 10e-3 sin
    set ring [expr {2.0 * $pi * 1e6 * sqrt(1.0 - 0.05 * 0.05)}]
    set result [run_post post_stability.tcl $folder]
    check_figures "two crossings" $result [list \
            loop_boost_first_pm_deg 30.0 0.1 loop_boost_first_fu_khz 1000.0 1.0 \
            loop_boost_second_pm_deg 20.0 0.1 loop_boost_second_fu_khz 1000.0 1.0 \
            kick_ring_damping 0.05 1e-3 \
            kick_ring_residual_mv [expr {20.0 * exp(-0.05 * 2.0 * $pi * 1e6 * 5e-6) * abs(cos($ring * 5e-6))}] 0.01 \
            kick_slow_damping 1.0 0 kick_slow_residual_mv [expr {50.0 * (exp(-5.0) - exp(-25.0))}] 0.005 \
            kick_heavy_damping 0.8 0.01]
    set margins [lsort -real [values_named $result boost_pm_deg]]
    check "every boost loop printed" [expr {[llength $margins] == 3}] ($margins)
    check_near "lowest boost margin" [lindex $margins 0] 20.0 0.1

    set folder [stability_variant stability_unstable]
    set unity_ratio [expr {tan(200.0 / 3.0 * $pi / 180.0)}]
    write_loop $folder/loop_boost_unstable.txt [log_grid 1e3 1e9 50] \
            [list expr "(1.0 + $unity_ratio ** 2) ** 1.5 / (1.0 + (\$f / 1e6) ** 2) ** 1.5"] \
            {expr {-3.0 * atan($f / 1e6) * 180.0 / acos(-1)}}
    set result [run_post post_stability.tcl $folder]
    check_figures "three poles past -180" $result [list \
            loop_boost_unstable_pm_deg -20.0 0.1 loop_boost_unstable_fu_khz [expr {$unity_ratio * 1e3}] 3.0 \
            loop_boost_unstable_encirclements -2 0]

    # A right-half-plane pole pair at 1 MHz that a zero at 1 MHz closes stably:
    # t = 10 (1 + s/w0) / ((s/w0)^2 - 0.6 s/w0 + 1) / (1 + s/100 w0), whose
    # closed-loop poles lie at -1.36, -9.08 and -89.0 MHz
    set folder [stability_variant stability_open_loop_pole_pair]
    write_loop $folder/loop_boost_pair.txt [log_grid 1e3 1e9 100] \
            {expr {10.0 * hypot(1.0, $f / 1e6) / hypot(1.0 - ($f / 1e6) ** 2, 0.6 * $f / 1e6) / hypot(1.0, $f / 1e8)}} \
            {expr {(atan($f / 1e6) - atan2(-0.6 * $f / 1e6, 1.0 - ($f / 1e6) ** 2) - atan($f / 1e8)) * 180.0 / acos(-1)}}
    set result [run_post post_stability.tcl $folder]
    check_figures "open-loop pole pair counted" $result [list loop_boost_pair_encirclements 2 0]

    set folder [stability_variant stability_no_roll_off]
    write_loop $folder/loop_boost_flat.txt [log_grid 1e3 1e6 50] \
            {expr {1e3 / hypot(1.0, $f / 1e3)}} {expr {-atan($f / 1e3) * 180.0 / acos(-1)}}
    check_failure "return ratio not died away at the top of the sweep" [run_post post_stability.tcl $folder]

    # A ring on a slow drift of the operating point, as the offset loops give
    set folder [stability_variant stability_drift]
    write_kick $folder kick_common 0.25 2e6 12e-3 drift
    set result [run_post post_stability.tcl $folder]
    check_figures "ring on a slow drift" $result [list kick_common_damping 0.25 0.01]

    # A second kick 60 ns after the first, as in the sequence kicks, leaves a
    # small turn before the free ring
    set folder [stability_variant stability_late_ring]
    write_kick $folder kick_common 0.25 2e6 12e-3 late
    set result [run_post post_stability.tcl $folder]
    check_figures "ring after a small first turn" $result [list kick_common_damping 0.25 0.01]

    # A well-damped kick whose fall is broken by a short rise, as a solver
    # step gives, so that its widest swing is the last
    set folder [stability_variant stability_step_in_fall]
    write_kick $folder kick_common 0.8 2e6 10e-3 bump
    set result [run_post post_stability.tcl $folder]
    check_figures "short rise in the fall" $result [list kick_common_damping 0.8 0.01]

    # A well-damped kick that starts at its largest value and overshoots once
    set folder [stability_variant stability_single_overshoot]
    write_kick $folder kick_common 0.85 2e6 10e-3 cos
    set ratio [expr {0.85 / sqrt(1.0 - 0.85 * 0.85)}]
    set overshoot_phase [expr {$pi - atan($ratio)}]
    set overshoot [expr {exp(-$ratio * $overshoot_phase) * abs(cos($overshoot_phase))}]
    set half_decrement [expr {-log($overshoot)}]
    set result [run_post post_stability.tcl $folder]
    check_figures "single overshoot" $result [list \
            kick_common_damping [expr {$half_decrement / sqrt($pi * $pi + $half_decrement * $half_decrement)}] 0.01]

    # A loop that is unstable open loop gains phase with frequency
    set folder [stability_variant stability_open_loop_unstable]
    write_loop $folder/loop_boost_ring.txt [log_grid 1e3 1e9 50] \
            {expr {1e3 / (1.0 + ($f / 1e5) ** 2) ** 0.5}} \
            {expr {5.0 + 245.0 * (log10($f) - 3.0) / 3.0 * (log10($f) < 6.0) + 245.0 * (log10($f) >= 6.0)}}
    set result [run_post post_stability.tcl $folder]
    check_figures "phase past a whole turn wraps" $result [list loop_boost_ring_pm_deg 70.0 0.1]

    set folder [stability_variant stability_inverted]
    two_pole_loop $folder/loop_boost_ip.txt -1.0
    check_failure "inverted return ratio" [run_post post_stability.tcl $folder]

    # A negative return ratio with an open-loop pole at 1 kHz in the right
    # half-plane, t = -10 / ((1 - s/w1) (1 + s/w2)) with w2 at 1 MHz, whose
    # closed loop is stable: one counter-clockwise turn, and a margin of
    # atan(fu/1k) - atan(fu/1M) at |t| = 1
    set folder [stability_variant stability_negative_start]
    write_loop $folder/loop_cm_all.txt [log_grid 10 1e9 50] \
            {expr {10.0 / hypot(1.0, $f / 1e3) / hypot(1.0, $f / 1e6)}} \
            {expr {180.0 + (atan($f / 1e3) - atan($f / 1e6)) * 180.0 / acos(-1)}}
    set low 1e3
    set high 1e6
    for {set k 0} {$k < 80} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {10.0 / hypot(1.0, $f / 1e3) / hypot(1.0, $f / 1e6) > 1.0} {set low $f} else {set high $f}
    }
    set expected [expr {(atan($f / 1e3) - atan($f / 1e6)) * 180.0 / $pi}]
    set result [run_post post_stability.tcl $folder]
    check_figures "negative start with an open-loop pole" $result [list \
            loop_cm_all_encirclements 1 0 loop_cm_all_pm_deg $expected 0.2 loop_cm_all_fu_khz [expr {$f / 1e3}] 0.2]

    # The same ratio with its pole in the left half-plane turns clockwise
    write_loop $folder/loop_cm_all.txt [log_grid 10 1e9 50] \
            {expr {10.0 / hypot(1.0, $f / 1e3) / hypot(1.0, $f / 1e6)}} \
            {expr {180.0 - (atan($f / 1e3) + atan($f / 1e6)) * 180.0 / acos(-1)}}
    check_failure "negative start without an open-loop pole" [run_post post_stability.tcl $folder]

    set folder [stability_variant stability_no_crossing]
    write_loop $folder/loop_cm_flat.txt [log_grid 10 1e6 50] {expr {1e4 / hypot(1.0, $f / 1e3)}} \
            {expr {-atan($f / 1e3) * 180.0 / acos(-1)}}
    check_failure "loop without a crossing" [run_post post_stability.tcl $folder]

    set folder [stability_variant stability_no_cm]
    file delete $folder/loop_cm_ip.txt
    check_failure "no offset loop" [run_post post_stability.tcl $folder]

    set folder [stability_variant stability_no_kick]
    file delete $folder/kick_common.txt $folder/kick_common.ref
    check_failure "no kick" [run_post post_stability.tcl $folder]

    set folder [stability_variant stability_no_ref]
    file delete $folder/kick_common.ref
    check_failure "kick without reference" [run_post post_stability.tcl $folder]
    copy_case kick_ref_no_t_end.ref $folder kick_common.ref
    check_failure "kick reference without t_end" [run_post post_stability.tcl $folder]

    set folder [stability_variant stability_short_kick]
    write_kick $folder kick_common 0.2 2e6 10e-3 sin 7.5e-6
    check_failure "kick record short of t_end + 5 us" [run_post post_stability.tcl $folder]

    set folder [stability_variant stability_garbled]
    copy_case wrdata_header_only.txt $folder loop_cm_ip.txt
    check_failure "loop header only" [run_post post_stability.tcl $folder]

    puts "== post_offset"

    # Write the zero case and each leg and sign with its own gain shift and centre
    proc write_offset {folder shifts} {
        set grid [log_grid 1e6 4e6 400]
        write_sweep $folder/offset_zero.txt $grid {complex_pole $f 3e5 2e6 1e6}
        set k 0
        foreach leg {ip in qp qn} {
            foreach sign {pos neg} {
                set gain [expr {3e5 * 10.0 ** ([lindex $shifts $k] / 20.0)}]
                set centre [expr {2e6 + ($k - 3.5) * 8e3}]
                write_sweep $folder/offset_${leg}_${sign}.txt $grid "complex_pole \$f $gain $centre 1e6"
                incr k
            }
        }
    }

    # Check every case's figure and the shared one in the same order
    proc check_offset {label result shifts} {
        set expected {}
        set k 0
        foreach leg {ip in qp qn} {
            foreach sign {pos neg} {
                lappend expected offset_${leg}_${sign}_db [lindex $shifts $k] 1e-4
                incr k
            }
        }
        check_figures $label $result $expected
        set printed [values_named $result gain_shift_db]
        check "$label gain_shift_db once per case" [expr {[llength $printed] == 8}] ($printed)
        foreach value $printed shift $shifts {
            check_near "$label gain_shift_db $shift" $value $shift 1e-4
        }
        return $printed
    }

    # Pick the shift farthest from zero
    proc worst_shift {values} {
        set worst 0.0
        foreach value $values {
            if {abs($value) > abs($worst)} {
                set worst $value
            }
        }
        return $worst
    }

    set folder [new_folder offset]
    set shifts {0.11 -0.23 0.37 -0.05 0.42 -0.31 0.19 -0.47}
    write_offset $folder $shifts
    check_offset "eight shifted cases" [run_post post_offset.tcl $folder] $shifts

    set folder [new_folder offset_worst_first]
    set shifts {-0.62 0.11 -0.23 0.37 -0.05 0.42 -0.31 0.19}
    write_offset $folder $shifts
    set printed [check_offset "worst shift in the first case" [run_post post_offset.tcl $folder] $shifts]
    check_near "worst shift is the first case's" [worst_shift $printed] -0.62 1e-4

    set folder [new_folder offset_worst_last]
    set shifts {0.11 -0.23 0.37 -0.05 0.42 -0.31 0.19 0.58}
    write_offset $folder $shifts
    set printed [check_offset "worst shift in the last case" [run_post post_offset.tcl $folder] $shifts]
    check_near "worst shift is the last case's" [worst_shift $printed] 0.58 1e-4

    file delete $folder/offset_qn_neg.txt
    check_failure "missing last case" [run_post post_offset.tcl $folder]
    write_offset $folder $shifts
    file delete $folder/offset_zero.txt
    check_failure "missing zero case" [run_post post_offset.tcl $folder]
    write_offset $folder $shifts
    copy_case wrdata_non_numeric.txt $folder offset_in_pos.txt
    check_failure "garbled case" [run_post post_offset.tcl $folder]
    write_offset $folder $shifts
    copy_case wrdata_header_only.txt $folder offset_zero.txt
    check_failure "zero case header only" [run_post post_offset.tcl $folder]

    puts "== post_settle"

    # Damped ring, zero until release, that leaves a band for good at the given phase
    proc ring {since frequency phase tolerance} {
        global pi
        if {$since <= 0} {
            return 0.0
        }
        set omega [expr {2.0 * $pi * $frequency}]
        set amplitude [expr {$tolerance * exp(0.5 * $phase) / abs(sin($phase))}]
        return [expr {$amplitude * exp(-0.5 * $omega * $since) * sin($omega * $since)}]
    }

    # Peak of the first lobe, where tan(omega t) = 2
    proc ring_peak {phase tolerance} {
        set amplitude [expr {$tolerance * exp(0.5 * $phase) / abs(sin($phase))}]
        return [expr {$amplitude * exp(-0.5 * atan(2.0)) * sin(atan(2.0))}]
    }

    # Columns as scripts of the time and of the time since release
    proc write_settle {folder t_release vdi_script vdq_script vcm_script {stop 10e-6}} {
        write_reference $folder/settle.ref [dict create t_release $t_release tolerance 2e-3]
        set vdi_of [list {t since} $vdi_script]
        set vdq_of [list {t since} $vdq_script]
        set vcm_of [list {t since} $vcm_script]
        set rows {}
        foreach t [uneven_grid $stop {2e-9 5e-9 3e-9 7e-9 4e-9}] {
            set since [expr {$t - $t_release}]
            lappend rows [list $t [apply $vdi_of $t $since] [apply $vdq_of $t $since] [apply $vcm_of $t $since]]
        }
        write_wrdata $folder/settle_tran.txt {time vdi vdq vcm} $rows
    }

    set early_phase [expr {11.0 * $pi / 4.0}]
    set late_phase [expr {17.0 * $pi / 6.0}]
    set early_peak_mv [expr {[ring_peak $early_phase 2e-3] * 1e3}]
    set late_peak_mv [expr {[ring_peak $late_phase 2e-3] * 1e3}]
    set late_us [expr {$late_phase / (2.0 * $pi * 0.8e6) * 1e6}]
    set cm_us [expr {0.5 * log(0.1 / 2e-3)}]

    set folder [new_folder settle_vdq_last]
    write_settle $folder 2.0013e-6 {expr {3e-3 + [ring $since 1e6 $::early_phase 2e-3]}} \
            {expr {-1.5e-3 - [ring $since 0.8e6 $::late_phase 2e-3]}} {expr {1.0}}
    check_figures "vdq settles last" [run_post post_settle.tcl $folder] [list \
            settle_us $late_us 2e-4 vdi_final_mv 3.0 1e-4 vdq_final_mv -1.5 1e-4 vcm_final_v 1.0 1e-7 \
            vdi_peak_mv $early_peak_mv [expr {1e-3 * $early_peak_mv}] \
            vdq_peak_mv $late_peak_mv [expr {1e-3 * $late_peak_mv}]]

    set folder [new_folder settle_vdi_last]
    write_settle $folder 2.0013e-6 {expr {3e-3 - [ring $since 0.8e6 $::late_phase 2e-3]}} \
            {expr {-1.5e-3 + [ring $since 1e6 $::early_phase 2e-3]}} {expr {1.0}}
    check_figures "vdi settles last" [run_post post_settle.tcl $folder] [list \
            settle_us $late_us 2e-4 \
            vdi_peak_mv $late_peak_mv [expr {1e-3 * $late_peak_mv}] \
            vdq_peak_mv $early_peak_mv [expr {1e-3 * $early_peak_mv}]]

    set folder [new_folder settle_cm_last]
    write_settle $folder 2.0013e-6 {expr {3e-3 + [ring $since 1e6 $::early_phase 2e-3]}} \
            {expr {-1.5e-3 - [ring $since 0.8e6 $::late_phase 2e-3]}} \
            {expr {$since < 0 ? 0.9 : 1.0 - 0.1 * exp(-$since / 0.5e-6)}}
    check_figures "common mode settles last" [run_post post_settle.tcl $folder] [list \
            settle_us $cm_us 2e-4 vcm_final_v 1.0 1e-7]

    # A ripple inside half the band leaves the final values and the settle time alone
    set folder [new_folder settle_ripple]
    write_settle $folder 2.0013e-6 {expr {3e-3 + [ring $since 1e6 $::early_phase 2e-3] + 0.8e-3 * sin(2.0 * $::pi * 1e6 * $t)}} \
            {expr {-1.5e-3 - [ring $since 0.8e6 $::late_phase 2e-3]}} {expr {1.0}}
    check_figures "ripple inside half the band" [run_post post_settle.tcl $folder] [list \
            settle_us $late_us 2e-4 vdi_final_mv 3.0 1e-3]

    set folder [new_folder settle_quiet]
    write_settle $folder 2.0013e-6 {expr {$t < 1e-6 ? 23e-3 - 20e-3 * $t / 1e-6 : 3e-3}} {expr {-1.5e-3}} \
            {expr {$t < 1e-6 ? 0.9 + 0.1 * $t / 1e-6 : 1.0}}
    check_figures "no movement after release" [run_post post_settle.tcl $folder] {
        settle_us 0.0 0 vdi_peak_mv 0.0 1e-6 vdq_peak_mv 0.0 1e-6 vcm_final_v 1.0 1e-7}

    set folder [new_folder settle_ripple_large]
    write_settle $folder 2.0013e-6 {expr {3e-3 + 1.2e-3 * sin(2.0 * $::pi * 1e6 * $t)}} {expr {-1.5e-3}} {expr {1.0}}
    check_failure "ripple beyond half the band" [run_post post_settle.tcl $folder]

    set folder [new_folder settle_drift]
    write_settle $folder 2.0013e-6 {expr {3e-3}} {expr {-1.5e-3}} \
            {expr {$since < 0 ? 0.9 : 1.0 - 0.1 * exp(-$since / 3e-6)}}
    check_failure "common mode still drifting" [run_post post_settle.tcl $folder]

    set folder [new_folder settle_release]
    write_settle $folder 10.5e-6 {expr {3e-3}} {expr {-1.5e-3}} {expr {1.0}}
    check_failure "release after the record" [run_post post_settle.tcl $folder]
    write_settle $folder -1e-6 {expr {3e-3}} {expr {-1.5e-3}} {expr {1.0}}
    check_failure "release before the record" [run_post post_settle.tcl $folder]
    write_settle $folder 8.5e-6 {expr {3e-3}} {expr {-1.5e-3}} {expr {1.0}}
    check_failure "1.5 us after release" [run_post post_settle.tcl $folder]

    set folder [new_folder settle_reference]
    write_settle $folder 2.0013e-6 {expr {3e-3}} {expr {-1.5e-3}} {expr {1.0}}
    write_reference $folder/settle.ref {t_release 2.0013e-6}
    check_failure "reference without tolerance" [run_post post_settle.tcl $folder]
    write_reference $folder/settle.ref {t_release 2.0013e-6 tolerance 0}
    check_failure "zero tolerance" [run_post post_settle.tcl $folder]
    copy_case wakeup_ref_garbled.txt $folder settle.ref
    check_failure "garbled reference" [run_post post_settle.tcl $folder]
    file delete $folder/settle.ref
    check_failure "missing reference" [run_post post_settle.tcl $folder]

    set folder [new_folder settle_record]
    write_settle $folder 2.0013e-6 {expr {3e-3}} {expr {-1.5e-3}} {expr {1.0}}
    write_wrdata $folder/settle_tran.txt {time vdi vcm} {{0 0 1} {1e-5 0 1}}
    check_failure "transient without vdq" [run_post post_settle.tcl $folder]
    copy_case wrdata_short_row.txt $folder settle_tran.txt
    check_failure "truncated transient" [run_post post_settle.tcl $folder]
    file delete $folder/settle_tran.txt
    check_failure "missing transient" [run_post post_settle.tcl $folder]

    puts "== post_swing"

    # Differential outputs of a tone x sin(wt) at each level in mV through a
    # curve of u, the tone times a1; each band is
    # {freq curve cg_ua follower_ua sink_mv levels}
    set a1 2e5
    proc write_swing {folder bands} {
        global pi a1
        set channel [open $folder/swing.ref w]
        puts $channel "t_start = 4e-6\nt_stop = 6e-6"
        set band 0
        foreach spec $bands {
            incr band
            lassign $spec freq curve cg follower sink levels
            puts $channel "freq_$band = $freq"
            foreach level $levels {
                set x [expr {$level * 1e-3 / ($a1 / 2.0)}]
                set rows {}
                for {set k 0} {$k <= 840} {incr k} {
                    set t [expr {3.9e-6 + 2.5e-9 * $k}]
                    lappend rows [list $t [apply $curve [expr {$a1 * $x * sin(2 * $pi * $freq * $t)}]]]
                }
                write_wrdata $folder/swing_${band}_$level.txt {time vdi} $rows
                puts $channel "input_${band}_$level = $x"
                puts $channel "cg_${band}_$level = [expr {$cg * 1e-6}]"
                puts $channel "follower_${band}_$level = [expr {$follower * 1e-6}]"
                puts $channel "sink_${band}_$level = [expr {$sink * 1e-3}]"
            }
        }
        close $channel
    }

    # First and third harmonic of a curve at tone amplitude u, over one period
    proc harmonics {curve u} {
        global pi
        set first 0.0
        set third 0.0
        set count 4000
        for {set k 0} {$k < $count} {incr k} {
            set phase [expr {2 * $pi * $k / $count}]
            set y [apply $curve [expr {$u * sin($phase)}]]
            set first [expr {$first + $y * sin($phase)}]
            set third [expr {$third + $y * sin(3 * $phase)}]
        }
        return [list [expr {2.0 * $first / $count}] [expr {2.0 * abs($third) / $count}]]
    }

    # Exact single-ended 1 dB level in mV and HD3 in dBc at half of it, by bisection
    proc exact_swing {curve} {
        set low 1e-3
        set high 2.0
        set direction [expr {[lindex [harmonics $curve 1.0] 0] > 1.0 ? 1 : -1}]
        for {set k 0} {$k < 60} {incr k} {
            set u [expr {sqrt($low * $high)}]
            set change [expr {20 * log10([lindex [harmonics $curve $u] 0] / $u)}]
            if {$direction * $change < 1.0} {set low $u} else {set high $u}
        }
        set level [expr {[lindex [harmonics $curve $low] 0] / 2.0}]
        set low 1e-3
        set high 2.0
        for {set k 0} {$k < 60} {incr k} {
            set u [expr {sqrt($low * $high)}]
            if {[lindex [harmonics $curve $u] 0] / 2.0 < $level / 2.0} {set low $u} else {set high $u}
        }
        lassign [harmonics $curve $low] first third
        return [list [expr {$level * 1e3}] [expr {20 * log10($third / $first)}]]
    }

    set grid {20 50 80 100 120 140 160 180 200 220 250 300}
    set folder [new_folder swing]
    set wide {u {expr {0.35 * tanh($u / 0.35)}}}
    set narrow {u {expr {0.22 * tanh($u / 0.22)}}}
    set rising {u {expr {$u + 3.0 * $u ** 3}}}
    set linear {u {expr {$u}}}
    lassign [exact_swing $wide] wide_mv wide_hd3
    lassign [exact_swing $narrow] narrow_mv narrow_hd3
    lassign [exact_swing $rising] rising_mv rising_hd3
    puts "     exact 1 dB levels $wide_mv, $narrow_mv and $rising_mv mV"
    write_swing $folder [list [list 2e6 $wide 0.5 3.5 100 $grid] [list 2.5e6 $narrow 1.5 6 140 [lreverse $grid]]]
    check_figures "compression, 2.5 MHz band narrower" [run_post post_swing.tcl $folder] [list \
        swing_2mhz_mv $wide_mv [expr {0.03 * $wide_mv}] swing_2p5mhz_mv $narrow_mv [expr {0.03 * $narrow_mv}] \
        hd3_2mhz_dbc $wide_hd3 1.0 hd3_2p5mhz_dbc $narrow_hd3 1.0 \
        cg_min_2mhz_ua 0.5 1e-6 cg_min_2p5mhz_ua 1.5 1e-6 follower_min_2mhz_ua 3.5 1e-6 \
        sink_margin_2p5mhz_mv 140 1e-6 swing_mv $narrow_mv [expr {0.03 * $narrow_mv}] \
        hd3_dbc [expr {max($wide_hd3, $narrow_hd3)}] 1.0]

    write_swing $folder [list [list 2e6 $narrow 0.5 3.5 100 [lreverse $grid]] [list 2.5e6 $wide 1.5 6 140 $grid]]
    check_figures "compression, 2 MHz band narrower" [run_post post_swing.tcl $folder] [list \
        swing_2mhz_mv $narrow_mv [expr {0.03 * $narrow_mv}] swing_2p5mhz_mv $wide_mv [expr {0.03 * $wide_mv}] \
        swing_mv $narrow_mv [expr {0.03 * $narrow_mv}] hd3_dbc [expr {max($wide_hd3, $narrow_hd3)}] 1.0]

    write_swing $folder [list [list 2e6 $rising 0.5 3.5 100 $grid] [list 2.5e6 $wide 1.5 6 140 $grid]]
    check_figures "expansion counts as a 1 dB move" [run_post post_swing.tcl $folder] [list \
        swing_2mhz_mv $rising_mv [expr {0.03 * $rising_mv}] hd3_2mhz_dbc $rising_hd3 1.0]

    write_swing $folder [list [list 2e6 $linear 0.5 3.5 100 $grid] [list 2.5e6 $wide 1.5 6 140 $grid]]
    check_failure "linear band never moves 1 dB" [run_post post_swing.tcl $folder]
    write_swing $folder [list [list 2e6 $wide 0.5 3.5 100 {20 50}] [list 2.5e6 $wide 1.5 6 140 $grid]]
    check_failure "two levels only" [run_post post_swing.tcl $folder]
    write_swing $folder [list [list 2e6 $narrow 0.5 3.5 100 {60 80 100 120 140 160}] [list 2.5e6 $wide 1.5 6 140 $grid]]
    check_failure "half level below the smallest run" [run_post post_swing.tcl $folder]
    write_swing $folder [list [list 2e6 $wide 0.5 3.5 100 $grid]]
    check_failure "no 2.5 MHz band" [run_post post_swing.tcl $folder]

    write_swing $folder [list [list 2e6 $wide 0.5 3.5 100 $grid] [list 2.5e6 $wide 1.5 6 140 $grid]]
    file delete $folder/swing_2_120.txt
    check_failure "missing run" [run_post post_swing.tcl $folder]
    write_swing $folder [list [list 2e6 $wide 0.5 3.5 100 $grid] [list 2.5e6 $wide 1.5 6 140 $grid]]
    copy_case wrdata_non_numeric.txt $folder swing_1_80.txt
    check_failure "garbled run" [run_post post_swing.tcl $folder]
    write_swing $folder [list [list 2e6 $wide 0.5 3.5 100 $grid] [list 2.5e6 $wide 1.5 6 140 $grid]]
    set channel [open $folder/swing.ref a]
    puts $channel "input_1_400 = 3e-6"
    close $channel
    check_failure "level without its currents" [run_post post_swing.tcl $folder]
    copy_case wakeup_ref_garbled.txt $folder swing.ref
    check_failure "garbled reference" [run_post post_swing.tcl $folder]
    file delete $folder/swing.ref
    check_failure "missing reference" [run_post post_swing.tcl $folder]

    puts "== post_margin"

    # Margin columns as scripts of the sweep value v
    proc write_margins {path scale_name columns} {
        set header [list $scale_name]
        set scripts {}
        foreach {name script} $columns {
            lappend header $name
            lappend scripts [list v $script]
        }
        set rows {}
        for {set k 0} {$k <= 18} {incr k} {
            set v [expr {1.62 + 0.02 * $k}]
            lappend rows [list $v {*}[lmap script $scripts {apply $script $v}]]
        }
        write_wrdata $path $header $rows
    }

    set folder [new_folder margin]
    write_margins $folder/margin_sweep.txt v-sweep {
        tail__ip {expr {0.05 + 0.5 * ($v - 1.62)}}
        tail__in {expr {0.08 + 0.4 * ($v - 1.62)}}
        pair__ipref {expr {0.3 - 0.6 * ($v - 1.62)}}
        pair__ipsrc {expr {0.25 - 0.5 * ($v - 1.62)}}
    }
    check_figures "tail worst at the bottom, pair at the top" [run_post post_margin.tcl $folder {} margin_sweep.txt] {
        tail_margin_mv 50.0 1e-6 tail_margin_at 1.62 1e-6
        pair_margin_mv 70.0 1e-6 pair_margin_at 1.98 1e-6}

    write_margins $folder/margin_sweep.txt vdd {
        pair__ipsrc {expr {0.07 + 0.5 * ($v - 1.62)}}
        pair__ipref {expr {0.08 + 0.4 * ($v - 1.62)}}
        tail__in {expr {0.3 - 0.6 * ($v - 1.62)}}
        tail__ip {expr {0.23 - 0.5 * ($v - 1.62)}}
        shunt__qp {expr {0.02 + 3.0 * ($v - 1.76) ** 2}}
        shunt__qn {expr {-0.015 + 3.0 * ($v - 1.76) ** 2}}
    }
    check_figures "tail worst at the top, pair at the bottom" [run_post post_margin.tcl $folder {} margin_sweep.txt] {
        pair_margin_mv 70.0 1e-6 pair_margin_at 1.62 1e-6
        tail_margin_mv 50.0 1e-6 tail_margin_at 1.98 1e-6
        shunt_margin_mv -15.0 1e-6 shunt_margin_at 1.76 1e-6}

    write_margins $folder/margin_sweep.txt v-sweep {tail_ip {expr {0.1}} vdd {expr {1.8}}}
    check_failure "no GROUP__DEVICE column" [run_post post_margin.tcl $folder {} margin_sweep.txt]
    write_margins $folder/margin_sweep.txt v-sweep {tail__ip {expr {0.1}} vdd {expr {1.8}}}
    check_failure "stray column" [run_post post_margin.tcl $folder {} margin_sweep.txt]
    write_margins $folder/margin_sweep.txt v-sweep {tail__ip {expr {0.1}} __in {expr {0.1}}}
    check_failure "empty group" [run_post post_margin.tcl $folder {} margin_sweep.txt]
    write_margins $folder/margin_sweep.txt v-sweep {tail__ip {expr {0.1}} tail__ {expr {0.1}}}
    check_failure "empty device" [run_post post_margin.tcl $folder {} margin_sweep.txt]
    write_margins $folder/margin_sweep.txt v-sweep {tail__ip {expr {0.1}} tail__ip {expr {0.1}}}
    check_failure "repeated column read as complex" [run_post post_margin.tcl $folder {} margin_sweep.txt]
    copy_case margin_sweep_garbled.txt $folder margin_sweep.txt
    check_failure "garbled margin" [run_post post_margin.tcl $folder {} margin_sweep.txt]
    file delete $folder/margin_sweep.txt
    check_failure "missing sweep" [run_post post_margin.tcl $folder {} margin_sweep.txt]

    check_failure "no sweep file named" [run_post post_margin.tcl $folder]

    # Worst of two files, in both orders
    write_margins $folder/margin_sweep.txt vdd {tail__ip {expr {0.08}} pair__ip {expr {0.2}}}
    write_margins $folder/margin_hold.txt vdd {tail__in {expr {0.06 + 0.5 * ($v - 1.62)}} preset__out {expr {0.3 - 0.5 * ($v - 1.62)}}}
    check_figures "worst group across two files" [run_post post_margin.tcl $folder {} margin_sweep.txt margin_hold.txt] {
        tail_margin_mv 60.0 1e-6 tail_margin_at 1.62 1e-6 pair_margin_mv 200.0 1e-6
        preset_margin_mv 120.0 1e-6 preset_margin_at 1.98 1e-6}
    check_figures "worst group across two files, reversed" [run_post post_margin.tcl $folder {} margin_hold.txt margin_sweep.txt] {
        tail_margin_mv 60.0 1e-6 preset_margin_mv 120.0 1e-6}
    write_margins $folder/margin_hold.txt vdd {tail__in {expr {0.1}}}
    check_figures "first file holds the worst" [run_post post_margin.tcl $folder {} margin_hold.txt margin_sweep.txt] {
        tail_margin_mv 80.0 1e-6}
    file delete $folder/margin_hold.txt
    check_failure "second file missing" [run_post post_margin.tcl $folder {} margin_sweep.txt margin_hold.txt]

    puts "== post_psrr"

    # Supply gains as complex scripts of f: I rises 20 dB a decade, Q is flat
    # and the common mode falls past 1 MHz, so each frequency has its own worst
    proc write_psrr {path grid names} {
        set rows {}
        foreach f $grid {
            set x [expr {$f / 1e6}]
            set d [expr {1.0 + $x * $x}]
            set values [dict create \
                vdi [list 0.0 [expr {1e-3 * $f / 1e5}]] \
                vdq [list -2e-3 0.0] \
                vcmo [list [expr {0.1 / $d}] [expr {-0.1 * $x / $d}]]]
            set row [list $f]
            foreach name $names {
                lappend row {*}[dict get $values $name]
            }
            lappend rows $row
        }
        set header {frequency}
        foreach name $names {
            lappend header $name $name
        }
        write_wrdata $path $header $rows
    }

    set folder [new_folder psrr]
    set grid [log_grid 1e4 1e7 100]
    write_psrr $folder/psrr.txt $grid {vdi vdq vcmo}
    set q_db [expr {20.0 * log10(2e-3)}]
    set i_db [expr {20.0 * log10(2e-2)}]
    set cm_low [expr {-20.0 - 10.0 * log10(1.01)}]
    set cm_high [expr {-20.0 - 10.0 * log10(5.0)}]
    check_figures "I pair worst at 2 MHz, Q pair at 100 kHz" [run_post post_psrr.tcl $folder] [list \
            diff_100khz_db $q_db 0.01 diff_2mhz_db $i_db 0.01 diff_db $i_db 0.01 \
            cm_100khz_db $cm_low 0.01 cm_2mhz_db $cm_high 0.01 cm_db $cm_low 0.01]
    write_psrr $folder/psrr.txt $grid {vcmo vdq vdi}
    check_figures "columns in another order" [run_post post_psrr.tcl $folder] [list \
            diff_100khz_db $q_db 0.01 diff_2mhz_db $i_db 0.01 cm_db $cm_low 0.01]
    write_psrr $folder/psrr.txt [log_grid 1e4 1e7 10] {vdi vdq vcmo}
    check_failure "10 points a decade" [run_post post_psrr.tcl $folder]
    write_psrr $folder/psrr.txt [log_grid 1e4 1e6 100] {vdi vdq vcmo}
    check_failure "sweep stops under 2 MHz" [run_post post_psrr.tcl $folder]
    write_psrr $folder/psrr.txt $grid {vdi vcmo}
    check_failure "no Q pair" [run_post post_psrr.tcl $folder]
    write_wrdata $folder/psrr.txt {frequency vdi vdq vdq vcmo vcmo} \
            [lmap f $grid {list $f 1e-3 1e-3 0.0 0.1 0.0}]
    check_failure "real I pair" [run_post post_psrr.tcl $folder]
    copy_case wrdata_non_numeric.txt $folder psrr.txt
    check_failure "non-numeric sweep" [run_post post_psrr.tcl $folder]
    file delete $folder/psrr.txt
    check_failure "missing sweep" [run_post post_psrr.tcl $folder]

    puts "== post_recover"

    # Each channel's tone and common mode as functions of the time since the pulse
    proc write_recover {folder stop t_start high_amplitude high_cm low_amplitude low_cm} {
        global pi
        write_reference $folder/recover_ref.txt [dict create t_start $t_start ftone 2e6 vcm 1.0]
        set functions [list [list since $high_amplitude] [list since $high_cm] \
                [list since $low_amplitude] [list since $low_cm]]
        set rows {}
        foreach t [uneven_grid $stop {3e-9 8e-9 5e-9 11e-9 6e-9}] {
            set since [expr {$t - $t_start}]
            lassign [lmap function $functions {apply $function $since}] ah ch al cl
            lappend rows [list $t [expr {$ah * sin(2.0 * $pi * 2e6 * $t + 0.4)}] $ch \
                    [expr {$al * sin(2.0 * $pi * 2e6 * $t + 1.1)}] $cl]
        }
        write_wrdata $folder/recover_tran.txt {time vdh vch vdl vcl} $rows
    }

    set folder [new_folder recover_low_last]
    write_recover $folder 30e-6 6e-6 {expr {$since < 3.0e-6 ? 0.02 : 0.3}} {expr {$since < 4.25e-6 ? 1.6 : 1.002}} \
            {expr {$since < 6.75e-6 ? 0.0 : 0.3}} {expr {$since < 2e-6 ? 0.2 : 0.998}}
    check_figures "lower state returns last" [run_post post_recover.tcl $folder] {
        recover_high_us 4.5 1e-6 recover_low_us 7.0 1e-6 recover_us 7.0 1e-6
        cm_high_v 1.002 1e-6 cm_low_v 0.998 1e-6}

    set folder [new_folder recover_high_last]
    write_recover $folder 30e-6 6e-6 {expr {$since < 6.75e-6 ? 0.0 : 0.3}} {expr {$since < 2e-6 ? 1.6 : 1.0}} \
            {expr {$since < 3.0e-6 ? 0.02 : 0.3}} {expr {$since < 4.25e-6 ? 0.2 : 1.0}}
    check_figures "upper state returns last" [run_post post_recover.tcl $folder] {
        recover_high_us 7.0 1e-6 recover_low_us 4.5 1e-6 recover_us 7.0 1e-6}

    set folder [new_folder recover_smooth]
    write_recover $folder 30e-6 6e-6 {expr {$since < 0 ? 0.0 : 0.3 * (1.0 - exp(-$since / 2e-6))}} \
            {expr {$since < 0 ? 1.6 : 1.0 + 0.6 * exp(-$since / 1.5e-6)}} {expr {0.3}} {expr {1.0}}
    check_figures "exponential return" [run_post post_recover.tcl $folder] {
        recover_high_us 6.0 1e-6 recover_low_us 0.0 1e-6 recover_us 6.0 1e-6}

    set folder [new_folder recover_late]
    write_recover $folder 30e-6 6e-6 {expr {0.3}} {expr {1.0}} {expr {0.3}} {expr {$since < 19.9e-6 ? 0.2 : 1.0}}
    check_figures "returns just before the reference periods" [run_post post_recover.tcl $folder] {
        recover_high_us 0.0 1e-6 recover_low_us 20.0 1e-6 recover_us 20.0 1e-6}

    set folder [new_folder recover_latched]
    write_recover $folder 30e-6 6e-6 {expr {0.3}} {expr {1.62}} {expr {0.3}} {expr {1.0}}
    check_failure "channel still latched at the end" [run_post post_recover.tcl $folder]

    set folder [new_folder recover_no_start]
    write_recover $folder 30e-6 6e-6 {expr {0.3}} {expr {1.0}} {expr {0.3}} {expr {1.0}}
    copy_case recover_ref_no_start.txt $folder recover_ref.txt
    check_failure "reference without t_start" [run_post post_recover.tcl $folder]

    set folder [new_folder recover_garbled]
    write_recover $folder 30e-6 6e-6 {expr {0.3}} {expr {1.0}} {expr {0.3}} {expr {1.0}}
    copy_case wrdata_non_numeric.txt $folder recover_tran.txt
    check_failure "garbled record" [run_post post_recover.tcl $folder]
    file delete $folder/recover_tran.txt
    check_failure "missing record" [run_post post_recover.tcl $folder]
} message]} {
    check "test script completes" 0 "($::errorInfo)"
}

# Datasheet plot data
if {[catch {
    source [file join $root doc plots plot_data.tcl]

    # Write noise and AC sweeps whose spot figure is 10 log10(1 + f / 1 MHz)
    # at -40 C, with |Z_II| = 100 kohm and |Z_QI| = 50 kohm
    proc write_noise_case {folder temperature_c {noise_scale 1.0} {ac_start 1e6}} {
        global boltzmann
        set source_power [expr {4.0 * $boltzmann * ($temperature_c + 273.15) / 10e3 * (1e10 + 2.5e9)}]
        write_wrdata $folder/noise_onoise.txt {frequency onoise_spectrum} [lmap f [log_grid 1e6 4e6 200] {
            list $f [expr {$noise_scale * sqrt($source_power * (1.0 + $f / 1e6))}]
        }]
        set ac_grid [log_grid $ac_start 4e6 100]
        write_wrdata $folder/noise_zii.txt {frequency vdi vdi} [lmap f $ac_grid {list $f 6e4 8e4}]
        write_wrdata $folder/noise_zqi.txt {frequency vdi vdi} [lmap f $ac_grid {list $f 3e4 -4e4}]
    }

    proc spectrum_of {folder temperature_c} {
        return [plot::noise_figure_spectrum $folder/noise_onoise.txt $folder/noise_zii.txt \
                $folder/noise_zqi.txt $temperature_c]
    }

    set folder [new_folder noise_spectrum]
    write_noise_case $folder -40
    set spectrum [spectrum_of $folder -40]
    check_near "spot noise figure at 1 MHz" [lindex $spectrum 0 1] [expr {10.0 * log10(2.0)}] 0.005
    set last_frequency [lindex $spectrum end 0]
    check_near "spot noise figure at the top of the sweep" [lindex $spectrum end 1] \
            [expr {10.0 * log10(1.0 + $last_frequency / 1e6)}] 0.005
    check_near "spot noise figure, grid of the noise run" [llength $spectrum] 121 0
    check_near "spot noise figure at 27 C on the same run" [lindex [spectrum_of $folder 27] 0 1] \
            [expr {10.0 * log10(2.0 * 233.15 / 300.15)}] 0.005

    set folder [new_folder noise_spectrum_quiet]
    write_noise_case $folder -40 0.5
    check_error "output noise under the sources' own part" {spectrum_of $folder -40}

    set folder [new_folder noise_spectrum_short]
    write_noise_case $folder -40 1.0 1.2e6
    check_error "AC sweep that misses the noise grid" {spectrum_of $folder -40}

    set folder [new_folder noise_spectrum_garbled]
    write_noise_case $folder -40
    copy_case wrdata_non_numeric.txt $folder noise_zqi.txt
    check_error "garbled transimpedance sweep" {spectrum_of $folder -40}
    file delete $folder/noise_onoise.txt
    check_error "missing noise sweep" {spectrum_of $folder -40}

    set folder [new_folder noise_spectrum_swapped]
    write_noise_case $folder -40
    file copy -force $folder/noise_zii.txt $folder/noise_onoise.txt
    check_error "transimpedance sweep given as the noise sweep" {spectrum_of $folder -40}

    # Read the simulation temperature from a deck
    set folder [new_folder decks]
    set channel [open $folder/cold.sp w]
    puts $channel "* run at ss_cold\n.option seed=1\n.temp -40\n.param vdd=1.62\n.end"
    close $channel
    check_near "deck temperature" [plot::simulation_temperature $folder/cold.sp] -40 0
    check_error "deck with two .temp lines" {plot::simulation_temperature [file join $cases deck_two_temps.sp]}
    set channel [open $folder/none.sp w]
    puts $channel "* run\n.param vdd=1.8\n.end"
    close $channel
    check_error "deck without .temp" {plot::simulation_temperature $folder/none.sp}
    set channel [open $folder/word.sp w]
    puts $channel "* run\n.temp hot\n.end"
    close $channel
    check_error "deck with a word for .temp" {plot::simulation_temperature $folder/word.sp}
    check_error "missing deck" {plot::simulation_temperature $folder/absent.sp}

    # Read the model's image rejection table
    set curves [plot::read_irr_band [file join $cases irr_band_sweep.csv]]
    check_near "image rejection table corners" [dict size $curves] 4 0
    check_near "image rejection at tt, 2 MHz" [lindex [dict get $curves tt] 2 1] 17.82 1e-9
    check_near "image rejection at ss_hot, first frequency" [lindex [dict get $curves ss_hot] 0 0] 1.5 1e-9
    check_near "image rejection at ff_cold, last point" [lindex [dict get $curves ff_cold] end 1] 17.36 1e-9
    check_error "image rejection table with another header" {plot::read_irr_band [file join $cases irr_band_bad_header.csv]}
    check_error "image rejection table with nan" {plot::read_irr_band [file join $cases irr_band_garbled.csv]}
    check_error "image rejection table with a falling frequency" {plot::read_irr_band [file join $cases irr_band_falling.csv]}
    check_error "missing image rejection table" {plot::read_irr_band [file join $cases absent.csv]}
    check_error "image rejection table without ss_cold" {
        plot::require_corners [dict remove $curves ss_cold] {tt ss_hot ff_cold ss_cold} table
    }
    set channel [open $folder/extra.csv w]
    puts $channel "corner,f_mhz,irr_db\ntt,1.5,16.6,1\ntt,2.0,17.8,1"
    close $channel
    check_error "image rejection table with a fourth column" {plot::read_irr_band $folder/extra.csv}

    # Place the wake-up marks from a record with wake crossing VDD/2 at
    # 2.25 us and ready at 21.55 us, both on 100 ns ramps
    proc ramp {t start} {
        return [expr {1.8 * min(1.0, max(0.0, ($t - $start) / 100e-9))}]
    }
    proc wakeup_case {ready_at} {
        return [lmap t [uneven_grid 45e-6 {10e-9 7e-9 13e-9}] {
            list $t [ramp $t 2.2e-6] [ramp $t $ready_at]
        }]
    }
    set folder [new_folder wakeup_marks]
    write_wrdata $folder/wakeup_tran.txt {time wake ready} [wakeup_case 21.5e-6]
    set record [measure::read_wrdata $folder/wakeup_tran.txt]
    set marks [plot::wakeup_marks $record 1.8 {t_wake_us 8.0 t_ready_us 19.3}]
    check_near "wake-up mark, wake edge" [dict get $marks wake] 2.25e-6 1e-10
    check_near "wake-up mark, settled" [dict get $marks settled] 10.25e-6 1e-10
    check_near "wake-up mark, ready" [dict get $marks ready] 21.55e-6 1e-10
    check_error "ready figure of another run" {plot::wakeup_marks $record 1.8 {t_wake_us 8.0 t_ready_us 18.3}}
    check_error "settling after the record" {plot::wakeup_marks $record 1.8 {t_wake_us 50.0 t_ready_us 19.3}}
    write_wrdata $folder/wakeup_tran.txt {time wake ready} [wakeup_case 50e-6]
    check_error "ready never rises" {
        plot::wakeup_marks [measure::read_wrdata $folder/wakeup_tran.txt] 1.8 {t_wake_us 8.0 t_ready_us 19.3}
    }

    # Stop each plot script on a missing input, before it draws anything
    proc plot_fails {label script arguments} {
        global root scratch
        set output [file join $scratch plot_failure.png]
        set code [catch {exec [info nameofexecutable] [file join $root doc plots $script] $output {*}$arguments} message]
        check "$label fails" [expr {$code == 1 && ![file exists $output]}] "(exit $code: $message)"
        if {$code == 1} {
            puts "     [lindex [split [string trim $message] \n] end]"
        }
    }
    plot_fails "image rejection plot without its table" plot_irr.tcl [list [file join $cases absent.csv]]
    plot_fails "image rejection plot without ss_cold" plot_irr.tcl [list [file join $cases irr_band_no_ss_cold.csv]]
    set folder [new_folder plot_wakeup_no_post]
    write_wrdata $folder/wakeup_tran.txt {time wake ready} [wakeup_case 21.5e-6]
    write_reference $folder/wakeup_ref.txt {vdd 1.8 itone 0.4e-6 ftone 2e6 vcm 1.0}
    plot_fails "wake-up plot without the post's figures" plot_wakeup.tcl [list $folder]
    plot_fails "response plot without its run folder" plot_ac.tcl [list tt=[file join $scratch absent]]
    set folder [new_folder plot_noise_no_deck]
    write_noise_case $folder -40
    plot_fails "noise plot without the run's deck" plot_noise.tcl [list tt=$folder]
} message]} {
    check "datasheet plot tests complete" 0 "($::errorInfo)"
}

# Datasheet results table
if {[catch {
    source [file join $root doc datasheet_results.tcl]
    set schematic [datasheet::read_values [file join $cases datasheet_values_schematic.csv]]
    set extracted [datasheet::read_values [file join $cases datasheet_values_extracted.csv]]

    check_near "results, one value" [datasheet::pick $extracted centre_frequency tt single] 1.907 0
    check_near "results, least phase margin, low first" [datasheet::pick $schematic boost_stability tt least] 53.8 0
    check_near "results, least phase margin, low last" [datasheet::pick $schematic boost_stability ss_hot least] 62.0 0
    check_near "results, largest gain shift, negative last" [datasheet::pick $schematic offset_gain_shift tt magnitude] -0.0003 0
    check_near "results, largest gain shift, negative first" [datasheet::pick $schematic offset_gain_shift ss_hot magnitude] -0.0003 0
    check_near "results, power-down at 85 C filed under tt" [datasheet::pick $schematic powerdown_current tt single] 0.048 0
    check "results, no value where the run gave none" [expr {[datasheet::pick $schematic noise_figure tt single] eq ""}]
    check "results, tiny value printed as a bound" [expr {[datasheet::cell 0.00001 %.4f] eq "< 0.0001"}] "(got '[datasheet::cell 0.00001 %.4f]')"
    check "results, missing value printed plainly" [expr {[datasheet::cell {} %.1f] eq "no figure"}]

    lassign [datasheet::results_tables $schematic $extracted] body missing
    check "results table, tt centre frequency line" \
            [string match "*\n| Centre frequency, MHz | 1.5 to 2.5 | 1.950 | 1.907 | ac |\n*" $body]
    check "results table, one heading a corner" [expr {[regexp -all {(?n)^### } $body] == 4}]
    check "results table, missing figures listed" [expr {"noise_figure at tt (extracted)" in $missing}]

    set folder [new_folder results_table]
    set single [file join $folder twice.csv]
    set channel [open $single w]
    puts $channel "row,where,value,unit,netlist\ncentre_frequency,tt,1.9,MHz,schematic\ncentre_frequency,tt,2.0,MHz,schematic"
    close $channel
    check_error "results, two values for a one-value row" {
        datasheet::pick [datasheet::read_values $single] centre_frequency tt single
    }
    check_error "results, garbled value" {datasheet::read_values [file join $cases datasheet_values_garbled.csv]}
    check_error "results, missing file" {datasheet::read_values [file join $folder absent.csv]}
    check_error "results, other header" {datasheet::read_values [file join $cases irr_band_sweep.csv]}
    set channel [open [file join $folder corner.csv] w]
    puts $channel "row,where,value,unit,netlist\ncentre_frequency,ff_hot,1.9,MHz,schematic"
    close $channel
    check_error "results, unknown corner" {datasheet::read_values [file join $folder corner.csv]}

    # Tell the two runs apart by the cells they simulated
    proc fake_run {folder netlists} {
        foreach {bench corner text} $netlists {
            file mkdir [file join $folder spec $bench $corner]
            set channel [open [file join $folder spec $bench $corner cells.spice] w]
            puts $channel "* The cells of bench $bench\n$text\n.subckt hoalif_booster VDD VSS INP INN OUT PB ENB\n.ends"
            close $channel
        }
        file copy -force [file join $::cases datasheet_values_extracted.csv] [file join $folder spec values.csv]
    }
    set extracted_run [new_folder run_extracted]
    fake_run $extracted_run {ac tt "* hoalif_booster, extracted by Magic" ac ss_hot "* hoalif_booster, extracted by Magic"}
    set schematic_run [new_folder run_schematic]
    fake_run $schematic_run {ac tt "* hoalif_booster" ac ss_hot "* hoalif_booster"}
    set mixed_run [new_folder run_mixed]
    fake_run $mixed_run {ac tt "* hoalif_booster, extracted by Magic" ac ss_hot "* hoalif_booster"}
    check "results, extracted run read" [expr {[datasheet::run_kind $extracted_run] eq "extracted"}]
    check "results, schematic run read" [expr {[datasheet::run_kind $schematic_run] eq "schematic"}]
    check_near "results, run read through its folder" \
            [datasheet::pick [datasheet::read_run $extracted_run extracted] centre_frequency tt single] 1.907 0
    check_error "results, extracted run given as the schematic run" {datasheet::read_run $extracted_run schematic}
    check_error "results, schematic run given as the extracted run" {datasheet::read_run $schematic_run extracted}
    check_error "results, run with and without extracted cells" {datasheet::run_kind $mixed_run}
    check_error "results, folder without runs" {datasheet::run_kind [new_folder run_empty]}

    # Write between the markers, twice, and refuse a document without them
    set document [file join $folder datasheet.md]
    set channel [open $document w]
    puts $channel "# Sheet\n\n$datasheet::begin_marker\nold table\n$datasheet::end_marker\n\nAfter."
    close $channel
    datasheet::replace_between $document $body
    set channel [open $document r]
    set first [read $channel]
    close $channel
    datasheet::replace_between $document $body
    set channel [open $document r]
    set second [read $channel]
    close $channel
    check "results written between the markers" [expr {[string first "old table" $first] < 0
            && [string first "| 1.950 | 1.907 |" $first] > 0 && [string match "*\n\nAfter.\n" $first]}]
    check "results rewritten in place" [expr {$first eq $second}]
    set channel [open $document w]
    puts $channel "# Sheet\n\n$datasheet::begin_marker\n"
    close $channel
    check_error "results, document without its end marker" {datasheet::replace_between $document $body}
    set channel [open $document w]
    puts $channel "$datasheet::begin_marker\n$datasheet::end_marker\n$datasheet::begin_marker\n$datasheet::end_marker"
    close $channel
    check_error "results, document with the markers twice" {datasheet::replace_between $document $body}
} message]} {
    check "datasheet results tests complete" 0 "($::errorInfo)"
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
