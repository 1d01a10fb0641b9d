# Convergence runs of the ramp stopped at clock corners

## What we saw
`make convergence-ladder` reruns the ramp bench at tt with a tenfold tighter reltol and with half the transient step. Both runs stopped and the bench exited non-zero, so no figure of the ramp could be compared (doc/records/convergence_ladder.md):

- with half the step, after 122 s of ngspice CPU, with "Timestep too small; time = 2.187e-07" on the package node vdd_package;
- at reltol 1e-6, with "Timestep too small; time = 7.813e-07" on the behavioural source that drives unit_en_3.

The same bench at its own step and reltol ran through at the four locked corners and ff_hot_low in the last two CI runs, and at tt in the base run of the same record. The level start-up runs of the record converged.

## Cause
The ramp's 32 MHz clock is an analog PULSE source with 100 ps edges ahead of the controller's input bridge. ngspice sets a breakpoint at every corner of a PULSE source and cuts its step there, four times a clock period. Both stops fall on such corners, at the end of a falling edge of the clock: 218.7 ns is 15 ns after bias_en rose, while the bias lines were still falling from vdd, and 781.3 ns is a clock period after level 3's enables came on. This is the failure of the start-up kick's PWL corners again (failure note on the start-up kick).

## Fix
Not made in the bench that CI runs. A trial on a branch of its own (clock) replaced the PULSE clock with a sine of the same period through the bridge's threshold, rising through it at the same times, and reran the three runs at tt with sweeps/convergence.py into build/conv_try:

- the base run gave the CI's figures (settling at level 0 0.0511 dB against 0.051 dB in CI);
- the half-step run ran through, with settling at level 0 0.0509 dB;
- the run at reltol 1e-6 ran through, and the comparison of the three found every judged figure within its tolerance: the first step moved 0.0008 dB, the first level's settling 0.0008 dB, the ramp's stress 0.3 mV.

The trial needs a whole CI run with it before it can land, and none was made. The same holds for tx_en, level and the reset, whose PWL sources set a few breakpoints of their own. Until then the ramp's convergence is not shown by the record of the bench that CI runs.
