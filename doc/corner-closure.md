# Corner closure

The first cut of Hoalif works at the typical corner only. This page describes the changes to the architecture that make the channel wake, stay in its working state and hold its centre frequency at every corner. Each change keeps the blocks and ports of the channel. The figures that these changes must meet are the specification's rows and the project's own rows in `signoff/hoalif.toml`.

## HOLD preset driver

While HOLD is high, every offset-loop capacitor is connected to PRE, the gate voltage of a replica shunt that carries the current of a replica R_L held at VCM. PRE must move about 16 pF (four loop capacitors and the replica gate) by about 0.75 V. EN and HOLD rise together, so the bias takes part of N_HOLD = 5 counts and the driver has about 2 µs.

The preset driver is a single-stage amplifier that compares the replica R_L's lower end with VCM and drives PRE directly. Its tail carries about 10 µA and is switched on only while HOLD is high, so it costs nothing once the channel is awake and slews PRE at about 0.6 V/µs. Its input pair is degenerated, so that its transconductance stays low while its tail current stays high. The loop (driver, replica shunt, replica R_L) then has its dominant pole at PRE, set by the 16 pF there, and its second pole at the replica R_L node. The driver's phase margin is measured by a loop break in its own bench at every corner, and must be at least 45 degrees.

The offset transconductors must not load PRE while HOLD is high. Their mirror header is switched off while HOLD is high as well as while EN is low.

## HOLD state of the cross resistors

While HOLD is high the followers are off, so each R_X carries no current, while awake it carries δ/R_X′ into its CG source. Without that current the outputs sit about 140 mV below VCM during HOLD and step at release. While HOLD is high, a PMOS current source therefore feeds each CG source with δ/R_X′. It is mirrored from the current that sets δ and scaled by the ratio of the divider resistance to R_X′, both res_high_po, so that it follows δ/R_X′ over corners. At HOLD's release the outputs must move by no more than 10 mV.

## Window detector

At 1.62 V and −40 °C the channel has DC states with the outputs at VDD (the follower mean lifts the boosters' reference out of the pair's range), and a large blocker can leave the outputs near VSS for tens of microseconds. A clamp on the boosters' reference is not used, because where it engages the ring's common mode regenerates.

A window detector in its own cell, `hoalif_window`, senses the mean of the four outputs on transistor gates, with no resistive load on the outputs. An NMOS-input comparator fires when the mean is above VCM + 0.3 V and a PMOS-input comparator when it is below VCM − 0.3 V. Either one forces the channel's internal HOLD state (followers off, boosters on the bias replica, loop capacitors preset), through an OR with the HOLD pin. The internal HOLD clears once the mean is back within about VCM ± 0.1 V and at least about 3 µs have passed, set by an RC of kit devices, so that the preset completes before the channel is released. The detector is idle in normal operation, because the quadrature outputs' mean does not move with the signal, and it draws at most 3 µA.

The offset transconductors must correct in the right direction for any output level from VSS to VDD. Each uses a PMOS input pair, with the mirror's diode on the sense side, so that an input above the pair's range turns its device off instead of reversing the correction. The rotation inputs use the same pair.

A `recover` bench starts the channel in each latched state (outputs at VDD, outputs near VSS) at every corner and prints the time to return within 1 dB and 10 mV of its working point. The project's row holds it at 25 µs at most.

## Regulated load top

The centre frequency is f_c ≈ |k|·a·G_X/(2π·C_L), where k = Y_cg/(Y_cg + Y_ext) is the share of each R_X current that the boosted CG passes. k follows the CG current (VDD − VCM)/R_L, which spans 3.5 to 7.7 µA over the corners, and the temperature. The four R_L therefore hang from a regulated top, V_TOP = VCM + I0·R_REP, where R_REP is a res_high_po of the same width as R_L. The CG current is then I0·R_REP/R_L, which follows neither VDD nor the resistor corner.

A new cell, `hoalif_top`, holds the regulator and I0. The regulator is an error amplifier with a PMOS pass device. Its pass device needs about 0.12 V at ss_hot and 1.62 V, and it must cross over well above the offset loops' 80 kHz, because it is in series with them in the common mode. I0 rises with temperature, so that the CG device's weak-inversion g_m, and with it |k|, holds over temperature. An I0 set by a voltage across a poly resistor follows T/R, which brings about a tenth of the resistor spread back. I0 is made as independent of the resistor as the kit allows, for example by combining a part from IREF with a temperature-proportional part.

The preset replica's R_L hangs from the same top, so that the preset follows it. R_L falls from 150 kΩ to about 80 kΩ, with R_X, the load capacitors and the cross resistors' lead capacitors scaled, and the boosters get a faster compensation and about 20 % more tail current. The load capacitor stays mostly an nfet_01v8 gate capacitor. The target is f_c within 1.575 to 2.375 MHz at the four corners and at the crossings, with 2f_c/BW ≥ 3.

## Power-down of the reference

While EN is low the IREF pin carries no current, because a chip's shared bias generator does not see EN. A series switch opens the IREF diode instead of shorting the pin to VSS, and the power-down bench keeps the reference on.
