# Wake-up and latched states

These entries cover the HOLD preset driver, the HOLD feed into the CG sources, the window detector and the power-down of the reference. Each names the run that showed the failure. Runs named by a bench and a corner are `signoff sim signoff/hoalif.toml BENCH --corner CORNER --samples 0`. Runs named as trials were copies of those decks under `build/`, run by hand in ngspice.

## Results

The channel wakes and returns from both latched states at every corner. The wake-up figures come from the wakeup bench, the return times from the recover bench, the margin from the preset bench and the current from the powerdown bench at 85 °C.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| t_wake_us | 8.0 | 8.0 | 7.5 | 8.0 |
| t_ready_us | 19.3 | 19.3 | 19.3 | 19.3 |
| ready_margin_us | 11.3 | 11.3 | 11.8 | 11.3 |
| pre_error_mv | 0.001 | 0.043 | -0.057 | 0.079 |
| cm_hold_mv (mean during HOLD less VCM) | -1.2 | 4.3 | -5.6 | 11.9 |
| cm_release_mv (1 µs after release, less the final mean) | -0.4 | -4.9 | -3.5 | 6.8 |
| recover_us | 4.5 | 7.0 | 3.0 | 7.0 |
| preset pm_deg | 83.3 | 87.2 | 81.2 | 107.1 |
| powerdown ipd_ua at 85 °C | 0.041 | 0.005 | 0.372 | 0.005 |

At ss_cold the mean during HOLD is 11.9 mV above VCM but 6.9 mV above the channel's own working mean (1.005 V). N_SETTLE stays at 12, because ready follows settling by at least 11.3 µs.

With no latched DC state left at ss_cold, the benches that start from an operating point find the working one there: the ac bench reads a common mode of 1.006 V, 1.737 MHz, 106.7 dBΩ, 17.0 dB of image rejection and 0.971 MHz of bandwidth, the noise bench 5.50 dB, and the offset bench at most 0.0023 dB of gain shift. The stability bench reads 44.6 degrees for a path's booster pair there (cm loop 77.9 degrees, kicks damped at 0.66 and 0.86). The supply bench reads 175.8 µA at tt.

The review's latched crossing (ff, resistors and capacitors high, -40 °C, 1.62 V) was run as a trial from the ss_cold decks with the ff transistor models. It wakes in 8 µs with the release within 0.8 mV, and returns from both latched states in 4 µs. The recover bench at ff_cold and 1.62 V (resistors low, -40 °C) returns in 4 µs.

## The preset driver slewed at 2 µA instead of 10 µA

The first driver had a 100 kΩ resistor between the sources of its input pair and an 8/1 PMOS mirror. In a trial of the wake-up deck at ss_cold, PRE rose at only 0.1 V/µs. The mirror diode needed 1.24 V at 10 µA, so the pair's drain sat at 0.38 V and its source could not rise far enough to steer the tail across the resistor. Only about 2 µA reached PRE.

The mirror is now 20/1 in two fingers and the resistor about 30 kΩ. PRE settles within 1.3 µs of HOLD at ss_cold, and the preset bench still reads at least 81 degrees of margin at every corner.

## The replica shunt carried more than the real shunts

In the same trial the outputs sat 34 mV above VCM during HOLD. The replica shunt's drain was the lower end of the replica R_L, held at VCM, while the real shunts' drains sit at the CG sources, about 0.23 V at ss_cold. At the higher drain voltage the replica needs a lower gate voltage for the same current.

A cascode with its gate on VCM, a copy of a follower, now holds the replica shunt's drain about a follower V_GS under VCM. The δ/R_X copy enters at the same node. The wake-up bench reads the mean during HOLD within 11 mV of VCM at every corner (table below).

## The driver needs the loop capacitors to be stable

A copy of the bias cell held in HOLD, added to the wake-up bench as the target for PRE, read a PRE 29 mV away from the channel's own (wakeup, ss_cold). With only the replica gate on PRE, the driver's dominant pole is gone and the loop does not settle. The driver only runs while HOLD is high, when the four loop capacitors are always on PRE, so the channel is not affected. The copy in the bench now carries 16 pF, and the preset bench measures the margin with the four offset loops in place.

## Switching the offset transconductors off during HOLD kicked the shunts

With the transconductors' mirror header and tails switched off during HOLD, so that they would not load PRE, the output common mode jumped by up to 190 mV at the release (trial of the wake-up deck, ff_cold) and the window detector entered HOLD again in a loop. When the tails turn on, the VCM-side device draws its half of the tail from the loop capacitor before the mirror diode has charged, which lowers the shunt gate by tens of millivolts.

The transconductors now stay biased during HOLD, as in the first cut. Their output current into PRE falls to their own offset once the outputs reach VCM, and the 10 µA driver holds PRE against it. The wake-up bench reads PRE within 0.07 mV of its target at the release at every corner.

## The working point at ss_hot falls into the lower latch

A kick of -1 µA for 50 ns into all four CG sources (25 fC, about 25 mV at the outputs) sent the channel to the state with its outputs near 0.14 V at ss_hot (trial of the stability deck with the kick reversed, first-cut netlists). A kick of -0.1 µA returned. The stability bench kicks only upwards, so it does not show this. The followers fall faster than the boosters move the CG sources, R_X stops feeding the sources, and the CG current rises.

With the HOLD feed exact, the release from HOLD dipped downwards far enough to fall into this state at ss_hot (trial of the wake-up deck without the window detector). The feed is now set at 0.66 of the δ sink, which gives a release within 6 mV at ss_hot, and the window detector returns the channel from the lower state if a blocker sends it there (recover bench). The small basin at ss_hot belongs to the booster and load, which the centre-frequency work is changing, and it should be rechecked with a downward kick after the merge.

## The needed HOLD feed changes over the corners

At DC each R_X carries δ/R_X, but the boosters' systematic offsets of a few millivolts and the δ sink near the edge of saturation make the ratio of the R_X current to the δ sink 0.58 at ss_hot and 0.65 to 0.66 at the other corners (operating points of the awake channel, trial). The feed is one ratio for all corners, so the release moves the common mode by about ±10 mV. The offset loops remove the rest within a few microseconds.

## The output-mean window fired on large signals

The first window detector sensed the four outputs on the gates of four parallel devices. In weak inversion such a pair follows the highest output rather than the mean, and with the full ±0.2 V tone it read about 0.15 V above the mean. The review also showed that with the planned regulated top the outputs cannot rise 0.3 V above VCM when cold, while the channel still latches there.

The detector now compares REF with VREP. Both sit near 0.29 V, and in either latched state REF is far from VREP (0.02 V low, 0.6 to 0.9 V high), while the quadrature signal does not move the follower mean. During HOLD, REF is VREP, so the detector clears at once and the timer alone sets the length of the internal HOLD.

## The window detector held the awake copy in between

The reference copy of the wake-up bench starts from an operating point. At ss_hot that point had the window's timer node half way and the internal HOLD half on, and the copy stayed at a common mode of 1.2 V for the whole record (wakeup, ss_hot). A Schmitt trigger on the timer node removes the state in between. The timer was also lengthened from 3 µs to about 7 µs, because the preset from the upper latched state (loop capacitors near VDD) had not finished within 3 µs.

## The latched states could not be set by initial conditions

The first recover bench held the outputs at VDD or 0.15 V with `.ic`. The operating point then failed to converge, ngspice fell back on a transient operating point, and the initial conditions were lost, so both channels started at their working point (recover, ss_hot). The bench now drives each channel into its latched state with a 5 µs pulse of current into (or out of) the CG sources and measures from the pulse's end.

## The power-down bench with the reference kept on

With the IREF pin opened during power-down, the bench's ideal 5 µA source would have driven the pin far above VDD (finding Q5 of the review). The bench's reference now saturates within 0.1 V of its supply, and a pfet in the bias cell holds the open pin at VDD while EN is low, so the generator carries nothing. A generator that shares the pin must tolerate VDD at its output.

## The offset transconductor loses its rotation input above about 1.1 V

A DC sweep of one offset loop at 1.62 V and -40 °C (trial, sf, ss and fs models) shows the shunt gate rising for any sense input above VCM and falling for any below it, from VSS to VDD, as long as both rotation inputs sit at or below 1.0 V. With both rotation inputs at 1.1 V (sf) or 1.2 V (ss), the rotation pair is in triode and holds the gate near 0.45 V whatever the sense input. The loop's transconductance at balance is 0.67 µS at sf, 0.35 µS at ss and 0.28 µS at fs (-40 °C, 1.62 V), and 0.41 µS at tt.

The NMOS pairs were kept, because a PMOS pair cannot conduct with its input at VCM at 1.62 V and -40 °C (finding Q1 of the review). A common-mode rise of the other path large enough to disable the rotation pair moves REF by about the window's 0.12 V, so the window detector covers most of that range. A wider rotation pair made it worse (W = 4 and 8 µm, same trial), because it lowers V_GS. A narrower pair would move it into moderate inversion and change the rotation gain, so a folded load or degeneration (findings Q1 and Q10) is left for the next revision of the cell.
