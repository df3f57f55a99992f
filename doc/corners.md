# Crossings

The specification's four corners are only part of its ranges. The crossings below pair the process corners with the other ends of the supply, temperature and passive ranges, and each block's shortest bench is run there once: the ac bench for the filter, the stability bench for the boosters and loops, the wake-up bench for the bias, preset and sequencer, and the supply sweep for the saturation margins. `make crossings` runs them through `crossings/hoalif_crossings.toml`, which includes the project's configuration and adds the crossings as corners. CI does not run it.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | −40 °C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 °C | low |
| sf_cold_low_supply | sf | 1.62 V | −40 °C | typical |
| fs_cold_low_supply | fs | 1.62 V | −40 °C | typical |
| tt_cold_low_supply | tt | 1.62 V | −40 °C | typical |
| ss_hot_low_passives | ss | 1.98 V | 85 °C | low |
| ff_cold_high_passives | ff | 1.62 V | −40 °C | high |

## Results

The figures come from one run of `make crossings` on the committed sources, with the input quad, boosters and offset loops extracted as in sign-off. The channel wakes and reaches its working point at every crossing, with every output within 10 mV of VCM.

| Crossing | f_c, MHz | Image rejection, dB | Gain, dBΩ | Bandwidth, MHz | Wake-up, µs | Booster margin, deg | Offset-loop margin, deg | Kick damping, common and I against Q | Least shunt, pair and tail margins, mV |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 1.855 | 17.3 | 106.0 | 0.96 | 8 | 56.0 | 82.6 | 0.70, 0.85 | 79, 289, 217 |
| ff_hot_low_supply | 2.015 | 18.1 | 106.2 | 0.90 | 8 | 50.8 | 81.3 | 0.83, 0.83 | 105, 144, 370 |
| sf_cold_low_supply | 2.033 | 18.0 | 106.1 | 0.94 | 8 | not measured | not measured | not measured | 126, 405, 151 |
| fs_cold_low_supply | 2.049 | 17.5 | 105.6 | 1.03 | 8 | 53.6 | 83.5 | 0.72, 0.85 | 74, 240, 279 |
| tt_cold_low_supply | 2.042 | 17.7 | 105.8 | 0.99 | 8 | 52.8 | 81.1 | 0.72, 0.84 | 100, 337, 215 |
| ss_hot_low_passives | 2.150 | 17.5 | 105.1 | 1.04 | 9 | 51.1 | 84.8 | 0.81, 0.85 | 97, 139, 367 |
| ff_cold_high_passives | 1.732 | 17.8 | 107.1 | 0.82 | 8 | 56.5 | 78.3 | 0.73, 0.83 | 109, 312, 220 |

Every row that these benches measure is met at six of the seven crossings. The latched crossing of the first cut (ff with high passives at −40 °C and 1.62 V) now wakes in 8 µs. The wake-up bench's release step stays within 12 mV of the final common mode at every crossing (11.9 mV at ss_hot_low_passives).

## Open

At sf_cold_low_supply the stability post stopped at the break of all four offset loops together. Its return ratio starts at 43.9 dB and −171 degrees at 100 Hz, so the open loop with the four offset loops broken has a pole in the right half-plane there, and the post refuses a return ratio that is not positive at its start. The post stops at that file, so the stability rows are not measured at this crossing. The same record, read by the post by hand without that file, gives booster margins of 70.4 degrees for one booster and 52.9 for a path pair, 158 degrees for each offset loop broken alone, and kick damping of 0.72 (common), 0.82 (I against Q), 0.23 (wanted) and 0.29 (image), so the closed channel is well damped there. A margin for that break needs the encirclement count to accept a return ratio that starts negative, which is not done yet.

## The drawn channel

`make crossings` was started again on the channel with every block drawn, with the offset loop's pairs and mirror at W 8, L 8, and with the regulator and swing testbenches added; it was stopped before its last swing runs, when its figures showed the channel out of its working state at one crossing. The `ac` testbench put the outputs 74 mV above VCM at sf_cold_low_supply (71 to 141 mV in the other testbenches there), and the stability post refused the break of the four offset loops, whose return ratio was −17.5 dB at 100 Hz. At the other six crossings the outputs lay within 6.5 mV of VCM and every stability margin was measured (boosters 52.5 to 76.6 degrees, offset loops 65.7 to 75.2 degrees), and the regulator kept 56.7 to 66.5 degrees. In the supply sweep the window detector's tails kept 48.1 mV and the booster tails 59.0 mV at ss_cold_high_supply, and the followers' margin read −212 mV there at one step of the sweep, where the DC sweep left the working state.

The cause and the repair are in the design notes ("The offset loops lost their gain at sf, −40 °C and 1.62 V"): the pairs are now W 4, L 16, and with them the `ac` testbench at sf_cold_low_supply put the outputs within 9.3 mV of VCM and the stability testbench measured every margin there, both with the W 8 mirror. The final sources, with the mirror back at W 1, L 4, were not run at the crossings, so the table above is still that of the channel before the blocks were drawn, and a full `make crossings` of the drawn channel remains to be done.
