# Notes from the datasheet runs

## The common kick's damping read negative on the schematics

The schematic run of the datasheet (`signoff sim signoff/hoalif.toml ... stability ... --corner tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2 --schematic`, from `make datasheet-schematic`) printed a common-kick damping of −0.85 at ff_cold and −0.87 at ss_cold, and a large common-kick damping of −0.86 at tt and −0.83 at ss_cold. The kicks returned all the same: the residual 5 µs after the small kick was 0.02 to 0.17 mV over the four corners.

On the schematics the common response falls from its peak (7.8 mV at ff_cold) with a step of about 0.03 mV on its way down, which is above the post's 0.1 % turning threshold. The post then finds four turns (7.8, 3.97, 4.00 and −0.62 mV at ff_cold). The widest swing is the last, and the swing decrement moves its start back to the third-last turn, so it divides the 0.03 mV step by the 4.6 mV swing after it and returns a negative decrement. The extracted run has no such step and reads 0.66 to 0.80.

Fix, not made on this branch because it lies in the stability post: start at the widest swing without stepping back past it, and take the lobe decrement where fewer than two swings follow it. The lobe decrement of the same records reads 0.63 (ff_cold) and 0.69 (ss_cold) for the small kick, and 0.69 (tt) and 0.72 (ss_cold) for the large one. The post's tests need a case with a small step before the last swing.
