# Compression at the corners

The compression row holds the gain at 10 dBm out within 1 dB of the small-signal gain, at every corner and at both supply ends. The first complete circuit met it at tt (0.82 dB, op1db_typical) and missed it at four of the eight corner points. We split the compression by stage from the drive bench's own waveforms: the fundamental at each stage's output in the landing run, against the same node in the bench's .ac run.

All figures below are from the schematic, drive bench, `signoff sim signoff/horizon_quad.toml drive --corner C --at vdd=V`.

## Attempt 1: wider splitter cascodes (kept)
At ss_hot and 1.71 V the stages compressed by 0.84 dB (SP1), 0.78 dB (SP2) and 0.50 dB (units), 2.12 dB in all. The splitter input pairs sat 0.29 V above their tail with about 0.3 V of overdrive, so the peaks drove them into triode. We doubled the splitter cascodes to 25 uA/um, which raises their sources by their lower gate-source voltage. The same point then gave 0.24, 0.30 and 0.58 dB, 1.11 dB in all, and the small-signal gain at ss_hot rose from 15.6 to 18.7 dB.

## Attempt 2: unit cascode gate at 0.85 vdd (kept)
The units then carried most of the compression at ff_cold (0.80 dB at 1.71 V, 0.86 dB at 1.89 V). Raising the unit cascode gate from 0.8 to 0.85 of vdd gave the input pair more drain voltage. The units' share at ff_cold did not move (0.86 dB), while ss_hot at 1.71 V went to 1.00 dB in all and the worst stress fell from 1.63 V to about 1.47 V. We kept it for the stress margin.

## Attempt 3: unit quiescent current (not kept)
We moved the unit bias copy from 200 uA to 250 uA and to 150 uA. At ff_cold and 1.71 V the units compressed by 0.87 dB and 0.73 dB, against 0.86 dB at 200 uA, so the class AB depth is not what limits them there. At 250 uA the PAE at ff_cold and 1.89 V fell to 10.3 %. We kept 200 uA.

## Per-stage split
From attempt 4 on, every figure of a stage comes from `python3 design/stage_split.py FOLDER`, run on the drive bench's folder for one corner and supply (build/sim_NAME/spec/drive/CORNER_vdd_V). It takes the fundamental at each stage's output in the landing run over the last 100 cycles, reruns the bench's own .ac deck saving the same nodes, and gives each stage's .ac gain less its transient gain. The stages add up to the bench's compression_db. The script refuses a folder whose .ac rerun no longer matches the bench's own .ac figure, because the deck includes the working netlist.

Before any change (schematic, `signoff sim signoff/horizon_quad.toml drive --corner C --at vdd=1.71,1.89 --samples 0 -j 2`):

| Point | Gain (dB) | Compression (dB) | SP1 | SP2 | Units | PAE (%) |
|---|---|---|---|---|---|---|
| ff_hot_low, 1.71 V | 11.76 | 1.99 | 0.67 | 0.63 | 0.70 | 11.34 |
| ff_hot_low, 1.89 V | 13.90 | 1.51 | 0.41 | 0.46 | 0.66 | 10.38 |
| ff_cold, 1.71 V | 18.31 | 1.46 | 0.22 | 0.32 | 0.93 | 12.65 |
| ff_cold, 1.89 V | 20.97 | 1.28 | 0.14 | 0.24 | 0.91 | 11.06 |

The interstages and the combiner take less than 0.03 dB each at every point. The ff_cold split was made after the netlist had changed, so it comes from the bench's decks rerun on copies of the first netlist (the method of attempts 4 to 8).

Attempts 4 to 8 were run at the ff_hot_low crossing, the worst point. Each reruns the bench's own decks from the folder above on an edited copy of the netlist, at two drive levels around 10 dBm out, and interpolates the stage figures to 10 dBm. They are schematic runs outside signoff, and their figures agree with the bench's to 0.02 dB on the unchanged netlist.

## Attempt 4: common-mode second harmonic at the unit gates (not kept)
An ideal common-mode short at 4.9 GHz across each unit gate pair raised the units' share from 0.70 to 1.15 dB, and the same short at the SP2 outputs gave 1.11 dB. The second harmonic that reaches the gates expands the units, so a trap is the wrong way. An ideal common-mode admittance at 4.9 GHz gave:

| Admittance a side | Common-mode H2 at the gates (dBc) | Units (dB) |
|---|---|---|
| none | -21.4 | 0.70 |
| +3 mS | -20.9 | 0.68 |
| -3 mS | -22.5 | 0.83 |
| +j5 mS (capacitive) | -24.9 | 0.84 |
| -j5 mS (inductive) | -16.2 | 0.44 |

An inductive admittance, which moves the gate node toward a common-mode resonance at the second harmonic, is worth about 0.26 dB of the units' share at no current. We did not build it, because the real network (the interstage coils returned to a centre node with its own tank, so that the differential mode does not see it) is a change of topology.

## Attempt 5: splitter tail bypass (not kept)
A capacitor from each splitter tail to vss makes the splitters pseudo-differential at RF. With 4 pF the total went from 2.01 to 1.91 dB, with 50 pF to 1.83 dB (SP1 0.55, SP2 0.70, units 0.58). The second harmonic that the pseudo-differential SP2 passes on helps the units, but SP2 itself gets no better, and 50 pF is larger than the supply reservoir.

## Attempt 6: splitter device sizes (not kept)
The drain currents of the input pairs showed both splitters steered to 75 % of their tails (2.24 mA differential of 3 mA in SP1, 3.75 mA of 5 mA in SP2). At a fixed tail the device sizes only move the compression between the stages:

| Change | Gain (dB) | Total (dB) | SP1 | SP2 | Units |
|---|---|---|---|---|---|
| none | 11.76 | 2.01 | 0.68 | 0.64 | 0.71 |
| input pairs twice as wide | 17.07 | 2.07 | 0.52 | 0.84 | 0.74 |
| SP1 input pair twice as wide | 14.98 | 2.23 | 0.92 | 0.64 | 0.68 |
| SP2 input pair twice as wide | 13.73 | 1.98 | 0.40 | 0.84 | 0.76 |
| cascodes twice as wide | 12.29 | 1.98 | 0.64 | 0.66 | 0.69 |
| cascode gates on vdd | 12.18 | 1.92 | 0.62 | 0.62 | 0.69 |

## Attempt 7: splitter tail sweep (kept in part)
All three splitters scaled together (tail, input pair, cascodes and replica at the same current density):

| Tails | Supply | Gain (dB) | Total (dB) | SP1 | SP2 | Units | PAE (%) |
|---|---|---|---|---|---|---|---|
| 1.00 | 1.71 V | 11.76 | 2.01 | 0.68 | 0.64 | 0.71 | 11.47 |
| 1.26 | 1.71 V | 15.24 | 1.30 | 0.27 | 0.38 | 0.67 | 11.43 |
| 1.41 | 1.71 V | 16.86 | 1.13 | 0.18 | 0.30 | 0.66 | 11.16 |
| 1.00 | 1.89 V | 13.90 | 1.51 | 0.41 | 0.46 | 0.66 | 10.41 |
| 1.26 | 1.89 V | 17.38 | 1.10 | 0.18 | 0.28 | 0.65 | 10.08 |
| 1.41 | 1.89 V | 19.01 | 1.02 | 0.13 | 0.23 | 0.67 | 9.80 |

The gain rises by 3.5 dB at 1.26 times, which settles the gain at the hot crossings without touching the interstage damping. The units' share does not move, so the tails alone cannot bring the total below about 0.7 dB, and PAE at 1.89 V falls below 10 % at 1.41 times.

## Attempt 8: unit bias copies at 150 uA (kept)
With the splitters at 1.33 times (SP1) and 1.3 times (SP2), the unit copies at 150 uA in place of 200 uA cut the units' share from 0.68 to 0.51 dB at 1.71 V and raised PAE at 1.89 V from 10.01 to 10.54 %. The gain fell by 1.25 dB, so the splitters compressed more and the total stayed at 1.24 dB. Splitters at 1.5 and 1.4 times with 150 uA units gave 1.04 dB (1.71 V) and 0.98 dB (1.89 V, PAE 10.31 %), but took k_cm below 1 near 4 GHz at fs_hot_low and ss_cold_low (see the failure note on splitter common-mode stability). The circuit keeps SP1 at 4 mA (size 8), SP2 at 6.5 mA (size 13) and the unit copies at 150 uA.

## Attempt 9: unit input pair at its third-order null (kept in part)
The unit bench of signoff/hq_unit.toml drives one unit through an interstage from a 50 ohm source into its share of the combiner in even mode. On the first drawn unit it compressed 1.21 dB at ff_cold and 0.60 dB at tt, at 3 mW (`signoff sim signoff/hq_unit.toml unit --corner ff_cold`, extracted layout), against the plan's 0.6 dB. The splitters are not in that bench, so most of the units' share is the devices' own and not their drive. The cascode source swung 0.3 V peak to peak at ff_cold, and neither a higher cascode gate nor wider cascodes changed the figure by more than 0.1 dB.

A wider input pair at a lower current density moves its bias toward the point where the third-order gm changes sign. We reran the unit bench's own decks on edited copies of the schematic unit, outside signoff but with its .spiceinit, at the four locked corners, with the unit copies at 175 uA, and interpolated to 3 mW. A positive figure is compression, a negative one expansion:

| Input pair | Replica | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 140 um, L 0.15 | 10 um (1:14) | +0.51 | +0.67 | +0.73 | +1.24 |
| 200 um, L 0.15 | 18 um (1:11) | -0.36 | -0.48 | -0.23 | +0.69 |
| 200 um, L 0.15 | 20 um (1:10) | -0.59 | -0.69 | -0.51 | +0.51 |

The wider pair takes the units from compression to expansion at tt and ss, but the spread over the corners stays above 1 dB, so no bias meets 0.6 dB at all four. In the whole circuit with the 200 um pair and the 18 um replica at L = 0.15 um, the unit copies set the balance between the ff corners and the rest (`signoff sim signoff/horizon_quad.toml drive --at vdd=1.71,1.89 --samples 0 --schematic`, absolute figures as the row holds them):

| Unit copies | Worst compression | Worst expansion | Least PAE at 1.89 V |
|---|---|---|---|
| 150 uA | 0.50 dB (ff_hot_low) | 0.89 dB (ss_hot) | 10.61 % |
| 175 uA | 0.67 dB (ff_cold) | 0.48 dB (ss_hot) | 10.49 % |
| 200 uA | 0.78 dB (ff_hot_low) | 0.20 dB (ss_hot) | 10.28 % |

We kept the 200 um pair and the 175 uA copies. The split at the worst points with 175 uA, from `python3 design/stage_split.py` on those drive runs:

| Point | SP1 | SP2 | Units | Total (dB) |
|---|---|---|---|---|
| ff_cold, 1.89 V | 0.10 | 0.18 | 0.41 | 0.67 |
| ff_hot_low, 1.71 V | 0.25 | 0.43 | 0.00 | 0.66 |
| ss_hot, 1.89 V | 0.06 | 0.11 | -0.64 | -0.48 |
| tt, 1.71 V | 0.09 | 0.18 | -0.65 | -0.41 |

## Attempt 10: unit input pair at L = 0.18 um (kept)
The same decks at further corners split the spread of attempt 9 by cause: ff against tt moved the unit by about 0.8 dB toward compression, 85 C against 27 C by about 0.3 dB toward expansion, and the passive corners by less than 0.05 dB. The short-channel spread of the process corner dominates, so we lengthened the input pair and its replica:

| Input pair | Replica | tt | ss_hot | ss_cold | ff_cold | ff, 85 C |
|---|---|---|---|---|---|---|
| 200 um, L 0.18 | 16 um (1:12.5) | +0.29 | +0.38 | not run | +0.25 | -0.10 |
| 200 um, L 0.18 | 18 um (1:11) | +0.04 | +0.12 | +0.22 | +0.03 | -0.21 |
| 200 um, L 0.18 | 20 um (1:10) | -0.22 | -0.15 | not run | -0.20 | -0.35 |
| 280 um, L 0.25 | 25 um (1:11) | +0.03 | +0.15 | not run | -0.00 | +0.06 |

L = 0.25 um spreads least but costs about 0.7 dB of gain against L = 0.18 um. We kept L = 0.18 um with a replica of four input fingers (20 um, 1:10, 1.75 mA a side), whose slight expansion offsets the splitters' compression. In the whole circuit (`signoff sim signoff/horizon_quad.toml sparams drive --at vdd=1.71,1.89 --samples 0 --schematic`, all twelve corners) the compression row then gave at most 0.36 dB (ff_hot_high, 1.89 V), the gain at least 13.9 dB (ff_hot_low), and PAE at 1.89 V at least 10.81 %.

## Where it stands
All figures below are from `signoff run signoff/horizon_quad.toml` at reltol 1e-5, with the drawn unit extracted (parallel fingers merged), the other blocks as schematics, and the start-up path of the bias in place. Gain comes from the sparams bench at each corner's own supply, compression and PAE from the drive bench.

| Corner | Gain (dB) | Compression 1.71 V (dB) | Compression 1.89 V (dB) | PAE 1.89 V (%) |
|---|---|---|---|---|
| tt | 21.42 | 0.07 | 0.09 | 11.08 |
| ss_hot | 19.96 | 0.20 | 0.10 | 11.05 |
| ss_cold | 24.01 | 0.02 | 0.08 | 11.29 |
| ff_cold | 22.49 | 0.09 | 0.17 | 11.07 |
| ff_hot_low | 14.25 | 0.30 | 0.22 | 10.69 |
| fs_hot_low | 15.68 | 0.42 | 0.30 | 10.79 |
| sf_hot_low | 16.35 | 0.37 | 0.32 | 10.85 |
| ss_cold_low | 19.01 | 0.24 | 0.32 | 11.14 |
| ff_cold_high | 25.19 | 0.08 | 0.03 | 11.12 |
| tt_hot_low | 16.07 | 0.38 | 0.31 | 10.82 |
| ss_hot_low | 15.38 | 0.56 | 0.45 | 10.78 |
| ff_hot_high | 18.88 | 0.09 | 0.10 | 10.94 |

The compression row is met everywhere with at most 0.56 dB (ss_hot_low, 1.71 V), inside the project's 0.75 dB, and the gain at the worst crossing keeps 2.2 dB over the specification's 12 dB. The settling that the drive bench prints (0.05 to 0.09 dB) keeps the compression bound below 0.62 dB.

The attempts above were judged at ngspice's default reltol of 1e-3, which read the units' expansion too large and the worst compression as 0.33 dB (ff_hot_high, 1.89 V). At 1e-5 the split at ss_hot_low and 1.71 V is SP1 0.35 dB, SP2 0.40 dB, interstages -0.06 dB and units -0.13 dB (design/stage_split.py on that run's drive folder), so at the hot crossings with low passives both splitters pass their budgets of 0.1 and 0.15 dB and the units offset less than planned. The row stays met with 0.44 dB of margin, so we made no change for it.
