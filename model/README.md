# Hoalif real-number model

`hoalif_model.sv` is a SystemVerilog model of the channel in real numbers. It gives the centre frequency, the centre gain, the image rejection across the band and the wake-up as the sequencer sees it, and it runs in Icarus Verilog (`iverilog -g2012`) with no analog operators. Its parameters come from simulations of the blocks alone at the same corner, and the `model` bench compares its centre gain with the extracted channel's.

## Complex pole

Each path k (ring order IP, QP, IN, QN) has an output v_k and a CG source s_k, which obey

    (1/R_L + g_ds + jωC_L) v_k = Y_CG s_k
    (Y_IN + G_X + Y_MIX) s_k = i_k + a G_X v_(k-1) + g_ds v_k - i_OL
    i_OL = Y_OL (v_k + K_ROT (lp_(k+1) - lp_(k+3))),   lp_j = v_j / (1 + jf/f_LP)

Y_CG is the drain current of the boosted CG per volt on its source, and Y_IN the current that the source takes. Eliminating s_k gives the plan's C·dv_k/dt = i_k − v_k/R_L ± a·v_(k−1)/R_X′ with the split k = Y_CG/(Y_IN + G_X + Y_MIX) on both the mixer's current and the R_X current. The booster's lag at 2 MHz makes k complex (about 0.88 at −14° at tt), and because the same lag reaches the R_X current it lowers the damping, which is why the centre gain lies several dB above 2·R_L. Y_MIX is the mixer's 10 kΩ across each path and 2 pF (with 30 fF of wire) on each input.

The eight node equations are solved at each frequency. The booster integrates, so f·Y_CG and f·Y_IN are interpolated quadratically between 1, 2 and 3 MHz, and the model is fitted between those frequencies only. The offset loop's Y_OL is taken at 2 MHz and scaled as 1/f.

## Parameters

Every parameter is given per output, so that mismatch can enter.

| Parameter | Meaning | Block deck |
|---|---|---|
| `R_L_*`, `C_L_*` | load resistance and capacitance of the output, at 2 MHz | load |
| `G_DS_*` | output conductance of the CG device | load |
| `A_F_*`, `G_X_*` | follower gain and G_X = 1/R_X′ of the path's cross resistor | load |
| `F_LP_*` | corner of the offset loop's low-pass of its own output | load |
| `Y_CG_*_n_RE/IM`, `Y_IN_*_n_RE/IM` | boosted CG at n = 1, 2 and 3 MHz | CG |
| `F_OL_*` | offset loop's unity-gain frequency through its own R_L | offset |
| `Y_OL_*_RE/IM`, `K_ROT_*_RE/IM` | offset loop's shunt current per volt of sense input, and its rotation input's gain against its sense input, at 2 MHz | offset |
| `T_BIAS_US`, `T_PRESET_US`, `T_WINDOW_US`, `CM_*` | wake-up time constants and common-mode levels | channel's woken record |
| `T_RELEASE_US` | offset loops' release, 1/(2π·F_OL) averaged over the paths | offset |

`hoalif_model_corners.svh` defines each corner's set as a macro, written by `make model-sweeps` from its band runs, and is used as

    hoalif_model `HOALIF_MODEL_SS_HOT model (.en(en), .hold(hold), ...);

The defaults in `hoalif_model.sv` are its tt set. Copy them again after a new `make model-sweeps`, because `make model-check` fails while any default differs from the tt macro. The sequencer's testbench instantiates the model once for each corner through these macros, so that ready is checked against the slowest channel.

## Block decks

`hoalif_model_bench.tcl` is the command of the `model` bench. It first wakes the extracted channel through HOLD (as the ac bench does, from `benches/woken.spice`), prints its common mode and worst output, sweeps its wanted and image responses and keeps the wake-up record. Every block deck is then biased at that operating point.

| Deck | Blocks | Loads from the neighbours | Measured |
|---|---|---|---|
| `load.sp` | load, input quad drains, four offset loops held in HOLD | ADC capacitor, output wire, CG sources held still | 1 A into each output, then 1 V on each CG source |
| `cg.sp` | input quad, four boosters | mixer 10 kΩ and 2 pF, input wire, drains held at the outputs' level | quadrature Norton drive at 1, 2 and 3 MHz |
| `offset.sp` | four offset loops | each closed through its own R_L from the load deck | loop gain by a series source, then the rotation input |

The model is then compiled with the parameters of the run (`hoalif_model_tb.sv` reads them from `hoalif_model_parameters.svh` in the run folder) and its figures are compared with the channel's.

## Wake-up

| Port | Direction | Meaning |
|---|---|---|
| `en` | input | bias enable from the sequencer |
| `hold` | input | HOLD pin from the sequencer |
| `settled` | output | high while the gain is within 1 dB of final and the common mode within 10 mV of VCM |
| `gain_error_db`, `cm_error_mv` | output (real) | the tone's gain against final, and the common mode against VCM |
| `hold_internal` | output | the channel's internal HOLD, the pin or the window timer |

While `en` is low `settled` is low, and it falls at once when `en` falls. After `en` rises the bias settles with `T_BIAS_US`. The internal HOLD is the pin or, for `T_WINDOW_US` after `en`, the window detector's timer. During it the common mode is preset towards `CM_HELD` with `T_PRESET_US` and the tone's amplitude sits at the model's own gain with the followers off. At the release the common mode steps by `CM_STEP` and returns with `T_RELEASE_US`, and the amplitude rises to its final value on the complex pole's envelope, 1/(π·BW). The model's testbench wakes it as the sequencer does (wake at 2.2 µs, `en` at 4.5 µs, `hold` low at 9.5 µs) and prints the time from the wake edge to `settled`.

The woken records show no window hold at any corner (`T_WINDOW_US` = 0), so the internal HOLD ends with the pin's.

## Results

From `make model-sweeps` (band runs, `signoff sim signoff/hoalif.toml model --corner CORNER --samples 0`), extracted input quad, boosters and offset loops:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Centre frequency, model / channel, MHz | 1.919 / 1.907 | 1.588 / 1.577 | 2.385 / 2.374 | 1.835 / 1.824 |
| Centre gain, model / channel, dBΩ | 106.44 / 106.37 | 107.33 / 107.35 | 104.89 / 104.74 | 106.32 / 106.30 |
| Image rejection, model / channel, dB | 18.02 / 17.91 | 17.83 / 17.81 | 17.75 / 17.54 | 17.60 / 17.53 |
| Gain error, model − channel, dB (`model_agreement`, ±0.5) | +0.067 | −0.013 | +0.149 | +0.024 |
| Lowest image rejection over 1.5 to 2.5 MHz, model, dB | 14.16 at 1.5 MHz | 11.44 at 2.5 MHz | 10.59 at 1.5 MHz | 13.97 at 2.5 MHz |
| Wake-up from the wake edge, model, µs | 8.02 | 8.14 | 7.85 | 7.99 |

The model's centre lies 0.5 to 0.7 % above the channel's at every corner. The wakeup bench reads 8.0, 8.0, 7.5 and 8.0 µs, counted in whole tone periods.

The image rejection across the band is `results/irr_band.csv`. It falls away from the centre because the image rejection of a single complex pole peaks near its own centre, and the specification's row holds it at the measured centre only.

Over 20 fixed-seed mismatch samples a corner (`signoff sim signoff/hoalif.toml model --corner CORNER --samples 20`, block parameters from each sample's own block decks), the model's image rejection at its centre stays within 17.83 to 18.40 dB at tt, 17.65 to 18.13 dB at ss_hot, 17.54 to 18.19 dB at ff_cold and 17.39 to 17.97 dB at ss_cold. No sample failed. Each sample's band is in `results/irr_mismatch_band.csv` and its summary in `results/irr_mismatch.csv`. The channel in the same run draws its own mismatch, so that file's gain error over mismatch compares two different draws and is not the agreement row.

## Using it

| Command | What it does |
|---|---|
| `signoff sim signoff/hoalif.toml model --corner CORNER --samples 0` | runs the block decks, the model and the channel at one corner (about 20 s) |
| `make model-check` | tests the bench's measurements and the model on known answers (part of `make check`) |
| `make model-sweeps` | runs the band at every corner and 20 mismatch samples a corner, writes `results/` and `hoalif_model_corners.svh`, about 13 minutes on two workers |

## Limits

The model leaves out the common-mode paths (the follower mean on the boosters' reference, the load top's output impedance), which a differential drive of a matched channel does not excite. Under mismatch those paths carry a small differential residue that the model does not see. It also leaves out the capacitance of the shunt and HOLD feed drains at each CG source and the boosters' reference-side inputs. The wake-up is a set of first-order steps fitted to the woken record, which has no tone, so the tone's return after the release follows the model's own envelope.
