* Hoalif sequencer drive

* $ROOT is written in by the sign-off tool, which also links the compiled
* sequencer into each run folder; a deck run by hand needs the root written in.
* A second ivlng d_cosim instance in one deck crashes ngspice 45, so each deck
* holds one. EN, HOLD and READY are low for the first 2 ns, until the reset
* state leaves d_cosim.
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
