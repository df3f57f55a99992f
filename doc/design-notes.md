# Design notes

Each entry is a failure met while building the first cut of the channel, with its cause and the fix. Figures come from `signoff sim signoff/hoalif.toml BENCH --corner CORNER --samples 0` on the schematic netlists, unless the entry says otherwise.

## Booster lag narrowed the filter

The first channel peaked at 1.91 MHz with 113.1 dBΩ, 21.5 dB of image rejection and only 0.61 MHz of bandwidth (ac bench, tt). The boosters have a gain of about 20 at 2 MHz, so the current that R_X returns into a CG source reaches the load with a phase lag. The ring turns that lag into a negative conductance at each output and cancels part of 1/R_L.

A MIM capacitor across each R_X adds the matching lead, because both the lag and the lead grow in proportion to frequency. The capacitor was later resized together with the booster compensation (below). The ac bench prints the -3 dB bandwidth, and the project's `bandwidth` row holds it between 0.7 and 1.4 MHz.

## Booster mirror noise

The first booster (W = 8, L = 4 mirror, no degeneration) gave a noise figure of 8.5 dB at tt. Each mirror device contributed more than either input device, because the kit's nfet thermal noise model at that bias is about four times the pair's per unit of gm.

Degenerating the mirror with about 20 kΩ brought the noise figure to 5.8 dB. The mirror width was later set to 8 µm (see the latched state below). The noise bench now reads 6.03 dB at tt, and the booster's own input noise is 13.6 nV/√Hz at 2 MHz (boostnoise bench).

## The booster common mode rang at 6 to 7 MHz

With 1 pF of compensation and a 10 kΩ lead resistor, a 25 fC kick into all four CG sources grew into a 7.4 MHz oscillation (stability bench, tt, run under the sign-off tool's HSPICE compatibility mode). In the common mode the 10 kΩ sources carry no current, so the CG-source pole sits near 6 to 8 MHz, set by the mixer's 2 pF and the lead capacitors across R_X. A sweep of compensation against lead resistance gave a stable window of only 7.5 to 10 kΩ at 1.5 to 2 pF.

The first fix was 3.9 pF with about 15 kΩ, which left the common-mode kick with a damping of 0.70. The larger capacitor lowers the boosters' gain at 2 MHz, so the lead capacitors grew to 1.06 pF, R_X fell to about 20 kΩ and the MIM trim of the load to 0.07 pF, which put the peak back at 1.96 MHz with 0.96 MHz of bandwidth.

The stability bench then read 41.4 degrees with both boosters of a path broken together, under the 45 degree row. A sweep of compensation, lead resistance and lead capacitance (stability and ac benches, tt) showed that only more compensation raises that margin without narrowing the filter. At 5 pF the margin is 49.8 degrees, and R_X of about 18.8 kΩ puts the peak at 1.94 MHz with 0.98 MHz of bandwidth.

## The operating point was unreliable

Several runs reported a channel whose outputs sat at 1.12 V or at a rail. Three separate causes were found:

- ngspice fell back on a 10 µs pseudo-transient when Newton failed, and that stops long before the offset loops settle. The op benches now ask for 200 µs (`optran 1 1 1 50n 200u 0`).
- The channel has latched DC solutions as well as the working one, and Newton found them at 85 °C and -40 °C. The op benches start Newton from `.nodeset` values near the working state, and the `operating_point` row fails any AC run whose common mode is more than 20 mV from VCM.
- With the default gmin, Newton often failed from the start. `gmin = 1e-10` lets it converge in most runs. On the ac bench at tt, where both settings converge, it moved the common mode by 0.06 mV, the gain by 0.001 dB, the image rejection by 0.001 dB and the bandwidth by 0.02 % (one run of the same deck with and without the option). The transient benches keep the default, because gmin would add to the power-down current.

## Loop breaks with large L and C failed

The first stability bench broke each loop with a 1 MH inductor and a 1 F injection capacitor. Whenever the operating point fell back on the pseudo-transient, the 1 F capacitor held the CG gate at 0 V, and every return ratio came out near 0.003. The bench now uses two injections at each break, a series voltage source and a shunt current source that are both zero at DC. It writes the voltages and currents of both runs, and the stability post combines them as t = (tv tc - 1)/(tv + tc + 2), which its tests check on a loaded loop of known return ratio.

## Phase margins above 360 degrees

The single-booster and path-pair breaks are unstable open loop, because opening a booster undoes the common-mode neutralisation of the ring. Their unwrapped phase climbs by a whole turn before the unity-gain crossing, and the first stability post printed margins of 431 and 409 degrees. Margins are now wrapped into (-180, 180] degrees, which gave 64 and 42 degrees at tt with 3.9 pF of compensation. The kicks remain the test of closed-loop stability.

## Power-down current of 35 µA

The power-down bench read 35.4 µA at tt and 85 °C. With the shunt gate pulled to VSS, both input pairs of each offset transconductor were turned on by outputs at VDD and passed microamps from the PMOS mirror into the pull-down. A PMOS header now cuts the mirror off VDD while EN is low, and the bench reads 0.22 µA, of which about 0.18 µA is the bench's 10 MΩ.

## The operating point diverged in power-down at ss and 85 °C

The wake-up, supply and power-down benches start from EN low. At ss_hot their operating point ended in NaN. Two causes were found:

- The kit's nfet at W = 0.42 µm and L = 20 µm returns NaN at zero V_DS at ss and 85 °C. A lone device reproduces it, and W = 0.5 µm does not. The offset transconductor tails are now 0.5 µm wide.
- The follower outputs, the CG sources, the mean divider and the HOLD references floated while EN was low. Pull-downs on the mean, VREP, PRE and the preset replica now hold them at VSS, and a supply switch keeps the followers off so that no DC path is left from VDD.

## The HOLD preset was far from the working point

The first preset fed a replica R_L straight into a diode-connected replica shunt. Its gate then sat well below VCM, so the replica current was too large, and the wider shunt made it worse. At ss_hot the outputs fell to 0.74 V during HOLD and latched near 0.14 V when HOLD was released. The wake-up bench printed t_wake_us = 42.8 and end_cm_err_mv = -636, and failed as it should.

A 0.5 µA OTA now holds the replica shunt's drain at VCM, so the replica R_L carries (VDD - VCM)/R_L at every corner. A mirror adds δ/R_X, which the real shunt takes on when the followers switch on. The wake-up time is 13 µs at tt and 16.5 µs at ss_hot.

## A latched state with the outputs low

With the mirror at W = 4 µm and 20 kΩ of degeneration, the DC solution at 85 °C and tt had all outputs at 0.49 V, and a transient started there stayed there. When REF falls far below the CG sources, the mirror diode rises to the tail voltage and the reference-side input device enters triode. Both sides then carry the same current and the booster loses its gain. W = 8 µm lowers the diode, and the 85 °C solution is now the working one.

A latched state with the outputs at VDD remains at -40 °C. There the follower mean puts REF above the pair's input range, and the offset transconductors' inputs are out of range too. The HOLD sequence avoids it at wake-up (the wake-up bench at tt and ss_hot), and the op benches avoid it with their node sets, but a large disturbance while awake could still reach it. It stays open for the corner work.

## The shunt left saturation at 1.98 V

The supply sweep gave a shunt margin (V_DS - V_dsat) of -36 mV at 1.98 V and tt with a 4 by 2 µm shunt. The shunt current rises with VDD, so its degeneration takes more of the CG source voltage. A 32 by 2 µm shunt works in weak inversion and the margin is 61 mV (vddsweep bench, tt).

## Analyses after the co-simulated sequencer

Icarus runs once per ngspice session. Any analysis after the first one found the sequencer already used up and printed count mismatches, which void the run. The wake-up bench therefore runs a single transient. Its final values come from a second, always-awake channel in the same deck (its DC operating point and its steady 2 MHz amplitude), not from an AC run.

## Offset cases after an alter

In the offset bench, an operating point solved right after another case's alter sometimes failed to converge. Each case now sets its offset by `alterparam` and starts from a fresh parse (`reset`).

## The channel does not operate at ss_cold (open)

At ss_cold (ss, 1.62 V, -40 °C) the outputs stay at VDD, during HOLD as well as after it. The CG currents at HOLD's release are 0.18 to 0.28 µA against 6 µA at tt (wakeup bench, ss_cold), and the always-awake copy in the same deck sits at VDD too. Until the wake-up measurement checked that copy against VCM, this run reported a wake-up time of 9 µs. The supply sweep at ss_cold and ff_cold shows the booster tails out of saturation from 1.70 V, where the sweep falls into the latched state.

The cause is not found yet. Two suspects have not been checked by a run: the booster tail and pair need more than 1.62 V at -40 °C on the slow corner, and the preset OTA's PMOS mirror leaves its input pair in triode at 1.62 V and -40 °C. The corner work starts here, and every row at ss_cold stands in `signoff/pending` until then.

## Node sets tuned at tt hid the latched states

The AC-type benches started Newton from `.nodeset` values chosen at tt. At ss_cold the noise bench still landed in the latched state with the outputs at VDD and printed 49.8 dB as a noise figure, and only the ac bench checked its operating point, on OIP alone. A DC operating point in ngspice ignores the state that a preceding transient left behind (a bistable test deck returned to its metastable point after a transient had settled it), and `reset` does not reread an included file.

Each AC-type bench now includes `benches/woken.spice`, which wakes the channel from EN low through a 6 µs HOLD in a 40 µs transient, copies the end values of 39 nodes into parameters by `alterparam`, holds EN high and HOLD low, and solves the operating point after `reset` with those parameters as node sets. It prints the output common mode, the largest distance of any output from VCM (`op_worst_mv`) and the four CG currents, read from the R_L currents. The project's `operating_point_*` rows hold every output within 20 mV of VCM in the ac, noise, offset, stability and vddsweep benches. A node set on a node that no longer exists is silently ignored by ngspice, so the list must follow the cells.

## `make` stopped at the stability bench

`signoff sim` refused `kick_iq_residual_mv` (0.035 mV against a 2 mV row) as seeming to lack its unit's prefix, so the stability bench exited non-zero and `make` failed on a fresh clone. The bench now lists the residuals of its kicks in `as_printed`.

## A well-damped kick stopped the stability post

A kick whose response falls from its value at the pulse's end and overshoots once left too few lobes for the decrement, and the post stopped with an error. A better-damped channel therefore failed where it improved. The post now compares that single overshoot with the value at the pulse's end, and its tests hold a damped cosine at a damping of 0.85 and an overdamped response.
