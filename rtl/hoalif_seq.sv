// Hoalif wake-up sequencer

// The timescale is needed by ngspice's Icarus co-simulation (d_cosim with
// ivlng), which takes its tick from the time unit.
`timescale 1ns / 1ps

module hoalif_seq #(
    parameter int N_HOLD   = 5,
    parameter int N_SETTLE = 12
) (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  wake,
    output logic en,
    output logic hold,
    output logic ready
);

  localparam int LAST = N_HOLD + N_SETTLE;           // count at which ready rises
  localparam int CW   = (LAST < 1) ? 1 : $clog2(LAST + 1);

  logic          sync1, sync2;                       // two-flop synchroniser
  logic [CW-1:0] count;                              // clocks since en rose, saturating at LAST
  logic [CW-1:0] next_count;

  assign next_count = (count == CW'(LAST)) ? count : count + 1'b1;

  // Active-high copy of the reset.  always_comb runs once at time zero, after
  // every other process has started, so a reset that is already low when the
  // simulation starts still gives the flip-flops an edge: ngspice's d_cosim
  // sets the inputs before any Verilog process runs, and with a plain
  // 'negedge rst_n' the outputs would stay X until the first clock edge.
  // In silicon this is one inverter on the asynchronous reset.
  logic arst;
  always_comb arst = !rst_n;

  always_ff @(posedge clk or posedge arst) begin
    if (arst) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
      en    <= 1'b0;
      hold  <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else begin
      sync1 <= wake;
      sync2 <= sync1;
      if (!sync2) begin
        // asleep, or the synchronised wake has just fallen
        en    <= 1'b0;
        hold  <= 1'b1;
        ready <= 1'b0;
        count <= '0;
      end else if (!en) begin
        // the synchronised wake has just risen: en and hold together
        en    <= 1'b1;
        hold  <= 1'b1;
        ready <= 1'b0;
        count <= '0;
      end else begin
        // awake: count from the rise of en
        count <= next_count;
        hold  <= (next_count < CW'(N_HOLD));
        ready <= (next_count >= CW'(LAST));
      end
    end
  end

endmodule
