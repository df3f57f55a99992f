# Design notes from the drawn core

These notes record what went wrong while the input quad, the booster and the offset loop were drawn, and how each was mended. Every run named here is from the `layout` branch. `signoff run signoff/hoalif_core.toml` runs DRC and LVS without a corner, and a bench row names its corner.

## Drawn cells

The three leaf cells and the placed core are drawn by `layout/hoalif_core.tcl`, and `make layout` writes their GDS into `build/layout/`.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| `hoalif_input_quad` | 26.7 x 23.8 | 634 |
| `hoalif_booster` | 149.0 x 56.4 | 8,403 |
| `hoalif_offset_loop` | 248.1 x 55.3 | 13,725 |
| `hoalif_core` | 662.6 x 187.0 | 123,934 |

The res_high_po devices of width 1 um were moved to 1.41 um. Their lengths follow the kit model (head resistance and effective width), which keeps the nominal resistance within 0.01 %.

| Cell | Device | Was | Now |
|---|---|---|---|
| `hoalif_booster` | RD, RO | W = 1, L = 60 | W = 1.41, L = 85.07 |
| `hoalif_booster` | RZ | W = 1, L = 45 | W = 1.41, L = 63.92 |
| `hoalif_offset_loop` | RDEG | W = 1, L = 56 | W = 1.41, L = 79.43 |

With the schematics alone, the ac bench at tt printed the same figures as before the change (1.94 MHz, 107.1 dBohm, 17.8 dB, 0.98 MHz).

## Failures met

**Folded resistor shorter than drawn (LVS).** The 550 um RLP, folded into 19 segments of 28.947 um, was extracted at 530.18 um and failed LVS by 3.6 %. A segment length off the 10 nm grid makes the generator draw uneven bends, and at 29.493 um it also broke poly.9 and P+poly.1a in DRC. The lengths are now kept on the 10 nm grid, and each folded resistor is extracted once inside the script and its segments corrected by the difference. RLP is now extracted at 549.94 um.

**Lead resistor 1.02 % short (LVS).** With grid lengths alone, RZ (63.92 um in three segments) was extracted at 63.27 um, because extraction counts the ends and bends of a fold apart from the drawn segments. The same correction by extraction mends it (63.93 um).

**Resistors read as generic poly in the core (LVS of `hoalif_core`).** Magic leaves the resistor marker (86/20) out of a cell that it writes to GDS a second time in one session, so the core's GDS, written after the booster's, held 20 res_generic_po. Every GDS is now written by its own Magic run, selected by `LAYOUT_CELL`.

**Stale generated cells.** Magic loads a generated cell from its folder before generating it again, so a run over an old `build/layout` could draw an old resistor. The make rule empties the folder first.

**Core reached VSS only through the substrate (LVS of `hoalif_core`).** The placed cells are not wired to each other, so only the quad's VSS was labelled. VSS is now labelled on every cell's bus in the core, and the core's entry lists it as `joined`.

**Offset-loop crossover was numerical noise at ff_cold (`core_offset`).** The first bench broke the loop with 1 MH and 1 F. At ff_cold it printed 61.6 kHz extracted and 109.6 kHz from the schematic, and the loop gain rose and fell between 10 kHz and 200 kHz. That break puts 17 orders of magnitude between the impedances of one node, so the AC solution lost its digits. A series source between the ideal plant and the sense gate now breaks the loop, and the loop gain falls as 1/f (127 kHz at ff_cold). The figures at tt, ss_hot and ss_cold did not move. The booster bench used the same break, and its gain at 2 MHz moved by less than 0.1 % when it was changed to a series source.

## Effect of extraction

The drawn booster and offset loop give 7 to 12 % less than their schematics in their own rows.

| Row | Corner | Schematic | Extracted |
|---|---|---|---|
| `booster_gain` | tt | 3.52 | 3.28 |
| `booster_gain` | ss_hot | 3.27 | 3.05 |
| `booster_gain` | ff_cold | 4.27 | 3.96 |
| `booster_gain` | ss_cold | 4.13 | 3.86 |
| `offset_loop_crossover` (kHz) | tt | 77.1 | 69.6 |
| `offset_loop_crossover` (kHz) | ss_hot | 41.4 | 37.7 |
| `offset_loop_crossover` (kHz) | ff_cold | 144.9 | 127.1 |
| `offset_loop_crossover` (kHz) | ss_cold | 70.8 | 63.7 |

The booster's output net runs the full length of the cell, past the pair, the mirror and the lead resistor, and carries about 0.14 pF of wiring. In the offset loop part of the change comes from the units. Its mirror and both pairs are W = 1 um devices, drawn as two units of 0.5 um for the common centroid, and narrow devices differ. The schematic with each of those six devices split into two 0.5 um devices gave 75.4 kHz at tt (against 77.1 kHz as one device and 69.6 kHz extracted), and moved the loop's own offset from -1.8 mV to -3.9 mV (`core_offset.sense_error_mv`), which is what the extracted cell gives. A transconductor whose matched devices are at least 2 um wide can be split into units of 1 um or more, which avoids this.

In the channel, the ac bench at tt (`signoff sim signoff/hoalif.toml ac --corner tt --samples 0`) printed 1.905 MHz, 107.9 dBohm, 18.7 dB of image rejection and 0.867 MHz of bandwidth with the three cells extracted, against 1.941 MHz, 107.1 dBohm, 17.8 dB and 0.975 MHz from their schematics.
