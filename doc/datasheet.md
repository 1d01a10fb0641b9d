# horizon-quad datasheet

horizon-quad amplifies a 2.45 GHz differential signal from a 50 ohm source to 10 dBm into a 50 ohm differential load, from one 1.71 to 1.89 V supply. An input match and three active splitters feed four differential cascode units, whose currents a lumped zero-degree combiner sums in phase.

Unless a section says otherwise, every figure here comes from the last `.ci/run` on a clean clone, which runs `signoff run` on signoff/horizon_quad.toml (the four locked corners) and signoff/horizon_quad_crossings.toml (the eight crossings of the specification's ranges where a row failed on the first circuit) at ngspice's reltol of 1e-5, with the drawn unit extracted by Magic (capacitance only, parallel fingers merged) in all four places and the other blocks as schematics with junction areas and estimated wire loads between blocks. The corner names give the process, the temperature (cold is -40 C, hot 85 C) and the passive corner where it is not the process's own.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | RF input from a 50 ohm differential source, AC-coupled and terminated inside |
| outp, outn | output | RF output into a 50 ohm differential load, AC-coupled inside |
| iref | input | bias reference, 50 uA drawn out of the pin |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | substrate and RF ground |
| bias_en | input | master bias, every splitter's gate bias and bias buffer |
| branch_b_en | input | SP2b's tail |
| unit_en_0 to unit_en_3 | input | U1 to U4 |
| unit_1_low | input | U1 at a quarter of its bias (level 0) |

The enables are 1.8 V CMOS inputs. The power ladder section gives their levels.

## Operating point (tt, 1.8 V, 27 C)

| Stage | Current | Set by |
|---|---|---|
| hq_bias | about 1.38 mA at level 3 | PMOS master diode on iref with the three 50 uA tail copies, and a second line pulled by 200 uA that carries the three 50 uA gate copies, the three 25 uA buffer copies and the four 175 uA unit copies, all at L = 1 um, with the ladder's enable buffers and steering switches |
| SP1 | 4.0 mA tail | 1:80 mirror of a 50 uA copy |
| SP2a, SP2b | 6.5 mA tail each | 1:130 mirror of a 50 uA copy |
| U1 to U4 | about 3.5 mA each, quiescent | 1:10 replica on a 175 uA copy |
| splitter bias buffers | about 85 uA each at rest | a 25 uA copy of their own, an NMOS pair on 10 uA and a pass device against a 50 uA sink |
| whole circuit | 31.8 to 34.0 mA quiescent at level 3 over 30 mismatch samples, 47.1 mA at 10 dBm out | |

The quiescent figures come from `make mismatch` (doc/records/mismatch.md), the current at 10 dBm out from the drive bench's DC power at tt (84.7 mW).

## Small signal (sparams bench)

| Corner | Gain at 2.45 GHz (dB) | Flatness, 2.2 to 2.7 GHz (dB) | S11, 2.2 to 2.7 GHz (dB) | Least k, differential | Least k, common mode |
|---|---|---|---|---|---|
| tt | 21.41 | 1.32 | -22.4 | 6.1e5 | 1.041 |
| ss_hot | 20.03 | 1.89 | -28.3 | 5.4e5 | 1.046 |
| ss_cold | 23.95 | 1.83 | -30.4 | 5.9e5 | 1.047 |
| ff_cold | 22.55 | 0.73 | -15.6 | 4.4e5 | 1.037 |
| ff_hot_low | 14.29 | 0.84 | -16.3 | 6.3e5 | 1.036 |
| fs_hot_low | 15.73 | 0.75 | -16.2 | 6.8e5 | 1.035 |
| sf_hot_low | 16.29 | 0.74 | -16.2 | 1.4e6 | 1.035 |
| ss_cold_low | 18.90 | 0.78 | -15.5 | 1.0e6 | 1.034 |
| ff_cold_high | 25.21 | 1.93 | -30.1 | 2.2e5 | 1.049 |
| tt_hot_low | 16.07 | 0.74 | -16.2 | 9.9e5 | 1.035 |
| ss_hot_low | 15.38 | 0.86 | -16.2 | 4.7e5 | 1.034 |
| ff_hot_high | 18.96 | 2.10 | -28.0 | 2.5e5 | 1.049 |

The small-signal rows run each corner at its own supply (1.89 V at ff_cold, 1.8 V at tt, 1.71 V elsewhere). The least common-mode k lies near 13 to 15 GHz, where the common mode couples through the chain passively in both directions. The differential k is far above 1 everywhere, since the reverse isolation is high.

The plots are drawn by doc/plots/make_plots.py (`make plots`), which reruns the sparams and model benches at the four locked corners with `signoff sim` and reads the run folders of `make curve`, `make twotone` and `make noise`. The gain plot sets the model's gain across the band beside the transistors'.

![Small-signal gain and input match](plots/gain.png)

![Stability factors at tt](plots/stability.png)

## Large signal at 10 dBm out (drive bench)

| Corner | Compression, 1.71 V (dB) | Compression, 1.89 V (dB) | PAE, 1.71 V (%) | PAE, 1.89 V (%) | Stress, 1.89 V (V) |
|---|---|---|---|---|---|
| tt | 0.06 | 0.09 | 12.40 | 11.05 | 1.89 |
| ss_hot | 0.17 | 0.09 | 12.33 | 11.02 | 1.89 |
| ss_cold | 0.05 | 0.07 | 12.70 | 11.28 | 1.89 |
| ff_cold | 0.08 | 0.16 | 12.42 | 11.05 | 1.89 |
| ff_hot_low | 0.31 | 0.22 | 11.83 | 10.67 | 1.89 |
| fs_hot_low | 0.41 | 0.30 | 11.94 | 10.75 | 1.89 |
| sf_hot_low | 0.38 | 0.32 | 12.09 | 10.83 | 1.89 |
| ss_cold_low | 0.22 | 0.31 | 12.51 | 11.13 | 1.89 |
| ff_cold_high | 0.09 | 0.02 | 12.54 | 11.11 | 1.89 |
| tt_hot_low | 0.38 | 0.31 | 12.01 | 10.79 | 1.89 |
| ss_hot_low | 0.55 | 0.45 | 12.06 | 10.75 | 1.90 |
| ff_hot_high | 0.09 | 0.10 | 12.21 | 10.90 | 1.89 |

At tt and 1.8 V the compression is 0.07 dB, with 84.9 mW of DC power. Over five mismatch samples at tt it lies between 0.03 and 0.24 dB. The compression figure is the absolute difference from the small-signal gain. The stress column is the die's supply at every corner, on the enable buffers and steering switches of hq_bias, whose gates swing the full supply, and 1.90 V at ss_hot_low. Before the ladder the largest was always a unit cascode, drain to source (1.56 V at ss_cold_low).

The drive bench also prints the settling left in its 100-cycle window (the fundamental's change from the first 20 cycles to the last 20), which is 0.05 to 0.09 dB. Added to the compression it stays below 0.61 dB at every point.

Before the power ladder was built, the stages split as follows at tt and 1.8 V, read from the drive bench's landing run against its .ac run at the same nodes (`python3 design/stage_split.py build/signoff/horizon_quad/spec/drive/tt`). The second row is the worst point, ss_hot_low at 1.71 V.

| Point | SP1 | SP2 | Interstage | Units | Combiner | Total |
|---|---|---|---|---|---|---|
| tt, 1.8 V (dB) | 0.13 | 0.17 | -0.05 | -0.18 | 0.00 | 0.07 |
| ss_hot_low, 1.71 V (dB) | 0.35 | 0.40 | -0.06 | -0.13 | 0.00 | 0.56 |

The units expand slightly and offset part of the splitters' compression. At the hot crossings with low passives the splitters' gm falls and their share grows past the plan's budget of 0.1 dB for SP1 and 0.15 dB for SP2, while the whole stays within the project's target of 0.75 dB. doc/compression_attempts.md records how the split was reached. At ngspice's default reltol of 1e-3 the last signed-off run read the units' expansion as 0.41 dB at tt and the worst compression as 0.33 dB. The failure note on the transient tolerance explains the difference.

## Start-up (startup bench)

The supply and iref ramp in 50 ns, then the input and one gate of U1 get a kick of 1 mV, a raised cosine 100 ps wide, at 140 ns. Just before the kick the bench compares 40 bias nodes (both lines of hq_bias, every copy, each splitter's reference, buffer and bias node, the filtered supplies, every AC-coupled gate and the unit cascode gates) with the DC operating point. The residual is the largest of fourteen modes (differential and common-mode output, and the drain differences of every pair of units) over 230 to 250 ns. A run whose outp passes 0.25 V after the kick, about +4 dBm, stops there. Its residual is then read over the last 10 ns it reached and its growth against the 10 ns before. In the last CI run no run of the circuit as built stopped, and the planted start-up fault's runs stopped at the kick.

| Corner | Residual (dBm) | Largest bias error at the kick (mV) | Node |
|---|---|---|---|
| tt | -165.5 | 1.03 | gate_u1p |
| ss_hot | -145.9 | 4.36 | gate_u1p |
| ss_cold | -142.0 | 7.08 | gate_u1p |
| ff_cold | -181.0 | 0.17 | U1 cascode gate |

The start-up rows run at the four locked corners. The limits are -50 dBm for the residual and the project's 10 mV for the bias error. No mode rises 10 dB above the solver floor (-130 dBm) at any corner, so growth_db prints -999 and no growth is judged. The level start-up runs (levels 0 to 2 from their operating points, 80 ns) show no mode above the floor at any of the five ladder corners either. The last node to settle is U1's gate at ss_cold, 7.08 mV from its operating point at the kick since hq_bias took the caps on its replica nodes and the NMOS beside SP2b's switches. It read 4.85 mV in the CI run before them, which already held the keepers on SP1's and SP2a's tail copies (failure note on the bias copy drains). At the other corners it is U1's gate or the drawn unit's cascode gate divider (6.4 kohm on 2 pF), which follows the supply ramp. SP1's bias node, which carries both 8 pF input caps, is charged by its buffer with 2 to 3 mA and settles within about 20 ns of the ramp.

## Power ladder (ramp bench, make ladder)

The enables set four output levels at the input drive that gives 10 dBm at level 3. Level 2 runs U1 and U2 with SP2a, level 1 runs U1 alone, and level 0 runs U1 at a quarter of its bias. The ramp bench finds that drive and runs each level at it for the ladder's rows. The README gives the output, DC power and PAE of each level at the five ladder corners at both supply ends, from `make ladder` (doc/records/ladder.md, extracted unit, reltol 1e-5), which runs the same static runs alone.

![Output and DC power against level](plots/ladder.png)

- Every step lies between 5.5 and 6.8 dB, inside the project's 4 to 8 dB. The DC power at tt and 1.8 V is 48.3, 35.3 and 28.6 mW at levels 2, 1 and 0, against the aims of 55, 40 and 30 mW.
- The largest terminal-pair voltage of any 1.8 V device at a static level, off devices included, is the supply (1.89 V at 1.89 V in `make ladder`). It sits on the steering switches of hq_bias, whose gates swing the full supply.
- At level 0 at ff_hot_low the output is below the available input power, so the PAE is negative.

## Ramp with the level controller (ramp bench)

The ramp bench runs the whole circuit in ngspice with the level controller acting in Icarus through d_cosim, on a 32 MHz clock. The supply and the iref sink ramp up in 50 ns, the power-on reset is released at 62.5 ns together with tx_en and a target of level 3, and the drive for 10 dBm at level 3 starts 10 ns before the first unit. Once level 3 stands, the target falls to level 1, and once level 1 stands again tx_en falls, so the run passes off, bias alone, levels 0, 1, 2, 3, 2, 1 and 0, bias alone and off. Each output of the controller swings between the die's rails through 1 kohm and enters hq_bias through its own enable buffers.

![Output envelope and enables against time in the ramp at tt](plots/ramp.png)

The bench compares the output envelope over the last 25 ns of each level with that level's static output at the same drive, reads every held bias node from 20 ns after each change, and takes the largest terminal-pair voltage of every 1.8 V MOSFET over the whole run. It also fits the carrier and its first 15 harmonics to the output's differential and common mode in the two halves of each level's last 25 ns, and judges the growth of what is left wherever it stands 10 dB above what the same fit leaves of the static run. In the last CI run:

| Corner | Drive (dBm) | Settling at levels 0, 1, 2, 3, 2, 1, 0 (dB) | Largest bias error (mV) | Largest terminal-pair voltage (V) | Growth beside the carrier | First unit within 0.2 dB (ns) | ngspice CPU of the ramp (s) |
|---|---|---|---|---|---|---|---|
| tt | -11.35 | 0.051 / 0.011 / 0.027 / 0.025 / 0.032 / 0.008 / 0.054 | 3.09 | 1.839 (xbuffer_bias_n, d-s) | none above its floor | 136.7 | 743 |
| ss_hot | -9.87 | 0.048 / 0.016 / 0.036 / 0.058 / 0.041 / 0.015 / 0.117 | 4.20, not judged | 1.746 (xbuffer_bias_n, d-s) | none above its floor | 158.3 | 716 |
| ss_cold | -14.00 | 0.065 / 0.030 / 0.030 / 0.041 / 0.045 / 0.017 / 0.080 | 2.77 | 1.776 (xbuffer_branch_n, d-s) | none above its floor | 160.0 | 679 |
| ff_cold | -12.39 | 0.042 / 0.003 / 0.018 / 0.019 / 0.020 / 0.001 / 0.020 | 2.68 | 1.932 (xbuffer_branch_n, d-s) | none above its floor | 116.7 | 734 |
| ff_hot_low | -4.01 | 0.044 / 0.009 / 0.021 / 0.022 / 0.023 / 0.007 / 0.044 | 3.10, not judged | 1.747 (xbuffer_bias_n, d-s) | none above its floor | 117.1 | 728 |

The rows hold settling to 0.2 dB, the terminal-pair voltage to 2.0 V and the growth to 0.1 dB at every ladder corner, and the bias error to 10 mV at tt, ff_cold and ss_cold. Over a ramp step of 125 ns each change between levels comes within 0.2 dB of its static output 4 to 85 ns after it, and the first unit, which the controller holds for 218.75 ns, within 117 to 160 ns (failure note on the first unit). The largest terminal-pair voltages fall on the enable buffers of hq_bias at the enable edges. These figures hold for the bench's schedule, which raises bias_en about 150 ns after the supply ramp. hq_bias ties the drains of its tail copies and holds the gate copies' replica nodes up with about 0.3 pF each, but does neither for its three buffer copies, whose drains float while bias_en is low. When bias_en rises after the die has settled with the bias off, those drains fall below vss, and the buffer copies see more than 2.0 V at 1.89 V and 85 C at every process corner, and at the fast corner also at 1.8 V and 85 C and at 1.89 V and 27 C (failure note on the bias copy drains).

The buffer loop bench measures each splitter buffer's return ratio by Tian's method with the loop closed on its bias node. Over the twelve corners at level 3 and level 2 the least phase margin is 64.8 degrees (ss_hot_low, level 2).

## Level controller (flow/run.py, controller testbench and reset test)

rtl/hq_ladder.sv, with BIAS_WAIT of 6 clocks, FIRST_STEP of 7 and RAMP_STEP of 4, passes its testbench around the model's level table with no failure and its reset test with no unknown output. The planted ramp jump makes the testbench count 136 failures. The stock OpenROAD flow on sky130hd routes it, and OpenSTA times the routed block at each Liberty corner alone with the flow's SDC, a 32 MHz clock and a 5 % derate:

| Figure | Value |
|---|---|
| Slow Liberty | ss_n40C_1v28 |
| Fast Liberty | ff_n40C_1v95 |
| Worst setup slack, slow and fast | 8.739 and 17.489 ns |
| Worst hold slack, slow and fast | 1.964 and 0.162 ns |
| Detailed route violations | 0 |
| Antenna violations | 0 |
| Core area | 2,477 um2 |
| Cells with a signal pin | 99 |

![Routed level controller](plots/hq_ladder_layout.png)

## Drawn unit

![hq_unit layout](plots/hq_unit_layout.png)

One unit with its mirror is drawn by layout/hq_unit.py (196.4 by 89.2 um, 17,519 um2). `signoff run signoff/hq_unit.toml` ends SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, LVS matched, and the planted layout fault caught by LVS. doc/layout.md describes the floorplan and the extracted capacitance.

The unit bench drives one extracted unit (Magic's own netlist) through an interstage from a 50 ohm source into its share of the combiner in even mode, and lands 3.0 mW out:

| Corner | Small-signal gain (dB) | Difference at 3.0 mW (dB) | DC power (mW) |
|---|---|---|---|
| tt | 6.18 | 0.25 | 14.6 |
| ss_hot | 5.03 | 0.27 | 13.7 |
| ss_cold | 6.61 | 0.30 | 13.4 |
| ff_cold | 7.67 | 0.17 | 15.6 |

These come from `signoff run signoff/hq_unit.toml` at reltol 1e-5, with the unit's copy on the second line of hq_bias. The limit is the plan's unit budget of 0.6 dB. At every corner the unit's gain at 3.0 mW is above its small-signal gain.

## Crossings and mismatch

`make crossings` runs the sparams and drive benches at the twelve corners above and at the ten other crossings of process, temperature and passives, each at 1.71 and 1.89 V (doc/records/crossings.md, extracted unit, reltol 1e-5). Every row is met at all of them. The worst points are those of the tables above. On the first circuit, rows failed at the eight crossings that are now corners (doc/records/crossings_first_circuit.md).

`make mismatch` runs 30 fixed-seed samples at tt (doc/records/mismatch.md). The bias copies spread by at most 1.8 % (1 sigma over the mean) and the units' quiescent currents by at most 3.9 %, against the plan's 2 % and 8 %. The gate and unit copies now also carry the mismatch of the second line's NMOS mirror (L = 2 um).

## Model

The model (doc/model.md) cascades block runs made at the corner. Its small-signal gain at 2.45 GHz against the whole chain's .ac on the transistors, from the model bench in the same `signoff run`, with the largest difference over the four levels of the power ladder:

| Corner | Model (dB) | Transistors (dB) | Difference (dB) | Largest difference at any level (dB) |
|---|---|---|---|---|
| tt | 21.47 | 21.41 | 0.057 | 0.057 |
| ss_hot | 20.13 | 20.03 | 0.097 | 0.097 |
| ss_cold | 24.03 | 23.95 | 0.078 | 0.078 |
| ff_cold | 22.66 | 22.55 | 0.109 | 0.109 |
| ff_hot_low | 14.38 | 14.29 | 0.090 | 0.090 |
| fs_hot_low | 15.80 | 15.73 | 0.067 | 0.067 |
| sf_hot_low | 16.34 | 16.29 | 0.051 | 0.051 |
| ss_cold_low | 18.96 | 18.90 | 0.062 | 0.062 |
| ff_cold_high | 25.32 | 25.21 | 0.113 | 0.113 |
| tt_hot_low | 16.12 | 16.07 | 0.058 | 0.058 |
| ss_hot_low | 15.45 | 15.38 | 0.066 | 0.066 |
| ff_hot_high | 19.06 | 18.96 | 0.098 | 0.098 |

The locked row model_gain allows 1 dB, and the project's row model_level_error 0.5 dB at every level. The model reads 0.05 to 0.11 dB high at every corner, largest at level 3. The planted fault that writes every splitter's tail multiplier as its size alone, a tenth of its cells, drops the gain at the four locked corners to between -3.83 and 1.56 dB on the transistors and to between -3.81 and 1.58 dB in the model, so gain_ss and the model's own gain row both catch it. The ladder's enable swap puts the model 14.1 dB away from the transistors at level 2 (ss_hot).

## Compression curve and efficiency (make curve)

`make curve` sweeps the available input on the transistors (the drive bench's 120-cycle transient, extracted unit, reltol 1e-6) from -25 dBm in 1 dB steps to 3 dB of compression, and runs the model at the same inputs with laws fitted at the same corner (doc/records/curve_tt.md and curve_ff_hot_high.md).

| Figure | tt, 1.8 V, transistors | tt, model | ff_hot_high, 1.89 V, transistors | ff_hot_high, model |
|---|---|---|---|---|
| Small-signal gain (dB) | 21.42 | 21.47 | 20.39 | 20.48 |
| Input at 1 dB compression (dBm) | -5.40 | -5.33 | -3.56 | -3.72 |
| Output at 1 dB compression (dBm) | 15.02 | 15.14 | 15.83 | 15.76 |
| PAE at the 1 dB point (%) | 26.3 | | 27.9 | |
| Largest output difference up to the 1 dB point (dB) | | 0.14 | | 0.15 |

At tt the transistors' gain falls steadily with drive, by 0.06 dB up to 9 dBm out, while at ff_hot_high and 1.89 V it rises by 0.11 dB before it falls, since the units expand below saturation. The model rises by 0.03 and 0.16 dB. Up to the 1 dB point the model's output stays within 0.14 dB of the transistors' at tt and 0.15 dB at ff_hot_high, and past it both fall at the same rate. At the default reltol of 1e-3 the transistors' gain at tt had risen by 0.2 to 0.3 dB before it fell.

![Gain against drive and PAE against output power](plots/compression.png)

## AM-PM (make curve)

The output phase against the -25 dBm run rises with drive on the transistors, by 4.4 degrees at 10 dBm out at tt and by 3.5 degrees at ff_hot_high, and levels off near 7.5 and 7.0 degrees past the 1 dB point. The model's memoryless AM-PM follows it within 0.5 degrees up to 10 dBm out and reads up to 1.2 degrees low (0.8 at ff_hot_high) between 12 and 15 dBm out.

![AM-PM](plots/ampm.png)

## Two tones (make twotone)

Two equal tones 24.5 MHz either side of 2.45 GHz, 49 MHz apart, run through the transistors at tt (the twotone bench, extracted unit, reltol 1e-6, two windows of 40.8 ns with the second measured). A third run puts them 2.45 MHz either side, with windows of 408 ns. The model runs the same tones on the complex envelope through its fitted stages, and being memoryless it gives the same IM3 at any spacing (doc/records/twotone_tt_m16dbm.md, twotone_tt_m10dbm.md and twotone_tt_m16dbm_narrow.md).

| Tones | Output tones, transistors (dBm) | IM3 lower / upper, transistors (dBm) | IM3, transistors (dBc) | IM3, model (dBc) |
|---|---|---|---|---|
| -16 dBm each, 49 MHz apart | 5.32 / 5.25 | -24.7 / -31.2 | -29.9 | -34.6 |
| -16 dBm each, 4.9 MHz apart | 5.36 / 5.35 | -26.9 / -29.2 | -32.2 | -34.6 |
| -10 dBm each, 49 MHz apart | 10.32 / 10.23 | -12.2 / -12.8 | -22.5 | -23.6 |

At -10 dBm a tone, where the two-tone peak lies 1.5 dB past the input 1 dB point, the model's IM3 is 1.2 dB below the transistors'. At -16 dBm the model sits in a shallow dip where the units' expansion cancels the splitters' compression, and reads 4.7 dB below the transistors with the tones 49 MHz apart and 2.4 dB below with them 4.9 MHz apart. The transistors' lower and upper IM3 differ by 6.5 and 2.3 dB there. We read that asymmetry as memory in the AC-coupled bias networks, whose 7 to 17 ns time constants a memoryless model cannot hold. The gap and the asymmetry both shrink as the tones close in, as memory would make them, but these runs do not settle the cause.

![Two-tone spectra and IM3](plots/twotone.png)

## Output noise (make noise)

ngspice devices are silent in a transient, so the output noise is an estimate from .noise, at the configuration's reltol of 1e-5. The model joins each block's noise wave correlation matrix from its own .noise, and the noise bench sets it beside .noise of the whole chain on the transistors, with a 50 ohm differential source at the circuit's temperature and a noiseless load (doc/records/noise.md).

| Corner | Output noise, model (dBm/Hz) | Output noise, transistors (dBm/Hz) | Noise figure, model (dB) | Noise figure, transistors (dB) |
|---|---|---|---|---|
| tt | -137.66 | -137.70 | 14.84 | 14.85 |
| ss_hot | -138.00 | -138.08 | 15.89 | 15.92 |
| ss_cold | -136.90 | -136.97 | 13.02 | 13.04 |
| ff_cold | -137.55 | -137.64 | 13.87 | 13.88 |

SP1 makes about two thirds of the output noise at tt, its 15 nH interstages a fifth and the SP2 pair 7 %. The units add 0.5 %.

![Output noise estimate](plots/noise.png)
