// Hoalif model figures

`timescale 1ns / 1ps

`include "hoalif_model_parameters.svh"

module hoalif_model_tb;

  // Sequencer timing at 1 MHz: wake at 2.2 us reaches en through the two-flop
  // synchroniser at 4.5 us, and HOLD falls N_HOLD = 5 counts later
  localparam real WAKE_NS = 2200.0;
  localparam real EN_NS = 4500.0;
  localparam real RELEASE_NS = 9500.0;
  localparam real RECORD_NS = 45000.0;

  logic en = 1'b0;
  logic hold = 1'b1;
  logic settled, hold_internal;
  real gain_error_db, cm_error_mv;
  real settle_ns;

  hoalif_model `HOALIF_MODEL_PARAMETERS model (
      .en(en),
      .hold(hold),
      .settled(settled),
      .gain_error_db(gain_error_db),
      .cm_error_mv(cm_error_mv),
      .hold_internal(hold_internal)
  );

  initial begin
    #1;

    // Report the centre and the split
    $display("model fc_hz %.6e", model.centre_hz);
    $display("model gain_dbohm %.6f", model.centre_gain_dbohm);
    $display("model irr_db %.6f", model.centre_irr_db);
    $display("model envelope_us %.6f", model.ring_tau_us);
    $display("model held_ratio %.6f", model.held_ratio);
    $display("model k_ip_mag %.6f", model.split_magnitude(0, 2.0e6));
    $display("model k_ip_deg %.6f", model.split_phase_deg(0, 2.0e6));

    // Sweep the image rejection across the band
    for (int step = 0; step <= 100; step++)
      $display("band %.6e %.6f", 1.5e6 + step * 1.0e4, model.image_rejection_db(1.5e6 + step * 1.0e4));

    // Wake as the sequencer does
    #(EN_NS - $realtime) en = 1'b1;
    #(RELEASE_NS - EN_NS) hold = 1'b0;
    settle_ns = -1.0;
    while ($realtime < RECORD_NS) begin
      #10;
      if (settled && settle_ns < 0.0) settle_ns = $realtime;
      if (!settled && hold_internal == 1'b0 && settle_ns >= 0.0)
        $fatal(1, "hoalif_model_tb: settled fell again at %.0f ns", $realtime);
    end
    if (settle_ns < 0.0) $fatal(1, "hoalif_model_tb: the model never settled");
    $display("model wake_us %.6f", (settle_ns - WAKE_NS) / 1.0e3);
    $display("model release_us %.6f", (settle_ns - EN_NS) / 1.0e3);

    // Drop en: settled must fall at once
    en = 1'b0;
    #0.001;
    if (settled !== 1'b0) $fatal(1, "hoalif_model_tb: settled stayed high after en fell");
    $finish;
  end

endmodule
