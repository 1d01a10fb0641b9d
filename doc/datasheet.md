# horizon-quad datasheet

horizon-quad amplifies a 2.45 GHz differential signal from a 50 ohm source to 10 dBm into a 50 ohm differential load, from one 1.71 to 1.89 V supply. An input match and three active splitters feed four differential cascode units, whose currents a lumped zero-degree combiner sums in phase. All figures here come from the schematic (junction areas and estimated wire loads, no layout yet), from the benches named beside them, run by `signoff run signoff/horizon_quad.toml` at the four locked corners.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | RF input from a 50 ohm differential source, AC-coupled and terminated inside |
| outp, outn | output | RF output into a 50 ohm differential load, AC-coupled inside |
| iref | input | bias reference, 50 uA drawn out of the pin |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | substrate and RF ground |

## Operating point (tt, 1.8 V, 27 C)

| Stage | Current | Set by |
|---|---|---|
| hq_bias | 1.15 mA | PMOS master diode on iref, ten copies at L = 1 um |
| SP1 | 3.0 mA tail | 1:60 mirror of a 50 uA copy |
| SP2a, SP2b | 5.0 mA tail each | 1:100 mirror of a 50 uA copy |
| U1 to U4 | about 5 mA each, quiescent | 1:14 replica on a 200 uA copy |
| whole circuit | 35 mA quiescent, 46 mA at 10 dBm out | |

## Small signal (sparams bench)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain at 2.45 GHz (dB) | 19.6 | 18.9 | 22.5 | 21.2 |
| flatness, 2.2 to 2.7 GHz (dB) | 1.0 | 1.7 | 1.6 | 0.6 |
| S11, 2.2 to 2.7 GHz (dB) | -22.6 | -28.5 | -30.9 | -15.7 |
| least k, common mode | 1.029 | 1.034 | 1.033 | 1.025 |

The least common-mode k lies near 13 GHz, where the common mode couples through the chain passively in both directions (both transmissions near -7 dB). The differential k is above 10^6 everywhere, since the reverse isolation is high.

![Small-signal gain and input match](plots/gain.png)

![Stability factors at tt](plots/stability.png)

## Large signal at 10 dBm out (drive bench)

| Corner | vdd | Compression (dB) | PAE (%) | Stress (V) |
|---|---|---|---|---|
| tt | 1.71 | 0.80 | 12.7 | 1.45 |
| tt | 1.80 | 0.74 | 11.9 | 1.46 |
| tt | 1.89 | 0.68 | 11.2 | 1.47 |
| ss_hot | 1.71 | 1.00 | 12.6 | 1.47 |
| ss_hot | 1.89 | 0.72 | 11.2 | 1.48 |
| ss_cold | 1.71 | 0.81 | 13.0 | 1.51 |
| ss_cold | 1.89 | 0.71 | 11.5 | 1.54 |
| ff_cold | 1.71 | 1.36 | 12.6 | 1.42 |
| ff_cold | 1.89 | 1.21 | 11.0 | 1.45 |

The compression at ff_cold and at ss_hot with 1.71 V misses the specification's 1 dB, and the row is pending. The DC power at tt is 83 mW. The largest stress is always a unit cascode, drain to source.

At tt and 1.8 V the 0.74 dB splits over the stages as 0.16 dB in SP1, 0.24 dB in SP2 and 0.34 dB in the units, read from the drive bench's landing run against its .ac run at the same nodes.

## Start-up (startup bench)

The supply and iref ramp in 50 ns, then the input and one gate of U1 get a 1 mV kick for 50 ps at 100 ns. The largest residual of fourteen modes (differential and common-mode output, and the drain differences of every pair of units) over 230 to 250 ns is -106.6 dBm at ss_cold, and no mode above the floor grows.

## Not yet shown

The model of compression, AM-PM and output noise, the drawn and extracted unit, and the planted faults are not built yet. Noise is not simulated here.
