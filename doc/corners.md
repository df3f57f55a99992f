# Crossings

The specification's four corners are only part of its ranges. The crossings below pair the process corners with the other ends of the supply, temperature and passive ranges, and each block's shortest bench is run there once: the ac bench for the filter, the noise bench, the stability bench for the boosters and loops, the wake-up bench for the bias, preset and sequencer, the supply sweep for the saturation margins, the regulator bench for the load top and the swing bench for the output level. `make crossings` runs them through `crossings/hoalif_crossings.toml`, which includes the project's configuration and adds the crossings as corners. CI does not run it.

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

The figures come from one run of `make crossings` on the committed sources, with every analog block extracted as in sign-off. The channel wakes and reaches its working point at every crossing: in every testbench that starts from an operating point, each output lies within 7.9 mV of VCM.

| Crossing | f_c, MHz | Image rejection, dB | Gain, dBΩ | Bandwidth, MHz | Noise figure, dB | Wake-up, µs | Booster margin, deg | Offset-loop margin, deg | Kick damping, common and I against Q | Regulator margin, deg | 1 dB output level, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 1.857 | 17.7 | 106.4 | 0.91 | 5.65 | 8 | 59.0 | 76.4 | 0.73, 0.83 | 56.6 | 117.5 |
| ff_hot_low_supply | 2.007 | 18.6 | 106.5 | 0.85 | **7.16** | 8 | 52.4 | 75.6 | 0.86, 0.82 | 66.2 | 120.6 |
| sf_cold_low_supply | 2.030 | 18.2 | 106.2 | 0.93 | 6.11 | 10 | 55.9 | 69.9 | 0.73, 0.81 | 61.2 | 113.9 |
| fs_cold_low_supply | 2.037 | 18.1 | 106.1 | 0.95 | 6.11 | 8 | 55.4 | 76.3 | 0.76, 0.83 | 59.5 | 121.5 |
| tt_cold_low_supply | 2.038 | 18.2 | 106.2 | 0.94 | 6.11 | 8 | 55.2 | 74.0 | 0.74, 0.82 | 59.8 | 118.9 |
| ss_hot_low_passives | 2.156 | 18.1 | 105.5 | 0.98 | **7.08** | 8 | 52.7 | 78.7 | 0.85, 0.84 | 65.5 | 143.8 |
| ff_cold_high_passives | 1.721 | 18.3 | 107.5 | 0.77 | 5.76 | 8 | 59.4 | 71.9 | 0.61, 0.82 | 57.5 | 100.1 |

The least V_DS − V_dsat over the supply sweep from 1.62 to 1.98 V, in mV:

| Crossing | Shunts | Booster pairs | Booster tails | Pass device | Window detector | HOLD preset driver |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | 68.6 | 263.7 | 42.8 (see below) | 149.0 | 31.7 (see below) | 102.6 |
| ff_hot_low_supply | 99.8 | 134.3 | 370.9 | 90.7 | 315.5 | 208.8 |
| sf_cold_low_supply | 116.3 | 407.2 | 151.1 | 153.6 | 106.5 | **33.6** |
| fs_cold_low_supply | 67.5 | 228.4 | 284.9 | 149.4 | 238.9 | 169.0 |
| tt_cold_low_supply | 91.7 | 318.3 | 218.3 | 151.9 | 172.9 | 103.3 |
| ss_hot_low_passives | 92.7 | 142.0 | 368.0 | 86.0 | 313.2 | 200.6 |
| ff_cold_high_passives | 100.5 | 295.7 | 223.3 | 142.7 | 177.3 | 103.5 |

The CG devices, sinks and mirrors keep at least 171 mV wherever the sweep stays in the working state.

## Outside the rows

- **Noise figure.** At the crossings' own supply and temperature it misses 7 dB at ff_hot_low_supply (7.16 dB) and at ss_hot_low_passives (7.08 dB). The project's row `noise_figure_hot` adds 85 °C at 1.62 and 1.98 V to every crossing in this run, and it misses at four of those fourteen points, all hot with low resistors and capacitors: ss at 1.62 V reads 7.23 dB, the worst found, ss at 1.98 V 7.08 dB, ff at 1.62 V 7.16 dB and ff at 1.98 V 7.000001 dB. The other ten read 6.25 to 6.79 dB. In sign-off the row holds tt and ff_cold only and is pending; the design notes ("Noise figure at ff, 1.62 V and 85 °C") give the cause.
- **HOLD preset driver at sf_cold_low_supply.** Its input device keeps 33.6 mV over V_dsat at 1.62 V, under the 50 mV that the row `preset_saturation` asks at the four sign-off corners (102.6 mV at ss_cold). It keeps 55 mV at 1.64 V.
- **The supply sweep at ss_cold_high_supply leaves the working state below 1.76 V.** The sweep starts from the channel woken at 1.98 V and steps down; from 1.74 V down the followers read about −210 mV of margin, which is a latched solution of the DC sweep, and the booster tails (42.8 mV) and the window detector (31.7 mV) are read there too. The same process, temperature and passives at 1.62 V are the sign-off corner ss_cold, whose sweep starts from its own woken state at 1.62 V and reads 220.8 mV for the booster tails and 174.7 mV for the window detector.

Every other row that these benches measure is met at every crossing: the centre frequency, the image rejection, the gain, the bandwidth, the wake-up and ready times, every stability margin and kick damping, the regulator margin and crossover, and the output level (100.07 mV at ff_cold_high_passives, against the row's 100 mV).
