// Routed sequencer for co-simulation

`timescale 1ns / 1ps

// Keep the RTL's port order here, because d_cosim connects the top module's
// ports by position and the routed netlist lists them alphabetically.
module hoalif_seq (
    input  wire clk,
    input  wire rst_n,
    input  wire wake,
    output wire en,
    output wire hold,
    output wire ready
);

  hoalif_seq_routed routed (
      .clk(clk),
      .rst_n(rst_n),
      .wake(wake),
      .en(en),
      .hold(hold),
      .ready(ready)
  );

endmodule
