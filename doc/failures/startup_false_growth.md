# Start-up bench failing on levels it cannot resolve

## What we saw
With the growth gate added, the startup bench failed at tt and ss_hot (schematic) on modes near -186 to -219 dBm that grew by 0.00005 to 2.4 dB, and on the common-mode output at -86 dBm, which grew by 1.7 dB at ss_hot.

## Cause
The common-mode output still carried the settling of the unit cascode gates (10 pF on 8 kohm, 80 ns), a slope in the window rather than a tone. The unit-to-unit modes near -190 dBm were far below what the solver resolves (vntol), so their growth was round-off.

## Fix
- The cascode gate capacitor C1 is 2 pF (16 ns), since the larger one did nothing for k_cm.
- The level in each window is taken after removing its straight-line fit, so a settling bias no longer counts while a tone of 100 MHz or more keeps nearly all of its power.
- The floor is a sine of the deck's vntol, which the deck sets to 100 nV (-130 dBm). We first took the larger of that and the differential level before the kick, but a circuit made asymmetric by a fault already rings from the ramp there (-94 dBm with 400 fF across one unit), which hid its modes.
- A growth must exceed 0.01 dB (a time constant of 43 us) to fail the bench.
