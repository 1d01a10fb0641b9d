# Quiescent spread over mismatch

Written by sweeps/record.sh, which ran `signoff sim sweeps/mismatch.toml quiescent --corner tt --samples 30 -j 8 --out build/mismatch` (exit status 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the tail 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.01661 |  | tt, sigma/mean of 30 samples | 0.01661 | 0.01661 | met on the schematic |
| Spread of the gate 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.014739 |  | tt, sigma/mean of 30 samples | 0.014739 | 0.014739 | met on the schematic |
| Spread of the tail 2a bias copy, 1 sigma over the mean | at most 0.02 | 0.013434 |  | tt, sigma/mean of 30 samples | 0.013434 | 0.013434 | met on the schematic |
| Spread of the gate 2a bias copy, 1 sigma over the mean | at most 0.02 | 0.013622 |  | tt, sigma/mean of 30 samples | 0.013622 | 0.013622 | met on the schematic |
| Spread of the tail 2b bias copy, 1 sigma over the mean | at most 0.02 | 0.017162 |  | tt, sigma/mean of 30 samples | 0.017162 | 0.017162 | met on the schematic |
| Spread of the gate 2b bias copy, 1 sigma over the mean | at most 0.02 | 0.012827 |  | tt, sigma/mean of 30 samples | 0.012827 | 0.012827 | met on the schematic |
| Spread of the unit 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.010511 |  | tt, sigma/mean of 30 samples | 0.010511 | 0.010511 | met on the schematic |
| Spread of the unit 2 bias copy, 1 sigma over the mean | at most 0.02 | 0.011435 |  | tt, sigma/mean of 30 samples | 0.011435 | 0.011435 | met on the schematic |
| Spread of the unit 3 bias copy, 1 sigma over the mean | at most 0.02 | 0.011035 |  | tt, sigma/mean of 30 samples | 0.011035 | 0.011035 | met on the schematic |
| Spread of the unit 4 bias copy, 1 sigma over the mean | at most 0.02 | 0.010903 |  | tt, sigma/mean of 30 samples | 0.010903 | 0.010903 | met on the schematic |
| Spread of unit 1's quiescent current, 1 sigma over the mean | at most 0.08 | 0.046198 |  | tt, sigma/mean of 30 samples | 0.046198 | 0.046198 | met on the schematic |
| Spread of unit 2's quiescent current, 1 sigma over the mean | at most 0.08 | 0.039042 |  | tt, sigma/mean of 30 samples | 0.039042 | 0.039042 | met on the schematic |
| Spread of unit 3's quiescent current, 1 sigma over the mean | at most 0.08 | 0.047435 |  | tt, sigma/mean of 30 samples | 0.047435 | 0.047435 | met on the schematic |
| Spread of unit 4's quiescent current, 1 sigma over the mean | at most 0.08 | 0.04705 |  | tt, sigma/mean of 30 samples | 0.04705 | 0.04705 | met on the schematic |

```
quiescent tt mismatch: copy_tail_1_ua=48.488..51.969(sigma 0.837), copy_gate_1_ua=47.834..50.862(sigma 0.729), copy_tail_2a_ua=49.299..51.975(sigma 0.678), copy_gate_2a_ua=48.727..51.434(sigma 0.677), copy_tail_2b_ua=48.122..51.575(sigma 0.865), copy_gate_2b_ua=48.517..50.759(sigma 0.637), copy_unit_1_ua=195.89..205.16(sigma 2.12), copy_unit_2_ua=194.9..206.05(sigma 2.31), copy_unit_3_ua=196.79..205.63(sigma 2.23), copy_unit_4_ua=196.62..205.53(sigma 2.2), unit_1_ma=4.9102..5.8141(sigma 0.25), unit_2_ma=5.0722..5.9588(sigma 0.211), unit_3_ma=4.7996..6.0369(sigma 0.257), unit_4_ma=4.9802..6.0614(sigma 0.255), supply_ma=35.07..37.452(sigma 0.734)
row copy_tail_1_spread, met on the schematic: 0.01660985 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_1_spread, met on the schematic: 0.0147387 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_tail_2a_spread, met on the schematic: 0.01343387 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_2a_spread, met on the schematic: 0.01362163 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_tail_2b_spread, met on the schematic: 0.01716208 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_2b_spread, met on the schematic: 0.01282679 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_1_spread, met on the schematic: 0.01051113 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_2_spread, met on the schematic: 0.01143521 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_3_spread, met on the schematic: 0.01103494 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_4_spread, met on the schematic: 0.01090333 (at most 0.02) at tt, sigma/mean of 30 samples
row unit_1_spread, met on the schematic: 0.04619849 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_2_spread, met on the schematic: 0.03904192 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_3_spread, met on the schematic: 0.04743455 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_4_spread, met on the schematic: 0.04705021 (at most 0.08) at tt, sigma/mean of 30 samples
Not a sign-off. Schematic of hq_bias, hq_input_match, hq_splitter, hq_interstage, hq_unit and 1 more; runs in build/mismatch/spec
```
