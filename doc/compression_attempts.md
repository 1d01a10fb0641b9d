# Compression at the corners

The compression row holds the gain at 10 dBm out within 1 dB of the small-signal gain, at every corner and at both supply ends. The first complete circuit met it at tt (0.82 dB, op1db_typical) and missed it at four of the eight corner points. We split the compression by stage from the drive bench's own waveforms: the fundamental at each stage's output in the landing run, against the same node in the bench's .ac run.

All figures below are from the schematic, drive bench, `signoff sim signoff/horizon_quad.toml drive --corner C --at vdd=V`.

## Attempt 1: wider splitter cascodes (kept)
At ss_hot and 1.71 V the stages compressed by 0.84 dB (SP1), 0.78 dB (SP2) and 0.50 dB (units), 2.12 dB in all. The splitter input pairs sat 0.29 V above their tail with about 0.3 V of overdrive, so the peaks drove them into triode. We doubled the splitter cascodes to 25 uA/um, which raises their sources by their lower gate-source voltage. The same point then gave 0.24, 0.30 and 0.58 dB, 1.11 dB in all, and the small-signal gain at ss_hot rose from 15.6 to 18.7 dB.

## Attempt 2: unit cascode gate at 0.85 vdd (kept)
The units then carried most of the compression at ff_cold (0.80 dB at 1.71 V, 0.86 dB at 1.89 V). Raising the unit cascode gate from 0.8 to 0.85 of vdd gave the input pair more drain voltage. The units' share at ff_cold did not move (0.86 dB), while ss_hot at 1.71 V went to 1.00 dB in all and the worst stress fell from 1.63 V to about 1.47 V. We kept it for the stress margin.

## Attempt 3: unit quiescent current (not kept)
We moved the unit bias copy from 200 uA to 250 uA and to 150 uA. At ff_cold and 1.71 V the units compressed by 0.87 dB and 0.73 dB, against 0.86 dB at 200 uA, so the class AB depth is not what limits them there. At 250 uA the PAE at ff_cold and 1.89 V fell to 10.3 %. We kept 200 uA.

## Where it stands
The signoff run now misses the row at three points: ff_cold at 1.71 V (1.36 dB) and at 1.89 V (1.21 dB), and ss_hot at 1.71 V (1.001 dB). At ff_cold the units carry 0.86 dB of it.

Runs outside the benches, made to locate the units' share, all at ff_cold and 1.71 V:
- One unit alone, driven by ideal sines through 10 pF into an ideal 120 ohm a side, compresses by 0.42 dB at the in-circuit gate swing of 0.17 V peak.
- The four units into the real combiner and the 25 ohm loads, driven the same way, compress by 0.24 dB, with an ideal supply and with the 1 nH package alike.
- The full circuit with either package inductance shorted keeps the units' share near 0.86 dB or above.

So the devices and the combiner account for about a quarter of a dB. The rest comes with the drive that the units get in circuit, where the gates carry the harmonics of the interstage and of the second splitter (the units are pseudo-differential, so a common-mode second harmonic at the gates mixes straight into the fundamental). That is the next place to look. The row stays in signoff/pending with these figures.
