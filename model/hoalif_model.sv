// Hoalif real-number model

`timescale 1ns / 1ps

// The defaults are the tt set that the band run of `make model-sweeps` wrote
// (signoff sim signoff/hoalif.toml model --corner tt --samples 0), and
// model/hoalif_model_corners.svh holds every corner's set.
module hoalif_model #(
    // load: R_L, C_L and the CG's own output conductance, per output
    parameter real R_L_IP = 62414.5977,
    parameter real R_L_QP = 62414.601,
    parameter real R_L_IN = 62414.601,
    parameter real R_L_QN = 62414.6059,
    parameter real C_L_IP = 2.62018977e-12,
    parameter real C_L_QP = 2.61974952e-12,
    parameter real C_L_IN = 2.61932365e-12,
    parameter real C_L_QN = 2.61890011e-12,
    parameter real G_DS_IP = 7.77475336e-07,
    parameter real G_DS_QP = 7.77476074e-07,
    parameter real G_DS_IN = 7.77476745e-07,
    parameter real G_DS_QN = 7.77477551e-07,

    // follower gain and G_X = 1/R_X', per output
    parameter real A_F_IP = 0.762122227,
    parameter real A_F_QP = 0.762122391,
    parameter real A_F_IN = 0.762122546,
    parameter real A_F_QN = 0.762122912,
    parameter real G_X_IP = 4.7638443e-05,
    parameter real G_X_QP = 4.76384276e-05,
    parameter real G_X_IN = 4.76384126e-05,
    parameter real G_X_QN = 4.76383977e-05,

    // boosted CG at 1, 2 and 3 MHz: drain current per source volt (Y_CG)
    // and the current the source takes per volt (Y_IN), real and imaginary
    parameter real Y_CG_IP_1_RE = 0.000515558245, parameter real Y_CG_IP_1_IM = -0.00144179098,
    parameter real Y_CG_IP_2_RE = 0.000445226335, parameter real Y_CG_IP_2_IM = -0.000775159698,
    parameter real Y_CG_IP_3_RE = 0.000417436726, parameter real Y_CG_IP_3_IM = -0.000570439756,
    parameter real Y_CG_QP_1_RE = 0.000516394565, parameter real Y_CG_QP_1_IM = -0.00144169498,
    parameter real Y_CG_QP_2_RE = 0.000445699512, parameter real Y_CG_QP_2_IM = -0.000774952169,
    parameter real Y_CG_QP_3_RE = 0.000417794052, parameter real Y_CG_QP_3_IM = -0.000570174323,
    parameter real Y_CG_IN_1_RE = 0.000516585486, parameter real Y_CG_IN_1_IM = -0.00144199992,
    parameter real Y_CG_IN_2_RE = 0.000445871425, parameter real Y_CG_IN_2_IM = -0.000775102188,
    parameter real Y_CG_IN_3_RE = 0.000417971016, parameter real Y_CG_IN_3_IM = -0.000570273314,
    parameter real Y_CG_QN_1_RE = 0.000516836376, parameter real Y_CG_QN_1_IM = -0.00144234357,
    parameter real Y_CG_QN_2_RE = 0.000446084118, parameter real Y_CG_QN_2_IM = -0.000775261786,
    parameter real Y_CG_QN_3_RE = 0.000418183063, parameter real Y_CG_QN_3_IM = -0.000570370088,
    parameter real Y_IN_IP_1_RE = 0.000524248731, parameter real Y_IN_IP_1_IM = -0.00143480272,
    parameter real Y_IN_IP_2_RE = 0.000454487257, parameter real Y_IN_IP_2_IM = -0.000762030363,
    parameter real Y_IN_IP_3_RE = 0.000427525441, parameter real Y_IN_IP_3_IM = -0.000551239545,
    parameter real Y_IN_QP_1_RE = 0.000525090794, parameter real Y_IN_QP_1_IM = -0.00143470284,
    parameter real Y_IN_QP_2_RE = 0.000454970477, parameter real Y_IN_QP_2_IM = -0.000761819538,
    parameter real Y_IN_QP_3_RE = 0.000427896625, parameter real Y_IN_QP_3_IM = -0.000550971388,
    parameter real Y_IN_IN_1_RE = 0.000525281308, parameter real Y_IN_IN_1_IM = -0.00143500775,
    parameter real Y_IN_IN_2_RE = 0.000455139648, parameter real Y_IN_IN_2_IM = -0.000761969745,
    parameter real Y_IN_IN_3_RE = 0.000428068426, parameter real Y_IN_IN_3_IM = -0.000551070602,
    parameter real Y_IN_QN_1_RE = 0.000525534141, parameter real Y_IN_QN_1_IM = -0.00143535255,
    parameter real Y_IN_QN_2_RE = 0.000455353931, parameter real Y_IN_QN_2_IM = -0.000762132108,
    parameter real Y_IN_QN_3_RE = 0.000428281594, parameter real Y_IN_QN_3_IM = -0.000551171545,

    // offset loop: low-pass of its own output, unity-gain frequency through
    // its own R_L, gain of its rotation input against its sense input, and
    // shunt current per volt on the sense input at 2 MHz
    parameter real F_LP_IP = 268649.014,
    parameter real F_LP_QP = 268649.158,
    parameter real F_LP_IN = 268647.249,
    parameter real F_LP_QN = 268647.393,
    parameter real F_OL_IP = 58728.1804,
    parameter real F_OL_QP = 58728.1827,
    parameter real F_OL_IN = 58728.1827,
    parameter real F_OL_QN = 58728.1861,
    parameter real K_ROT_IP_RE = -0.884439069, parameter real K_ROT_IP_IM = -0.202531026,
    parameter real K_ROT_QP_RE = -0.884439066, parameter real K_ROT_QP_IM = -0.202531027,
    parameter real K_ROT_IN_RE = -0.884439068, parameter real K_ROT_IN_IM = -0.202531028,
    parameter real K_ROT_QN_RE = -0.884439065, parameter real K_ROT_QN_IM = -0.202531027,
    parameter real Y_OL_IP_RE = -1.91345362e-07, parameter real Y_OL_IP_IM = -2.42739972e-07,
    parameter real Y_OL_QP_RE = -1.9134536e-07, parameter real Y_OL_QP_IM = -2.42739969e-07,
    parameter real Y_OL_IN_RE = -1.9134536e-07, parameter real Y_OL_IN_IM = -2.42739969e-07,
    parameter real Y_OL_QN_RE = -1.91345356e-07, parameter real Y_OL_QN_IM = -2.42739964e-07,

    // mixer source: 10 kohm across each path, 2 pF and the wire on each input
    parameter real R_MIX = 10.0e3,
    parameter real C_MIX = 2.03e-12,

    // wake-up: time constants in us, levels in V
    parameter real T_BIAS_US    = 0.261998646,
    parameter real T_WINDOW_US  = 0,
    parameter real T_PRESET_US  = 0.545913659,
    parameter real T_RELEASE_US = 2.71002669,
    parameter real CM_ASLEEP    = 0.802855441,
    parameter real CM_HELD      = 0.00766478711,
    parameter real CM_STEP      = -0.00850848716
) (
    input  wire  en,
    input  wire  hold,
    output logic settled,
    output real  gain_error_db,
    output real  cm_error_mv,
    output logic hold_internal
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 10.0;
  localparam real GAIN_TOLERANCE_DB = 1.0;
  localparam real CM_TOLERANCE = 10.0e-3;

  // Paths in ring order: each follower feeds the next path's CG source
  localparam int IP = 0, QP = 1, IN = 2, QN = 3;

  real r_l [0:3], c_l [0:3], g_ds [0:3], a_f [0:3], g_x [0:3];
  real f_lp [0:3], f_ol [0:3], rot_re [0:3], rot_im [0:3], ol_re [0:3], ol_im [0:3];
  real cg1_re [0:3], cg1_im [0:3], cg2_re [0:3], cg2_im [0:3], cg3_re [0:3], cg3_im [0:3];
  real in1_re [0:3], in1_im [0:3], in2_re [0:3], in2_im [0:3], in3_re [0:3], in3_im [0:3];

  initial begin
    r_l = '{R_L_IP, R_L_QP, R_L_IN, R_L_QN};
    c_l = '{C_L_IP, C_L_QP, C_L_IN, C_L_QN};
    g_ds = '{G_DS_IP, G_DS_QP, G_DS_IN, G_DS_QN};
    a_f = '{A_F_IP, A_F_QP, A_F_IN, A_F_QN};
    g_x = '{G_X_IP, G_X_QP, G_X_IN, G_X_QN};
    f_lp = '{F_LP_IP, F_LP_QP, F_LP_IN, F_LP_QN};
    f_ol = '{F_OL_IP, F_OL_QP, F_OL_IN, F_OL_QN};
    rot_re = '{K_ROT_IP_RE, K_ROT_QP_RE, K_ROT_IN_RE, K_ROT_QN_RE};
    rot_im = '{K_ROT_IP_IM, K_ROT_QP_IM, K_ROT_IN_IM, K_ROT_QN_IM};
    ol_re = '{Y_OL_IP_RE, Y_OL_QP_RE, Y_OL_IN_RE, Y_OL_QN_RE};
    ol_im = '{Y_OL_IP_IM, Y_OL_QP_IM, Y_OL_IN_IM, Y_OL_QN_IM};
    cg1_re = '{Y_CG_IP_1_RE, Y_CG_QP_1_RE, Y_CG_IN_1_RE, Y_CG_QN_1_RE};
    cg1_im = '{Y_CG_IP_1_IM, Y_CG_QP_1_IM, Y_CG_IN_1_IM, Y_CG_QN_1_IM};
    cg2_re = '{Y_CG_IP_2_RE, Y_CG_QP_2_RE, Y_CG_IN_2_RE, Y_CG_QN_2_RE};
    cg2_im = '{Y_CG_IP_2_IM, Y_CG_QP_2_IM, Y_CG_IN_2_IM, Y_CG_QN_2_IM};
    cg3_re = '{Y_CG_IP_3_RE, Y_CG_QP_3_RE, Y_CG_IN_3_RE, Y_CG_QN_3_RE};
    cg3_im = '{Y_CG_IP_3_IM, Y_CG_QP_3_IM, Y_CG_IN_3_IM, Y_CG_QN_3_IM};
    in1_re = '{Y_IN_IP_1_RE, Y_IN_QP_1_RE, Y_IN_IN_1_RE, Y_IN_QN_1_RE};
    in1_im = '{Y_IN_IP_1_IM, Y_IN_QP_1_IM, Y_IN_IN_1_IM, Y_IN_QN_1_IM};
    in2_re = '{Y_IN_IP_2_RE, Y_IN_QP_2_RE, Y_IN_IN_2_RE, Y_IN_QN_2_RE};
    in2_im = '{Y_IN_IP_2_IM, Y_IN_QP_2_IM, Y_IN_IN_2_IM, Y_IN_QN_2_IM};
    in3_re = '{Y_IN_IP_3_RE, Y_IN_QP_3_RE, Y_IN_IN_3_RE, Y_IN_QN_3_RE};
    in3_im = '{Y_IN_IP_3_IM, Y_IN_QP_3_IM, Y_IN_IN_3_IM, Y_IN_QN_3_IM};
  end

  // Complex pole
  //
  // With v_k an output and s_k its CG source, each path obeys
  //   (1/R_L + g_ds + jwC_L) v_k = Y_CG s_k
  //   (Y_IN + G_X + Y_MIX) s_k = i_k + a G_X v_(k-1) + g_ds v_k - i_OL
  //   i_OL = Y_OL (v_k + K_ROT (lp_(k+1) - lp_(k+3)))
  // where the offset loop's shunt sinks i_OL from its own output and the
  // other path's low-passed outputs lp. Eliminating s_k gives
  //   C_L dv_k/dt = k i_k - v_k/R_L + k a G_X v_(k-1),  k = Y_CG / (Y_IN + G_X + Y_MIX)
  // so the complex split k carries the booster's lag into the R_X current too.
  // The loop capacitor integrates, so Y_OL is taken at 2 MHz and scaled by 2 MHz / f.

  // The booster integrates, so f*Y varies slowly; interpolate it quadratically
  // between the block frequencies. Outside 1 to 3 MHz the model is not fitted.
  real adm_re, adm_im;

  function automatic void admittance(input real re1, im1, re2, im2, re3, im3, input real f);
    real x, w1, w2, w3;
    x = f / 1.0e6;
    w1 = (x - 2.0) * (x - 3.0) / 2.0;
    w2 = -(x - 1.0) * (x - 3.0);
    w3 = (x - 1.0) * (x - 2.0) / 2.0;
    adm_re = (w1 * 1.0 * re1 + w2 * 2.0 * re2 + w3 * 3.0 * re3) / x;
    adm_im = (w1 * 1.0 * im1 + w2 * 2.0 * im2 + w3 * 3.0 * im3) / x;
  endfunction

  // Ring coupling off: the followers are switched off during HOLD
  real ring;
  initial ring = 1.0;

  // Solve the eight node equations at one frequency; order -1 is the
  // wanted (Q lags I by 90 degrees), +1 the image
  real m_re [0:7][0:8], m_im [0:7][0:8];
  real out_re [0:7], out_im [0:7];

  function automatic void solve_nodes(input real f, input real order);
    real w, yc_re, yc_im, yi_re, yi_im, g_mix, tr, ti, pr, pi_, best, yo_re, yo_im, x, h_re, h_im;
    real yr_re, yr_im;
    int p, row, col, pivot, prev, other, rotation;
    w = 2.0 * PI * f;
    g_mix = 1.0 / R_MIX;
    for (row = 0; row < 8; row++)
      for (col = 0; col < 9; col++) begin
        m_re[row][col] = 0.0;
        m_im[row][col] = 0.0;
      end

    for (p = 0; p < 4; p++) begin
      prev = (p + 3) % 4;
      other = (p + 2) % 4;
      admittance(cg1_re[p], cg1_im[p], cg2_re[p], cg2_im[p], cg3_re[p], cg3_im[p], f);
      yc_re = adm_re;
      yc_im = adm_im;
      admittance(in1_re[p], in1_im[p], in2_re[p], in2_im[p], in3_re[p], in3_im[p], f);
      yi_re = adm_re;
      yi_im = adm_im;

      // output node
      m_re[p][p] = 1.0 / r_l[p] + g_ds[p];
      m_im[p][p] = w * c_l[p];
      m_re[p][4 + p] = -yc_re;
      m_im[p][4 + p] = -yc_im;

      // CG source node
      m_re[4 + p][4 + p] = yi_re + ring * g_x[prev] + g_mix;
      m_im[4 + p][4 + p] = yi_im + w * C_MIX;
      m_re[4 + p][4 + other] = -g_mix;
      m_re[4 + p][prev] = -ring * a_f[prev] * g_x[prev];
      yo_re = ol_re[p] * 2.0e6 / f;
      yo_im = ol_im[p] * 2.0e6 / f;
      m_re[4 + p][p] = yo_re - g_ds[p];
      m_im[4 + p][p] = yo_im;

      // offset loop rotation: +lp of the next path, -lp of the one after it
      yr_re = yo_re * rot_re[p] - yo_im * rot_im[p];
      yr_im = yo_re * rot_im[p] + yo_im * rot_re[p];
      for (int side = 1; side <= 3; side = side + 2) begin
        rotation = (p + side) % 4;
        x = f / f_lp[rotation];
        h_re = 1.0 / (1.0 + x * x);
        h_im = -x / (1.0 + x * x);
        m_re[4 + p][rotation] = m_re[4 + p][rotation] + (2 - side) * (yr_re * h_re - yr_im * h_im);
        m_im[4 + p][rotation] = m_im[4 + p][rotation] + (2 - side) * (yr_re * h_im + yr_im * h_re);
      end
    end

    // Norton drive, 1 A on each path
    m_re[4 + IP][8] = 1.0;
    m_re[4 + IN][8] = -1.0;
    m_im[4 + QP][8] = order;
    m_im[4 + QN][8] = -order;

    // Eliminate with partial pivoting
    for (col = 0; col < 8; col++) begin
      pivot = col;
      best = m_re[col][col] ** 2 + m_im[col][col] ** 2;
      for (row = col + 1; row < 8; row++)
        if (m_re[row][col] ** 2 + m_im[row][col] ** 2 > best) begin
          best = m_re[row][col] ** 2 + m_im[row][col] ** 2;
          pivot = row;
        end
      if (best == 0.0) $fatal(1, "hoalif_model: singular node matrix at %g Hz", f);
      if (pivot != col)
        for (int c = col; c < 9; c++) begin
          tr = m_re[col][c]; m_re[col][c] = m_re[pivot][c]; m_re[pivot][c] = tr;
          ti = m_im[col][c]; m_im[col][c] = m_im[pivot][c]; m_im[pivot][c] = ti;
        end
      for (row = col + 1; row < 8; row++) begin
        // factor = m[row][col] / m[col][col]
        pr = (m_re[row][col] * m_re[col][col] + m_im[row][col] * m_im[col][col]) / best;
        pi_ = (m_im[row][col] * m_re[col][col] - m_re[row][col] * m_im[col][col]) / best;
        for (int c = col; c < 9; c++) begin
          m_re[row][c] = m_re[row][c] - (pr * m_re[col][c] - pi_ * m_im[col][c]);
          m_im[row][c] = m_im[row][c] - (pr * m_im[col][c] + pi_ * m_re[col][c]);
        end
      end
    end

    // Substitute back
    for (row = 7; row >= 0; row--) begin
      tr = m_re[row][8];
      ti = m_im[row][8];
      for (col = row + 1; col < 8; col++) begin
        tr = tr - (m_re[row][col] * out_re[col] - m_im[row][col] * out_im[col]);
        ti = ti - (m_re[row][col] * out_im[col] + m_im[row][col] * out_re[col]);
      end
      best = m_re[row][row] ** 2 + m_im[row][row] ** 2;
      out_re[row] = (tr * m_re[row][row] + ti * m_im[row][row]) / best;
      out_im[row] = (ti * m_re[row][row] - tr * m_im[row][row]) / best;
    end
  endfunction

  // Differential I output over the differential Norton current, in ohm
  function automatic real transimpedance(input real f, input real order);
    solve_nodes(f, order);
    return $sqrt((out_re[IP] - out_re[IN]) ** 2 + (out_im[IP] - out_im[IN]) ** 2);
  endfunction

  function automatic real db(input real value);
    return 20.0 * $log10(value);
  endfunction

  // Split of the mixer's current into the CG drain at one frequency, for the report
  real split_re, split_im;

  function automatic void split(input int p, input real f);
    real yc_re, yc_im, d_re, d_im, d_square;
    admittance(cg1_re[p], cg1_im[p], cg2_re[p], cg2_im[p], cg3_re[p], cg3_im[p], f);
    yc_re = adm_re;
    yc_im = adm_im;
    admittance(in1_re[p], in1_im[p], in2_re[p], in2_im[p], in3_re[p], in3_im[p], f);
    d_re = adm_re + g_x[(p + 3) % 4] + 2.0 / R_MIX;
    d_im = adm_im + 2.0 * PI * f * C_MIX;
    d_square = d_re ** 2 + d_im ** 2;
    split_re = (yc_re * d_re + yc_im * d_im) / d_square;
    split_im = (yc_im * d_re - yc_re * d_im) / d_square;
  endfunction

  function automatic real split_magnitude(input int p, input real f);
    split(p, f);
    return $sqrt(split_re ** 2 + split_im ** 2);
  endfunction

  function automatic real split_phase_deg(input int p, input real f);
    split(p, f);
    return $atan2(split_im, split_re) * 180.0 / PI;
  endfunction

  // Peak of the wanted response on a 1 kHz grid, refined by a parabola in
  // dB against log frequency; returns the frequency and sets the gain
  real centre_hz, centre_gain_dbohm, centre_irr_db;

  task automatic find_centre(input real f_low, input real f_high);
    real f, g, best_f, best_g, below, above, x0, x2, a, b, u, step;
    step = 1.0e3;
    best_g = -1.0e9;
    best_f = f_low;
    for (f = f_low; f <= f_high + 0.5; f = f + step) begin
      g = db(transimpedance(f, -1.0));
      if (g > best_g) begin
        best_g = g;
        best_f = f;
      end
    end
    if (best_f <= f_low + 0.5 || best_f >= f_high - step + 0.5)
      $fatal(1, "hoalif_model: the wanted response peaks at the end of %g to %g Hz", f_low, f_high);
    below = db(transimpedance(best_f - step, -1.0));
    above = db(transimpedance(best_f + step, -1.0));
    x0 = $log10(best_f - step) - $log10(best_f);
    x2 = $log10(best_f + step) - $log10(best_f);
    a = ((above - best_g) / x2 - (below - best_g) / x0) / (x2 - x0);
    b = (below - best_g) / x0 - a * x0;
    u = -b / (2.0 * a);
    centre_hz = best_f * 10.0 ** u;
    centre_gain_dbohm = best_g + b * u + a * u * u;
    centre_irr_db = db(transimpedance(centre_hz, -1.0)) - db(transimpedance(centre_hz, 1.0));
  endtask

  // Image rejection at one frequency: the wanted gain over the image gain
  function automatic real image_rejection_db(input real f);
    return db(transimpedance(f, -1.0)) - db(transimpedance(f, 1.0));
  endfunction

  // Wanted gain at f with the followers off, as a share of the awake gain
  function automatic real held_gain_ratio(input real f);
    real awake, held;
    awake = transimpedance(f, -1.0);
    ring = 0.0;
    held = transimpedance(f, -1.0);
    ring = 1.0;
    return held / awake;
  endfunction

  // Wake-up
  //
  // Bias settles after en, the internal HOLD (the pin, or the window
  // detector's timer counted from en) presets the common mode, and the
  // offset loops pull it in after the release. The tone's amplitude follows
  // the complex pole's envelope, at its HOLD level until the release.
  real bias, cm_error, amplitude, held_ratio, ring_tau_us, en_time_us, now_us;
  logic window_hold, was_held;

  // Envelope time constant of the ring, from the -3 dB half-bandwidth
  function automatic real envelope_tau_us();
    real level, f, half_low, half_high;
    level = centre_gain_dbohm - 3.0103;
    f = centre_hz;
    while (db(transimpedance(f, -1.0)) > level && f > 0.2e6) f = f - 1.0e3;
    half_low = f;
    f = centre_hz;
    while (db(transimpedance(f, -1.0)) > level && f < 5.0e6) f = f + 1.0e3;
    half_high = f;
    return 1.0e6 / (PI * (half_high - half_low));
  endfunction

  initial begin
    settled = 1'b0;
    hold_internal = 1'b1;
    window_hold = 1'b0;
    was_held = 1'b1;
    bias = 0.0;
    cm_error = CM_ASLEEP;
    amplitude = 0.0;
    en_time_us = 0.0;
    gain_error_db = -200.0;
    cm_error_mv = 1.0e3 * CM_ASLEEP;
    #0;
    find_centre(1.0e6, 3.0e6);
    held_ratio = held_gain_ratio(centre_hz);
    ring_tau_us = envelope_tau_us();
  end

  always @(posedge en) en_time_us = $realtime / 1.0e3;

  // Drop settled as soon as en falls
  always @(negedge en) begin
    settled = 1'b0;
    hold_internal = 1'b1;
  end

  always begin
    #(STEP_NS);
    now_us = $realtime / 1.0e3;
    if (en !== 1'b1) begin
      bias = 0.0;
      cm_error = CM_ASLEEP;
      amplitude = 0.0;
      window_hold = 1'b0;
      hold_internal = 1'b1;
      was_held = 1'b1;
      settled = 1'b0;
    end else begin
      bias = bias + (1.0 - bias) * (1.0 - $exp(-STEP_NS / 1.0e3 / T_BIAS_US));
      window_hold = (now_us - en_time_us) < T_WINDOW_US;
      hold_internal = (hold !== 1'b0) || window_hold;

      // HOLD preset, then the release step and the offset loops
      if (hold_internal) begin
        cm_error = CM_HELD + (cm_error - CM_HELD) * $exp(-STEP_NS / 1.0e3 / T_PRESET_US);
        amplitude = bias * held_ratio
                    + (amplitude - bias * held_ratio) * $exp(-STEP_NS / 1.0e3 / ring_tau_us);
      end else begin
        if (was_held) cm_error = cm_error + CM_STEP;
        cm_error = cm_error * $exp(-STEP_NS / 1.0e3 / T_RELEASE_US);
        amplitude = bias + (amplitude - bias) * $exp(-STEP_NS / 1.0e3 / ring_tau_us);
      end
      was_held = hold_internal;

      gain_error_db = (amplitude > 0.0) ? db(amplitude) : -200.0;
      settled = !hold_internal && gain_error_db >= -GAIN_TOLERANCE_DB
                && gain_error_db <= GAIN_TOLERANCE_DB && (cm_error < 0.0 ? -cm_error : cm_error) <= CM_TOLERANCE;
    end
    cm_error_mv = 1.0e3 * cm_error;
  end

endmodule
