* hoalif_seq_drive: the wake-up sequencer (rtl/hoalif_seq.sv, Icarus in XSPICE d_cosim) driving sky130_fd_sc_hd__buf_2 at transistor level
*
* Ports: VDD VSS supplies; CLK RSTN WAKE analog inputs (threshold vdd/2 above VSS);
* EN HOLD READY the outputs of three kit buffers, rail to rail VSS..VDD.
* Needs: build/hoalif_seq.vvp (iverilog -g2012), the deck's .param vdd, the kit's models, and
* the subcircuit sky130_fd_sc_hd__buf_2 (the kit's sky130_fd_sc_hd.spice; signoff supplies it itself).
* $ROOT is the project's root: signoff puts it in when it reads this file and links the .vvp into
* each run folder. ngspice alone does not: to run a deck by hand, give it a copy of this file with
* the root written in, e.g. sed "s|\$ROOT|$PWD|g" spice/hoalif_seq_drive.spice (from the root).
* One instance per deck: a second ivlng d_cosim instance crashes ngspice 45 (segmentation fault).
* At the operating point and for the first ~2 ns EN HOLD READY are all low: d_cosim's outputs start
* at 0, and the reset state (HOLD high) comes out after d_cosim's 1 ns delay.
.subckt hoalif_seq_drive VDD VSS CLK RSTN WAKE EN HOLD READY
aseq_in [%vd(CLK VSS) %vd(RSTN VSS) %vd(WAKE VSS)] [seq_clk seq_rstn seq_wake] hoalif_seq_adc
.model hoalif_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
aseq [seq_clk seq_rstn seq_wake] [seq_en seq_hold seq_ready] hoalif_seq_cosim
.model hoalif_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hoalif_seq.vvp"]
aseq_out [seq_en seq_hold seq_ready] [%vd(en_in VSS) %vd(hold_in VSS) %vd(ready_in VSS)] hoalif_seq_dac
.model hoalif_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
xbuf_en en_in VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
xbuf_hold hold_in VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xbuf_ready ready_in VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
.ends hoalif_seq_drive
