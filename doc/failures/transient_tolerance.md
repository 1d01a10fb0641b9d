# Transient figures that moved with the time step

## What we saw

The design review of the signed-off circuit found that the drive bench's figures moved by 0.27 dB between ngspice's default reltol of 1e-3 and 1e-4, and not beyond. We set 1e-4 in the models configuration and ran the convergence check that the plan asks for (a tenfold tighter reltol and half the step). The tighter reltol moved the compression at tt by 0.002 dB, but half the step moved it by 0.019 dB, more than the 0.01 dB allowed.

We then ran one drive deck at tt and 1.8 V (-11.599 dBm available, merged extraction) with its `.tran` line edited, in ngspice with signoff's header and .spiceinit. The table gives the gain over cycles 110 to 120.

| Method | reltol | Steps a cycle | Time points | Gain (dB) |
|---|---|---|---|---|
| trapezoidal | 1e-4 | 80 | 9,610 | 21.605 |
| trapezoidal | 1e-4 | 160 | 19,209 | 21.627 |
| trapezoidal | 1e-4 | 320 | 38,408 | 21.758 |
| trapezoidal | 1e-4 | 640 | 76,808 | 21.739 |
| trapezoidal | 1e-4 | 1280 | 153,608 | 21.671 |
| Gear | 1e-4 | 80 | 9,792 | 21.598 |
| Gear | 1e-4 | 320 | 38,409 | 21.713 |
| trapezoidal | 1e-5 | 80 | 12,025 | 21.603 |
| trapezoidal | 1e-5 | 160 | 19,212 | 21.601 |
| trapezoidal | 1e-5 | 320 | 38,410 | 21.608 |
| trapezoidal | 1e-6 | 80 | 24,691 | 21.603 |
| trapezoidal | 1e-6 | 160 | 26,126 | 21.602 |
| trapezoidal | 1e-6 | 320 | 39,129 | 21.601 |

## Cause

At 1e-4 a finer step does not approach one answer. It wanders by 0.15 dB, with either integration method. At 1e-5 and 1e-6 every step gives 21.601 to 21.608 dB. The gain rises through the window as the AC-coupled gates shift under drive, so we read this as each time point's solver error piling up on those nodes. More points then mean more error, unless the tolerance shrinks with the step. We have not proven that reading. The runs show only that 1e-4 is not converged in the step and that 1e-5 is.

## Fix

The models configuration sets reltol to 1e-5 and keeps 80 steps a cycle. `make convergence` reruns each transient bench at 1e-6 and at half the step, and doc/records/convergence.md holds the change of every figure. A drive run takes about 10 s of CPU at 1e-5, against 7 s at 1e-4. signoff/hq_unit.toml already ran Magic's own netlist at 1e-5.

The first `make convergence` at 1e-5 passed every drive, start-up and unit figure, but four figures of the long records moved by more than 0.01 dB with half the step: the model's input and output 1 dB points (0.013 dB), the transistors' lower IM3 product at -10 dBm a tone (0.010 dB) and the model's IM3 against the transistors' (0.015 dB). A 1 dB point or a third-order product moves about three times as far as the gain error behind it. The curve and two-tone records therefore run at 1e-6, where the same checks move them by 0.009 dB or less, and the drive figures at 1e-5 by 0.002 dB or less (doc/records/convergence.md).
