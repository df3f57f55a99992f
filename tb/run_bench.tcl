# Compile and run a sequencer testbench in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {$argc != 1 || [lindex $argv 0] ni {logic reset}} {
    fail "usage: tclsh tb/run_bench.tcl logic|reset"
}
set bench [lindex $argv 0]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build tb_$bench]
}
file mkdir $work

# List the sources: the bench around the RTL and the model, or the
# reset test around the RTL and the routed netlist with the kit's cell models
set cell_models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
switch $bench {
    logic {
        set options [list -I [file join $root model]]
        set sources [list tb/hoalif_seq_tb.sv rtl/hoalif_seq.sv model/hoalif_model.sv]
    }
    reset {
        set options {-DROUTED -DFUNCTIONAL -DUNIT_DELAY=#1}
        set sources [list tb/hoalif_seq_reset_tb.sv rtl/hoalif_seq.sv build/hoalif_seq_routed.v \
                [file join $cell_models primitives.v] [file join $cell_models sky130_fd_sc_hd.v]]
    }
}
set paths {}
foreach source $sources {
    set path [file join $root $source]
    if {![file isfile $path]} {
        fail "$source is missing (the routed netlist comes from make rtl)"
    }
    lappend paths $path
}

# Compile
set image [file join $work hoalif_seq_$bench.vvp]
puts "$bench: compiling [llength $paths] sources"
if {[catch {exec iverilog -g2012 {*}$options -o $image {*}$paths >& [file join $work iverilog.log]}]} {
    puts stderr [exec cat [file join $work iverilog.log]]
    fail "iverilog failed on the $bench bench"
}

# Run; only $fatal or a crash gives a non-zero exit
cd $work
if {[catch {exec vvp -n $image >@ stdout 2>@ stderr}]} {
    fail "the $bench bench stopped"
}
