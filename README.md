# Hoalif

Hoalif is the quadrature low-IF baseband of a 2.4 GHz Bluetooth Low Energy receiver on SKY130. It takes the I and Q currents of a passive mixer into four gm-boosted common-gate (CG) inputs and forms a first-order complex band-pass at 2 MHz with 1 MHz of bandwidth on a resistor and capacitor load. A slow offset loop per output sinks the mixer's DC current in a shunt device at the CG source, so that a few millivolts at an input do not unbalance the loads. A SystemVerilog sequencer wakes the channel from power-down in a defined time.

This release is the first cut at transistor level, designed and checked at the typical corner. The corners, mismatch, layout, the real-number model and the sequencer's own sign-off come next, and `signoff/pending` lists what they still owe.

## Block diagram

```
                   VDD
                    |
                   R_L        C (nfet gate + MIM)
                    |         |
  IIP --+---------- CG ------ OIP ---- follower ---- R_X ----> IQP (next CG source)
        |           | gate                     \
        |        booster <---- REF = follower mean - delta (bias replica during HOLD)
        |           ^
        +-----------+ (inverting input)
        |
      shunt <---- offset loop <---- OIP - VCM, plus Q times the Q outputs, low-passed

  The ring runs IP -> QP -> IN -> QN -> IP; each path is drawn once above.
  hoalif_bias makes every bias, the HOLD references and the EN power-down.
```

| Block | Source | Contents |
|---|---|---|
| Input quad | `cells/hoalif_input_quad.sch` | four nfet_01v8 CG devices, 20/1 µm |
| Booster (x4) | `cells/hoalif_booster.sch` | 300/1 µm pfet pair with its well on the tail, degenerated nfet mirror, 5 pF compensation with a lead resistor |
| Complex load | `cells/hoalif_load.sch` | 150 kΩ R_L, MOS and MIM load capacitors, followers with drain and sink switches, R_X with lead capacitors, the follower-mean divider with its δ sink and HOLD selector |
| Offset loop (x4) | `cells/hoalif_offset_loop.sch` | 20 nA transconductor with a rotation pair, 3.9 pF loop capacitor, HOLD preset, degenerated shunt, 300 kHz low-pass of its own output |
| Bias | `cells/hoalif_bias.sch` | IREF mirrors, the HOLD reference replica, the preset replica with its OTA, EN and HOLD inverters, power-down switches |
| Channel | `spice/hoalif_channel.spice` | hand-written top that wires the blocks |
| Sequencer | `rtl/hoalif_seq.sv` | two-flop wake synchroniser, N_HOLD = 5 and N_SETTLE = 12 counts at 1 MHz |

## Ports

| Port | Type | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply |
| IIP, IIN, IQP, IQN | analog in | about 0.29 to 0.45 V DC | mixer currents into the CG sources |
| OIP, OIN, OQP, OQN | analog out | VCM ± 0.2 V | to the ADC inputs |
| VCM | analog in | 1.00 V | output common-mode reference, gates only |
| IREF | analog in | 5 µA into the pin | reference current |
| EN | digital in | 1.8 V CMOS | bias enable, low for power-down |
| HOLD | digital in | 1.8 V CMOS | presets the loop capacitors while high |

## Results

All figures are from the schematic netlists with the kit's models; nothing is drawn or extracted yet. They come from the sign-off run that `make test` makes (`signoff run signoff/hoalif.toml`), at the typical corner, on the committed sources. The other corners of that run are in `signoff/pending`, row by row.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| Centre frequency | 1.5 to 2.5 MHz | 1.94 MHz | ac |
| Image rejection | ≥ 14 dB | 17.8 dB (17.6 to 18.0 over 20 mismatch samples) | ac |
| Centre gain | ≥ 100 dBΩ | 107.1 dBΩ | ac |
| -3 dB bandwidth (own row) | 0.7 to 1.4 MHz | 0.98 MHz | ac |
| Noise figure, 1.5 to 2.5 MHz | ≤ 7 dB (stretch 5 dB) | 6.03 dB | noise |
| Gain shift, 5 mV on one leg | ±0.5 dB | 0.0004 dB at worst | offset |
| Wake-up time | ≤ 25 µs | 13 µs | wakeup |
| Ready after wake (own rows) | ≤ 25 µs, after settling | 19.3 µs, 6.3 µs after | wakeup |
| Supply current | ≤ 200 µA | 182.0 µA | supply |
| Power-down current at 85 °C | ≤ 1 µA | 0.22 µA | powerdown |
| Booster phase margin, worst break | ≥ 45 degrees | 49.8 degrees (both boosters of a path), 74.4 (one) | stability |
| Offset-loop phase margin, worst break | ≥ 45 degrees | 77.6 degrees (all four together) | stability |
| Kick damping, common and I against Q (own rows) | ≥ 0.3 | 0.64 and 0.85 | stability |
| Settling after HOLD's release with 5 mV on one leg (own row) | ≤ 10 µs | 6.2 µs | offsetstep |

![Wanted and image transimpedance at tt](doc/plots/ac_response.png)

The plot is the ac bench at tt on the schematic, drawn by `make plots` (which needs gnuplot) from that run.

Only `SIGNOFF PASS` is signed off. The CI run ends `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet. That list gives each one with its best figures and the reason. At ss_cold the channel does not operate at all, and at ss_hot and ff_cold the centre frequency and bandwidth leave their windows.

## Using it

You need the tools of a SKY130 analog flow on PATH (ngspice 45 with XSPICE and its Icarus co-simulation, xschem, Icarus Verilog, Tcl 8.6), the SKY130 kit at `$PDK_ROOT` (default `/opt/pdk`, variant `$PDK`, default `sky130A`), and the project's sign-off tool `signoff`, which the project does not ship.

| Command | What it does |
|---|---|
| `make` | netlists the cells into `build/`, compiles the sequencer and runs every bench once at the typical corner |
| `make test` | builds from source, runs the measurement tests, runs `signoff run signoff/hoalif.toml` over every corner and prints `signoff/pending` |
| `make vddsweep` | the supply sweep of the saturation margins, at the typical corner |

`.ci/run` installs the Debian packages the build needs, checks the tools and runs `make test`.

To run one bench at one corner while you design, use `signoff sim signoff/hoalif.toml BENCH --corner CORNER --samples 0`. The benches are plain ngspice decks in `benches/`. Each writes its raw vectors into its run folder, and a Tcl post script in `benches/` measures them. `tclsh tests/measure_test.tcl` tests those measurements on signals with known answers.

## Documents

- `doc/design_review.rst`: the review of the plan, with the run that covers each finding.
- `doc/design-notes.md`: the failures met while designing, with causes and fixes.
