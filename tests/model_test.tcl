# Model bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root model model_measure.tcl]
set cases [file join $root tests cases]
set scratch /tmp/hoalif_model_test_[pid]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]
source [file join $root tests checks.tcl]

# Write a wrdata-style file; a complex vector repeats its name
proc write_table {path scale names rows} {
    set header [list $scale]
    foreach name $names {
        lappend header $name $name
    }
    set channel [open $path w]
    puts $channel " [join [lmap name $header {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format {% .10e} $value}] { }]"
    }
    close $channel
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cinv {a} {
    lassign $a ar ai
    set d [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {$ar / $d}] [expr {-$ai / $d}]]
}

# Load block tables for given R_L, C_L, g_ds, a and G_X on every path
proc write_load {folder r_l c_l g_ds a_f g_x {frequencies {1e6 2e6 3e6}}} {
    global pi
    set drive {}
    set source {}
    foreach f $frequencies {
        set vo [cinv [list [expr {1.0 / $r_l + $g_ds}] [expr {2.0 * $pi * $f * $c_l}]]]
        set ix [cmul $vo [list [expr {$a_f * $g_x}] 0.0]]
        set id [cmul $vo [list $g_ds 0.0]]
        set lp [cinv [list 1.0 [expr {$f / 300e3}]]]
        set row [list $f]
        foreach vector [list $vo $ix $id $lp] {
            foreach path {ip in qp qn} {
                lappend row {*}$vector
            }
        }
        lappend drive $row
        set row [list $f]
        foreach path {ip in qp qn} {
            lappend row [expr {-$g_x}] 0.0
        }
        lappend source $row
    }
    write_table $folder/load_drive.txt frequency {vo_ip vo_in vo_qp vo_qn ix_ip ix_in ix_qp ix_qn id_ip id_in id_qp id_qn lp_ip lp_in lp_qp lp_qn} $drive
    write_table $folder/load_source.txt frequency {is_ip is_in is_qp is_qn} $source
}

# Offset loop gains, f_u on each path, integrating
proc write_offset {path crossings} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e3 * 10.0 ** ($k / 50.0)}]
        set row [list $f]
        foreach fu $crossings {
            lappend row 0.0 [expr {-$fu / $f}]
        }
        lappend rows $row
    }
    write_table $path frequency {t_ip t_in t_qp t_qn} $rows
}

# Complex first-order band-pass at +centre (wanted) or -centre (image)
proc complex_pole {f gain centre bandwidth} {
    set x [expr {2.0 * ($f - $centre) / $bandwidth}]
    set d [expr {1.0 + $x * $x}]
    return [list [expr {$gain / $d}] [expr {-$gain * $x / $d}]]
}

# Woken record: EN at 1 us, the common mode preset from VDD with tau_preset,
# the internal HOLD released at release_us, PB settling with tau_bias
proc write_woken {path tau_preset tau_bias release_us {timer_start {}} {timer_end {}}} {
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 10e-9}]
        set en [expr {$t < 1e-6 ? 0.0 : 1.8}]
        set since [expr {$t - 1e-6}]
        if {$since < 0} {
            set cm 1.8
            set pb 1.8
        } else {
            set cm [expr {1.005 + 0.795 * exp(-$since / $tau_preset)}]
            set pb [expr {0.65 + 1.15 * exp(-$since / $tau_bias)}]
        }
        if {$t > $release_us * 1e-6} {
            set cm [expr {1.0 + 0.002 * exp(-($t - $release_us * 1e-6) / 3e-6)}]
        }
        set holdi [expr {$t < $release_us * 1e-6 ? 1.8 : 0.0}]
        set timb 0.0
        if {$timer_start ne "" && $t > $timer_start * 1e-6 && $t < $timer_end * 1e-6} {
            set timb 1.8
        }
        lappend rows [list $t $cm $holdi $timb $pb $en]
    }
    set channel [open $path w]
    puts $channel " time cm holdi timb pb en"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format {% .10e} $value}] { }]"
    }
    close $channel
}

# Compile and run the model's testbench with a parameter list
proc run_model {folder items} {
    global root
    set channel [open $folder/hoalif_model_parameters.svh w]
    puts $channel "`define HOALIF_MODEL_PARAMETERS #([join $items {, }])"
    close $channel
    exec iverilog -g2012 -Wall -I $folder -s hoalif_model_tb -o $folder/tb.vvp \
            [file join $root model hoalif_model.sv] [file join $root model hoalif_model_tb.sv] 2>@1
    return [model::parse_model_output [exec vvp -n $folder/tb.vvp 2>@1] {fc_hz gain_dbohm irr_db wake_us}]
}

# Image rejection of a band at one frequency
proc band_at {values f} {
    foreach {g irr} [dict get $values band] {
        if {abs($g - $f) < 1.0} {
            return $irr
        }
    }
    error "no band point at $f Hz"
}

# Run every section, counting a crash as a failure
if {[catch {
    puts "== load block"
    set folder [file join $scratch load]
    file mkdir $folder
    write_load $folder 70e3 2.6e-12 0.6e-6 0.76 45e-6
    set load [model::load_parameters [measure::read_wrdata $folder/load_drive.txt] \
            [measure::read_wrdata $folder/load_source.txt]]
    check_near "R_L" [dict get $load ip r_l] 70e3 0.01
    check_near "C_L" [dict get $load qn c_l] 2.6e-12 1e-21
    check_near "CG output conductance" [dict get $load in g_ds] 0.6e-6 1e-15
    check_near "follower gain" [dict get $load qp a_f] 0.76 1e-9
    check_near "G_X" [dict get $load ip g_x] 45e-6 1e-15
    check_near "offset loop low-pass" [dict get $load qp f_lp] 300e3 1e-3
    write_load $folder 70e3 2.6e-12 0.6e-6 0.76 -45e-6
    check_error "reversed cross resistor current" {model::load_parameters \
            [measure::read_wrdata $folder/load_drive.txt] [measure::read_wrdata $folder/load_source.txt]}
    write_load $folder 70e3 2.6e-12 0.6e-6 0.76 45e-6 {1e6 1.5e6 3e6}
    check_error "no point at 2 MHz" {model::load_parameters \
            [measure::read_wrdata $folder/load_drive.txt] [measure::read_wrdata $folder/load_source.txt]}
    file copy -force [file join $cases wrdata_non_numeric.txt] $folder/load_source.txt
    check_error "garbled load table" {measure::read_wrdata $folder/load_source.txt}

    puts "== boosted CG block"
    set rows {}
    foreach f {1e6 2e6 3e6} {
        set y_cg [list [expr {4e-4}] [expr {-1e-3 * 1e6 / $f}]]
        set y_in [list [expr {4.1e-4}] [expr {-0.98e-3 * 1e6 / $f}]]
        set vs [list 0.5 -0.2]
        set row [list $f]
        foreach path {ip in qp qn} {
            lappend row {*}$vs
        }
        foreach path {ip in qp qn} {
            lappend row {*}[cmul $y_cg $vs]
        }
        foreach path {ip in qp qn} {
            lappend row {*}[cmul $y_in $vs]
        }
        lappend rows $row
    }
    write_table $folder/cg.txt frequency {vs_ip vs_in vs_qp vs_qn id_ip id_in id_qp id_qn in_ip in_in in_qp in_qn} $rows
    set cg [model::cg_parameters [measure::read_wrdata $folder/cg.txt]]
    check_near "Y_CG at 2 MHz, real" [lindex [dict get $cg qp y_cg_2] 0] 4e-4 1e-15
    check_near "Y_CG at 3 MHz, imaginary" [lindex [dict get $cg qp y_cg_3] 1] [expr {-1e-3 / 3.0}] 1e-12
    check_near "Y_IN at 1 MHz, imaginary" [lindex [dict get $cg in y_in_1] 1] -0.98e-3 1e-15
    set rows [lmap row $rows {lreplace $row 9 10 -0.2 -0.5}]
    write_table $folder/cg.txt frequency {vs_ip vs_in vs_qp vs_qn id_ip id_in id_qp id_qn in_ip in_in in_qp in_qn} $rows
    check_error "CG passing a reversed current" {model::cg_parameters [measure::read_wrdata $folder/cg.txt]}

    puts "== offset loop crossover"
    write_offset $folder/offset.txt {50e3 70e3 35e3 140e3}
    # At 2 MHz the loop gain is t = -R_L Y with Y = 0.4 uS - j 0.3 uS, and the
    # rotation input has -0.9 + j 0.4 times the sense input's gain
    set y {0.4e-6 -0.3e-6}
    set rho {-0.9 0.4}
    set t [list [expr {-70e3 * 0.4e-6}] [expr {70e3 * 0.3e-6}]]
    set r [model::cdiv [cmul $rho $y] [list [expr {1.0 - [lindex $t 0]}] [expr {-[lindex $t 1]}]]]
    set loop_rows {}
    set rotation_rows {}
    foreach f {1e6 2e6 3e6} {
        set row [list $f]
        set rrow [list $f]
        foreach path {ip in qp qn} {
            lappend row {*}$t
            lappend rrow {*}$r
        }
        lappend loop_rows $row
        lappend rotation_rows $rrow
    }
    write_table $folder/offset_loop.txt frequency {t_ip t_in t_qp t_qn} $loop_rows
    write_table $folder/offset_rotation.txt frequency {r_ip r_in r_qp r_qn} $rotation_rows
    set offset [model::offset_parameters [measure::read_wrdata $folder/offset.txt] \
            [measure::read_wrdata $folder/offset_loop.txt] [measure::read_wrdata $folder/offset_rotation.txt] $load]
    check_near "crossover of an integrator" [dict get $offset ip f_ol] 50e3 1.0
    check_near "crossover off the grid" [dict get $offset in f_ol] 70e3 1.0
    check_near "crossover, Q negative path" [dict get $offset qn f_ol] 140e3 1.0
    check_near "sense transadmittance, real" [lindex [dict get $offset qp y_ol] 0] 0.4e-6 1e-12
    check_near "sense transadmittance, imaginary" [lindex [dict get $offset qp y_ol] 1] -0.3e-6 1e-12
    check_near "rotation gain, real" [lindex [dict get $offset in k_rot] 0] -0.9 1e-6
    check_near "rotation gain, imaginary" [lindex [dict get $offset in k_rot] 1] 0.4 1e-6
    check_error "loop gain never falls through 1" {model::unity_crossing {1e3 1e4 1e5} {0.5 0.3 0.1}}
    check_error "zero loop gain" {model::unity_crossing {1e3 1e4 1e5} {2 0 0.1}}
    file delete $folder/offset_rotation.txt
    check_error "missing rotation run" {model::offset_parameters [measure::read_wrdata $folder/offset.txt] \
            [measure::read_wrdata $folder/offset_loop.txt] [measure::read_wrdata $folder/offset_rotation.txt] $load}

    puts "== channel figures"
    set wanted {}
    set image {}
    for {set k 0} {$k <= 2000} {incr k} {
        set f [expr {1e5 * 10.0 ** ($k / 400.0)}]
        lappend wanted [list $f {*}[complex_pole $f 2e5 1.9e6 0.9e6]]
        lappend image [list $f {*}[complex_pole $f 2e5 -1.9e6 0.9e6]]
    }
    write_table $folder/wanted.txt frequency vdi $wanted
    write_table $folder/image.txt frequency vdi $image
    set channel [model::channel_figures [measure::read_wrdata $folder/wanted.txt] \
            [measure::read_wrdata $folder/image.txt]]
    check_near "channel centre" [dict get $channel fc] 1.9e6 2e3
    check_near "channel gain" [dict get $channel gain_db] [expr {20.0 * log10(2e5)}] 0.01
    check_near "channel image rejection" [dict get $channel irr_db] \
            [expr {10.0 * log10(1.0 + (4.0 * 1.9 / 0.9) ** 2)}] 0.01
    check_error "swapped sequences" {model::channel_figures [measure::read_wrdata $folder/image.txt] \
            [measure::read_wrdata $folder/wanted.txt]}
    file delete $folder/image.txt
    check_error "missing image sweep" {model::channel_figures [measure::read_wrdata $folder/wanted.txt] \
            [measure::read_wrdata $folder/image.txt]}

    puts "== model output"
    set text "model fc_hz 1.9e6\nmodel gain_dbohm 106.2\n\nband 1.5e6 14.1\nband 1.51e6 14.3\n/x/hoalif_model_tb.sv:65: \$finish called at 45000001 (1ps)\n"
    set values [model::parse_model_output $text {fc_hz gain_dbohm}]
    check_near "parsed centre" [dict get $values fc_hz] 1.9e6 0
    check "parsed band" [expr {[dict get $values band] eq {1500000.0 14.1 1510000.0 14.3}}] ([dict get $values band])
    check_error "model output missing a figure" {model::parse_model_output $text {fc_hz irr_db}}
    check_error "model output with a stray line" {model::parse_model_output "$text\nWARNING: something\n" {fc_hz}}
    check_error "model output with nan" {model::parse_model_output "model fc_hz nan\n" {fc_hz}}
    check_error "model output twice" {model::parse_model_output "model fc_hz 1\nmodel fc_hz 2\n" {fc_hz}}
    check_error "empty model output" {model::parse_model_output "" {fc_hz}}

    puts "== operating point from the log"
    set log "Note: something\nvcm_op = 0.99712\nop_worst_mv = 2.8786\nicg_ip_ua = 6.4\n"
    check_near "common mode" [model::printed_value $log vcm_op] 0.99712 0
    check_near "worst output" [model::printed_value $log op_worst_mv] 2.8786 0
    check_error "worst output missing" {model::printed_value "vcm_op = 1.0\n" op_worst_mv}
    check_error "worst output twice" {model::printed_value "op_worst_mv = 1\nop_worst_mv = 2\n" op_worst_mv}
    check_error "worst output garbled" {model::printed_value "op_worst_mv = 2.8O\n" op_worst_mv}

    puts "== band minimum"
    check "minimum first" [expr {[model::band_minimum {1.5e6 13.9 2.0e6 18.0 2.5e6 14.2}] eq {1.5e6 13.9}}]
    check "minimum last" [expr {[model::band_minimum {1.5e6 14.2 2.0e6 18.0 2.5e6 13.9}] eq {2.5e6 13.9}}]
    check_error "band of one point" {model::band_minimum {2e6 18.0}}

    puts "== wake-up time constants"
    set folder [file join $scratch wake]
    file mkdir $folder
    write_woken $folder/woken.txt 0.8e-6 0.3e-6 7.0
    set wake [model::wake_parameters [measure::read_wrdata $folder/woken.txt] 1.8 1.0]
    set held [expr {0.005 + 0.795 * exp(-5.98 / 0.8)}]
    check_near "preset time constant" [dict get $wake t_preset_us] 0.8 0.02
    check_near "bias time constant" [dict get $wake t_bias_us] 0.3 0.01
    check_near "held common mode" [dict get $wake cm_held] $held 1e-5
    check_near "asleep common mode" [dict get $wake cm_asleep] 0.8 1e-3
    check_near "release after EN" [dict get $wake release_us] 6.0 0.01
    check_near "release step" [dict get $wake cm_step] [expr {0.002 * exp(-0.5 / 3.0) - $held}] 1e-5
    check_near "no window hold" [dict get $wake t_window_us] 0.0 0
    write_woken $folder/woken.txt 0.8e-6 0.3e-6 8.2 1.1 8.0
    set wake [model::wake_parameters [measure::read_wrdata $folder/woken.txt] 1.8 1.0]
    check_near "window hold from EN" [dict get $wake t_window_us] 7.0 0.02
    write_woken $folder/woken.txt 0.8e-6 0.3e-6 7.0 1.1 9.0
    check_error "window still holding at the release" {model::wake_parameters [measure::read_wrdata $folder/woken.txt] 1.8 1.0}
    write_woken $folder/woken.txt 3e-6 0.3e-6 7.0
    check_error "preset too slow for HOLD" {model::wake_parameters [measure::read_wrdata $folder/woken.txt] 1.8 1.0}
    file copy -force [file join $cases wrdata_ngspice_tran.txt] $folder/woken.txt
    check_error "record without the wake vectors" {model::wake_parameters [measure::read_wrdata $folder/woken.txt] 1.8 1.0}

    puts "== model in Icarus"
    # An ideal CG (every admittance 1 S) and Q = a R_L G_X = 4 give the plan's
    # complex pole: f_c = a G_X / (2 pi C_L), 2 R_L at the centre and
    # sqrt(1 + 4 Q^2) of image rejection
    set folder [file join $scratch icarus]
    file mkdir $folder
    set r_l 150e3
    set g_x [expr {4.0 / $r_l}]
    set c_l [expr {$g_x / (2.0 * $pi * 2e6)}]
    set items {}
    foreach path {IP QP IN QN} {
        lappend items .R_L_$path\($r_l\) .C_L_$path\($c_l\) .G_DS_$path\(0\) .A_F_$path\(1\) \
                .G_X_$path\($g_x\) .F_OL_$path\(1e-3\) .F_LP_$path\(300e3\) \
                .Y_OL_${path}_RE\(0\) .Y_OL_${path}_IM\(0\) .K_ROT_${path}_RE\(0\) .K_ROT_${path}_IM\(0\)
        foreach kind {CG IN} {
            foreach index {1 2 3} {
                lappend items .Y_${kind}_${path}_${index}_RE\(1.0\) .Y_${kind}_${path}_${index}_IM\(0.0\)
            }
        }
    }
    lappend items .T_BIAS_US(0.3) .T_WINDOW_US(0) .T_PRESET_US(0.5) .T_RELEASE_US(2.0) \
            .CM_ASLEEP(0.8) .CM_HELD(0.005) .CM_STEP(0)
    set values [run_model $folder $items]
    check_near "ideal pole centre" [dict get $values fc_hz] 2e6 2e3
    check_near "ideal pole gain, 2 R_L" [dict get $values gain_dbohm] [expr {20.0 * log10(2.0 * $r_l)}] 0.01
    check_near "ideal pole image rejection" [dict get $values irr_db] [expr {10.0 * log10(65.0)}] 0.01
    check_near "ideal pole envelope, 1/(pi BW)" [dict get $values envelope_us] [expr {1.0 / $pi}] 0.005
    check_near "ideal pole held ratio, 1/sqrt(1 + Q^2)" [dict get $values held_ratio] [expr {1.0 / sqrt(17.0)}] 1e-3
    lassign [model::band_minimum [dict get $values band]] band_f band_irr
    check_near "band minimum at its low end" $band_f 1.5e6 1.0
    check_near "band minimum, 5 at 1.5 MHz" $band_irr [expr {20.0 * log10(5.0)}] 0.01
    check_near "wake from the wake edge" [dict get $values wake_us] \
            [expr {7.3 + log((1.0 - 1.0 / sqrt(17.0)) / (1.0 - 10.0 ** (-1.0 / 20.0))) / $pi}] 0.03

    # An offset loop of G_L at 2 MHz, with its rotation input at unit gain and
    # no low-pass, sinks G_L (v - 2j v) in the wanted sequence and G_L (v + 2j v)
    # in the image: at 2 MHz the image rejection is then sqrt(104 / 8)
    set loop_items [lmap item $items {
        if {[regexp {^\.(Y_OL_.._RE)\(} $item -> name]} {
            set item .$name\([expr {1.0 / $r_l}]\)
        } elseif {[regexp {^\.(K_ROT_.._RE)\(} $item -> name]} {
            set item .$name\(1.0\)
        } elseif {[regexp {^\.(F_LP_..)\(} $item -> name]} {
            set item .$name\(1e15\)
        }
        set item
    }]
    set values [run_model $folder $loop_items]
    check_near "offset loop and rotation at 2 MHz" [band_at $values 2e6] [expr {10.0 * log10(13.0)}] 0.01

    puts "== parameter list"
    set items [model::parameter_list $load $cg $offset $wake]
    set parameter_count [expr {24 + 48 + 4 + 16 + 7}]
    check "parameter count" [expr {[llength $items] == $parameter_count}] ([llength $items])
    check "R_L override" [expr {[lsearch -exact $items .R_L_IP(70000)] >= 0}]
    check "release time constant" [expr {[lsearch -glob $items .T_RELEASE_US(*)] >= 0}]

    puts "== model defaults against the tt set"
    set channel [open [file join $root model hoalif_model.sv] r]
    set source [read $channel]
    close $channel
    set channel [open [file join $root model hoalif_model_corners.svh] r]
    set corners [read $channel]
    close $channel
    set defaults [dict create]
    foreach {-> name value} [regexp -all -inline {parameter real (\w+)\s*=\s*([-+.0-9eE]+)} $source] {
        dict set defaults $name $value
    }
    if {![regexp {`define HOALIF_MODEL_TT #\((.*?)\n  \)} $corners -> tt_set]} {
        error "no tt set in hoalif_model_corners.svh"
    }
    set tt_items [regexp -all -inline {\.(\w+)\(([^)]*)\)} $tt_set]
    check "tt set read" [expr {[llength $tt_items] / 3 == $parameter_count}] ([expr {[llength $tt_items] / 3}])
    set differing {}
    foreach {-> name value} $tt_items {
        if {![dict exists $defaults $name] || [dict get $defaults $name] != $value} {
            lappend differing $name
        }
    }
    check "defaults equal the tt set" [expr {$differing eq {}}] "(differing: $differing)"

    puts "== bench without its environment"
    set code [catch {exec env -i PATH=$::env(PATH) [info nameofexecutable] \
            [file join $root model hoalif_model_bench.tcl] 2>@1} output]
    check "bench fails without SIGNOFF_DIR" [expr {$code == 1 && ![regexp {(?n)^\w+ = } $output]}] ($output)

    puts "== bench with a failing simulation"
    set folder [file join $scratch failing]
    file mkdir $folder
    set channel [open $folder/header.spice w]
    puts $channel ".include /nokit/models/missing.spice"
    close $channel
    close [open $folder/cells.spice w]
    set code [catch {exec env PATH=$::env(PATH) SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice \
            SIGNOFF_NETLIST=$folder/cells.spice SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
            [info nameofexecutable] [file join $root model hoalif_model_bench.tcl] 2>@1} output]
    check "bench fails when ngspice does" [expr {$code == 1 && ![regexp {(?n)^\w+ = } $output]}] ($output)
    if {$code == 1} {
        puts "     [lindex [split [string trim $output] \n] end-1]"
    }
} message]} {
    check "test script completes" 0 "($::errorInfo)"
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
