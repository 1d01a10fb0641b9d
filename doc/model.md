# Model

The model in model/ predicts the whole amplifier from runs of its blocks at one corner. It gives the small-signal gain that CI compares with the transistors, and the records that are too long for transistor runs in CI: the whole compression curve, AM-PM, two-tone spectra and the output noise.

## Small signal

Each block runs alone in ngspice's .sp at the corner, through the cells and models that signoff gives the bench (model/blocks.py). A block keeps the node names and parameters of its instance in the top level, read from spice/horizon_quad.spice by model/netlist.py, so a change to the top level reaches the model without an edit. The top level's estimated wire loads go with the block whose input they load.

| Block run | Instance | Differential ports | Set-up |
|---|---|---|---|
| match | xmatch | input, SP1 gate | bias return grounded |
| splitter_1 | xsplit_1 | gate, output a, output b | bias block, supply, ideal bias tees |
| stage_1a | xstage_1a | input, output | supply pin grounded |
| splitter_2a | xsplit_2a | gate, output a, output b | bias block, supply, ideal bias tees |
| stage_1 | xstage_1 | input, output | supply pin grounded |
| unit_1 | xu1 (extracted) | gate, drain | bias block, supply, ideal bias tees |
| combiner | xcombine | four unit drains, output | supply pin grounded |

- The supply and bias pins of a passive block carry no differential signal, since both halves return to them in antiphase, so they are grounded in its run.
- An active block gets the bias block on its 50 uA reference and the supply. Its ports reach it through 1 uF, and its outputs take their DC through 1 mH from its own supply pin, so its operating point is the one it has in the circuit.
- ngspice 45 hung in the .sp of the 10-port combiner and took 14 s of CPU for 8 of its ports against 0.6 s for 6. The combiner therefore runs in six groups of three port pairs, with the pairs left out closed in 25 ohm, and model/network.py assembles the whole 5-port and checks that entries found in two groups agree.

The cascade (model/chain.py) follows one path from the source to one unit. Each splitter's second output is closed by the reflection of the same branch that loads its first, and a unit sees its share of the combiner when all four drive in phase:

S_share = [[sum_j S_1j, S_1o], [sum_j S_oj, S_oo]]

with j over the four unit ports and o the output. A unit driven alone into the combiner sees about 30 ohm a side instead of the 120 ohm of even mode, so a single-unit load would read about 12 dB low.

The model bench (benches/model_gain.py, named model in signoff/horizon_quad.toml) runs the blocks, the cascade and the whole chain's .ac on the transistors at the same corner, and prints the stage ratios of both side by side. It prints gain_db (the model's gain, held to 12 dB by the project's row model_gain_ss) and gain_error_db (the locked row model_gain, at most 1 dB).

## Levels of the power ladder

At a lower level of the power ladder the branches are no longer equal, so the even share does not hold. Three more block runs stand for the blocks that the ladder switches. Each runs at a level that sets its block as every lower level uses it, with `.param level` after the enable sources, so that hq_bias switches its copies as in the fixture.

| Block run | Instance | Level of its run | Stands for |
|---|---|---|---|
| unit_off | xu3 | 2 | every unit that is off |
| unit_low | xu1 | 0 | U1 at a quarter of its bias |
| splitter_2b_off | xsplit_2b | 2 | SP2b with its tail off |

The other blocks run as at level 3. At each level model/chain.py (level_cascade) joins all fifteen blocks of the top level in their places with scikit-rf's Circuit, between a 50 ohm source and load. The combiner then sees the output reflection of each unit that is off, and splitter_1's second output sees the branch behind it, on or off, with its stages and units. At level 3 this gives the even share's gain. The model bench prints the two apart by 7e-15 dB at tt (`make level-table`), and the tests show the same to 1e-9 on synthetic networks whose branches interact through their reflections.

The model bench runs the transistors' .ac at each lower level too, prints level_gain_error_db once for each level (the project's row model_level_error, at most 0.5 dB), and writes model_levels.csv with each level's gains and error. `signoff sim` of the model bench at the four locked corners and at the eight crossings read 0.029 to 0.113 dB, largest at level 3 at every corner.

| Level | Model (dB) | Transistors (dB) | Error (dB) |
|---|---|---|---|
| 3 | 21.470 | 21.413 | 0.057 |
| 2 | 15.371 | 15.334 | 0.038 |
| 1 | 9.219 | 9.186 | 0.033 |
| 0 | -1.223 | -1.255 | 0.032 |

The table holds the run at tt of `make level-table`.

## Level table

`make level-table` runs the model bench at tt and writes rtl/hq_ladder_levels.txt with model/level_table.py, and the table is committed for the level controller's testbench. It holds one line for each state of the controller, which counts off as 0 and levels 0 to 3 as 1 to 4. A level's output is given in whole hundredths of a dBm at the drive that gives 10 dBm at level 3 in the model, 1000 + 100 (G - G3) rounded, with G the model's gain at that level and G3 at level 3. Off has no modelled output and stands at -20000.

## Large signal

Each active stage gets a memoryless complex gain of its input amplitude A, normalised to 1 at small signal (model/laws.py):

|g(A)| = (1 + e x^2) / (1 + x^(2p))^(1/(2p)), x = A / A_sat

arg g(A) = alpha A^q / (1 + (A / beta)^q)

The first is Rapp's AM-AM with a term e for the units' class AB expansion, the second the modified Rapp AM-PM law. model/envelope.py chains the stages with the small-signal transfers of the cascade between their gate nodes. The source EMF E drives stage k with v_k = h_k y_(k-1), the stage gives y_k = v_k g_k(|v_k|), and the output is h_out y_3. The same cascade runs two tones on the complex envelope for the IM3 products.

The laws are fitted from transient fit runs at the corner (model/fits.py). SP1's comes from a run of the input match and SP1 with its real load as far as the unit gates. SP2's and the unit's come from the branch run in even mode, SP2a and SP2b driven in phase through their 15 nH interstages by sine currents that stand for SP1's cascode outputs, into the four unit interstages, the four units and the combiner. The unit compresses more with the drive that it gets from SP2 than with a clean sine, which a run of the unit alone would miss.

## Noise

ngspice devices are silent in a transient, so the output noise is an estimate from .noise (model/noise.py). Each block's .noise gives its noise wave correlation matrix with every port closed in noiseless 25 ohm a side. Every block instance of the top level is then joined, all four branches and not one path, so the noise of separate branches adds as power. Passive blocks are held to the noise of their loss. The noise bench (benches/noise.py) prints the estimate beside .noise of the whole chain on the transistors.

## Limits

- The block runs feed their active blocks from an ideal supply at the corner's voltage, so they leave out the package's drop of about 10 mV. The model reads 0.05 to 0.11 dB above the chain's .ac at every corner.
- The laws are memoryless. At -16 dBm a tone the transistors' two-tone IM3 lies 4.7 dB above the model's with the tones 49 MHz apart and 2.4 dB with them 4.9 MHz apart, lopsided by 6.5 and 2.3 dB between its products, which we read as memory in the bias networks (design review, row 20). At -10 dBm a tone the two agree within 1.2 dB. These figures come from `make twotone` at reltol 1e-6.
- SP1's phase stays within 0.25 degrees over its fit run, so its fitted AM-PM parameters are poorly determined (alpha of 2.4e6 with q of 15 at tt). Its share of the chain's AM-PM is small inside the fitted range, and the law should not be used past it.
- The branch run drives SP2 from ideal sine currents, so SP1's output capacitance and filtered supply are not in it, and the 15 nH coils return to vdd.
- The cascade and the noise estimate cover the differential mode only.
- The level table scales the output with the small-signal gain. At tt and 1.8 V the ladder record (doc/records/ladder.md) gives levels 2, 1 and 0 at 3.95, -2.14 and -8.38 dBm at the drive for 10 dBm, against 3.90, -2.25 and -12.69 dBm in the table. Level 0 thus stands 4.3 dB above its small-signal value at that drive, and its step below level 1 reads 10.4 dB in the table against 6.24 dB on the transistors.
