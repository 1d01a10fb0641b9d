# Rows missed at the crossing corners

## What we saw
The clean pass of `signoff run signoff/horizon_quad.toml --only faults -j 2` runs every row at every corner of the configuration, the crossings included (schematic). It gave the following misses.

| Row | Worst | Where | Points outside |
|---|---|---|---|
| gain_ss | 11.76 dB (at least 12) | ff_hot_low | 1 of 9 |
| compression | 1.99 dB (at most 1) | ff_hot_low, 1.71 V | 13 of 18 |

The compression row also missed at ff_cold (1.46 dB at 1.71 V, 1.28 dB at 1.89 V), ss_hot at 1.71 V (1.05 dB) and at every crossing at both supply ends (1.04 to 1.99 dB). The pending list names the compression row, with a reason that covers only the locked corners, and does not name gain_ss, so a whole run ends in SIGNOFF FAIL.

The drive bench's settling in the same runs was +0.05 to +0.11 dB, so the compression bound (compression plus the settling) runs 0.05 to 0.11 dB above each compression figure.

## Cause
The crossing corners were added after the last circuit change, and the circuit has not been changed for them yet. The plan's budgets give the causes at ff_hot_low (mobility and the low res_high_po corner in the interstage damping).

## Fix
The splitter tails went to 4 and 6.5 mA (attempt 7 of doc/compression_attempts.md), and the unit input pair to 200 um at L = 0.18 um on 1.75 mA a side with its interstage at 11 nH (attempts 9 and 10). With the unit extracted, `signoff run signoff/horizon_quad.toml` then met every row at every corner: gain at least 14.51 dB (ff_hot_low) and compression at most 0.33 dB (ff_hot_high, 1.89 V). `make crossings` met every row at the nine other crossings too (doc/records/crossings.md).
