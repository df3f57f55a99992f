# Wake-up and latched states

These entries cover the HOLD preset driver, the HOLD feed into the CG sources, the window detector and the power-down of the reference. Each names the run that showed the failure. Runs named by a bench and a corner are `signoff sim signoff/hoalif.toml BENCH --corner CORNER --samples 0`. Runs named as trials were copies of those decks under `build/`, run by hand in ngspice.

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
