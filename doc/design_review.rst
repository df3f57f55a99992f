Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, the limits and the plan (D1 to D14). A second reading of the plan added four cases (R1 to R4). The review of the first cut added C1 to C11, the plan's own review of those repairs P1 to P6, and the review of the corner-closure changes in ``doc/corner-closure.md``, by a reviewer who saw only the specification and the changed plan, Q1 to Q10. Each row gives the failing case, its severity, the fix and the bench that covers it, with what that bench showed in the sign-off run of ``make test`` (``signoff run signoff/hoalif.toml``) at the four corners tt, ss_hot, ff_cold and ss_cold, with the input quad, boosters and offset loops extracted from their layout. Figures quoted for one corner name it. The ``boostnoise`` and ``swing`` figures come from ``signoff sim signoff/hoalif.toml boostnoise swing --corner tt,ss_hot,ff_cold,ss_cold --samples 0``, because no row uses those benches, and the crossings are in ``doc/corners.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D1
     - A cross resistor driven straight from an output loads that output, so Q stays under 1 and the image rejection under 7 dB.
     - Serious
     - Each R_X is driven by a source follower on its output.
     - ``ac``: 17.5 to 17.9 dB of image rejection over the corners, and at least 17.2 dB over the 20 mismatch samples of each corner.
   * - D2
     - With followers, every link of the ring is positive for the common mode, so the outputs latch within a microsecond.
     - Serious
     - All four boosters take their reference from the mean of the follower outputs less δ.
     - ``stability`` kicks in all four ring modes (C5): the common kick returns with a damping of at least 0.66 and at most 0.17 mV left after 5 µs, the I-against-Q kick with at least 0.82 and 0.03 mV. ``wakeup`` reaches its final values at every corner.
   * - D3
     - Poly resistance and MIM together spread R·C by 1.80 against the window's 1.67.
     - Serious
     - The nfet_01v8 gate capacitor carries about 1.3 pF of each output's capacitance, with source, drain and body at VSS.
     - ``ac``: 1.577 MHz (ss_hot) to 2.373 MHz (ff_cold), with the regulated load top of C4.
   * - D4
     - At 16 µA the boosters alone give an F - 1 of 3.0.
     - Serious
     - 24 µA boosters with long, degenerated mirror loads.
     - ``boostnoise``: 11.1 to 18.5 nV/√Hz at 2 MHz over the corners, above the plan's 10 nV/√Hz. ``noise``: 5.94 to 6.54 dB.
   * - D5
     - A preset fixed by IREF leaves 0.3 V to settle and misses 25 µs.
     - Serious
     - The preset is the gate of a replica shunt whose replica R_L is held at VCM by an OTA, plus δ/R_X.
     - ``wakeup``: 7.5 to 8 µs, with the preset driver of C1.
   * - D6
     - A plain transconductor makes the offset loop several MHz wide.
     - Serious
     - About 0.5 µS from pairs at 20 nA a side.
     - ``stability``: the four offset loops broken together cross at 40 kHz (ss_hot) to 104 kHz (ff_cold) with at least 79 degrees. The transconductor tails rose to 70 nA when R_L fell to 70 kΩ.
   * - D7
     - Per-output integrators see a 76 degree rotated plant and ring slowly.
     - Serious
     - A second pair senses Q times the other path's output, low-passed at 300 kHz (R2).
     - ``offsetstep``: settled within 5 mV 2.6 to 5.5 µs after release. ``stability``: each offset loop broken alone reads 158 to 160 degrees, where the other three hold its DC gain near 1.
   * - D8
     - No CG-source level satisfies both the shunt and the booster at the cold corners.
     - Serious
     - δ near 30 mV, a degenerated weak-inversion shunt, a 300 µm pair with its well on the tail and a wide tail.
     - ``vddsweep`` over 1.62 to 1.98 V, read from replica probes because the drawn cells renumber their devices: least margins of 78 mV (shunt, ss_cold), 88 mV (pair, ss_hot) and 213 mV (tail, ff_cold). The shunt degeneration fell to 12 kΩ with R_L at 70 kΩ.
   * - D9
     - At wake-up the follower mean puts the boosters' reference out of range and stalls the start.
     - Serious
     - While HOLD is high the followers are off and the boosters take a bias replica.
     - ``wakeup`` from EN low: CG currents of 5.6 to 6.6 µA at HOLD's release over the corners.
   * - D10
     - The boosters' common mode is weakly damped and a single break hides it.
     - Serious
     - 5 pF with a 15 kΩ lead resistor, found by kicking the common mode and breaking both boosters of a path. The first cut with 1 pF oscillated.
     - ``stability``: 48.0 degrees (ff_cold) to 62.0 degrees (ss_hot) with both boosters of a path broken, a break whose open loop encircles -1 twice, and 65 to 79 degrees for one booster, whose open loop is stable. The compensation is now 2.05 pF with 22.7 kΩ.
   * - D11
     - The follower sink and the CG leave saturation below VCM - 0.2 V.
     - Minor
     - Bench tones stay within ±0.2 V.
     - ``wakeup`` tone: 0.13 V differential. ``swing``: a 3 µA wanted tone swings the outputs by 0.17 to 0.23 V, and the CG current falls close to zero at the peaks at tt and ff_cold (Q2).
   * - D12
     - A 7 µA follower cuts off on a 0.2 V swing.
     - Minor
     - 10 µA followers, with 1/gm counted in R_X'.
     - ``swing``: each follower keeps at least 1.5 µA (ff_cold) over the full tone.
   * - D13
     - A shunt left on under HOLD draws tens of µA in sleep.
     - Minor
     - EN low pulls every shunt gate off, cuts the offset-loop mirrors and the followers, and holds the floating nets at VSS.
     - ``powerdown``: 0.011 to 0.38 µA at 85 °C over the corners, with the reference kept on (C8).
   * - D14
     - A slow reference divider brings back the common-mode gain.
     - Minor
     - 12.5 kΩ divider output.
     - ``stability`` common kick, as D2.
   * - R1
     - A channel stalled after HOLD's release is judged against its own flat end and passes the wake-up row.
     - Serious
     - The final values are an always-awake copy's operating point and steady 2 MHz amplitude in the same run. A record that ends away from them reports the full record as t_wake.
     - ``wakeup``: ends 0.0 dB and 0.0 mV from the awake copy at every corner. The awake copy is woken through its own HOLD in the same record (C3). The measurement's tests include a channel that never settles.
   * - R2
     - The rotation inputs feed back positively at 2 MHz and raise the gain by 1.5 dB.
     - Serious
     - The rotation inputs are low-passed at about 300 kHz.
     - ``ac`` with the rotation inputs tied to VCM, in a one-off run of the first cut, moved the gain by 0.05 dB and the bandwidth by less than 0.1 %.
   * - R3
     - Booster lag narrows the bandwidth and no row measures it.
     - Serious
     - MIM leads across R_X, and the project's ``bandwidth`` row.
     - ``ac``: 0.74 MHz (ss_hot) to 1.17 MHz (ff_cold). The lead capacitors were removed with the regulated top (C4).
   * - R4
     - Nothing checks that ready rises after the channel has settled.
     - Serious
     - The wake-up bench prints the ready time and its margin over the settling time. The project's rows ``wakeup_ready_after_settle`` and ``wakeup_ready_time`` hold them. N_SETTLE is 12 counts until the slowest corner sets it.
     - ``wakeup``: ready at 19.3 µs, 11.3 to 11.8 µs after the channel settled at every corner, so N_SETTLE stays at 12.
   * - C1
     - The HOLD preset OTA (0.4 µA) cannot move about 16 pF on PRE in the 2 µs that N_HOLD leaves after the bias. At ss_cold PRE reaches 0.54 of 0.76 V, the shunts carry 0.2 µA and the outputs stay at VDD. During HOLD R_X carries no current, so the outputs sit 140 mV under VCM and overshoot at release.
     - Serious
     - A 10 µA degenerated preset driver, on only during HOLD, whose loop is shown stable by a loop break. The replica shunt sits at the CG sources' level. During HOLD each CG source is fed with δ/R_X, and the replica carries the same feed. The offset transconductors stay biased during HOLD, because switching them off kicked the shunts at release.
     - ``wakeup`` at every corner: PRE within 0.18 mV of its target at release, the output mean within 13 mV of VCM during HOLD and within 7.3 mV of its final value 1 µs after release, awake in 7.5 to 8 µs. ``preset``: at least 93 degrees (project row ``preset_stability``).
   * - C2
     - At 1.62 V and -40 °C a DC state with the outputs at VDD is stable (REF above the pair's range, booster tails collapsed, offset transconductors out of range). A blocker can hold the outputs near VSS for 30 µs.
     - Serious
     - The window detector ``hoalif_window`` compares REF with its bias replica VREP and re-enters the HOLD state for about 7 µs while REF is out of VREP ± 0.12 V. The offset transconductors keep the right sign from VSS to VDD on their sense input (Q1).
     - ``recover``: the channel returns from the outputs at VDD in 3 to 5 µs and from the outputs near VSS in 1.5 to 5 µs at every corner (project row ``recover_time``, at most 25 µs).
   * - C3
     - Every bench that starts from a DC operating point lands in the latch at ss_cold, and the noise bench printed 49.8 dB there. Only the ac bench checked its operating point, on OIP alone, with node sets tuned at tt.
     - Serious
     - Each AC-type bench wakes the channel from EN low through HOLD in a 40 µs transient and seeds the operating point from its end (``benches/woken.spice``). It prints the four outputs' common mode, the largest distance of any output from VCM and the CG currents.
     - Project rows ``operating_point_ac``, ``_noise``, ``_offset``, ``_stability``, ``_vddsweep`` and ``_regulator``: every output within 5.8 mV of VCM at every corner. A mismatch sample at ff_cold first landed in the latch through ngspice's source stepping, and the seeds now cover the regulator and window nets (17.2 to 18.0 dB over that corner's 20 samples).
   * - C4
     - f_c follows the CG current split k, not only R·C: k spans 0.61 to 0.88 because the booster gain at 2 MHz is 3.6 and the CG current (VDD - VCM)/R_L spans 3.5 to 7.7 µA.
     - Serious
     - The four R_L hang from a regulated top 0.40 to 0.50 V above VCM (``hoalif_top``); R_L 70 kΩ and R_X 17.8 kΩ at W = 0.35 µm; no lead capacitors; a faster booster. Twelve attempts are recorded in the design notes.
     - ``ac``: 1.577, 1.907, 2.373 and 1.824 MHz at ss_hot, tt, ff_cold and ss_cold, inside the 1.575 to 2.375 MHz target. Bandwidth 0.74 to 1.17 MHz, 2f_c/BW at least 4.0. The crossings are in ``doc/corners.md``.
   * - C5
     - The booster margins came from breaks whose open loop is unstable, and the kicks excited only two of the four ring modes.
     - Serious
     - Kicks in all four ring modes, small and large (about 0.2 V at the outputs), with damping rows at every corner. Each loop margin is printed with the number of times its return ratio encircles -1, counted over the whole frequency axis.
     - ``stability``: a single booster break has a stable open loop (no encirclement) and 65 to 79 degrees. The path-pair break encircles -1 twice, as its two open-loop poles in the right half-plane require of a stable closed loop. Damping of at least 0.66 (common), 0.82 (I against Q), 0.23 (wanted) and 0.28 (image), the sequence modes being the filter's own complex pole.
   * - C6
     - ``make`` failed on a fresh clone: the stability bench's 0.035 mV residual seemed to lack its unit's prefix, and a met row stood in the pending list.
     - Serious
     - The residuals are listed in ``as_printed``, and the pending list holds only what is unbuilt.
     - ``make`` and ``.ci/run`` on a clean clone.
   * - C7
     - Size notes disagreed with the netlist (booster tail, δ, MDX, preset OTA current).
     - Minor
     - Each note was corrected as its cell changed: tail about 21 µA, δ near 28 mV, the HOLD feed at 0.74 of the δ sink, a 10 µA preset driver.
     - Reading of the schematics.
   * - C8
     - In power-down the bias block shorted IREF to VSS, so a reference that stays on sank its 5 µA there.
     - Minor
     - A series switch opens the IREF diode, and a PMOS holds the open pin at VDD. The bench's reference stays on, with a compliance limit.
     - ``powerdown``: 0.011 to 0.38 µA at 85 °C.
   * - C9
     - No wire loads on VCM, ENB, HOLD, HOLDB or the rotation nets, and no well diode on the pair's N-well.
     - Minor
     - Wire loads on VCM, ENB, HOLD, HOLDB, the internal HOLD and the four rotation nets. The booster is drawn and extracted, so its TAIL carries the extracted wiring capacitance. The N-well junction itself is not modelled as a diode.
     - Every channel bench.
   * - C10
     - File headers summarised ports and timing, the ``optran`` comment stood in four benches, and tones with a phase entered the operating point as DC.
     - Minor
     - Short titles, one ``optran`` in ``benches/woken.spice``, the wake-up bench's Q tone delayed by a quarter period instead of a phase, and the swing bench's tone ramped and gated off during the wake.
     - Reading of the sources.
   * - C11
     - The stability post stopped with "too few peaks" on a well-damped kick.
     - Minor
     - The damping is taken from successive peak-to-peak swings, starting at the largest, or from the single overshoot, and an overdamped kick reads 1.
     - ``tests/measure_test.tcl``: a single overshoot, a ring on a slow drift and a ring behind a small first turn, each with its known damping.
   * - P1
     - HOLD left out the δ/R_X current, so release stepped the outputs by about 140 mV.
     - Serious
     - As C1.
     - ``wakeup``: within 7.3 mV 1 µs after release.
   * - P2
     - A clamp on REF undoes the common-mode neutralisation.
     - Serious
     - No clamp: the window detector of C2.
     - ``recover``, as C2.
   * - P3
     - The preset driver has about 2 µs, not 3.
     - Serious
     - 10 µA of slew, as C1.
     - ``wakeup``: PRE error at release printed, at most 0.18 mV.
   * - P4
     - A constant CG current does not fit at 1.62 V.
     - Serious
     - The top is held 0.40 to 0.50 V above VCM, and R_L fell to 70 kΩ for more CG current in that headroom.
     - ``regulator``: VTOP at 1.40 to 1.50 V, at least 63 degrees and 650 kHz. ``ac`` as C4.
   * - P5
     - The bandwidth window admits image rejection under 14 dB.
     - Minor
     - 2f_c/BW of at least 3 is held with the bandwidth row.
     - ``ac``: 2f_c/BW of 4.0 (ff_cold) to 4.3 (ss_hot).
   * - P6
     - Netgen drops only fully shorted dummies, and the core needs its own lock.
     - Minor
     - Each dummy has every terminal on its group's body net (VSS, or TAIL and VDD for the PMOS groups). ``signoff/hoalif_core.limits.toml`` is copied from the lock.
     - ``signoff run signoff/hoalif_core.toml``: DRC and LVS pass on the three cells and the core.
   * - Q1
     - A PMOS-input offset transconductor cannot conduct with its input at VCM at 1.62 V and -40 °C.
     - Serious
     - The NMOS pairs were kept. Their correction has the right sign from VSS to VDD on the sense input. The rotation pair enters triode with both its inputs above about 1.1 V, a range the window detector mostly covers.
     - ``recover`` at every corner. The rotation limit is recorded in the design notes.
   * - Q2
     - A load top that follows T·R leaves only 28 mV above a +0.2 V output when cold.
     - Serious
     - The top is held 0.40 to 0.50 V above VCM.
     - ``regulator``; ``swing``: the CG current still reaches near zero at the peaks of a ±0.2 V tone at tt and ff_cold, because R_L at 70 kΩ needs twice the signal current. No row holds the swing yet.
   * - Q3
     - An output-mean window cannot see the upper latched state when cold.
     - Serious
     - The detector compares REF with VREP.
     - ``recover``, as C2.
   * - Q4
     - An I0 mixed from IREF and a T/R part cannot reach the f_c target.
     - Serious
     - No IREF part. The spread is closed with the faster booster, the larger CG current and the narrow resistors.
     - ``ac``, as C4.
   * - Q5
     - Opening the IREF pin drives the bench's ideal source into junction breakdown.
     - Serious
     - The pin is held at VDD while EN is low, and the bench's reference saturates near its supply.
     - ``powerdown``, as C8.
   * - Q6
     - The internal HOLD may never end if the mean during HOLD is off.
     - Serious
     - The replica carries the HOLD feed, and the internal HOLD ends on its timer.
     - ``wakeup`` and ``recover`` print the mean during HOLD: within 13 mV of VCM.
   * - Q7
     - The HOLD feed was scaled to δ/R_X′ rather than δ/R_X.
     - Minor
     - The feed follows the ratio of the divider's output to R_X.
     - ``wakeup``: release within 7.3 mV.
   * - Q8
     - The replica shunt's drain sat at VCM, not at the CG sources' level.
     - Minor
     - A cascode copied from a follower holds it a follower V_GS under VCM.
     - ``wakeup``: mean during HOLD within 13 mV of VCM.
   * - Q9
     - Followers not rescaled with R_L, and a supply budget past 200 µA.
     - Minor
     - R_X′ is about 22 kΩ, so the 10 µA followers keep at least 1.5 µA at full swing.
     - ``supply``: 184 µA at tt. ``swing``: follower currents as D12.
   * - Q10
     - A very-low-current offset pair compresses under a full-scale tone.
     - Minor
     - Not changed: the pairs are not degenerated. The wake-up bench runs with a 0.13 V differential tone.
     - ``wakeup``: 7.5 to 8 µs. A full-scale tone during the wake-up is not run.

Review of the signed-off channel
--------------------------------

The signed-off channel was read again from its netlists and its sign-off run (S1 to S8, the plan's section "Beyond the specification"). The repairs were made before the load, load top, bias and window detector were drawn, and the figures below come from the channel with every analog block drawn and extracted: all from the sign-off run of ``make test`` (``signoff run signoff/hoalif.toml`` and ``signoff run signoff/hoalif_core.toml``) on the final sources, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - The stated ±0.2 V swing is not there: at ss_cold a nominal ±0.2 V tone compresses 1.1 dB with HD3 of −33 dBc, because the CG bias (5.7 to 6.9 µA) is smaller than the load's signal current at the peaks.
     - Serious
     - A bleed source for the full swing needs 18 to 24 µA, which the 200 µA row cannot hold, so the datasheet states the swing the circuit has, and the reason: the CG current, not the follower sinks.
     - ``swing``: a post prints the output level at which the gain of a 2 and a 2.5 MHz tone first moves by 1 dB, HD3 at half that level, and the CG, follower and sink headroom there; row ``output_swing`` (at least 100 mV) at every corner. 1 dB levels of 116.9, 108.0, 159.8 and 109.1 mV at tt, ss_hot, ff_cold and ss_cold (the lower of the two tones), HD3 at half that level of −49.1 dBc or lower; at the 1 dB level the CG current falls to 0.23 to 1.6 µA at its trough, while the sinks keep at least 80 mV and the followers at least 3.7 µA.
   * - S2
     - Mismatch left outputs up to 26.4 mV from VCM, from the offset loop's W 1, L 4 sense pair, rotation pair and mirror.
     - Serious
     - The pairs are W 4, L 16 (16 times the gate area at the old W/L) and the mirror W 1, L 4; the offset loop is redrawn, and the load's gate capacitors went from W 32 to W 28.6 to keep each output's capacitance and centre the band.
     - ``ac`` over 20 samples a corner, row ``output_offset_mismatch`` (at most 15 mV, 15 % of the swing row). At most 9.9, 10.1, 11.2 and 14.7 mV. The mirror went back to W 1, L 4 and the pairs to W 4, L 16 (the design notes give why), so the mirror's mismatch still adds to the figure. The offset loops settle more slowly after HOLD's release than before (3.8 to 5.5 µs) (``offsetstep``: 5.9, 7.5, 5.0 and 6.3 µs, limit 10 µs).
   * - S3
     - VTOP left the regulator's pass device 124 mV at ss_hot, against a V_dsat near 110 mV.
     - Serious
     - ``vddsweep`` reads every device group that must stay saturated, with a 50 mV row on each. The pass device missed its row (24.8 mV at ss_hot), and was widened to W 240 in L 0.35 fingers rather than lowering VTOP, which would have cut the swing at ss_hot.
     - ``vddsweep``, rows ``cg_saturation``, ``follower_saturation``, ``sink_saturation``, ``mirror_saturation``, ``pass_saturation``, ``window_saturation`` and ``preset_saturation``: every group keeps at least 50 mV at every corner; the least are the pass device's 51.8 mV at ss_hot and the shunts' 68.7 mV at ss_cold. ``regulator``: 57.6 to 63.1 degrees, 632 kHz to 1.26 MHz.
   * - S4
     - The model's planted fault moved no figure of the model.
     - Serious
     - Row ``model_centre_frequency`` (1.5 to 2.5 MHz) on the model bench, and a second named fault on the half-size load capacitor patch, which now halves the capacitors in the schematic and in the drawn load alike.
     - ``model``: 1.927, 1.595, 2.384 and 1.865 MHz. With the patch, a run by hand at tt read 2.68 MHz for the channel and 2.74 MHz for the model; the sign-off run's fault check catches a W 21 capacitor fault (``fault_model_centre_small``); the half-size case moves the model's peak past 3 MHz at ff_cold, where the model bench stops with an error instead of a failing figure, and it stands in ``signoff/pending``.
   * - S5
     - At sf, −40 °C and 1.62 V the stability post refused the break of all four offset loops, whose return ratio starts negative.
     - Minor
     - The post takes a return ratio that starts within 45 degrees of ±180 and judges it by its encirclement count, which must be odd and positive.
     - ``tests/measure_test.tcl``: a negative start with an open-loop pole gives its known margin, and a negative start without one, or an inverted return ratio, fails. ``make crossings`` on the committed sources measured every stability margin at all seven crossings, at sf_cold_low_supply 55.9 degrees for the boosters and 69.9 for the offset loops (Crossings, "Results").
   * - S6
     - Figures in the documents traced to no run: the CG source level, the window detector's threshold and timer, the current split at tt.
     - Minor
     - Every woken bench prints the CG sources' level; the window detector's trip points and hold come from ``core_window``; the split comes from the model bench's ``model_k_ip``.
     - ``ac``: the CG sources sit at 0.278, 0.289, 0.261 and 0.234 V. ``core_window`` in ``signoff run signoff/hoalif_core.toml``: upper trip 167.3, 184.4, 150.4 and 158.1 mV above VREP, lower trip 168.8, 186.9, 151.5 and 172.6 mV below, hold 4.75, 5.16, 4.26 and 5.34 µs. ``model``: 0.885 at −13.3° at tt.
   * - S7
     - The stretch row ``core_area`` sat in the channel's configuration, which lists no ``hoalif_core``, so it read nothing.
     - Minor
     - The lock moved the row to the core's configuration, and the project copies the lock.
     - ``signoff run signoff/hoalif_core.toml``: 274,737 µm² for the placed core with every block drawn.
   * - S8
     - Supply rejection was not characterised.
     - Minor
     - A ``psrr`` bench puts 1 V of AC on VDD alone, with the channel woken as in ``ac``, and prints the differential and common-mode output at 100 kHz and 2 MHz.
     - Row ``supply_rejection`` (at most −29 dB, the measured worst) over 20 samples a corner. At most −29.2, −34.2, −30.0 and −29.8 dB; the common mode −15.3 to −22.2 dB at 100 kHz and −6.4 to −8.5 dB at 2 MHz.
   * - N1
     - At ff, 1.62 V and 85 °C the noise figure is 7.16 dB.
     - Serious
     - None landed; low-threshold booster mirrors met it but moved other rows.
     - Row ``noise_figure_hot``: pending at 7.16 dB.
