# horizon-quad

horizon-quad is the 2.45 GHz transmit power amplifier of a low-power transceiver on SKY130, drawn at transistor level. A 50 ohm differential input is split actively into four paths by a tree of 1-to-2 splitters, each path drives a differential cascode unit, and a lumped zero-degree combiner sums the four unit currents in phase into a 50 ohm differential load. The combiner is also the units' output match, so each unit sees 240 ohm across its drains and no single wide device loads the match.

```
             +-------+   +-----+   +-------+   +-----+   +------+
inp/inn ---->| match |-->| SP1 |-+>| IS x2 |-->| SP2a|-+>| IS   |--> U1 --+
 (50 ohm     +-------+   +-----+ | +-------+   +-----+ +>| IS   |--> U2 --+   +----------+
  diff)                          |             +-----+ +>| IS   |--> U3 --+-->| combiner |--> outp/outn
                                 +------------>| SP2b|-+>| IS   |--> U4 --+   +----------+    (50 ohm diff)
                                               +-----+   +------+
iref --> hq_bias --> own mirror of each stage (SP1, SP2a, SP2b, U1..U4)
```

SP is an active splitter (hq_splitter), IS an interstage (hq_interstage) and U a PA unit (hq_unit). Each splitter and its output interstages run from their own RC-filtered supply, and a buffer in each splitter copies its gate bias replica onto the heavily loaded bias node.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | RF input from a 50 ohm differential source, AC-coupled inside |
| outp, outn | output | RF output into a 50 ohm differential load, AC-coupled inside |
| iref | input | bias reference, 50 uA drawn out of the pin |
| vdd, vss | supply | 1.71 to 1.89 V, and substrate and RF ground |
| bias_en | input | master bias: both lines of hq_bias, SP1, SP2a, every splitter's gate bias and bias buffer |
| branch_b_en | input | SP2b's tail |
| unit_en_0 to unit_en_3 | input | U1 to U4 |
| unit_1_low | input | U1 at a quarter of its bias, level 0 only |

The enables are 1.8 V CMOS inputs from the level controller on the same die, and each enters hq_bias through two inverters of its own. A switched copy steers its current between its stage and a dummy diode of the stage's size, so the shared bias lines see no kick, and an off unit's mirror node is pulled to vss. The cascode gate dividers inside the units stay on. An off SP2b's tail reference waits on a trickle of about 2 uA. The architecture's Power ladder gives the plan.

| Level | bias_en | branch_b_en | unit_en_3 to unit_en_0 | unit_1_low | Units on |
|---|---|---|---|---|---|
| off | 0 | 0 | 0000 | 0 | none |
| 0 | 1 | 0 | 0001 | 1 | U1 at a quarter of its bias |
| 1 | 1 | 0 | 0001 | 0 | U1 |
| 2 | 1 | 0 | 0011 | 0 | U1, U2 |
| 3 | 1 | 1 | 1111 | 0 | U1 to U4 |

## Level controller

rtl/hq_ladder.sv drives the enables. It is a small synchronous block on the transceiver's 32 MHz reference, on the same die. It registers tx_en and the target level once, brings bias_en up, waits for the bias, switches U1 on at level 0, and then moves one level a step toward the target, in either direction. A new target is taken at the next step. When tx_en falls the ladder ramps down to off, and bias_en falls on the next clock. After reset every output is 0.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz reference |
| rst_n | input | asynchronous reset, released on the second clock edge |
| tx_en | input | transmit request |
| level[1:0] | input | target level, registered every clock |
| bias_en, branch_b_en, unit_en[3:0], unit_1_low | output | the enables of horizon_quad, registered, as in the table of levels above |
| ready | output | the enables stand at the target, or all off with tx_en low. ready changes on the second rising clock edge after tx_en or level changes, and until then answers the previous request |

| Parameter | Value | Sized from |
|---|---|---|
| BIAS_WAIT | 6 clocks, 187.5 ns | the slowest bias node at ss_cold in the start-up deck, within 10 mV of its operating point 129 ns after the supply ramp starts |
| FIRST_STEP | 7 clocks, 218.75 ns | U1 from off to level 0, within 0.2 dB of its final output after 119 to 167 ns at four corners, and after 117 to 160 ns in the ramp at the five ladder corners (failure note on the first unit) |
| RAMP_STEP | 4 clocks, 125 ns | every change between levels within 0.2 dB of its static output in at most 86 ns in the step runs of the last CI run before the ramp |

The controller is verified in four ways:

- rtl/hq_ladder_tb.sv, a self-checking testbench in Icarus around the model. It reads the model's output at each level at tt from rtl/hq_ladder_levels.txt, which model/level_table.py generates (`make level-table`), and checks every clock of its sequences against the ramp's rules.
- rtl/hq_ladder_reset_tb.sv, a reset test that counts any unknown output.
- flow/run.py, which takes the controller through the stock OpenROAD flow on sky130hd with the slow and fast Liberty corners and a 5 % derate, then times the routed block at each corner alone.
- benches/ramp.py, which runs the whole circuit in ngspice with the controller acting in Icarus through d_cosim (rtl/hq_ladder_cosim.sv puts its ports in one input and one output vector). The enables swing between the die's rails through 1 kohm and enter hq_bias through its own buffers.

## Results

Every figure below comes from the last `.ci/run` on a clean clone, which runs `signoff run` on each configuration at ngspice's reltol of 1e-5, with the drawn unit extracted (Magic, capacitance only, parallel fingers merged) in all four places and the other blocks as schematics with junction areas and estimated wire loads between blocks. signoff/horizon_quad.toml holds the four locked corners (tt, ss_hot, ss_cold, ff_cold), every row and every planted fault. signoff/horizon_quad_crossings.toml holds the eight crossings of the specification's ranges where a row failed on the first circuit (ff_hot_low, fs_hot_low, sf_hot_low, ss_cold_low, ff_cold_high, tt_hot_low, ss_hot_low, ff_hot_high) with copies of the sparams, drive and model rows and the buffer loop row, and at ff_hot_low the power ladder's rows, with no faults. The large-signal rows run each corner at 1.71 V and 1.89 V. The worst value over both configurations is shown.

| Row | Limit | Figure | Where | Run | Source | Status |
|---|---|---|---|---|---|---|
| gain_ss | at least 12 dB | 14.29 dB | ff_hot_low | sparams | extracted unit | met |
| gain_flatness | at most 3 dB | 2.10 dB | ff_hot_high | sparams | extracted unit | met |
| k_dm | at least 1 | 2.2e5 | ff_cold_high | sparams | extracted unit | met |
| k_cm | at least 1 | 1.034 | ss_hot_low | sparams | extracted unit | met |
| s11 (stretch) | at most -10 dB | -15.63 dB | ff_cold | sparams | extracted unit | met |
| op1db_typical | at most 1 dB | 0.07 dB | tt | drive | extracted unit | met |
| compression | at most 1 dB | 0.55 dB | ss_hot_low, 1.71 V | drive | extracted unit | met |
| compression_mismatch | at most 1 dB | 0.24 dB | tt, sample 1 | drive | extracted unit | met |
| pae | at least 10 % | 10.67 % | ff_hot_low, 1.89 V | drive | extracted unit | met |
| stress | at most 2.0 V | 1.90 V | ss_hot_low, 1.89 V | drive | extracted unit | met |
| dc_power | at most 120 mW | 84.9 mW | tt | drive | extracted unit | met |
| startup | at most -50 dBm | -141.95 dBm | ss_cold | startup | extracted unit | met |
| startup_growth (project's row) | at most 0.01 dB | no mode above the floor | every corner | startup | extracted unit | met |
| startup_bias_error (project's row) | at most 10 mV | 7.08 mV | ss_cold | startup | extracted unit | met |
| model_gain | at most 1 dB | 0.113 dB | ff_cold_high | model | model against extracted unit | met |
| model_gain_ss (project's row) | at least 12 dB | 14.38 dB | ff_hot_low | model | model | met |
| buffer_phase_margin (project's row) | at least 60 degrees | 64.8 degrees | ss_hot_low, level 2 | buffer loop | extracted unit | met |
| ladder_k_dm, ladder_k_cm (project's rows) | at least 1 | 1.1e5, 1.037 | ss_cold and ff_cold, level 2 | sparams | extracted unit | met |
| ladder_startup_growth (project's row) | at most 0.01 dB | no mode above the floor | every point | level start-up | extracted unit | met |
| ladder_step (project's row) | 4 to 8 dB | 5.53 to 6.57 dB | ss_cold and ff_hot_low | ramp (static runs) | extracted unit | met |
| ladder_stress (project's row) | at most 2.0 V | 1.89 V | ff_cold | ramp (static runs) | extracted unit | met |
| ladder_power_2, _1, _0 (project's rows) | at most 55, 40 and 30 mW | 48.3, 35.3 and 28.6 mW | tt | ramp (static runs) | extracted unit | met |
| ramp_settling (project's row) | at most 0.2 dB | 0.117 dB | ss_hot, level 1 to 0 | ramp | extracted unit | met |
| ramp_stress (project's row) | at most 2.0 V | 1.93 V | ff_cold | ramp | extracted unit | met |
| ramp_bias_error (project's row) | at most 10 mV | 3.09 mV | tt | ramp | extracted unit | met |
| ramp_growth (project's row) | at most 0.1 dB | no mode above its floor | every ladder corner | ramp | extracted unit | met |
| model_level_error (project's row) | at most 0.5 dB | 0.113 dB | ff_cold_high, level 3 | model | model against extracted unit | met |
| controller_failures, controller_unknown_outputs (project's rows) | 0 | 0 and 0 | | controller testbench, reset test | RTL in Icarus | met |
| flow_setup_slack, flow_hold_slack (project's rows) | at least 0 ns | 8.74 and 0.162 ns | slow and fast Liberty corners | flow | routed controller | met |
| flow_route_violations, flow_antenna_violations (project's rows) | 0 | 0 and 0 | | flow | routed controller | met |

The stress rows at a static level read the die's supply, 1.89 V at 1.89 V, on the enable buffers and steering switches of hq_bias. Before the ladder the worst was a unit cascode at 1.56 V (ss_cold_low, 1.89 V). The ramp's largest terminal-pair voltage, 1.93 V at ff_cold, sits on an enable buffer of hq_bias at an enable edge. It holds for the ramp bench's schedule, which raises bias_en about 150 ns after the supply ramp. hq_bias ties the drains of its tail copies and holds the gate copies' replica nodes up with about 0.3 pF each, but does neither for its three buffer copies, whose drains float while bias_en is low. When bias_en rises after the die has settled with the bias off, those drains fall below vss, and the buffer copies see more than 2.0 V at 1.89 V and 85 C at every process corner, and at the fast corner also at 1.8 V and 85 C and at 1.89 V and 27 C. No bench of the project raises bias_en on a settled die (failure note on the bias copy drains).

The table below comes from `make ladder` (doc/records/ladder.md and doc/records/ladder_supply_ends.md), which runs the ladder bench at the five ladder corners at their own supplies and at both supply ends, at the input drive that gives 10 dBm at level 3. Each cell lists levels 3, 2, 1 and 0, and the steps are each level's output below the one above.

| Corner, supply | Drive (dBm) | Output (dBm) | Steps (dB) | DC power (mW) | PAE (%) |
|---|---|---|---|---|---|
| tt, 1.71 V | -10.68 | 10.00 / 3.96 / -2.13 / -8.24 | 6.04 / 6.09 / 6.12 | 79.9 / 45.5 / 33.2 / 26.9 | 12.40 / 5.28 / 1.59 / 0.24 |
| tt, 1.8 V | -11.35 | 10.00 / 3.95 / -2.14 / -8.38 | 6.05 / 6.09 / 6.24 | 84.9 / 48.3 / 35.3 / 28.6 | 11.69 / 4.99 / 1.52 / 0.25 |
| tt, 1.89 V | -11.93 | 10.00 / 3.95 / -2.15 / -8.48 | 6.05 / 6.10 / 6.33 | 89.9 / 51.1 / 37.4 / 30.2 | 11.05 / 4.73 / 1.46 / 0.26 |
| ss_hot, 1.71 V | -9.87 | 9.99 / 3.88 / -2.29 / -8.38 | 6.11 / 6.17 / 6.10 | 80.1 / 45.6 / 33.2 / 27.0 | 12.33 / 5.14 / 1.47 / 0.16 |
| ss_hot, 1.89 V | -11.80 | 10.00 / 3.84 / -2.37 / -8.76 | 6.16 / 6.21 / 6.40 | 90.1 / 51.2 / 37.4 / 30.3 | 11.02 / 4.59 / 1.37 / 0.22 |
| ss_cold, 1.71 V | -14.00 | 10.00 / 3.88 / -2.29 / -7.83 | 6.12 / 6.17 / 5.53 | 78.4 / 44.6 / 32.6 / 26.9 | 12.70 / 5.39 / 1.69 / 0.47 |
| ss_cold, 1.89 V | -15.53 | 10.00 / 3.86 / -2.33 / -8.07 | 6.14 / 6.19 / 5.75 | 88.4 / 50.3 / 36.8 / 30.3 | 11.28 / 4.78 / 1.51 / 0.42 |
| ff_cold, 1.71 V | -10.49 | 10.00 / 4.16 / -1.80 / -7.77 | 5.84 / 5.96 / 5.97 | 79.8 / 45.6 / 33.3 / 26.9 | 12.42 / 5.52 / 1.72 / 0.29 |
| ff_cold, 1.89 V | -12.39 | 10.00 / 4.15 / -1.82 / -7.95 | 5.85 / 5.97 / 6.13 | 89.9 / 51.4 / 37.6 / 30.3 | 11.05 / 4.95 / 1.60 / 0.34 |
| ff_hot_low, 1.71 V | -4.01 | 9.97 / 4.12 / -1.85 / -8.42 | 5.85 / 5.97 / 6.57 | 80.6 / 46.0 / 33.5 / 26.6 | 11.83 / 4.74 / 0.76 / -0.95 |
| ff_hot_low, 1.89 V | -5.66 | 9.99 / 4.12 / -1.87 / -8.65 | 5.87 / 5.99 / 6.78 | 90.9 / 51.9 / 37.8 / 30.0 | 10.67 / 4.45 / 1.00 / -0.45 |

These records were made before the ramp bench and its changes to hq_bias. At tt and 1.8 V the ramp bench's static runs in the last CI run give the same outputs and DC power to the digit printed here. The DC power aims at tt and 1.8 V are 55, 40 and 30 mW at levels 2, 1 and 0, and tt at 1.8 V meets them (48.3, 35.3 and 28.5 to 28.6 mW). At 1.89 V level 0 draws 30.0 to 30.3 mW at every corner. The records, made while the ladder bench held the ladder's rows, judge the tt rows at every corner they run, so they show ladder_power_0 missed there. The ladder bench of `make ladder` now holds no row, and the rows stand on the ramp bench at each corner's own supply. At level 0 at ff_hot_low the output is below the available input power, so the PAE is negative.

The compression row holds the absolute difference from the small-signal gain. At tt the gain at 10 dBm sits 0.07 dB below the small-signal gain, and at the hot crossings with low passives up to 0.56 dB below it, where the splitters carry most of the compression. The units expand by 0.1 to 0.2 dB, because their class AB bias sits near the input pair's third-order null, and they offset part of the splitters' share. At ngspice's default reltol of 1e-3 the last signed-off run read 0.25 dB at that point. The failure note on the transient tolerance gives the runs that set the tolerance.

The start-up bench kicks the circuit at 140 ns, once every bias node stands within 10 mV of its operating point, and prints the largest bias error at the kick. A buffer copies each splitter's gate bias replica onto its bias node, and a second bias line carries the gate and unit copies, so that the bias settles about 20 ns after the supply ramp (failure note on the start-up bias). The planted start-up fault (a crossed capacitor pair of 300 fF on all four units) is caught by the startup row. Its runs oscillate from 45 to 61 ns and stop at the kick, because the deck ends a run whose outp passes 0.25 V after the kick, and the post script reads the residual over the last 10 ns that the run reached (+15.4 to +18.9 dBm in the last CI run). The planted model fault (every splitter's tail multiplier written as the size alone, a tenth of its cells) is caught by gain_ss on the transistors and by the model's own gain row. The ladder's planted fault (unit_en[1] and unit_en[2] swapped at hq_bias's enable buffers) is caught by the model's row at every level, the start-up path's (the bias node damper left out of every splitter) by k_cm, and the controller's (the ramp jumping straight to its target) by the controller's testbench.

The model (model/, doc/model.md) cascades block runs made at each corner. Its small-signal gain lies within 0.12 dB of the transistors' at all twelve corners. The long records made with it are in doc/records: the compression curve against the transistors' at tt and ff_hot_high (`make curve`), two-tone spectra (`make twotone`) and the output noise estimate (`make noise`).

`signoff run signoff/hq_unit.toml` ends SIGNOFF PASS on the drawn unit alone: zero DRC errors in KLayout's and Magic's decks, LVS matched, 17,519 um2, the planted layout fault caught by LVS, and the unit row met at the four locked corners (worst 0.30 dB at ss_cold against the plan's 0.6 dB, on Magic's extraction at reltol 1e-5).

Every row of the three configurations is met, and each ends SIGNOFF PASS. The last `.ci/run` on a clean clone took 66 min 41 s on 8 cores of a machine about three times slower than the one before, with the runs in flight kept at the cores (doc/cpu_time.md). signoff/pending lists the output balun that the specification says follows later. doc/datasheet.md gives the figures by corner and the model's records.

## Commands

| Command | What it does |
|---|---|
| `make install` | installs the pinned Python packages of requirements.txt, then the project's packages hqspice, hqmeasure and model in place (`pip install -e .`) |
| `make pytest` | installs, then runs the tests in tests/ |
| `make test` | installs the Python packages, runs the tests of the measurement code, draws and extracts the unit, runs `signoff run` on each configuration in signoff/ with the runs in flight at or below the cores, and prints signoff/pending |
| `make layout` | draws the unit into build/gds/hq_unit.gds |
| `make extract` | extracts the unit with Magic through `signoff extract` and merges its parallel fingers into build/extracted/hq_unit_merged.spice |
| `make layout-plot` | draws doc/plots/hq_unit_layout.png with KLayout |
| `make sim` | runs the sparams, drive and startup benches at tt through `signoff sim` and prints their figures (`CORNER=ss_hot make sim` for another corner) |
| `make crossings` | runs the sparams and drive benches at every crossing of the specification's ranges at both supply ends, and writes doc/records/crossings.md |
| `make mismatch` | runs 30 mismatch samples at tt of the bias copy and unit quiescent currents, and writes doc/records/mismatch.md |
| `make curve` | runs the transistors' drive sweep, the model's fit runs and the model's curve at tt and at ff_hot_high with 1.89 V, at reltol 1e-6, and writes doc/records/curve_tt.md and curve_ff_hot_high.md |
| `make twotone` | runs two tones through the transistors at tt (-16 and -10 dBm a tone 49 MHz apart, and -16 dBm 4.9 MHz apart) beside the model's two-tone sweep, at reltol 1e-6, and writes doc/records/twotone_tt_*.md |
| `make ladder` | runs the ladder bench (the ramp bench's static runs alone) at the five ladder corners at their own supplies and at both supply ends, writes doc/records/ladder.md and ladder_supply_ends.md and draws doc/plots/ladder.png |
| `make ramp-plot` | runs the ramp bench at tt and draws doc/plots/ramp.png |
| `make flow` | runs the controller's OpenROAD flow and its timing check into build/flow |
| `make flow-plot` | runs the flow and draws doc/plots/hq_ladder_layout.png with KLayout |
| `make level-table` | runs the model bench at tt and writes the level controller's table of outputs, rtl/hq_ladder_levels.txt, with model/level_table.py |
| `make noise` | runs the model's output noise estimate beside .noise of the whole chain at four corners, and writes doc/records/noise.md |
| `make convergence` | reruns the drive, startup, unit, curve and twotone benches at tt with a tenfold tighter reltol and with half the step, and writes the change of every figure to doc/records/convergence.md |
| `make convergence-ladder` | does the same for the ramp and level_startup benches, and writes doc/records/convergence_ladder.md |
| `make plots` | reruns the sparams and model benches at the locked corners and draws the datasheet's plots from them and from the curve, twotone and noise runs |
| `make gmid` | remakes the gm/ID tables in design/ |

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Sign-off

The project needs `signoff`, the machine's sign-off command, together with ngspice (with its d_cosim code model and Icarus library), Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Every configuration sets ngspice's reltol in its [vars], and the transient benches scale their step by the corner parameter step_scale (1 when it is not given). `make convergence` uses both to show that each transient figure is converged: it reruns every transient bench at tt with `-D reltol=` a tenth of its own and with `--at step_scale=0.5`. The curve and twotone records run at 1e-6, a tenth of the configuration's, because their 1 dB points and third-order products magnify a gain error about threefold. The ramp bench's two finer runs stopped with "Timestep too small" at corners of its clock source, so its convergence is not shown yet (doc/records/convergence_ladder.md and the failure note on the ramp's convergence runs). The command benches read the parameter as SIGNOFF_STEP_SCALE and the start-up deck as a .param, and a value that is not a positive finite number fails the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_unit, hq_combiner, hq_bias) and the top level horizon_quad |
| rtl/ | the level controller hq_ladder, its cosim wrapper, its testbench and reset test, and the model's level table |
| flow/ | the controller's OpenROAD flow script, its configuration and constraints, and its timing and layout checks |
| layout/ | the gdstk script that draws hq_unit, and the script that merges the extraction's parallel fingers |
| hqspice/ | the simulation plumbing that the command benches, the model and design/ share: the signoff environment, the fixture and deck lines, the .ac and .tran analyses, the ngspice run and its table, and the source and power levels |
| benches/ | the bench fixture, the sparams, startup, buffer loop and quiescent decks, the drive, ladder, ramp, controller, unit, model (model_gain.py), curve, twotone and noise command benches, the post scripts and the measurement package hqmeasure |
| model/ | the model: block runs, their differential cascade, the AM-AM and AM-PM laws and their fit runs, the envelope cascade and the noise estimate |
| design/ | the gm/ID table script and its tables, the junction-area script and the per-stage compression split |
| signoff/ | the three configurations, the copied locked limits and the pending list |
| sweeps/ | the configurations of the crossing, mismatch and model sweeps, the script that records them and the convergence script |
| tests/ | pytest tests of the measurement code, the simulation plumbing, the model, the layout scripts and the operating point, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the datasheet, the design review, the compression attempts, the layout note, the failure notes, the records of the long sweeps and the plots |

pyproject.toml installs hqspice, model and hqmeasure in place, hqmeasure from benches/hqmeasure, so that the benches, the model, design/ and the tests import them by name. A bench still imports another bench by name from its own folder, and pytest puts benches/, design/ and layout/ on its path for the tests of those scripts.
