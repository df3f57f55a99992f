Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, the limits and the plan. A second reading of the plan later added four cases (R1 to R4). Each row gives the failing case, its severity, the fix and the bench that covers it, with what that bench showed on the schematic at the typical corner in the sign-off run that ``make test`` makes. The ``boostnoise`` figure comes from ``signoff sim signoff/hoalif.toml boostnoise --corner tt --samples 0``, because no row uses that bench. Results at the other corners wait for the corner work, and the rows that miss there are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result at tt
   * - D1
     - A cross resistor driven straight from an output loads that output, so Q stays under 1 and the image rejection under 7 dB.
     - Serious
     - Each R_X is driven by a source follower on its output.
     - ``ac``: 17.8 dB of image rejection.
   * - D2
     - With followers, every link of the ring is positive for the common mode, so the outputs latch within a microsecond.
     - Serious
     - All four boosters take their reference from the mean of the follower outputs less δ.
     - ``stability`` kicks: the common kick returns with a damping of 0.64 and 0.21 mV left after 5 µs, the I-against-Q kick with 0.85 and 0.03 mV. ``wakeup`` reaches its final values.
   * - D3
     - Poly resistance and MIM together spread R·C by 1.80 against the window's 1.67.
     - Serious
     - The nfet_01v8 gate capacitor carries about 1.3 pF of each output's capacitance, with source, drain and body at VSS.
     - ``ac``: 1.94 MHz. At ss_hot 1.33 MHz and at ff_cold 2.70 MHz, both outside the window (pending).
   * - D4
     - At 16 µA the boosters alone give an F - 1 of 3.0.
     - Serious
     - 24 µA boosters with long, degenerated mirror loads.
     - ``boostnoise``: 13.6 nV/√Hz at 2 MHz, above the plan's 10 nV/√Hz. ``noise``: 6.03 dB.
   * - D5
     - A preset fixed by IREF leaves 0.3 V to settle and misses 25 µs.
     - Serious
     - The preset is the gate of a replica shunt whose replica R_L is held at VCM by an OTA, plus δ/R_X.
     - ``wakeup``: 13 µs.
   * - D6
     - A plain transconductor makes the offset loop several MHz wide.
     - Serious
     - About 0.5 µS from pairs at 20 nA a side.
     - ``stability``: the four offset loops broken together cross at 76 kHz with 78 degrees.
   * - D7
     - Per-output integrators see a 76 degree rotated plant and ring slowly.
     - Serious
     - A second pair senses Q times the other path's output, low-passed at 300 kHz (R2).
     - ``offsetstep``: settled within 5 mV 6.2 µs after release. ``stability``: each offset loop broken alone reads 160 degrees, where the other three hold its DC gain near 1.
   * - D8
     - No CG-source level satisfies both the shunt and the booster at the cold corners.
     - Serious
     - δ near 30 mV, a degenerated weak-inversion shunt, a 300 µm pair with its well on the tail and a wide tail.
     - ``vddsweep`` over 1.62 to 1.98 V: least margins of 61 mV (shunt), 177 mV (pair) and 299 mV (tail). The cold corners and the pair at ss_hot miss (pending).
   * - D9
     - At wake-up the follower mean puts the boosters' reference out of range and stalls the start.
     - Serious
     - While HOLD is high the followers are off and the boosters take a bias replica.
     - ``wakeup`` from EN low: CG currents of 6.0 to 6.6 µA at HOLD's release.
   * - D10
     - The boosters' common mode is weakly damped and a single break hides it.
     - Serious
     - 5 pF with a 15 kΩ lead resistor, found by kicking the common mode and breaking both boosters of a path. The first cut with 1 pF oscillated.
     - ``stability``: 49.8 degrees with both boosters of a path broken and 74 degrees for one. Common kick damping 0.64.
   * - D11
     - The follower sink and the CG leave saturation below VCM - 0.2 V.
     - Minor
     - Bench tones stay within ±0.2 V.
     - ``wakeup`` tone: 0.13 V differential.
   * - D12
     - A 7 µA follower cuts off on a 0.2 V swing.
     - Minor
     - 10 µA followers, with 1/gm counted in R_X'.
     - ``ac``.
   * - D13
     - A shunt left on under HOLD draws tens of µA in sleep.
     - Minor
     - EN low pulls every shunt gate off, cuts the offset-loop mirrors and the followers, and holds the floating nets at VSS.
     - ``powerdown``: 0.22 µA at 85 °C.
   * - D14
     - A slow reference divider brings back the common-mode gain.
     - Minor
     - 12.5 kΩ divider output.
     - ``stability`` common kick, as D2.
   * - R1
     - A channel stalled after HOLD's release is judged against its own flat end and passes the wake-up row.
     - Serious
     - The final values are an always-awake copy's operating point and steady 2 MHz amplitude in the same run. A record that ends away from them reports the full record as t_wake.
     - ``wakeup``: ends 0.0 dB and 0.0 mV from the awake copy. The measurement's tests include a channel that never settles.
   * - R2
     - The rotation inputs feed back positively at 2 MHz and raise the gain by 1.5 dB.
     - Serious
     - The rotation inputs are low-passed at about 300 kHz.
     - ``ac`` with the rotation inputs tied to VCM, in a one-off run of the first cut, moved the gain by 0.05 dB and the bandwidth by less than 0.1 %.
   * - R3
     - Booster lag narrows the bandwidth and no row measures it.
     - Serious
     - MIM leads across R_X, and the project's ``bandwidth`` row.
     - ``ac``: 0.98 MHz. At ss_hot 0.53 MHz and at ff_cold 1.59 MHz (pending).
   * - R4
     - Nothing checks that ready rises after the channel has settled.
     - Serious
     - The wake-up bench prints the ready time and its margin over the settling time. The project's rows ``wakeup_ready_after_settle`` and ``wakeup_ready_time`` hold them. N_SETTLE is 12 counts until the slowest corner sets it.
     - ``wakeup``: ready at 19.3 µs, 6.3 µs after the channel settled.
