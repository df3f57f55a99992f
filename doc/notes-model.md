# Model notes

Each entry is a failure met while fitting the real-number model to the channel, with its cause and the fix. Runs named by a bench and a corner are `signoff sim signoff/hoalif.toml model --corner CORNER --samples 0`. Runs named as trials were copies of the block decks run by hand in ngspice on the netlists of such a run, with the model's equations solved outside the project, and are not committed.

## The offset loops' low-pass loads each output

The first load deck held only the load cell, the CG drains and the ADC capacitor. It gave R_L = 75.8 kΩ at ss_hot, and the model read 108.5 dBΩ against the channel's 107.3 dBΩ (trial, ss_hot). Each offset loop low-passes its own output through a 550 µm res_high_po and a MIM capacitor (about 300 kHz), and at 2 MHz that resistor loads the output with about 1.8 µS, 12 % of 1/R_L. The load deck now carries the four offset loops on the outputs, held in HOLD on their operating gates so that they do not close around the held sources, and the model read 106.6 dBΩ.

## The CG drain's conductance was counted twice

With the input quad in the load deck and its sources held still, its drain conductance (0.67 µS at ss_hot) was taken as part of 1/R_L. In the channel that current enters the CG source and is passed back to the drain with the split k, so most of it does not load the output. The load deck now reads the quad's source current separately, the model puts g_ds between the output and the CG source, and the gain error at ss_hot went from -0.8 dB to -0.08 dB (trial, ss_hot).

## The preset is not first-order

The model's HOLD preset first took its time constant from the 1/e point of the woken record's common mode. The preset slews for about a microsecond and then settles slowly, so at ss_cold the model still had 39 mV of common-mode error at the release and woke in 11.8 µs, where the wakeup bench reads 8.0 µs (model bench, ss_cold). The time constant is now the one that brings the common mode within 5 mV of its held level when the record does, and the model wakes in 8.0 µs at ss_cold.

## The offset loops' rotation input moves the centre

With the offset loop modelled as an integrator on its own output alone, the model's centre sat 1.1 to 1.2 % above the channel's at every corner (model bench, all four corners). At 2 MHz the loop's shunt current per volt is not yet a pure integrator (its loop gain is about 0.01 at 45 degrees at ss_hot), and the rotation input, driven by the other path's low-passed outputs, has -0.90 - j0.38 times the gain of the sense input. The offset deck now measures both at 2 MHz and the low-pass corner of each loop's own output, and the centre error fell to 0.5 to 0.7 % (model bench, all four corners).

## The window detector does not hold at power-up

The window detector's timer was expected to hold the internal HOLD about 7 µs after a wake. In the woken record of the model bench the timer's hold (`xwin.timb`) never rises after EN at any of the four corners, and the wakeup bench at tt releases the internal HOLD at 9.50 µs, the HOLD pin's own release. The model keeps a window hold counted from EN as a parameter (`T_WINDOW_US`), and the bench sets it from the woken record, where it is 0 at every corner.
