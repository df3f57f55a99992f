# Hoalif

Hoalif is the quadrature low-IF baseband of a 2.4 GHz Bluetooth Low Energy receiver on SKY130. It takes the I and Q currents of a passive mixer into four gm-boosted common-gate (CG) inputs and forms a first-order complex band-pass at 2 MHz with 1 MHz of bandwidth on a resistor and capacitor load. A slow offset loop per output sinks the mixer's DC current in a shunt device at the CG source, so that a few millivolts at an input do not unbalance the loads. A SystemVerilog sequencer wakes the channel from power-down in a defined time.

The channel wakes and operates at tt, ss_hot, ff_cold and ss_cold, returns by itself from its latched states, and meets every transistor row of the specification at the four corners and over 20 mismatch samples each, with every analog block drawn in Magic and simulated from its extracted layout. A real-number model of the channel agrees with the extracted transistors on centre gain within 0.2 dB at every corner, and the sequencer is routed on sky130_fd_sc_hd and co-simulated as a gate-level netlist in the wake-up bench. The [datasheet](doc/datasheet.md) is the user guide.

## Block diagram

```
                  VTOP (regulated, VCM + 0.40 to 0.50 V)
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
  hoalif_top regulates VTOP, hoalif_bias makes every bias, the HOLD preset and
  the EN power-down, and hoalif_window re-enters HOLD while REF is out of range.
```

| Block | Source | Contents | Layout |
|---|---|---|---|
| Input quad | `cells/hoalif_input_quad.sch` | four nfet_01v8 CG devices, 20/1 µm | drawn, common centroid with dummies |
| Booster (x4) | `cells/hoalif_booster.sch` | 300/1 µm pfet pair with its well on the tail, degenerated 16/4 µm nfet mirror, 2.05 pF compensation with a 22.7 kΩ lead resistor | drawn, interdigitated pair and mirror |
| Complex load | `cells/hoalif_load.sch` | 70 kΩ R_L from VTOP as four 16.7 µm units, nfet gate load capacitors, followers with drain and sink switches, 17.8 kΩ R_X, the follower-mean divider with its δ sink and HOLD selector | drawn, the four R_L and four R_X in one interdigitated array with dummies, the gate capacitors, followers and sinks common centroid, the divider as one array |
| Offset loop (x4) | `cells/hoalif_offset_loop.sch` | transconductor with W 4, L 16 pairs and a W 1, L 4 mirror at 70 nA tails, 3.9 pF loop capacitor, HOLD preset switch, 32/2 µm shunt with 12 kΩ degeneration, 300 kHz low-pass of its own output | drawn, common-centroid pairs |
| Load top | `cells/hoalif_top.sch` | regulator (error amplifier and a W 240, L 0.35 PMOS pass device) for VTOP, its fixed and temperature-rising parts, the switched copy for the preset replica | drawn, interdigitated amplifier pair and mirror, the replica string's segments turned to meet on one side |
| Bias | `cells/hoalif_bias.sch` | IREF mirrors, the HOLD reference replica, the 10 µA HOLD preset driver with its replica shunt, the HOLD feed into the CG sources, EN and HOLD inverters, power-down switches | drawn, the IREF mirror interdigitated in 5 µm units, the driver pair, driver mirror and HOLD feeds interdigitated |
| Window detector | `cells/hoalif_window.sch` | two comparators on REF against VREP that trip 150 to 190 mV from it, a timer of 4.3 to 5.3 µs with a Schmitt trigger, the internal HOLD (`core_window`) | drawn |
| Channel | `spice/hoalif_channel.spice`, `spice/hoalif_channel_body.spice` | hand-written top that wires the blocks | — |
| Core | `layout/hoalif_core.tcl` | Magic script that draws every analog block from the kit's generators and places them as `hoalif_core` | — |
| Sequencer | `rtl/hoalif_seq.sv`, `flow/` | two-flop wake synchroniser, N_HOLD = 5 and N_SETTLE = 12 counts at 1 MHz | routed on sky130_fd_sc_hd by the stock OpenROAD flow, 60 × 60 µm |
| Model | `model/hoalif_model.sv` | real-number model of the complex pole per output, the image response and the wake-up | — |

![Drawn core](doc/plots/layout.png)

The layout plot is drawn by `make layout-plot` from the GDS that `make layout` builds.

## Ports

| Port | Type | Level | Meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply |
| IIP, IIN, IQP, IQN | analog in | 0.23 to 0.29 V DC at the four corners (ac) | mixer currents into the CG sources |
| OIP, OIN, OQP, OQN | analog out | VCM ± 0.1 V (the gain moves 1 dB at 108 mV, ss_hot, swing) | to the ADC inputs, with 0.5 pF to VSS connected at all times |
| VCM | analog in | 1.00 V | output common-mode reference, gates only |
| IREF | analog in | 5 µA into the pin | reference current |
| EN | digital in | 1.8 V CMOS | bias enable, low for power-down |
| HOLD | digital in | 1.8 V CMOS | presets the loop capacitors while high |

## Results

The figures below come from the sign-off run that `make test` makes (`signoff run signoff/hoalif.toml`) on the committed sources, at the specification's four corners, with every analog block simulated from its extracted layout (capacitance only) and the kit's logic buffers from their schematics. Every bench that starts from an operating point reaches it from a woken channel, and at the four corners each output lies within 4.8 mV of VCM in this run. Over the 20 fixed-seed mismatch samples of each corner the outputs lie at most 14.7 mV from VCM (ss_cold), held by the project's row `output_offset_mismatch`. Rows marked "own" are the project's, from its design reviews; the rest are the specification's.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| Centre frequency, MHz | 1.5 to 2.5 | 1.907 | 1.576 | 2.363 | 1.826 | ac |
| Image rejection, dB | ≥ 14 | 18.4 | 18.3 | 18.1 | 18.0 | ac |
| Image rejection over 20 mismatch samples, dB | ≥ 14 | 18.1 to 18.8 | 18.0 to 18.6 | 17.7 to 18.5 | 17.6 to 18.3 | ac |
| Centre gain, dBΩ | ≥ 98 (≥ 100 at tt) | 106.8 | 107.7 | 105.2 | 106.6 | ac |
| -3 dB bandwidth, MHz (own row) | 0.7 to 1.4 | 0.84 | 0.704 | 1.10 | 0.87 | ac |
| Largest output offset from VCM, 20 mismatch samples, mV (own row) | ≤ 15 | 9.9 | 10.1 | 11.2 | 14.7 | ac |
| Noise figure, 1.5 to 2.5 MHz, dB | ≤ 7 (stretch 5 at tt) | 6.46 | 6.45 | 6.32 | 5.82 | noise |
| Noise figure at 85 °C, 1.62 and 1.98 V, dB (own row) | ≤ 7 | 6.76, 6.61 | — | **7.16**, **7.000001** (missed) | — | noise |
| Gain shift, 5 mV on one leg, worst, dB | ±0.5 | 0.0001 | 0.0001 | 0.0001 | 0.0001 | offset |
| Wake-up time, µs | ≤ 25 | 8.0 | 8.0 | 7.5 | 8.0 | wakeup |
| Ready after wake, µs (own rows) | ≤ 25, after settling | 19.3 | 19.3 | 19.3 | 19.3 | wakeup |
| Supply current, µA | ≤ 200 at tt | 192.7 | — | — | — | supply |
| Power-down current at 85 °C, µA | ≤ 1 | 0.051 | 0.014 | 0.39 | 0.014 | powerdown |
| Booster phase margin, both boosters of a path, deg | ≥ 45 | 55.9 | 66.0 | 50.3 | 59.2 | stability |
| Offset-loop phase margin, all four together, deg | ≥ 45 | 75.7 | 78.2 | 72.2 | 76.1 | stability |
| Kick damping, common and I against Q (own rows) | ≥ 0.3 | 0.83, 0.83 | 0.68, 0.85 | 0.68, 0.81 | 0.76, 0.84 | stability |
| Return from the latched states, µs (own row) | ≤ 25 | 5.5 | 6 | 4 | 7 | recover |
| Settling after HOLD's release, 5 mV on one leg, µs (own row) | ≤ 10 | 5.9 | 7.5 | 5.0 | 6.3 | offsetstep |
| Output swing, 1 dB level, the lower of 2 and 2.5 MHz, mV (own row) | ≥ 100 | 116.9 | 108.0 | 159.8 | 109.1 | swing |
| Supply rejection, differential, worst of 20 samples, dB (own row) | ≤ −29 | −29.2 | −34.2 | −30.0 | −29.8 | psrr |
| Least V_DS − V_dsat of any saturated group, 1.62 to 1.98 V, mV (own rows) | ≥ 50 | 99 (shunt) | 51.8 (pass device) | 103.7 (preset) | 68.7 (shunt) | vddsweep |
| Load-top regulator margin, deg (own row) | ≥ 45 | 61.8 | 63.1 | 61.5 | 57.6 | regulator |
| HOLD preset driver margin, deg (own row) | ≥ 45 | 94.1 | 98.7 | 92.6 | 104.5 | preset |
| Model against the extracted channel, centre gain, dB | ±0.5 | +0.142 | +0.095 | +0.195 | +0.163 | model |
| Model's own centre frequency, MHz (own row) | 1.5 to 2.5 | 1.927 | 1.595 | 2.384 | 1.865 | model |
| Sequencer testbench failures | 0 | 0 | — | — | — | logic |
| Unknown sequencer outputs after reset | 0 | 0 | — | — | — | reset |
| Routing violations, routed sequencer | 0 | 0 | — | — | — | flow |
| Least setup or hold slack, slow and fast, 5 % derate, ns | ≥ 0 | 0.189 | — | — | — | flow |

The drawn cells alone pass DRC and LVS in `signoff run signoff/hoalif_core.toml`, which also holds one row on each drawn block at the four corners, from its extracted layout, in the same CI run:

| Block row | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| CG transconductance, least of four, µS | ≥ 70 | 115.7 | 80.5 | 160.3 | 106.7 | core_quad |
| Booster gain at 2 MHz | ≥ 2.8 | 5.99 | 5.29 | 7.67 | 6.76 | core_booster |
| Offset loop crossover, kHz | 30 to 160 | 77.4 | 46.5 | 132.4 | 75.4 | core_offset |
| R_X over R_L | 0.24 to 0.27 | 0.253 | 0.253 | 0.253 | 0.253 | core_load |
| Booster tail current from PB, µA | 16 to 30 | 21.8 | 22.0 | 21.5 | 20.6 | core_bias |
| VTOP above VCM, mV | 400 to 500 | 446.9 | 492.2 | 404.8 | 425.4 | core_top |
| Window detector's upper trip above VREP, mV | 100 to 200 | 167.3 | 184.4 | 150.4 | 158.1 | core_window |

`core_window` also prints the lower trip, 168.8, 186.9, 151.5 and 172.6 mV below VREP, and a hold of 4.75, 5.16, 4.26 and 5.34 µs after the fault ends, at the same corners.

The placed core measures 794.2 by 345.9 µm (274,737 µm², the stretch row `core_area`, `make layout`). Its blocks cover 218,600 µm², of which the four offset loops take 38 %, the bias 20 %, the four boosters 14 %, the load top and the load 11 % each and the window detector 5 %.

![Wanted and image transimpedance at the four corners](doc/plots/ac_response.png)

The plot is the ac bench at the four corners with the core extracted, drawn by `make plots` from its own run (`signoff sim signoff/hoalif.toml ac noise --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2`). The datasheet has the other curves and the results per corner.

The sequencer's rows run once, in Icarus and in the flow, and no analog corner bears on them. The model row compares the model with the extracted channel, both simulated in the same run at each corner.

Only `SIGNOFF PASS` is signed off. The core's configuration ends with it. The channel's configuration ends with `SIGNOFF OPEN`, with two items in `signoff/pending`:

- **The noise figure misses 7 dB at ff, 1.62 V and 85 °C**, with 7.16 dB (7.000001 dB at 1.98 V), in the project's row `noise_figure_hot`. The four boosters give 60 % of the output noise there. `make crossings` finds the same miss hot with low resistors and capacitors at ss, up to 7.23 dB at 1.62 V (Crossings, "Outside the rows"). The design notes record three attempts with a low-threshold booster mirror; each met the row but moved another one.
- **The planted fault of the half-size load capacitor** is not caught. It moves the peak past the 3 MHz over which the model places it, so the model bench stops at ff_cold instead of printing a failing figure for the model's centre-frequency row. A W 21 capacitor fault, which that row catches, stands beside it.

Every other row is met. The noise figure's 5 dB stretch goal is printed as missed at tt and gates nothing.

## Using it

You need the tools of a SKY130 analog flow on PATH (ngspice 45 with XSPICE and its Icarus co-simulation, xschem, Magic, Netgen, KLayout, Icarus Verilog, Tcl 8.6), the SKY130 kit at `$PDK_ROOT` (default `/opt/pdk`, variant `$PDK`, default `sky130A`), and the project's sign-off tool `signoff`, which the project does not ship.

The sequencer also needs Yosys, OpenROAD and the stock OpenROAD flow scripts at `$FLOW_HOME` (default `/opt/orfs/flow`).

| Command | What it does |
|---|---|
| `make` | netlists the cells into `build/`, compiles the sequencer, draws the core and runs every bench once at the typical corner |
| `make test` | builds from source, runs the measurement tests, runs `signoff run` on `signoff/hoalif_core.toml` and `signoff/hoalif.toml` over every corner and prints `signoff/pending` |
| `make layout` | draws every analog block and the core into `build/layout/` with Magic |
| `make core` | signs off the drawn cells alone (DRC, LVS and one row on each block) |
| `make crossings` | runs the ac, noise, stability, wakeup, vddsweep, regulator and swing benches at the crossings of the supply, temperature and process ranges, outside CI (`crossings/hoalif_crossings.toml`, results in `doc/corners.md`) |
| `make vddsweep` | the supply sweep of the saturation margins, at the typical corner |
| `make flow` | takes the sequencer through the stock OpenROAD flow into `build/flow/` and writes the routed netlist that the wake-up bench co-simulates (`make rtl` does this too) |
| `make logic` | runs the sequencer's self-checking testbench around the model in Icarus |
| `make reset` | runs the reset test on the sequencer's RTL and routed netlist in Icarus |
| `make model-sweeps` | the real-number model's image rejection across the band at every corner and over 20 mismatch samples a corner, outside CI (results in `model/results/`) |
| `make plots` | runs the ac and noise benches at the four corners and the wake-up bench at tt, and redraws the datasheet's curves in `doc/plots/` from those runs and from the model's image-rejection sweep (`model/results/irr_band.csv`), outside CI. It needs gnuplot with its cairo PNG terminal (Debian's `gnuplot-nox`) |
| `make datasheet-results` | runs the datasheet's benches at the four corners, with the core extracted and then with `--schematic`, two simulations at a time, and writes the results tables into `doc/datasheet.md` even where a row is missed, outside CI. It takes about 35 minutes, and the runs stay in `build/datasheet/` |

`.ci/run` installs the Debian packages the build needs, checks the tools and runs `make test`.

To run one bench at one corner while you design, use `signoff sim signoff/hoalif.toml BENCH --corner CORNER --samples 0`. The benches are plain ngspice decks in `benches/`. Each writes its raw vectors into its run folder, and a Tcl post script in `benches/` measures them. `make check` tests those measurements, the flow's report reading and the model bench's measurements on inputs with known answers.

## Documents

- `doc/datasheet.md`: the datasheet for the integrator, with the ports, operating conditions, wake-up sequence and timing diagram, and the results at each corner from the schematic and the extracted core.
- `doc/corner-closure.md`: the preset driver, the window detector and the regulated load top that close the corners.
- `doc/design_review.rst`: the reviews of the plan, the first cut and the corner closure, with the run that covers each finding.
- `doc/design-notes.md`: the failures met while designing, with causes and fixes, and the recorded attempts at the centre frequency.
- `doc/corners.md`: the crossings of the supply, temperature and process ranges.
- `model/README.md`: the real-number model, its block decks and its agreement with the channel.
