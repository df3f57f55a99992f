// Hoalif sequencer reset test

`timescale 1ns / 1ps

module hoalif_seq_reset_tb;

  localparam real PERIOD = 1000.0;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'bx;
  wire en, hold, ready;
  wire en_routed, hold_routed, ready_routed;

  hoalif_seq rtl (
      .clk(clk),
      .rst_n(rst_n),
      .wake(wake),
      .en(en),
      .hold(hold),
      .ready(ready)
  );

`ifdef ROUTED
  hoalif_seq_routed routed (
      .clk(clk),
      .rst_n(rst_n),
      .wake(wake),
      .en(en_routed),
      .hold(hold_routed),
      .ready(ready_routed)
  );
`endif

  always #(PERIOD / 2.0) if (clock_running) clk = ~clk;

  int unknowns = 0;
  int checks = 0;

  // Count an output that is neither 0 nor 1. Each bit is tested on its own,
  // because Icarus 13 gives $isunknown of an expression as 1.
  task automatic check_bit(input string view, input string name, input logic value);
    checks++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: %s %s is %b", $realtime, view, name, value);
    end
  endtask

  task automatic check_outputs();
    check_bit("rtl", "en", en);
    check_bit("rtl", "hold", hold);
    check_bit("rtl", "ready", ready);
`ifdef ROUTED
    check_bit("routed", "en", en_routed);
    check_bit("routed", "hold", hold_routed);
    check_bit("routed", "ready", ready_routed);
`endif
  endtask

  // Check through some clocks, half a period after each edge
  task automatic check_clocks(input int number);
    repeat (number) begin
      @(negedge clk);
      check_outputs();
    end
  endtask

  initial begin
    $timeformat(-9, 0, "", 0);

    // Reset from power-up, with the clock stopped and wake unknown
    $display("reset with the clock stopped and wake unknown");
    #(PERIOD / 10.0);
    check_outputs();

    // Start the clock in reset
    $display("clock running in reset");
    clock_running = 1'b1;
    check_clocks(3);

    // Release with wake low, then wake
    $display("release, then wake");
    wake = 1'b0;
    #(PERIOD / 4.0);
    rst_n = 1'b1;
    check_clocks(3);
    wake = 1'b1;
    check_clocks(25);

    // Reset again while awake
    $display("reset while awake");
    #(PERIOD / 4.0);
    rst_n = 1'b0;
    #(PERIOD / 10.0);
    check_outputs();
    check_clocks(2);
    rst_n = 1'b1;
    check_clocks(25);
    wake = 1'b0;
    check_clocks(4);

    if (checks == 0) $fatal(1, "no output was checked");
    $display("%0d output samples checked", checks);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
