# Convergence runs of the ramp stopped at clock corners

## What we saw
`make convergence-ladder` reruns the ramp bench at tt with a tenfold tighter reltol and with half the transient step. Both runs stopped and the bench exited non-zero, so no figure of the ramp could be compared (doc/records/convergence_ladder.md):

- with half the step, after 122 s of ngspice CPU, with "Timestep too small; time = 2.187e-07" on the package node vdd_package;
- at reltol 1e-6, with "Timestep too small; time = 7.813e-07" on the behavioural source that drives unit_en_3.

The same bench at its own step and reltol ran through at the four locked corners and ff_hot_low in the last two CI runs, and at tt in the base run of the same record. The level start-up runs of the record converged.

## Cause
The ramp's 32 MHz clock is an analog PULSE source with 100 ps edges ahead of the controller's input bridge. ngspice sets a breakpoint at every corner of a PULSE source and cuts its step there, four times a clock period. Both stops fall on such corners, at the end of a falling edge of the clock: 218.7 ns is 15 ns after bias_en rose, while the bias lines were still falling from vdd, and 781.3 ns is a clock period after level 3's enables came on. This is the failure of the start-up kick's PWL corners again (failure note on the start-up kick).

## Fix
Not made yet. The fix that served the kick would serve here too: a clock without corners, such as a sine through the input bridge's threshold, or a digital source that sets no analog breakpoint, and the same for tx_en, level and the reset. It needs a whole CI run and the convergence runs again, and neither was run with it. Until then the ramp's convergence stays unshown, and its CI figures rest on a step and reltol that have not been checked against finer ones for this bench.
