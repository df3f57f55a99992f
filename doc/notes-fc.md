# Centre-frequency notes

These notes cover the centre-frequency spread of the channel: the regulated load top, the load and booster changes that go with it, every attempt at the f_c row, and the failures met on the way. Figures for the committed cells come from `signoff sim signoff/hoalif.toml BENCH --corner CORNER --samples 0` on the schematic netlists. Trial figures come from ngspice runs of the same decks on edited copies of the built netlists, and each names its scratch run (for example `v28/ac_ss_hot`). Those copies are not committed, but each trial is described well enough here that you can rebuild it.

## Design

The four R_L hang from a regulated top, VTOP, instead of VDD. The new cell `hoalif_top` holds the regulator and sets

    VTOP - VCM = VCM * R_REP / R_FIX + I_T * R_REP

where R_REP is four 80 kΩ segments of res_high_po in series, R_FIX is a 3.8 MΩ res_high_po, and I_T is the current of a weak-inversion pair (MTD and eight-finger MTO) whose ΔV_GS sits across RTMP. The first term is a fixed part of about 85 mV and the second rises with temperature. Both are close to resistor ratios times a voltage, so VTOP - VCM follows VDD and the resistor corner only weakly (0.466 V at ss, 85 C and 1.98 V with the resistors low, against 0.496 V at ss_hot), and the CG current (VTOP - VCM)/R_L follows the resistor corner about once, through R_L. An error amplifier (NMOS pair, PMOS mirror) compares the foot of R_REP with VCM and drives a PMOS pass device, Miller-compensated by 1.25 pF with 4.7 kΩ.

| VTOP - VCM | ss_hot | tt | ff_cold |
|---|---|---|---|
| regulator bench, V | 0.496 | 0.446 | 0.400 |

The range 0.40 to 0.50 V is the one the review asked for (Q2 below). At ss_hot and 1.62 V the pass device keeps 0.12 V.

R_L falls from 150 kΩ to 70 kΩ, so that the CG current is larger for the same headroom, which raises the CG transconductance and the share k of each R_X current that the boosted CG passes. R_L and R_X are drawn at W = 0.35 µm. The kit's narrow res_high_po spreads less between ss_hot and ff_cold (30.8 kΩ at tt, 35.0 kΩ at ss_hot and 26.4 kΩ at ff_cold for W = 0.35, against 27.9, 32.6 and 23.3 kΩ for W = 1.41), mainly through a smaller temperature coefficient. The load capacitance is carried by a larger gate capacitor, the MIM trim and the lead capacitors across R_X are gone, and the boosters are faster.

### Changed sizes

| Cell | Device | First cut | Now |
|---|---|---|---|
| hoalif_load | RLIP, RLIN, RLQP, RLQN | W 1, L 468 from VDD | W 0.35, L 69.6 from VTOP (70.2 kΩ) |
| hoalif_load | CGIP, CGIN, CGQP, CGQN | W 20, L 8 | W 32, L 8 |
| hoalif_load | CMIP, CMIN, CMQP, CMQN (MIM trim) | 6 × 6 µm | removed |
| hoalif_load | RXIP, RXIN, RXQP, RXQN | W 1, L 58 | W 0.35, L 17.4 (18.3 kΩ) |
| hoalif_load | CXIP, CXIN, CXQP, CXQN (lead) | 23 × 23 µm | removed |
| hoalif_load | RDIP, RDIN, RDQP, RDQN | W 1, L 156 | W 1.41, L 220.4 (same 51 kΩ) |
| hoalif_booster | MD, MO | W 8, L 4 | W 16, L 4 |
| hoalif_booster | RD, RO | W 1, L 60 | W 1.41, L 85 (same 19.9 kΩ) |
| hoalif_booster | RZ | W 1, L 45 | W 1.41, L 97.5 (22.7 kΩ) |
| hoalif_booster | CC | 50 × 50 µm | 32 × 32 µm (2.05 pF) |
| hoalif_bias | RLR (replica R_L) | W 1, L 468 from DPR | W 0.35, L 69.6 from the new input VTOP |
| hoalif_bias | MDX | W 3.125 | W 3.5 |

The booster keeps its structure (pair, degenerated mirror, tail, lead compensation) and its tail (MT, W 100). The bias cell gets one new input, VTOP, which the channel feeds from the regulator's switched output REPLICA.

### hoalif_top ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | |
| VCM | in | reference of the error amplifier |
| PB | in | booster tail bias, mirrored to 0.75 µA for the temperature part and the amplifier tail |
| EN, ENB | in | power-down |
| SENSE | in | error amplifier input, tied to FB in the channel |
| VTOP | out | top of the four R_L |
| FB | out | foot of R_REP |
| REPLICA | out | VTOP through a PMOS switch, for the preset replica R_L |

While EN is low the pass device is held fully on, so the outputs rest at VDD as in the first cut. The amplifier is cut off VDD, the fixed part is opened, and REPLICA is opened, because the bias block holds the replica's foot at VSS then.

`spice/hoalif_channel.spice` now includes the channel's blocks from `spice/hoalif_channel_body.spice` into two variants: `hoalif_channel_open` as before, and `hoalif_channel_regulator`, whose regulator sense input is a port. The `regulator` testbench breaks the loop there with every other loop closed.

## Results

Figures of the committed cells, with every output within 20 mV of VCM unless the row says otherwise.

| Figure | ss_hot | tt | ff_cold | Bench |
|---|---|---|---|---|
| f_c, MHz | 1.583 | 1.910 | 2.367 | ac |
| -3 dB bandwidth, MHz | 0.844 | 1.017 | 1.332 | ac |
| 2 f_c / bandwidth | 3.75 | 3.76 | 3.55 | ac |
| centre gain, dBΩ | 106.6 | 105.5 | 103.9 | ac |
| image rejection, dB | 16.8 | 16.9 | 16.5 | ac |
| image rejection, 20 mismatch samples, dB | 16.6 to 17.1 | 16.6 to 17.2 | 16.3 to 16.9 | ac, `--samples 20` |
| f_c over the same samples, MHz | 1.565 to 1.602 | 1.887 to 1.935 | 2.339 to 2.400 | ac, `--samples 20` |
| noise figure, dB | 6.38 | 6.36 | 6.17 | noise |
| supply current, µA | | 191.5 | | supply |
| booster margin, both boosters of a path, degrees | 61.8 | 54.4 | 49.1 | stability |
| regulator phase margin, degrees | 70.3 | 68.9 | 69.1 | regulator |
| regulator unity-gain frequency, kHz | 629 | 937 | 1384 | regulator |
| offset loops' common-mode unity-gain frequency, kHz | 18.7 | 36.4 | 69.9 | stability |
| kick damping, common and I against Q | 0.78, 0.88 | 0.74, 0.86 | 0.68, 0.84 | stability |
| power-down current at 85 C, µA | 0.17 | 0.21 | 0.46 | powerdown |
| centre gain shift with 5 mV on one leg, dB | 0.0009 | 0.0004 | 0.0002 | offset |
| wake-up time, µs | 34 | 15.5 | 11 | wakeup |
| settling after HOLD release with 5 mV on one leg, µs | 16.9 | 9.3 | 5.0 | offsetstep |
| pair margin over 1.62 to 1.98 V, mV | 99 | 237 | 337 | vddsweep |
| shunt margin over 1.62 to 1.98 V, mV | 29 | 58 | 81 | vddsweep |
| booster input noise at 2 MHz, nV/√Hz | 16.5 | 13.7 | | boostnoise |

At ss_cold the operating point of the ac and regulator benches is latched with every output at VTOP (1.43 V), as the first cut latched at VDD, so no figure there counts (the noise bench prints 52.3 dB there). The regulator itself keeps 59.3 degrees in that state. The power-down current at ss_cold is 0.17 µA.

The f_c target of 1.575 to 2.375 MHz is met at ss_hot, tt and ff_cold, by 0.5 % and 0.3 %. Mismatch moves f_c by about 0.8 % (one sigma), so the target holds for the nominal channel only, while the specification's 1.5 to 2.5 MHz holds over every sample.

### Crossings

The committed cells were also run through the ac bench at five crossings, with the corner's header edited in a scratch copy (runs fin/ac_x_*). The outputs are within 6 mV of VCM in the three that operate.

| Crossing | f_c, MHz | Bandwidth, MHz | Image rejection, dB |
|---|---|---|---|
| ss, res high, -40 C, 1.98 V | 1.845 | 1.06 | 16.4 |
| ff, res low, 85 C, 1.62 V | 2.028 | 1.05 | 17.0 |
| ss, res low, 85 C, 1.98 V | 2.164 | 1.20 | 16.5 |
| tt, -40 C, 1.62 V | latched at VTOP | | |
| ff, res high, -40 C, 1.62 V | latched at VTOP | | |

Both latched cases are the cold, low-supply state of the first cut, now with the outputs at VTOP instead of VDD. The sf and fs crossings were not run.

## Attempts at the f_c row

| # | What was tried | ss_hot | tt | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | The plan's direction with an ideal top: R_L 80 kΩ (W 1.41), VTOP - VCM = I0·R_REP with I0 ∝ T and 0.5 V at ss_hot, booster 2.45 pF with 19 kΩ and a 20 % larger tail, mirror W 16, no lead capacitors, R_X 24 kΩ | 1.583 | 1.944 | 2.417 | v4/ac |
| 1a | As 1, I0 ∝ T/R | 1.588 | | 2.556 | v4c/ac |
| 2 | As 1, I0 from a weak-inversion pair with a divided offset (steeper than T, free of R), ideal | 1.583 | 1.915 | 2.270 | v5/ac |
| 3 | As 2 with the real regulator and pair | 1.624 | 1.983 | 2.441 | v10/ac |
| 4 | After the review: VTOP - VCM held between 0.4 and 0.5 V, ideal | 1.588 | | 2.621 | v13/ac |
| 5 | As 4 with the real top (fixed part plus ΔV_GS part) and R_X at W 0.35 | 1.611 | 2.015 | 2.552 | v19/ac |
| 6 | R_L 60 kΩ, more gate capacitance, tail back to the first cut | 1.758 | 2.133 | 2.653 | v22/ac |
| 7 | R_L 70 kΩ at W 0.35, gate capacitor W 29 | 1.637 | 1.995 | 2.500 | v24/ac |
| 8 | As 7 with 2.05 pF and 22.7 kΩ booster compensation | 1.696 | 2.055 | 2.555 | v26/ac |
| 9 | As 8 with gate capacitor W 32 and the full 0.4 to 0.5 V range | 1.588 | 1.916 | 2.374 | v28/ac |
| 10 | Committed cells, R_X L 17.4 to centre | 1.583 | 1.910 | 2.367 | ac, signoff sim |

What decides the spread is the ratio f_c(ss_hot)/f_c(ff_cold), against the target's 1.575/2.375 = 0.663. Attempt 1 reached 0.655. Attempt 2 reached 0.697 only because its CG current fell to about 2.3 µA at ff_cold, which leaves too little room for the output swing (Q2). With VTOP - VCM held between 0.4 and 0.5 V the CG current no longer rises with temperature, and the spread had to come from elsewhere: attempt 4 gave 0.606, the narrow R_X 0.631, R_L 70 kΩ 0.655 and the faster booster 0.664 to 0.669. R_L 60 kΩ gave 0.663 as well but cost 6.75 dB of noise figure at tt and 206 µA.

Trials 1 to 5 carried the first cut's gate capacitor (W 20) by a slip in the trial script, so their bandwidths (1.3 to 1.9 MHz at ff_cold) are not those of the committed cells.

## Failures met

### Reference-side booster input in triode at ss_hot

With the booster tail 20 % larger, the ac bench at ss_hot (trial v2) put the reference-side input device at V_SD = 59 mV against a V_dsat of 68 mV, the booster's gain collapsed and f_c fell to 1.42 MHz. The degenerated mirror diode had risen with the tail current. Doubling the mirror width (MD, MO to W 16) brought V_SD to 125 mV. The vddsweep bench now prints a pair margin of 99 mV at ss_hot.

### The first I0 generator latched the regulator

The first temperature current came from a weak-inversion pair whose reference gate sat on the regulated node. A rise there lowered I0, which lowered the drop across R_REP and raised the node further, a local loop gain of about 1.15. The outputs' common mode oscillated near 1 MHz before any kick, and the stability bench at tt read a common residual of 26 mV (trial v7). Taking the reference gate to VCM made the local loop negative (trial v10, residual 0.16 mV). The committed cell uses a different temperature part, a current sink whose gate is biased from PB.

### The pass device ran out of headroom at ss_hot

With VTOP at 1.567 V (53 mV under VDD at ss_hot) the pass device entered triode and the regulator's loop break gave a unity-gain frequency of only 24 kHz (trial v11), under the offset loops' 80 kHz. Holding VTOP - VCM at 0.5 V at ss_hot leaves the pass device 0.12 V, and the regulator bench now reads 629 kHz there.

### Wrong port order on the regulator instance

The first channel wiring listed the regulator's ports as VTOP, FB, SENSE, while the symbol orders them SENSE, VTOP, FB. The regulator then drove its own sense node, VTOP sat at 37 mV and the ac bench at tt found the outputs at 9 mV. The instance follows the symbol now.

### Power-down current of 39 to 72 µA

The powerdown bench read 54 µA at tt and 72 µA at ff_cold. Two paths had opened. The replica R_L hung from VTOP, which sits at VDD in power-down, while the bias block holds its foot at VSS (20 µA). The pulled-down pass gate also drew about 19 µA from the amplifier's mirror through its input pair. A PMOS header on the amplifier and a PMOS switch between VTOP and the replica (REPLICA) removed both, and lengthening those switches and the fixed-part switch to 0.5 µm brought the leakage at ff and 85 C from 0.90 to 0.46 µA.

### Booster noise testbench

`benches/boostnoise.sp` instantiates the bias block directly and stopped at the new VTOP input. Its replica now hangs from VDD, which the booster's bias does not see.

## Review findings on this block

| Finding | How it was taken in |
|---|---|
| Q2, no room for the positive swing when cold | VTOP - VCM is held between 0.40 V (ff_cold) and 0.50 V (ss_hot), see above. The new `swing` testbench drives a 3 µA wanted tone at 2 MHz and prints the output swing and the least CG and follower currents. At ±0.2 V (tt) and ±0.21 V (ff_cold) the CG current still dips to 0.04 µA and to zero at the peaks, because at 2 MHz its signal current (input plus R_X ring, about 7 µA) is as large as its bias. This comes from the lower R_L rather than from the headroom: the same swing needs about twice the signal current at 70 kΩ as at 150 kΩ. On the first cut a tone that swings ±0.19 V leaves 0.67 µA at tt and 2.8 µA at ff_cold (trial runs base/swing). The swing range is therefore narrower than the port table's ±0.2 V, and no row holds it yet. |
| Q4, an IREF and T/R mix cannot reach the target | Confirmed by hand before the review and by trial 1a. The committed top uses no IREF part. Its CG current is a resistor ratio times a voltage over R_L, so it carries the resistor corner once, and the spread is closed by the faster booster, the larger CG current at R_L 70 kΩ and the narrow R_X and R_L. |
| Q7, the HOLD feed scaled to R_X′ | MDX is sized to δ/R_X with R_X = 18.3 kΩ (divider output 12.8 kΩ), not δ/R_X′. R_X is now W 0.35 and the divider W 1.41, so the ratio tracks to about 3 % over the corners. |
| Q9, followers at R_L 80 kΩ | R_X′ is about 23 kΩ here, not the 15 kΩ of the finding, so the 10 µA followers keep at least 3.4 µA at tt, 5.0 µA at ss_hot and 2.0 µA at ff_cold at ±0.2 V (`swing` bench). The supply current is 191.5 µA at tt without the window detector. |

## Open

- At ss_cold the channel latches with the outputs at VTOP. The vddsweep bench at ff_cold from 1.62 V falls into the same state, so its tail margin of -60 mV comes from the latch. In the working state at ff and -40 C the tail node sits at REF + V_SG = 1.34 V whatever VDD is, which leaves about 0.28 V at 1.62 V.
- R_L fell from 150 to 70 kΩ while each offset loop's degeneration stayed at 18 kΩ, so R_L/R_deg halved. The offset loops' common-mode unity-gain frequency fell to 19 kHz at ss_hot, 36 kHz at tt and 70 kHz at ff_cold (stability bench), and the shunt current rose by 15 % at ss_hot and 1.98 V. As a result the vddsweep bench prints a shunt margin of 29 mV at ss_hot and ss_cold, the wake-up bench 34 µs at ss_hot and the offsetstep bench 16.9 µs at ss_hot. RDEG in `hoalif_offset_loop` of about 12 kΩ (W 1 L 37, trials c7 and c8) restores a shunt margin of 85.5 mV and a wake-up of 19 µs at ss_hot, for a noise figure of 6.44 dB there. That cell belongs to the wake-up work and was not changed here.
- At ±0.2 V output swing the CG current reaches zero at the signal peaks at tt and ff_cold (Q2 above). Holding the swing would need more CG bias current or a higher R_L, and either widens the f_c spread again.
- The f_c margins to the target are 0.3 to 0.5 %, under the mismatch spread, and the layout of the boosters will add capacitance at the CG sources. The sf and fs crossings have not been run, and two cold crossings at 1.62 V latch.
