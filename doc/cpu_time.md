# CPU time of the benches

We read these times from the logs of one `signoff run signoff/horizon_quad.toml` and one `signoff run signoff/hq_unit.toml` on this machine (8 cores), with the drawn unit extracted and its parallel fingers merged (layout/merge_fingers.py). ngspice runs on one thread in every bench.

| Bench | What one corner runs | CPU at one corner | Planned |
|---|---|---|---|
| sparams | .op and two .sp sweeps | about 3 s, mostly loading the kit (the analyses take 0.2 s) | under 1 min |
| drive | .ac, then two or three runs of 120 cycles | 8.5 s a run on average over 82 runs, 25 to 27 s at one corner and supply | 10 s at one corner and supply |
| startup | one transient of 250 ns at 5 ps | 48 to 50 s of analysis | under 4 min |
| unit (signoff/hq_unit.toml) | .ac, then two or three runs of 120 cycles on Magic's own extraction | about 60 s | not planned |
| DRC, LVS and extraction of the unit | both DRC decks, Magic and netgen | 10 s, 5 s and 5 s of wall time | a few minutes |
| model | twelve block .sp runs (the combiner in six groups) and the chain's .ac | 5.6 to 7.2 s over the twelve corners (`signoff sim signoff/horizon_quad.toml model -j 3`) | under 5 min |

The make targets that hold the long records run outside CI, curve and twotone at reltol 1e-6. Their ngspice CPU, summed from each run's log, on a machine that ran several targets at once:

| Target | What one run holds | CPU |
|---|---|---|
| `make curve` | the drive sweep to 3 dB of compression (27 or 28 transients of 120 cycles), 28 fit runs and their .ac runs | 1,357 s at ff_hot_high and 1.89 V, 1,536 s at tt |
| `make twotone` | one two-tone transient and the 28 fit runs, at each tone level | 575 s at -10 dBm, 642 s at -16 dBm, 962 s at -16 dBm with the tones 4.9 MHz apart |
| `make noise` | the noise runs of every block and the whole chain's .noise | about 6 s a corner |
| `make convergence` | each transient bench at tt three times, curve and twotone at 1e-6 and 1e-7 | the curve run at 1e-7 passed signoff's 30 minutes on a busy machine, so those benches allow 90 |

The drive bench prints its own CPU time for each ngspice run in its log. The decks print ngspice's `rusage time` at the end of their control block.

## Whole runs

The last `.ci/run` on a fresh clone with an empty HOME (762 tests, drawing and extraction, both configurations) took 10 min 37 s of wall time on 8 cores. We timed its checks from signoff's reports, and did not measure its CPU.

| Check | What it runs | Wall time |
|---|---|---|
| horizon_quad spec | 12 corners of sparams, model and startup, 24 drive points and 5 mismatch samples | 189 s |
| horizon_quad faults | the start-up fault and both entries of the model fault, each at all twelve corners | 345 s |
| hq_unit DRC, LVS and extraction | both DRC decks, Magic and netgen | 12 s, 6 s and 6 s |
| hq_unit spec | the unit row at four corners on Magic's own extraction | 54 s |
| hq_unit faults | the layout fault | 6 s |

An earlier whole run, before the model bench and its fault, took 8 min 14 s and 44 CPU minutes. The run stays inside the 30 minute aim on 8 cores, so the crossings stay in signoff/horizon_quad.toml rather than in a configuration of their own.

## Magic's netlist against the merged one

Magic extracts each finger as a device of its own, 162 MOSFETs a unit. With that netlist one drive run at tt took 192 to 201 s of CPU at reltol 1e-3 and 113 to 116 s at 1e-5, against about 10 s with the fingers merged, so the twelve corners with their start-up runs and the fault would have needed several CPU hours. The merged netlist keeps every one of Magic's capacitors and each device's total width, area and perimeter. On the unit bench at tt and ff_cold the two netlists agree within 0.03 dB of compression. In the whole circuit at tt and 1.8 V they read 0.37 and 0.18 dB at reltol 1e-3, a difference that was the tolerance and not the extraction: at 1e-5 the drive bench gives 0.091 dB with Magic's netlist and 0.089 dB with the merged one (`signoff sim` with `--at vdd=1.8 --samples 0` on a copy of signoff/horizon_quad.toml naming Magic's netlist, and the drive bench of `make convergence`).
