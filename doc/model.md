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
