# Hoalif model against the channel

source [file join [file dirname [info script]] model_measure.tcl]

set root [pwd]
set model_dir [file join $root model]
set benches [file join $root benches]

# Run ngspice on one deck in the run folder, failing on any error
proc run_ngspice {folder deck} {
    puts stderr "model bench: ngspice $deck"
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec -ignorestderr env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder $deck] \
            > $log 2>@1} message]} {
        error "ngspice failed on $deck ($message); see $log"
    }
    set text [model::read_text $log]
    foreach pattern {{(?n)^Error} {(?n)^\s*error:} {simulation\(s\) aborted} {(?n)doAnalyses: }
            {(?n)Timestep too small} {(?n)singular matrix}} {
        if {[regexp -nocase $pattern $text line]} {
            error "ngspice reported '[string trim $line]' on $deck; see $log"
        }
    }
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Kit buffer for EN and HOLD, taken from the standard-cell library
proc buffer_subcircuit {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set library [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [model::read_text $library]
    if {![regexp {(?s)\n(\.subckt sky130_fd_sc_hd__buf_2 .*?\n\.ends)} $text -> cell]} {
        error "$library holds no sky130_fd_sc_hd__buf_2"
    }
    return $cell
}

measure::run {
    set folder [measure::env_text SIGNOFF_DIR]
    set header [measure::env_text SIGNOFF_HEADER]
    set netlist [measure::env_text SIGNOFF_NETLIST]
    set vdd [measure::env_number SIGNOFF_VDD]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "missing $path"
        }
    }
    cd $folder

    # Take the sign-off tool's ngspice settings, so that the channel reads as in the ac bench
    write_file [file join $folder .spiceinit] \
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    write_file [file join $folder buffer.spice] "[buffer_subcircuit]\n"

    # Channel: woken operating point, centre gain and the woken record
    set nodes {
        vtop xdut.xcore.vtop nb xdut.xcore.nb pb xdut.xcore.pb nbo xdut.xcore.nbo ref xdut.xcore.ref
        vcm vcm s_ip iip s_in iin s_qp iqp s_qn iqn o_ip oip o_in oin o_qp oqp o_qn oqn
        g_ip xdut.gip g_in xdut.gin g_qp xdut.gqp g_qn xdut.gqn
        gate_ip xdut.xcore.xoip.gate gate_in xdut.xcore.xoin.gate
        gate_qp xdut.xcore.xoqp.gate gate_qn xdut.xcore.xoqn.gate
    }
    set prints {}
    foreach {name node} $nodes {
        append prints "let value = v($node)\necho \"$name = \$&value\" >> channel_op.txt\n"
    }
    foreach path $model::paths {
        append prints "let value = @r.xrl$path.rbody\[i\]\necho \"i_$path = \$&value\" >> channel_op.txt\n"
    }
    file delete [file join $folder channel_op.txt]
    write_file [file join $folder channel.sp] [string map [list @HEADER@ $header @NETLIST@ $netlist \
            @ROOT@ $root @PRINTS@ $prints] {Hoalif channel centre gain for the model
.include @HEADER@
.include @NETLIST@
.include buffer.spice
.include @ROOT@/spice/hoalif_channel.spice
.include @ROOT@/benches/harness.spice
.option num_threads=1 gmin=1e-10

* channel woken through HOLD, and its fixture
XDUT VDD 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM IREF EN HOLD hoalif_channel
.include @ROOT@/benches/woken.spice
XFIX 0 IIP IIN IQP IQN OIP OIN OQP OQN VCM hoalif_tb_fixture

* quadrature Norton drive, 1 A so that the output reads in ohm
II IIN IIP dc 0 ac 1 0
IQ IQN IQP dc 0 ac 1 -90

.control
set wr_singlescale
set wr_vecnames

* operating point for the block decks
@PRINTS@
* wanted and image sequences
ac dec 400 100k 20meg
let vdi = v(oip) - v(oin)
wrdata channel_wanted.txt vdi
alter iq acphase = 90
ac dec 400 100k 20meg
let vdi = v(oip) - v(oin)
wrdata channel_image.txt vdi

* woken record for the wake-up time constants
setplot tran1
let cm = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
let holdi = v(xdut.xcore.holdi)
let timb = v(xdut.xcore.xwin.timb)
let pb = v(xdut.xcore.pb)
let en = v(en)
wrdata channel_woken.txt cm holdi timb pb en
.endc
.end
}]
    set log [run_ngspice $folder channel.sp]
    set vcm_op [model::printed_value $log vcm_op]
    set op_worst_mv [model::printed_value $log op_worst_mv]
    set required {}
    foreach {name node} $nodes {
        lappend required $name
    }
    foreach path $model::paths {
        lappend required i_$path
    }
    set op [measure::read_reference [file join $folder channel_op.txt] $required]
    set channel [model::channel_figures \
            [measure::read_wrdata [file join $folder channel_wanted.txt]] \
            [measure::read_wrdata [file join $folder channel_image.txt]]]
    set woken [measure::read_wrdata [file join $folder channel_woken.txt]]
    measure::require_scale $woken time
    set wake [model::wake_parameters $woken $vdd $vcm_op]

    # Load block: R_L, C_L, the CG drains, the follower and R_X, with the ADC
    # and the offset loops' sense and low-pass on each output; every CG source
    # is held still at its operating point, and 1 kH holds each output's DC.
    set map [list @HEADER@ $header @NETLIST@ $netlist]
    foreach name [dict keys $op] {
        lappend map @[string toupper $name]@ [dict get $op $name]
    }
    set load_deck [string map $map {Hoalif load block
.include @HEADER@
.include @NETLIST@
.option num_threads=1

* bias at the channel's operating point; the offset loops are held on their gates
VDD VDD 0 {vdd}
VTOP VTOP 0 @VTOP@
VNB NB 0 @NB@
VNBO NBO 0 @NBO@
VREF REF 0 @REF@
VCM VCM 0 @VCM@
VHOLD HOLD 0 0
VHOLDB HOLDB 0 {vdd}
VLHOLD LHOLD 0 {vdd}
XLOAD VDD 0 OIP OIN OQP OQN SIP SIN SQP SQN REF REF HOLD HOLDB NB 0 VTOP hoalif_load
XOIP VDD 0 OIP OIP VCM LQP LQN LIP SIP NBO PIP LHOLD 0 0 hoalif_offset_loop
XOIN VDD 0 OIN OIN VCM LQN LQP LIN SIN NBO PIN LHOLD 0 0 hoalif_offset_loop
XOQP VDD 0 OQP OQP VCM LIN LIP LQP SQP NBO PQP LHOLD 0 0 hoalif_offset_loop
XOQN VDD 0 OQN OQN VCM LIP LIN LQN SQN NBO PQN LHOLD 0 0 hoalif_offset_loop
VPIP PIP 0 @GATE_IP@
VPIN PIN 0 @GATE_IN@
VPQP PQP 0 @GATE_QP@
VPQN PQN 0 @GATE_QN@

* CG drains on the outputs, gates and sources still
XQUAD OIP OIN OQP OQN GIP GIN GQP GQN DIP DIN DQP DQN 0 hoalif_input_quad
VGIP GIP 0 @G_IP@
VGIN GIN 0 @G_IN@
VGQP GQP 0 @G_QP@
VGQN GQN 0 @G_QN@
VDIP DIP 0 @S_IP@
VDIN DIN 0 @S_IN@
VDQP DQP 0 @S_QP@
VDQN DQN 0 @S_QN@

* CG sources that the cross resistors feed
VSIP SIP 0 dc @S_IP@ ac 0
VSIN SIN 0 dc @S_IN@ ac 0
VSQP SQP 0 dc @S_QP@ ac 0
VSQN SQN 0 dc @S_QN@ ac 0

* outputs: DC through 1 kH, ADC capacitor, wire, AC drive
LIP OIP HIP 1k
LIN OIN HIN 1k
LQP OQP HQP 1k
LQN OQN HQN 1k
VHIP HIP 0 @O_IP@
VHIN HIN 0 @O_IN@
VHQP HQP 0 @O_QP@
VHQN HQN 0 @O_QN@
XADCIP OIP 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XADCIN OIN 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XADCQP OQP 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XADCQN OQN 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
CWOIP OIP 0 40f
CWOIN OIN 0 40f
CWOQP OQP 0 40f
CWOQN OQN 0 40f
IOIP 0 OIP dc 0 ac 1
IOIN 0 OIN dc 0 ac 1
IOQP 0 OQP dc 0 ac 1
IOQN 0 OQN dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op

* 1 A into every output: load, CG drain and the follower's current into the next source
ac lin 3 1meg 3meg
let vo_ip = v(oip)
let vo_in = v(oin)
let vo_qp = v(oqp)
let vo_qn = v(oqn)
let ix_ip = i(vsqp)
let ix_qp = i(vsin)
let ix_in = i(vsqn)
let ix_qn = i(vsip)
let id_ip = i(vdip)
let id_in = i(vdin)
let id_qp = i(vdqp)
let id_qn = i(vdqn)
let lp_ip = v(lip) / v(oip)
let lp_in = v(lin) / v(oin)
let lp_qp = v(lqp) / v(oqp)
let lp_qn = v(lqn) / v(oqn)
wrdata load_drive.txt vo_ip vo_in vo_qp vo_qn ix_ip ix_in ix_qp ix_qn id_ip id_in id_qp id_qn lp_ip lp_in lp_qp lp_qn

* 1 V on every CG source: the current that each cross resistor takes
alter ioip acmag = 0
alter ioin acmag = 0
alter ioqp acmag = 0
alter ioqn acmag = 0
alter vsip acmag = 1
alter vsin acmag = 1
alter vsqp acmag = 1
alter vsqn acmag = 1
ac lin 3 1meg 3meg
let is_ip = i(vsqp)
let is_qp = i(vsin)
let is_in = i(vsqn)
let is_qn = i(vsip)
wrdata load_source.txt is_ip is_in is_qp is_qn
.endc
.end
}]
    write_file [file join $folder load.sp] $load_deck
    run_ngspice $folder load.sp
    set load [model::load_parameters \
            [measure::read_wrdata [file join $folder load_drive.txt]] \
            [measure::read_wrdata [file join $folder load_source.txt]]]

    # Boosted CG block: the quad and four boosters into drains held at the
    # outputs' level, each source sunk at its CG current and loaded by the
    # mixer's 10 kohm and 2 pF, driven in quadrature
    set cg_deck [string map $map {Hoalif boosted CG block
.include @HEADER@
.include @NETLIST@
.option num_threads=1

VDD VDD 0 {vdd}
VREF REF 0 @REF@
VPB PB 0 @PB@
XQUAD DIP DIN DQP DQN GIP GIN GQP GQN JIP JIN JQP JQN 0 hoalif_input_quad
XBIP VDD 0 REF JIP GIP PB 0 hoalif_booster
XBIN VDD 0 REF JIN GIN PB 0 hoalif_booster
XBQP VDD 0 REF JQP GQP PB 0 hoalif_booster
XBQN VDD 0 REF JQN GQN PB 0 hoalif_booster

* drains at the outputs' level
VDIP DIP 0 @O_IP@
VDIN DIN 0 @O_IN@
VDQP DQP 0 @O_QP@
VDQN DQN 0 @O_QN@

* sources: sense, CG current, mixer, wire and drive
VSIP SIP JIP 0
VSIN SIN JIN 0
VSQP SQP JQP 0
VSQN SQN JQN 0
ISIP SIP 0 @I_IP@
ISIN SIN 0 @I_IN@
ISQP SQP 0 @I_QP@
ISQN SQN 0 @I_QN@
RSI SIP SIN 10k
RSQ SQP SQN 10k
CSIP SIP 0 2p
CSIN SIN 0 2p
CSQP SQP 0 2p
CSQN SQN 0 2p
CWSIP SIP 0 30f
CWSIN SIN 0 30f
CWSQP SQP 0 30f
CWSQN SQN 0 30f
II SIN SIP dc 0 ac 1 0
IQ SQN SQP dc 0 ac 1 -90

.control
set wr_singlescale
set wr_vecnames
op
ac lin 3 1meg 3meg
let vs_ip = v(sip)
let vs_in = v(sin)
let vs_qp = v(sqp)
let vs_qn = v(sqn)
let id_ip = i(vdip)
let id_in = i(vdin)
let id_qp = i(vdqp)
let id_qn = i(vdqn)
let in_ip = i(vsip)
let in_in = i(vsin)
let in_qp = i(vsqp)
let in_qn = i(vsqn)
wrdata cg.txt vs_ip vs_in vs_qp vs_qn id_ip id_in id_qp id_qn in_ip in_in in_qp in_qn
.endc
.end
}]
    write_file [file join $folder cg.sp] $cg_deck
    run_ngspice $folder cg.sp
    set cg [model::cg_parameters [measure::read_wrdata [file join $folder cg.txt]]]

    # Offset loops, each closed through its own R_L from the load block and
    # broken by a series source at its sense input
    set offset_map $map
    foreach path $model::paths {
        lappend offset_map @RL_[string toupper $path]@ [dict get $load $path r_l]
    }
    set offset_deck [string map $offset_map {Hoalif offset loop block
.include @HEADER@
.include @NETLIST@
.option num_threads=1

VDD VDD 0 {vdd}
VHOLD HOLD 0 0
VHOLDB HOLDB 0 {vdd}
VNBO NBO 0 @NBO@
VPRE PRE 0 @GATE_IP@
VCM VCM 0 @VCM@
XOIP VDD 0 SIP VCM RIP VCM VCM LIP HIP NBO PRE HOLD HOLDB 0 hoalif_offset_loop
XOIN VDD 0 SIN VCM RIN VCM VCM LIN HIN NBO PRE HOLD HOLDB 0 hoalif_offset_loop
XOQP VDD 0 SQP VCM RQP VCM VCM LQP HQP NBO PRE HOLD HOLDB 0 hoalif_offset_loop
XOQN VDD 0 SQN VCM RQN VCM VCM LQN HQN NBO PRE HOLD HOLDB 0 hoalif_offset_loop

* shunts sink from the CG source level, R_L turns their current into the output
VHIP HDIP HIP 0
VHIN HDIN HIN 0
VHQP HDQP HQP 0
VHQN HDQN HQN 0
VDIP HDIP 0 @S_IP@
VDIN HDIN 0 @S_IN@
VDQP HDQP 0 @S_QP@
VDQN HDQN 0 @S_QN@
BPIP PIP 0 v = @VTOP@ - @RL_IP@ * i(vhip)
BPIN PIN 0 v = @VTOP@ - @RL_IN@ * i(vhin)
BPQP PQP 0 v = @VTOP@ - @RL_QP@ * i(vhqp)
BPQN PQN 0 v = @VTOP@ - @RL_QN@ * i(vhqn)
VBIP SIP PIP dc 0 ac 1
VBIN SIN PIN dc 0 ac 1
VBQP SQP PQP dc 0 ac 1
VBQN SQN PQN dc 0 ac 1

* rotation inputs, driven one side at a time
VRIP RIP 0 dc @VCM@ ac 0
VRIN RIN 0 dc @VCM@ ac 0
VRQP RQP 0 dc @VCM@ ac 0
VRQN RQN 0 dc @VCM@ ac 0
.control
set wr_singlescale
set wr_vecnames
op
ac dec 50 1k 10meg
let t_ip = v(pip) / v(sip)
let t_in = v(pin) / v(sin)
let t_qp = v(pqp) / v(sqp)
let t_qn = v(pqn) / v(sqn)
wrdata offset.txt t_ip t_in t_qp t_qn

* loop gain at 2 MHz, then the shunt current for 1 V on the rotation input
ac lin 3 1meg 3meg
let t_ip = v(pip) / v(sip)
let t_in = v(pin) / v(sin)
let t_qp = v(pqp) / v(sqp)
let t_qn = v(pqn) / v(sqn)
wrdata offset_loop.txt t_ip t_in t_qp t_qn
alter vbip acmag = 0
alter vbin acmag = 0
alter vbqp acmag = 0
alter vbqn acmag = 0
alter vrip acmag = 1
alter vrin acmag = 1
alter vrqp acmag = 1
alter vrqn acmag = 1
ac lin 3 1meg 3meg
let r_ip = i(vhip)
let r_in = i(vhin)
let r_qp = i(vhqp)
let r_qn = i(vhqn)
wrdata offset_rotation.txt r_ip r_in r_qp r_qn
.endc
.end
}]
    write_file [file join $folder offset.sp] $offset_deck
    run_ngspice $folder offset.sp
    set offset [model::offset_parameters [measure::read_wrdata [file join $folder offset.txt]] \
            [measure::read_wrdata [file join $folder offset_loop.txt]] \
            [measure::read_wrdata [file join $folder offset_rotation.txt]] $load]

    # Model: compile with this run's parameters and read its figures
    set parameters [model::parameter_list $load $cg $offset $wake]
    write_file [file join $folder hoalif_model_parameters.svh] \
            "`define HOALIF_MODEL_PARAMETERS #([join $parameters {, }])\n"
    puts stderr "model bench: Icarus"
    set vvp [file join $folder hoalif_model_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -I $folder -s hoalif_model_tb -o $vvp \
            [file join $model_dir hoalif_model.sv] [file join $model_dir hoalif_model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $vvp 2>@1} output]} {
        error "the model's testbench failed: $output"
    }
    write_file [file join $folder model.log] $output
    set figures [model::parse_model_output $output \
            {fc_hz gain_dbohm irr_db envelope_us held_ratio k_ip_mag k_ip_deg wake_us release_us}]
    set band [dict get $figures band]
    lassign [model::band_minimum $band] band_f band_irr
    set csv "f_mhz,irr_db\n"
    foreach {f irr} $band {
        append csv [format "%.3f,%.3f\n" [expr {$f / 1e6}] $irr]
    }
    write_file [file join $folder irr_band.csv] $csv

    # Figures
    measure::figure vcm_op $vcm_op
    measure::figure op_worst_mv $op_worst_mv
    measure::figure channel_fc_mhz [expr {[dict get $channel fc] / 1e6}]
    measure::figure channel_gain_dbohm [dict get $channel gain_db]
    measure::figure channel_irr_db [dict get $channel irr_db]
    measure::figure model_fc_mhz [expr {[dict get $figures fc_hz] / 1e6}]
    measure::figure model_gain_dbohm [dict get $figures gain_dbohm]
    measure::figure model_irr_db [dict get $figures irr_db]
    measure::figure gain_error_db [expr {[dict get $figures gain_dbohm] - [dict get $channel gain_db]}]
    measure::figure fc_error_pct [expr {100.0 * ([dict get $figures fc_hz] / [dict get $channel fc] - 1.0)}]
    measure::figure model_irr_band_min_db $band_irr
    measure::figure model_irr_band_min_mhz [expr {$band_f / 1e6}]
    measure::figure model_wake_us [dict get $figures wake_us]
    measure::figure model_k_ip [dict get $figures k_ip_mag]
    measure::figure model_k_ip_deg [dict get $figures k_ip_deg]
    measure::figure rl_ip_kohm [expr {[dict get $load ip r_l] / 1e3}]
    measure::figure cl_ip_pf [expr {[dict get $load ip c_l] * 1e12}]
    measure::figure follower_gain_ip [dict get $load ip a_f]
    measure::figure gx_ip_us [expr {[dict get $load ip g_x] * 1e6}]
    measure::figure offset_loop_ip_khz [expr {[dict get $offset ip f_ol] / 1e3}]
    measure::figure window_hold_us [dict get $wake t_window_us]
    measure::figure preset_tau_us [dict get $wake t_preset_us]
}
