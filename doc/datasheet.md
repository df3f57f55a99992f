# Hoalif datasheet

Hoalif is the quadrature low-IF baseband of a 2.4 GHz Bluetooth Low Energy receiver on SKY130. It takes the I and Q currents of a passive mixer into four gm-boosted common-gate (CG) inputs and gives you four voltage outputs for an ADC, filtered by a first-order complex band-pass centred at 2 MHz with 1 MHz of bandwidth. The band-pass passes the wanted sideband and rejects its image. A slow offset loop on each output sinks the mixer's DC current at the CG input, so a few millivolts of offset at the mixer do not unbalance the loads. Between packets you power the channel down, and a small sequencer (`hoalif_seq`) wakes it in a defined time.

You connect the mixer's four current outputs straight to IIP, IIN, IQP and IQN, the ADC to OIP, OIN, OQP and OQN, a 1.00 V reference to VCM and a 5 µA reference current to IREF. The inputs are DC-coupled, because the offset loops absorb the mixer's DC current (5 mV in series with one source leg drives about 0.5 µA). The sequencer drives EN and HOLD, and its ready output tells your receiver when the outputs can be used. Every figure below comes from ngspice runs of the SKY130 models at the four corners of the specification, and each figure names its run.

## Block diagram

```
                 VTOP (regulated, VCM + 0.40 to 0.50 V)
                   |
                  R_L 70k      C_L (nfet gate capacitor)
                   |           |
 IIP --+-------- CG ------+--- OIP ----> to ADC
       |          | gate  |
       |       booster    +--- follower --- R_X 17.8k ---> IQP (next CG source)
       |          ^ REF = follower mean - delta
       +----------+
       |
     shunt <----- offset loop <---- OIP - VCM, plus the rotated Q term
       |
      VSS

 Ring of the complex pole: IP -> QP -> IN -> QN -> IP, one path drawn.

 hoalif_top      regulates VTOP from VCM
 hoalif_bias     IREF mirrors, HOLD preset driver, EN power-down
 hoalif_window   re-enters HOLD while REF is out of range (internal HOLD)
 hoalif_seq      wake -> en, hold, ready, clocked at 1 MHz
```

Each output node carries its load resistor R_L to the regulated top and its load capacitor. A source follower on each output drives the cross resistor R_X into the CG source of the next path, which rotates the pole to 2 MHz. All four boosters take their reference from the mean of the followers less a small shift δ, so that the ring does not latch in the common mode.

## Ports

| Port | Type | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply |
| IIP, IIN, IQP, IQN | analog in | 0.23 to 0.29 V DC at the four corners | mixer currents into the CG sources |
| OIP, OIN, OQP, OQN | analog out | VCM ± 0.1 V | to the ADC inputs |
| VCM | analog in | 1.00 V | output common-mode reference, gates only |
| IREF | analog in | 5 µA into the pin | reference current from the chip's bias generator |
| EN | digital in | 1.8 V CMOS | bias enable, low for power-down |
| HOLD | digital in | 1.8 V CMOS | presets the loop capacitors while high |

The sequencer has its own ports:

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| wake | in | wake request, asynchronous, synchronised by two flops |
| en | out | to EN |
| hold | out | to HOLD |
| ready | out | high once the channel has settled |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | −40 to 85 °C |
| VCM | 1.00 V |
| IREF | 5 µA into the pin while EN is high |
| Source, each path | 10 kΩ differential between the two inputs, and 2 pF from each input to VSS |
| Load, each output | 0.5 pF to VSS, connected at all times, because the centre frequency counts on it (a fixed capacitor that the ADC samples from, or the ADC's own capacitor if it never disconnects) |
| Output swing | within VCM ± 0.1 V; the gain of a 2.5 MHz tone moves 1 dB at 108 mV (ss_hot) to 162 mV (ff_cold) in the sign-off run's `swing` testbench |
| Sequencer clock | 1 MHz |
| Digital inputs | 1.8 V CMOS with edges of about 1 ns (sky130_fd_sc_hd buffers) |

The testbenches model the mixer as a Norton source with the 10 kΩ and 2 pF above, drive IREF from a 5 µA source with 10 MΩ in parallel, and feed VCM from an ideal 1.00 V source through 10 kΩ. Keep each output within VCM ± 0.1 V. The CG current, not the follower sinks, sets that swing: each CG device carries 5.7 to 6.9 µA, and a 2.5 MHz tone at the output needs about 2.8 times its peak over VTOP − VCM of that current, so the CG current nearly cuts off at the peaks. The `swing` testbench of the sign-off run (`signoff run signoff/hoalif.toml`) finds the level at which the gain first moves by 1 dB at 117, 108, 160 and 109 mV (the lower of 2 and 2.5 MHz) at tt, ss_hot, ff_cold and ss_cold, with HD3 at half that level of −49.1 dBc or lower. At that level the CG current falls to 0.23 to 1.6 µA at its trough, while the follower sinks keep at least 80 mV of margin and the followers at least 3.7 µA.

While EN is low, every bias and shunt gate is pulled off whatever HOLD is, and the IREF pin is opened and held at VDD by a PMOS device. Your bias generator must therefore tolerate VDD at its output and carries no current into the pin during power-down. The power-down testbench keeps the reference on through a source that saturates within 0.1 V of its supply.

## Wake-up sequence

The sequencer `hoalif_seq` (`rtl/hoalif_seq.sv`) counts clocks at 1 MHz:

| Event | When |
|---|---|
| wake is synchronised | two flops, so en follows wake after 2 to 3 clocks |
| en and hold rise | together, on the clock after the synchronised wake |
| hold falls | N_HOLD = 5 clocks after en |
| ready rises | N_SETTLE = 12 clocks after hold falls (17 after en) |
| wake falls | ready and en fall and hold rises on the clock after the synchronised edge, and a new wake restarts the count |

While EN is high and HOLD is high, the followers are off, the boosters take a bias replica as their reference, and a 10 µA driver presets every offset-loop capacitor to the gate voltage of a replica shunt. At HOLD's release the offset loops take over from that preset and settle the outputs to VCM.

The channel also holds itself. The window detector compares the boosters' reference REF with its bias replica, and if REF leaves that replica by more than 150 to 187 mV over the corners (which happens only in a latched state) it raises the internal HOLD (HOLDI) until 4.3 to 5.3 µs after REF returns (`core_window` in `signoff run signoff/hoalif_core.toml`, extracted). HOLDI is the OR of the HOLD pin and that timer, and it drives every HOLD switch in the channel. In normal operation HOLDI follows the HOLD pin, as the diagram shows.

![Wake-up timing at tt](plots/wakeup.png)

The diagram is the `wakeup` testbench at tt with the input quad, boosters and offset loops extracted, drawn by `make plots` from its own run (`signoff sim signoff/hoalif.toml wakeup --corner tt --samples 0`). The sequencer's routed gate-level netlist, compiled with the kit's sky130_fd_sc_hd cell models (unit delay), is co-simulated in ngspice through d_cosim and drives EN and HOLD through sky130_fd_sc_hd buffers at transistor level. The wake request rises at 2.2 µs, and a 0.4 µA wanted tone at 2 MHz is applied throughout. The red line marks t_wake, the time from the wake edge after which the tone's cycle-by-cycle amplitude stays within 1 dB of its final value and the output common mode within 10 mV of its own. The blue line marks ready. The final values come from an always-awake copy of the channel in the same run.

Ready rises 17 clocks after en whatever the corner, 19.3 µs after the wake edge in this run, and at least 11 µs after the channel has settled at every corner (results below). Keep the receiver off the outputs until ready is high.

## Results

The tables below come from the two runs that `make datasheet-results` makes at the four corners:

| Column | Run | Netlists |
|---|---|---|
| Extracted | `signoff sim signoff/hoalif.toml ac noise offset wakeup supply powerdown stability recover offsetstep regulator preset vddsweep --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2 --out build/datasheet/extracted` | input quad, boosters and offset loops from their extracted layout (capacitance only), the rest from schematics |
| Schematic | the same with `--schematic --out build/datasheet/schematic` | every cell from its schematic |

These tables were made before the load, the load top, the bias and the window detector were drawn, with the offset loop's pairs and mirror at W 1, L 4, the load's gate capacitors at W 32 and the pass device at W 80, and they were not made again for this release: `make datasheet-results` now runs the swing and supply-rejection benches too, about 90 minutes in all, and was not run on the final sources. The sign-off run of the drawn channel, with every row at every corner and over mismatch, is the README's results table, and the sections below quote it. The load, the load top, the bias and the window detector are simulated from their schematics in both runs of these tables. The real-number model takes no part in these figures. Every testbench that starts from an operating point reaches it from a woken channel, and the row for the largest output offset from VCM shows that the ac testbench measured the working state.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss_hot | ss | 1.62 V | 85 °C | high |
| ff_cold | ff | 1.98 V | −40 °C | low |
| ss_cold | ss | 1.62 V | −40 °C | high |

The power-down current is simulated at 85 °C at each corner's process, supply and passives. The supply current is bounded at tt only, and the noise figure's 5 dB stretch goal applies at tt only.

<!-- BEGIN results table: generated by doc/datasheet_results.tcl (make datasheet-results), do not edit by hand -->

### tt

| Figure | Limit | Schematic | Extracted | Testbench |
|---|---|---|---|---|
| Centre frequency, MHz | 1.5 to 2.5 | 1.954 | 1.907 | ac |
| Image rejection, dB | ≥ 14 | 17.2 | 17.9 | ac |
| Centre gain, dBΩ | ≥ 98, ≥ 100 at tt | 105.7 | 106.4 | ac |
| −3 dB bandwidth, MHz | 0.7 to 1.4 | 0.99 | 0.89 | ac |
| Largest output offset from VCM, mV | ≤ 20 | 1.1 | 2.9 | ac |
| Noise figure, 1.5 to 2.5 MHz, dB | ≤ 7, stretch ≤ 5 at tt | 6.51 | 6.54 | noise |
| Gain shift, 5 mV on one leg, dB | ±0.5 | 0.0001 | 0.0001 | offset |
| Wake-up time, µs | ≤ 25 | 8.0 | 8.0 | wakeup |
| Ready after wake, µs | ≤ 25 | 19.3 | 19.3 | wakeup |
| Ready after settling, µs | ≥ 0 | 11.3 | 11.3 | wakeup |
| Supply current, µA | ≤ 200 at tt | 184.4 | 184.5 | supply |
| Power-down current at 85 °C, µA | ≤ 1 | 0.047 | 0.048 | powerdown |
| Booster phase margin, least break, deg | ≥ 45 | 56.2 | 53.8 | stability |
| Offset-loop phase margin, least break, deg | ≥ 45 | 82.3 | 81.8 | stability |
| Kick damping, common | ≥ 0.3 | 0.67 | 0.80 | stability |
| Kick damping, I against Q | ≥ 0.3 | 0.84 | 0.84 | stability |
| Kick damping, wanted sequence | ≥ 0.14 | 0.25 | 0.23 | stability |
| Kick damping, image sequence | ≥ 0.14 | 0.31 | 0.29 | stability |
| Return from the latched states, µs | ≤ 25 | 3.5 | 5.0 | recover |
| Settling after HOLD's release, µs | ≤ 10 | 3.4 | 3.8 | offsetstep |
| Load-top regulator phase margin, deg | ≥ 45 | 67.5 | 67.5 | regulator |
| Load-top regulator crossover, kHz | ≥ 400 | 950 | 952 | regulator |
| HOLD preset driver phase margin, deg | ≥ 45 | 94.8 | 95.2 | preset |
| Shunt V_DS − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 110 | 107 | vddsweep |
| Booster pair V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 237 | 236 | vddsweep |
| Booster tail V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 299 | 300 | vddsweep |

### ss_hot

| Figure | Limit | Schematic | Extracted | Testbench |
|---|---|---|---|---|
| Centre frequency, MHz | 1.5 to 2.5 | 1.618 | 1.577 | ac |
| Image rejection, dB | ≥ 14 | 17.2 | 17.8 | ac |
| Centre gain, dBΩ | ≥ 98, ≥ 100 at tt | 106.7 | 107.3 | ac |
| −3 dB bandwidth, MHz | 0.7 to 1.4 | 0.82 | 0.74 | ac |
| Largest output offset from VCM, mV | ≤ 20 | 0.8 | 0.8 | ac |
| Noise figure, 1.5 to 2.5 MHz, dB | ≤ 7, stretch ≤ 5 at tt | 6.49 | 6.54 | noise |
| Gain shift, 5 mV on one leg, dB | ±0.5 | -0.0003 | 0.0002 | offset |
| Wake-up time, µs | ≤ 25 | 8.0 | 8.0 | wakeup |
| Ready after wake, µs | ≤ 25 | 19.3 | 19.3 | wakeup |
| Ready after settling, µs | ≥ 0 | 11.3 | 11.3 | wakeup |
| Supply current, µA | ≤ 200 at tt | 183.9 | 183.6 | supply |
| Power-down current at 85 °C, µA | ≤ 1 | 0.011 | 0.011 | powerdown |
| Booster phase margin, least break, deg | ≥ 45 | 63.9 | 62.0 | stability |
| Offset-loop phase margin, least break, deg | ≥ 45 | 84.7 | 84.2 | stability |
| Kick damping, common | ≥ 0.3 | 0.71 | 0.72 | stability |
| Kick damping, I against Q | ≥ 0.3 | 0.86 | 0.86 | stability |
| Kick damping, wanted sequence | ≥ 0.14 | 0.25 | 0.23 | stability |
| Kick damping, image sequence | ≥ 0.14 | 0.30 | 0.28 | stability |
| Return from the latched states, µs | ≤ 25 | 4.5 | 3.5 | recover |
| Settling after HOLD's release, µs | ≤ 10 | 4.9 | 5.5 | offsetstep |
| Load-top regulator phase margin, deg | ≥ 45 | 68.5 | 68.5 | regulator |
| Load-top regulator crossover, kHz | ≥ 400 | 649 | 651 | regulator |
| HOLD preset driver phase margin, deg | ≥ 45 | 99.3 | 99.7 | preset |
| Shunt V_DS − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 87 | 83 | vddsweep |
| Booster pair V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 91 | 88 | vddsweep |
| Booster tail V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 373 | 375 | vddsweep |

### ff_cold

| Figure | Limit | Schematic | Extracted | Testbench |
|---|---|---|---|---|
| Centre frequency, MHz | 1.5 to 2.5 | 2.422 | 2.374 | ac |
| Image rejection, dB | ≥ 14 | 16.9 | 17.5 | ac |
| Centre gain, dBΩ | ≥ 98, ≥ 100 at tt | 104.2 | 104.7 | ac |
| −3 dB bandwidth, MHz | 0.7 to 1.4 | 1.29 | 1.17 | ac |
| Largest output offset from VCM, mV | ≤ 20 | 1.9 | 4.3 | ac |
| Noise figure, 1.5 to 2.5 MHz, dB | ≤ 7, stretch ≤ 5 at tt | 6.38 | 6.37 | noise |
| Gain shift, 5 mV on one leg, dB | ±0.5 | < 0.0001 | < 0.0001 | offset |
| Wake-up time, µs | ≤ 25 | 7.5 | 7.5 | wakeup |
| Ready after wake, µs | ≤ 25 | 19.3 | 19.3 | wakeup |
| Ready after settling, µs | ≥ 0 | 11.8 | 11.8 | wakeup |
| Supply current, µA | ≤ 200 at tt | 184.2 | 184.7 | supply |
| Power-down current at 85 °C, µA | ≤ 1 | 0.378 | 0.382 | powerdown |
| Booster phase margin, least break, deg | ≥ 45 | 50.7 | 48.0 | stability |
| Offset-loop phase margin, least break, deg | ≥ 45 | 79.3 | 79.1 | stability |
| Kick damping, common | ≥ 0.3 | 0.63 | 0.66 | stability |
| Kick damping, I against Q | ≥ 0.3 | 0.81 | 0.82 | stability |
| Kick damping, wanted sequence | ≥ 0.14 | 0.26 | 0.25 | stability |
| Kick damping, image sequence | ≥ 0.14 | 0.30 | 0.28 | stability |
| Return from the latched states, µs | ≤ 25 | 3.0 | 3.0 | recover |
| Settling after HOLD's release, µs | ≤ 10 | 2.3 | 2.6 | offsetstep |
| Load-top regulator phase margin, deg | ≥ 45 | 67.8 | 67.8 | regulator |
| Load-top regulator crossover, kHz | ≥ 400 | 1401 | 1405 | regulator |
| HOLD preset driver phase margin, deg | ≥ 45 | 93.2 | 93.5 | preset |
| Shunt V_DS − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 125 | 123 | vddsweep |
| Booster pair V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 336 | 337 | vddsweep |
| Booster tail V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 212 | 213 | vddsweep |

### ss_cold

| Figure | Limit | Schematic | Extracted | Testbench |
|---|---|---|---|---|
| Centre frequency, MHz | 1.5 to 2.5 | 1.862 | 1.824 | ac |
| Image rejection, dB | ≥ 14 | 16.9 | 17.5 | ac |
| Centre gain, dBΩ | ≥ 98, ≥ 100 at tt | 105.7 | 106.3 | ac |
| −3 dB bandwidth, MHz | 0.7 to 1.4 | 0.99 | 0.91 | ac |
| Largest output offset from VCM, mV | ≤ 20 | 5.3 | 5.7 | ac |
| Noise figure, 1.5 to 2.5 MHz, dB | ≤ 7, stretch ≤ 5 at tt | 5.89 | 5.94 | noise |
| Gain shift, 5 mV on one leg, dB | ±0.5 | 0.0001 | 0.0001 | offset |
| Wake-up time, µs | ≤ 25 | 8.0 | 8.0 | wakeup |
| Ready after wake, µs | ≤ 25 | 19.3 | 19.3 | wakeup |
| Ready after settling, µs | ≥ 0 | 11.3 | 11.3 | wakeup |
| Supply current, µA | ≤ 200 at tt | 171.8 | 171.5 | supply |
| Power-down current at 85 °C, µA | ≤ 1 | 0.011 | 0.011 | powerdown |
| Booster phase margin, least break, deg | ≥ 45 | 57.5 | 56.5 | stability |
| Offset-loop phase margin, least break, deg | ≥ 45 | 83.0 | 82.8 | stability |
| Kick damping, common | ≥ 0.3 | 0.69 | 0.74 | stability |
| Kick damping, I against Q | ≥ 0.3 | 0.85 | 0.85 | stability |
| Kick damping, wanted sequence | ≥ 0.14 | 0.26 | 0.24 | stability |
| Kick damping, image sequence | ≥ 0.14 | 0.31 | 0.29 | stability |
| Return from the latched states, µs | ≤ 25 | 5.0 | 5.0 | recover |
| Settling after HOLD's release, µs | ≤ 10 | 4.2 | 4.7 | offsetstep |
| Load-top regulator phase margin, deg | ≥ 45 | 62.9 | 62.9 | regulator |
| Load-top regulator crossover, kHz | ≥ 400 | 960 | 962 | regulator |
| HOLD preset driver phase margin, deg | ≥ 45 | 113.2 | 114.6 | preset |
| Shunt V_DS − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 81 | 78 | vddsweep |
| Booster pair V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 290 | 289 | vddsweep |
| Booster tail V_SD − V_dsat, 1.62 to 1.98 V, mV | ≥ 50 | 217 | 217 | vddsweep |

<!-- END results table -->

The specification's rows hold the extracted figures. Against the schematics, the extracted core reads a centre frequency 2 to 2.5 % lower and an image rejection 0.6 to 0.7 dB higher at every corner.

The image rejection over 20 fixed-seed mismatch samples at each corner is held by the sign-off run (`signoff run signoff/hoalif.toml`, extracted core) and is not repeated here, because these runs have no mismatch. In that run the outputs of the 20 mismatch samples of each corner lie at most 9.9, 10.1, 11.2 and 14.7 mV from VCM at tt, ss_hot, ff_cold and ss_cold (row `output_offset_mismatch`, at most 15 mV, 15 % of the 100 mV swing row), so the samples are in the working state, with an offset that mismatch leaves.

![Wanted and image response at the four corners](plots/ac_response.png)

The response plot is the `ac` testbench at the four corners with the core extracted, drawn by `make plots` from its own run (`signoff sim signoff/hoalif.toml ac noise --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2`). It shows the differential I output over the differential source current for a wanted (I leading Q by 90°) and an image drive.

![Noise figure across the band at the four corners](plots/noise_figure.png)

The noise plot comes from the `noise` testbench of the same run, at the same four corners with the core extracted. The spot noise figure is the output noise power over the part due to both paths' 10 kΩ sources, 4kT/R_S·(|Z_II|² + |Z_QI|²), at the corner's simulation temperature. The specification's figure is the ratio of those two powers integrated over 1.5 to 2.5 MHz (shaded), which is the noise figure in the tables.

The noise figure misses 7 dB at ff, 1.62 V and 85 °C: 7.16 dB, and 7.000001 dB at 1.98 V, against 6.76 and 6.61 dB at tt and 85 °C (the sign-off run's row `noise_figure_hot`). It rises with temperature and at the low resistor corner, and the four boosters give 60 % of the output noise there. The crossings run (Crossings, "Outside the rows") finds it over 7 dB hot with low resistors and capacitors at ss as well, up to 7.23 dB at 1.62 V.

## Real-number model

`model/hoalif_model.sv` is a real-number SystemVerilog model of the channel for system simulation and for records too long for SPICE. It runs in Icarus Verilog with `real` signals and no analog operators. Each path has two nodes, its output and its CG source, and the model solves their eight equations at each frequency:

    (1/R_L + g_ds + jωC_L) v_k = Y_CG s_k
    (Y_IN + G_X + Y_MIX) s_k = i_k + a G_X v_(k−1) + g_ds v_k − i_OL

The split k = Y_CG/(Y_IN + G_X + Y_MIX) of the boosted CG multiplies the mixer's current and the current that R_X returns from the previous output alike. The boosters lag at 2 MHz, so k is complex (0.885 at −13.3° at tt, as the model bench prints it in the sign-off run), and that lag lowers the damping of the complex pole. This is why the centre gain lies several dB above 2·R_L. Every parameter is given per output, so mismatch can enter, and each is measured on its block alone at the corner: R_L, C_L, g_ds, the follower gain a and G_X = 1/R_X′ on the load, Y_CG and Y_IN on the boosted CG with the mixer's 10 kΩ and 2 pF at 1, 2 and 3 MHz, and the offset loop's unity-gain frequency and rotation input. The model is fitted between 1 and 3 MHz and stops outside that range.

For the wake-up the model takes `en` and `hold` from the sequencer and raises `settled` while its tone gain is within 1 dB of final and its output common mode within 10 mV of VCM. The bias settling, the HOLD preset and the offset loops' release are first-order steps whose time constants come from the channel's woken record at the corner. `model/hoalif_model_corners.svh` holds each corner's parameter set as a macro (`` hoalif_model `HOALIF_MODEL_SS_HOT name (...) ``), and the module's defaults are the tt set.

The `model` testbench measures the blocks, runs the model with their parameters and compares it with the channel's centre gain, input quad, boosters and offset loops extracted (`signoff sim signoff/hoalif.toml model --corner CORNER --samples 0`, about 20 s a corner):

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Centre frequency, model / extracted, MHz | 1.919 / 1.907 | 1.588 / 1.577 | 2.385 / 2.374 | 1.835 / 1.824 |
| Centre gain, model / extracted, dBΩ | 106.44 / 106.37 | 107.33 / 107.35 | 104.89 / 104.74 | 106.32 / 106.30 |
| Image rejection, model / extracted, dB | 18.02 / 17.91 | 17.83 / 17.81 | 17.75 / 17.54 | 17.60 / 17.53 |
| Centre gain error, model − extracted, dB (±0.5) | +0.067 | −0.013 | +0.149 | +0.024 |
| Wake-up from the wake edge, model, µs | 8.02 | 8.14 | 7.85 | 7.99 |

The model leaves out the common-mode paths and the drain capacitance of the shunts at the CG sources, and its centre lies 0.5 to 0.7 % above the channel's.

![Image rejection across the band, model](plots/irr_band.png)

The band plot is the model's image rejection, the gain of a tone at +f over the gain of its image at −f, from 1.5 to 2.5 MHz with each corner's block parameters (`make model-sweeps`, which records it in `model/results/irr_band.csv`, drawn by `make plots`). It peaks near each corner's centre and falls to 14.2, 11.4, 10.6 and 14.0 dB at the band's edges at tt, ss_hot, ff_cold and ss_cold. The specification holds the image rejection at the measured centre only. Over 20 fixed-seed mismatch samples a corner, with the block parameters of each sample's own block runs (`make model-sweeps`, `model/results/irr_mismatch.csv`), the model's image rejection at its centre stays between 17.39 dB (ss_cold) and 18.40 dB (tt), and no sample failed.

## Sequencer implementation

The sequencer is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (`tclsh flow/run_flow.tcl`, the `flow` testbench). Both `rst_n` and `wake` are asynchronous. `wake` reaches only the first flop of its synchroniser, and the release of `rst_n` needs no recovery timing, because every flop but that first stage loads its own reset value on the first clock after the release.

| Item | Value |
|---|---|
| Die | 60 × 60 µm |
| Cells | 10 flip-flops, 21 logic cells, 19 hold and repair buffers, 4 clock buffers (672 µm²) |
| Routing violations | 0 (detailed-route DRC and antenna) |
| Setup and hold slack, ss 100 °C 1.60 V, 5 % derate | 994.6 ns and 1.17 ns |
| Setup and hold slack, ff −40 °C 1.95 V, 5 % derate | 998.1 ns and 0.19 ns |

The self-checking testbench (`tb/hoalif_seq_tb.sv`, the `logic` testbench) drives the sequencer through a plain wake, wake dropped before and after HOLD's release, wake held through reset, reset in the hold and settle counts, and short wake pulses. It checks every edge of en, hold and ready against the clock count at which it is due, and that ready never rises before the model's channel has settled at any of the four corners' parameter sets. The reset test (`tb/hoalif_seq_reset_tb.sv`, the `reset` testbench) checks that no output is unknown after reset on the RTL and on the routed netlist.

## Keeping the shunt in saturation

SKY130 offers no high-threshold NMOS, so the shunt device that sinks the mixer's DC current cannot simply be given a higher threshold than the devices around it. Instead, its drain is the CG source, which the boosters hold a follower V_GS below VCM. The follower and the shunt are both nfet_01v8 devices, so the shunt's drain voltage moves with the same threshold that sets its own gate voltage, at every corner and temperature. The CG source, and with it the shunt's drain, sits 0.234 V (ss_cold) to 0.289 V (ss_hot) above VSS at the four corners (every woken bench prints it; these are the `ac` bench's figures in the sign-off run). That must cover the drop across the shunt's 12 kΩ source degeneration and its V_dsat, so each shunt is a 32/2 µm device in weak inversion, where V_dsat is small. The `vddsweep` testbench reads the least margin of V_DS over V_dsat across 1.62 to 1.98 V (row `shunt_saturation`, at least 50 mV), and the results tables give it per corner.

## Supply rejection

The `psrr` testbench puts 1 V of AC on VDD alone, with the channel woken as in the `ac` testbench, and reads the outputs over 20 fixed-seed mismatch samples at each corner of the sign-off run. The worse of the I and Q differential outputs lies at or below −36.1 dB at 100 kHz and −29.2 dB at 2 MHz, the worst at tt (row `supply_rejection`, at most −29 dB); without mismatch the differential output carries only what the layout's asymmetry leaves. The common mode of the four outputs follows the supply far more: −15.3 to −22.2 dB at 100 kHz and −6.4 to −8.5 dB at 2 MHz over the corners, because the regulated top's rejection falls with frequency. An ADC that samples the outputs differentially sees the first figure.

## Centre frequency

The centre frequency is set by R_X, the follower gain and the load capacitance, and by the share of each R_X current that the boosted CG passes. The poly resistors and the MIM capacitors of SKY130 spread R·C by more than the 1.5 to 2.5 MHz window allows, so most of each output's capacitance is an nfet_01v8 gate capacitor with source, drain and body at VSS. The regulated load top holds the CG current against supply and resistor corner. The spread of the centre frequency therefore rests on the kit's gate-oxide model, which has no process corner. Where the silicon's gate oxide varies, the centre frequency spreads further than the tables show.

## Area

The drawn core measures 794.2 by 345.9 µm (274,737 µm², `make layout`). It holds every analog block of the channel, placed side by side without routing between them: the input quad, the four boosters, the four offset loops, the load, the load top, the bias and the window detector. The blocks cover 218,600 µm², of which the offset loops take 38 %, the bias 20 %, the boosters 14 %, the load top and the load 11 % each and the window detector 5 %. The nets between the blocks are not drawn yet; the channel's benches carry estimated wire loads on them.

![Drawn core](plots/layout.png)

The plot is drawn by `make layout-plot` from the GDS that `make layout` builds.

## Open items

`signoff/pending` holds the project's row `noise_figure_hot` and one planted fault (below). The limits of this release are these:

- The noise figure misses 7 dB at ff, 1.62 V and 85 °C, with 7.16 dB (7.000001 dB at 1.98 V), and at ss, 1.62 V and 85 °C with low resistors and capacitors, with 7.23 dB (`make crossings`). The specification's row at its four corners is met (at most 6.46 dB).
- The noise figure misses the specification's 5 dB stretch goal at tt. That row is printed and gates nothing.
- `make crossings` runs the committed sources at seven crossings of the supply, temperature and process ranges (Crossings, "Results"). Outside the rows, the noise figure reads 7.08 dB at ss, 1.98 V and 85 °C with low resistors and capacitors, and the HOLD preset driver's input device keeps 33.6 mV over V_dsat at sf, −40 °C and 1.62 V.
- The output swing is about ±0.1 V, not ±0.2 V: a bleed current for the full swing needs 18 to 24 µA that the 200 µA budget does not hold (192.7 µA at tt).
- The bandwidth at ss_hot is 0.704 MHz, within 0.6 % of its 0.7 MHz row.
- The planted half-size load capacitor is listed as pending for the model's centre-frequency row (see the README).
- A full-scale tone during the wake-up is not simulated.
