# CPU time of the benches

We read the per-bench times below from the logs of the `.ci/run`s on the faster of the two 8-core machines that the project has run on, with the drawn unit extracted and its parallel fingers merged (layout/merge_fingers.py). ngspice runs on one thread in every bench, at reltol 1e-5. `make test` then gave `signoff run` 24 cores (three times nproc), so 24 runs shared the 8 cores and each run's CPU reads higher than it does alone. A drive run at tt alone took 9.4 to 10.0 s there before the ladder. The slower machine and how CI now shares the cores come under whole runs below.

| Bench | What one corner runs | CPU at one corner in the CI run | Planned |
|---|---|---|---|
| sparams | .op and two .sp sweeps | 0.2 to 0.6 s of analysis, plus about 3 s of loading the kit | under 1 min |
| drive | .ac, then two or three runs of 120 cycles | 17.4 s a run on average over 58 runs, 17 to 51 s at one corner and supply | 10 s at one corner and supply |
| startup | an .op, then one transient of 250 ns at 5 ps | 84 to 93 s of analysis | under 4 min |
| model | twelve block .sp runs (the combiner in six groups) and the chain's .ac | 4.0 to 4.8 s | under 5 min |
| unit (signoff/hq_unit.toml) | .ac, then two or three runs of 120 cycles on Magic's own extraction | 37 to 41 s | not planned |
| DRC, LVS and extraction of the unit | both DRC decks, Magic and netgen | 6 s, 3 s and 3 s of wall time | a few minutes |

The power ladder added four benches. Their CPU comes from runs made while the ladder was built, on a machine that ran other benches beside them, and from the logs of the second whole CI run with the ladder (CI2 below), with the extracted unit at reltol 1e-5.

| Bench | What one corner runs | CPU at one corner |
|---|---|---|
| buffer loop | .op and six .ac sweeps (Tian's two injections for each of the three buffers) | 0.7 to 1.6 s of analysis |
| level start-up | the start-up deck from a level's operating point, 80 ns | 22 to 36 s of analysis a level for 100 ns before it was shortened |
| ladder | .ac, two drive runs of 120 cycles at level 3, and one run at each of levels 2, 1 and 0 side by side | 141 to 250 s of ngspice CPU |
| step | .ac, two drive runs, three static level runs side by side, and two step transients side by side | 612 s at tt (380 ns transients), 757 s at tt in CI2 |

The level controller then brought the ramp bench, which took over the ladder and step benches, and three short benches of logic. The ramp's figures are ngspice's CPU for each run, from a `signoff sim` at tt and ss_cold beside one other corner and from the CI runs below.

| Bench | What one corner runs | CPU at one corner |
|---|---|---|
| ramp | .ac, two drive runs at level 3, then the ramp and the three static levels, HQ_PARALLEL_RUNS of them at a time (one in CI). The ramp holds a 50 ns supply ramp, the bias wait, the first unit's 218.75 ns, six ramp steps of 125 ns and one clock before bias_en falls, 1,401 ns in all, of which the last 1,020 ns carry the drive | 790 s (tt) and 773 s (ss_cold) for the ramp alone, with 250 ns for the first unit; 910 to 980 s in the first CI run with it, and 679 to 743 s in the last |
| controller testbench, reset test | Icarus on the RTL | about 1.5 s each, signoff's start included |
| flow | the stock OpenROAD flow on two cores and OpenSTA at each corner | 82 to 105 s of wall time, 101 to 130 s of CPU |
| model | twelve block runs as before, three at the lower levels, and the chain's .ac at each level | about 10 s of ngspice CPU |

The plan held the ramp to about 3 CPU minutes a corner, at about 0.2 s of CPU a nanosecond. With the ladder's switching in hq_bias a nanosecond under drive takes about 0.68 s, and the power-up takes about 0.32 s a nanosecond at the transient step's cap of 5.1 ps, so the ramp bench takes 13 to 16 CPU minutes a corner. The ramp's rows need each level held for its settling and a window after it, so the run cannot be much shorter. The ramp therefore replaced the ladder and step benches, whose static runs and level changes it holds, and the ladder's enable swap fault moved to the model's row at every level, which catches it in seconds. Two more things keep CI in time:

- With any XSPICE device in a circuit ngspice lowers trtol from 7 to 1. The first ramp run at tt had not finished after 22 CPU minutes. The ramp sets xtrtol to 7, as in every other run.
- A ramp corner is the longest chain of runs in CI. Its rows stand first among the project's own, so that signoff starts its runs early. In the first CI run with the ramp the ramp corners of signoff/horizon_quad.toml started 9 minutes into the run and the spec check took 1,666 s. From the second run the bench also raised its own scheduling priority, which starved every other bench on the slower machine, so it no longer does.

The switching that the ladder put into hq_bias made every transient slower. A 120-cycle run at tt took 20.6 s of analysis against 11.5 s before the ladder, with the same number of time points, because ngspice evaluates every MOSFET at every iteration and the bias block went from 15 to 65 of them. An earlier cut with 83 took 58.7 s against 26.4 s on a busy machine. The whole-run figures below include this.

The start-up fault makes the circuit oscillate at about +22 dBm. Its start-up runs took 190 to 226 s of analysis a corner on the faster machine and 397 to 588 s on the slower one, most of the CPU of the faults. signoff shares its cores evenly among the fault entries, so with one core each the fault's four corners ran one after another. The deck now stops a run whose outp passes 0.25 V after the kick, and the post script reads that run's last 20 ns.

The make targets that hold the long records run outside CI, curve and twotone at reltol 1e-6. Their ngspice CPU, summed from each run's log, on a machine that ran several targets at once:

| Target | What one run holds | CPU |
|---|---|---|
| `make curve` | the drive sweep to 3 dB of compression (27 or 28 transients of 120 cycles), 28 fit runs and their .ac runs | 1,357 s at ff_hot_high and 1.89 V, 1,536 s at tt |
| `make twotone` | one two-tone transient and the 28 fit runs, at each tone level | 575 s at -10 dBm, 642 s at -16 dBm, 962 s at -16 dBm with the tones 4.9 MHz apart |
| `make noise` | the noise runs of every block and the whole chain's .noise | about 6 s a corner |
| `make convergence` | each transient bench at tt three times, curve and twotone at 1e-6 and 1e-7 | the curve run at 1e-7 passed signoff's 30 minutes on a busy machine, so those benches allow 90 |

The drive bench prints its own CPU time for each ngspice run in its log. The decks print ngspice's `rusage time` at the end of their control block.

## Whole runs

The last `.ci/run` on a fresh clone with an empty HOME (828 tests, drawing and extraction, three configurations) ran on a slower 8-core machine. There the drive bench's first 120-cycle run at tt alone takes 64.9 s of CPU (`signoff sim signoff/horizon_quad.toml drive --corner tt --samples 0 -j 1`), against 20.6 s on the faster machine, and a ramp corner 39 to 41 CPU minutes against 13 to 16.

`make test` keeps the runs in flight at or below the cores. It exports HQ_PARALLEL_RUNS=1, so each command bench runs one ngspice run at a time, and no bench changes its scheduling priority. signoff/horizon_quad.toml runs at `-j 5` beside the crossings and then the unit at `-j 2`, and the controller's flow takes one core more than signoff counts. Below four cores the configurations run one after another.

The run took 66 min 41 s of wall time. Its ngspice runs used 18,638 s of CPU (the sum of the command benches' own CPU lines and the decks' analysis times in build/signoff), about 287 drive runs of that machine. We timed its checks from signoff's output.

| Check | What it runs | Wall time |
|---|---|---|
| horizon_quad spec | 4 locked corners of sparams (and at levels 0 to 2), model, startup, buffer loop, level start-up and ramp, 14 drive points and 5 mismatch samples, the controller's testbench and reset test, and the flow | 3,092 s |
| horizon_quad faults | the start-up fault, both entries of the model fault, the damper fault and the ladder's enable swap, each at the four corners, and the controller's ramp jump | 758 s |
| horizon_quad_crossings spec | 8 crossings of sparams, drive at both supply ends, model and buffer loop, and the ramp and level start-up at ff_hot_low | 2,529 s, beside the first |
| hq_unit | DRC, LVS, extraction, the unit row at four corners on Magic's own extraction, and the layout fault | 307 s for its spec, after the crossings |

The ramp corners set the length of both spec stages. A ramp corner's runs used 2,355 to 2,454 s of ngspice CPU, 1,952 to 2,130 s of it in the ramp itself. signoff started the ramps of signoff/horizon_quad.toml about 10 minutes after its own start, behind the decks, and each ramp bench ran for about 42 minutes. The start-up fault's four runs, one after another, stopped at the kick after 139 to 229 s of analysis each and read +15.4 to +18.9 dBm against the row's -50 dBm.

The aims are not met on this machine. The whole run used about 287 drive runs of CPU against an aim of 200, and the longest chain, a ramp corner, about 38. On 2 cores of this machine the same CPU alone would take more than 150 minutes, past CI's 120. The cuts that would bring it in, a cheaper ramp power-up and static runs among them, are not made.

The runs on this machine before it:

| Run | Wall time | What changed after it |
|---|---|---|
| first | stopped after 40 minutes, with hq_unit at SIGNOFF FAIL: the unit bench passed signoff's 30 minutes while 44 ngspice runs shared the 8 cores, five ramps at a raised priority among them | one run at a time in each bench, the configurations split over the cores, no raised priority, 120 minutes for the ramp |
| second | 94 min 0 s, every configuration SIGNOFF PASS. The start-up fault's four runs took 397 to 588 s of analysis each, one after another, and the fault stage 2,003 s | the start-up deck's stop on a runaway output |

The last run on the faster machine, with three configurations side by side at `signoff run -j 24` each and the ramp at a raised priority, took 24 min 44 s of wall time and 152 CPU minutes (822 tests).

| Check | Wall time on the faster machine |
|---|---|
| horizon_quad spec | 1,104 s |
| horizon_quad faults | 306 s |
| horizon_quad_crossings spec | 1,011 s, beside the first |
| hq_unit | 813 s for its spec, beside the others |

The runs before it on the faster machine, with the ramp built:

| Run | Wall time | What changed after it |
|---|---|---|
| first | 34 min 54 s, ramp_stress missed at ff_cold and ff_hot_low | the keepers on SP1's and SP2a's tail copies; the ramp rows first and the ramp's priority; the first unit's step from 8 to 7 clocks |
| second | 26 min 12 s, ramp_stress missed at ff_hot_low | the NMOS beside SP2b's switches and the caps on the replica nodes |
| third | 27 min 44 s, every row met, the start-up fault not caught | the start-up kick as a raised cosine |

A run before the crossings moved to their own configuration, with the ladder bench at both supply ends, the start-up rows at twelve corners and the level start-up at four levels, did not finish within 45 minutes and was stopped. doc/design_review.rst (row 32) lists what was changed then. A bench that grows moves first to a make target.

## Magic's netlist against the merged one

Magic extracts each finger as a device of its own, 162 MOSFETs a unit. With that netlist one drive run at tt took 192 to 201 s of CPU at reltol 1e-3 and 113 to 116 s at 1e-5, against about 10 s with the fingers merged, so the twelve corners with their start-up runs and the fault would have needed several CPU hours. The merged netlist keeps every one of Magic's capacitors and each device's total width, area and perimeter. On the unit bench at tt and ff_cold the two netlists agree within 0.03 dB of compression. In the whole circuit at tt and 1.8 V they read 0.37 and 0.18 dB at reltol 1e-3, a difference that was the tolerance and not the extraction: at 1e-5 the drive bench gives 0.091 dB with Magic's netlist and 0.089 dB with the merged one (`signoff sim` with `--at vdd=1.8 --samples 0` on a copy of signoff/horizon_quad.toml naming Magic's netlist, and the drive bench of `make convergence`).
