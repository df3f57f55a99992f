# Sequencer notes

## Hold margin at the fast corner

With HOLD_SLACK_MARGIN = 0.1 ns the flow left the count[0] feedback path (dfrtp_1 to a21oi_1 and back) with 0.091 ns of hold slack at ff −40 °C 1.95 V under the 5 % derate (`tclsh flow/run_flow.tcl`, fast corner). That passes, but with little room for a change in placement. The margin was raised to 0.2 ns, which gives 0.189 ns in the same check.

## Flow run time

Global placement of the 36-cell block took 24 s a step with the flow's default of every core. With NUM_CORES = 2 the whole flow and both timing runs take about one minute (`signoff sim signoff/hoalif.toml flow`).

## Routed netlist in d_cosim

The flow's final netlist lists the ports alphabetically (clk, en, hold, ready, rst_n, wake), while d_cosim connects them by position. The routed module is therefore renamed hoalif_seq_routed, and flow/hoalif_seq_cosim.sv wraps it in the RTL's port order under the name hoalif_seq.
