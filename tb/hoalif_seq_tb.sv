// Hoalif sequencer testbench

`timescale 1ns / 1ps
`include "hoalif_model_corners.svh"

module hoalif_seq_tb;

  localparam int N_HOLD = 5;
  localparam int N_SETTLE = 12;
  localparam real PERIOD = 1000.0;
  localparam int EDGE_LIMIT = 2000;

  // Counts from the rise of the synchronised wake
  localparam int EN_DUE = 1;
  localparam int HOLD_DUE = EN_DUE + N_HOLD;
  localparam int READY_DUE = HOLD_DUE + N_SETTLE;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  wire en, hold, ready;

  hoalif_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .wake(wake),
      .en(en),
      .hold(hold),
      .ready(ready)
  );

  // Channel model at each corner's block parameters
  localparam int CORNERS = 4;
  wire [CORNERS-1:0] settled;

  function automatic string corner_name(input int corner);
    case (corner)
      0: return "tt";
      1: return "ss_hot";
      2: return "ff_cold";
      default: return "ss_cold";
    endcase
  endfunction

  hoalif_model `HOALIF_MODEL_TT channel_tt (.en(en), .hold(hold), .settled(settled[0]));
  hoalif_model `HOALIF_MODEL_SS_HOT channel_ss_hot (.en(en), .hold(hold), .settled(settled[1]));
  hoalif_model `HOALIF_MODEL_FF_COLD channel_ff_cold (.en(en), .hold(hold), .settled(settled[2]));
  hoalif_model `HOALIF_MODEL_SS_COLD channel_ss_cold (.en(en), .hold(hold), .settled(settled[3]));

  always #(PERIOD / 2.0) clk = ~clk;

  int failures = 0;
  int edges = 0;
  realtime last_edge = -1.0;
  string case_name = "power-up";

  task automatic fail(input string reason);
    failures++;
    $display("FAIL at %0t ns in case %s: %s", $realtime, case_name, reason);
  endtask

  // Stop a bench that has lost its way
  always @(posedge clk) begin
    edges++;
    last_edge = $realtime;
    if (edges > EDGE_LIMIT)
      $fatal(1, "testbench ran past %0d clock edges in case %s", EDGE_LIMIT, case_name);
  end

  // Expected outputs, from the bench's own view of the two-flop synchroniser.
  // Stimulus never changes at a rising clock edge, so that view is exact.
  logic first_stage, synchronised;
  int count;
  logic en_due, hold_due, ready_due;
  int ready_rises_due = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_stage = 1'b0;
      synchronised = 1'b0;
      count = 0;
    end else begin
      count = synchronised ? count + 1 : 0;
      synchronised = first_stage;
      first_stage = wake;
    end
    if (count == READY_DUE) ready_rises_due++;
    en_due = (count >= EN_DUE);
    hold_due = (count < HOLD_DUE);
    ready_due = (count >= READY_DUE);
  end

  // Compare the outputs half a period after each edge
  task automatic compare(input string output_name, input logic actual, input logic due);
    if (actual !== due)
      fail($sformatf("%s is %b where %b is due at count %0d from the synchronised wake",
                     output_name, actual, due, count));
  endtask

  always @(negedge clk) begin
    compare("en", en, en_due);
    compare("hold", hold, hold_due);
    compare("ready", ready, ready_due);
    if (ready === 1'b1)
      for (int corner = 0; corner < CORNERS; corner++)
        if (settled[corner] !== 1'b1)
          fail($sformatf("ready is high while the %s channel's settled is %b",
                         corner_name(corner), settled[corner]));
  end

  // Check the reset state as soon as reset is asserted
  always @(negedge rst_n) begin
    #1;
    if (en !== 1'b0 || hold !== 1'b1 || ready !== 1'b0)
      fail($sformatf("reset gives en %b, hold %b, ready %b where 0, 1, 0 are due", en, hold, ready));
  end

  // Outputs move only at a rising clock edge, or when reset is asserted
  always @(en or hold or ready) begin
    if ($realtime > 0 && $realtime != last_edge && rst_n !== 1'b0)
      fail($sformatf("en, hold, ready changed to %b, %b, %b between clock edges", en, hold, ready));
  end

  // Ready never rises before the channel has settled
  int ready_rises = 0;
  always @(posedge ready) begin
    ready_rises++;
    if (settled !== '1) fail($sformatf("ready rose while the channels' settled were %b", settled));
    else $display("%0t ns: ready rose at count %0d, channel settled at every corner", $realtime, count);
  end

  always @(posedge en) $display("%0t ns: en rose at count %0d", $realtime, count);
  always @(negedge hold) if ($realtime > 0) $display("%0t ns: hold fell at count %0d", $realtime, count);

  // Stimulus steps, a quarter period after a rising edge
  task automatic edges_pass(input int number);
    repeat (number) @(posedge clk);
    #(PERIOD / 4.0);
  endtask

  task automatic start(input string name);
    case_name = name;
    $display("%0t ns: case %s", $realtime, name);
  endtask

  task automatic wait_until_count(input int target);
    int waited = 0;
    while (count != target) begin
      @(posedge clk);
      waited++;
      if (waited > READY_DUE + 10)
        $fatal(1, "count %0d never came in case %s", target, case_name);
    end
    #(PERIOD / 4.0);
  endtask

  task automatic reset_pulse(input realtime width);
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 0, "", 0);

    // Power-up reset, asleep
    start("power-up reset");
    edges_pass(3);
    rst_n = 1'b1;
    edges_pass(4);

    // Plain wake and sleep
    start("wake");
    wake = 1'b1;
    wait_until_count(READY_DUE + 3);
    wake = 1'b0;
    edges_pass(5);

    // Drop wake while hold is still high, then wake again
    start("wake dropped before hold's release");
    wake = 1'b1;
    wait_until_count(HOLD_DUE - 2);
    wake = 1'b0;
    edges_pass(4);
    wake = 1'b1;
    wait_until_count(READY_DUE + 2);

    // Drop wake after hold's release but before ready, then wake again
    start("wake dropped after hold's release");
    wake = 1'b0;
    edges_pass(4);
    wake = 1'b1;
    wait_until_count(HOLD_DUE + 3);
    wake = 1'b0;
    edges_pass(4);
    wake = 1'b1;
    wait_until_count(READY_DUE + 2);

    // Drop wake for a single clock while ready is high
    start("wake low for one clock");
    wake = 1'b0;
    edges_pass(1);
    wake = 1'b1;
    wait_until_count(READY_DUE + 2);

    // Reset while wake stays high
    start("wake held through reset");
    reset_pulse(2.0 * PERIOD);
    wait_until_count(READY_DUE + 2);

    // Reset pulses shorter than a clock in the hold and settle counts
    start("reset in the hold count");
    reset_pulse(PERIOD / 5.0);
    wait_until_count(HOLD_DUE - 2);
    reset_pulse(PERIOD / 5.0);
    wait_until_count(READY_DUE + 1);

    start("reset in the settle count");
    reset_pulse(PERIOD / 5.0);
    wait_until_count(HOLD_DUE + 4);
    reset_pulse(PERIOD / 5.0);
    wait_until_count(READY_DUE + 1);
    wake = 1'b0;
    edges_pass(4);

    // Wake pulses shorter than a clock, between edges and across one
    start("short wake pulse between edges");
    wake = 1'b1;
    #(PERIOD / 4.0);
    wake = 1'b0;
    edges_pass(6);

    start("short wake pulse across an edge");
    #(PERIOD / 2.0);
    wake = 1'b1;
    #(PERIOD / 2.0);
    wake = 1'b0;
    edges_pass(8);

    // Wake raised during the power-up reset
    start("wake during power-up reset");
    rst_n = 1'b0;
    edges_pass(2);
    wake = 1'b1;
    edges_pass(2);
    rst_n = 1'b1;
    wait_until_count(READY_DUE + 2);
    wake = 1'b0;
    edges_pass(4);

    if (ready_rises_due != 8 || ready_rises == 0)
      $fatal(1, "the cases reached ready %0d times where 8 were planned", ready_rises_due);
    $display("%0d clock edges, %0d ready rises checked", edges, ready_rises_due);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
