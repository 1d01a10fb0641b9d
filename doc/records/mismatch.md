# Quiescent spread over mismatch

Written by sweeps/record.sh, which ran `signoff sim sweeps/mismatch.toml quiescent --corner tt --samples 30 -j 2 --out build/mismatch` (exit status 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the tail 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.016499 |  | tt, sigma/mean of 30 samples | 0.016499 | 0.016499 | met on the schematic |
| Spread of the gate 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.017044 |  | tt, sigma/mean of 30 samples | 0.017044 | 0.017044 | met on the schematic |
| Spread of the tail 2a bias copy, 1 sigma over the mean | at most 0.02 | 0.016596 |  | tt, sigma/mean of 30 samples | 0.016596 | 0.016596 | met on the schematic |
| Spread of the gate 2a bias copy, 1 sigma over the mean | at most 0.02 | 0.018154 |  | tt, sigma/mean of 30 samples | 0.018154 | 0.018154 | met on the schematic |
| Spread of the tail 2b bias copy, 1 sigma over the mean | at most 0.02 | 0.015088 |  | tt, sigma/mean of 30 samples | 0.015088 | 0.015088 | met on the schematic |
| Spread of the gate 2b bias copy, 1 sigma over the mean | at most 0.02 | 0.018225 |  | tt, sigma/mean of 30 samples | 0.018225 | 0.018225 | met on the schematic |
| Spread of the unit 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.017389 |  | tt, sigma/mean of 30 samples | 0.017389 | 0.017389 | met on the schematic |
| Spread of the unit 2 bias copy, 1 sigma over the mean | at most 0.02 | 0.016602 |  | tt, sigma/mean of 30 samples | 0.016602 | 0.016602 | met on the schematic |
| Spread of the unit 3 bias copy, 1 sigma over the mean | at most 0.02 | 0.016367 |  | tt, sigma/mean of 30 samples | 0.016367 | 0.016367 | met on the schematic |
| Spread of the unit 4 bias copy, 1 sigma over the mean | at most 0.02 | 0.016279 |  | tt, sigma/mean of 30 samples | 0.016279 | 0.016279 | met on the schematic |
| Spread of unit 1's quiescent current, 1 sigma over the mean | at most 0.08 | 0.030617 |  | tt, sigma/mean of 30 samples | 0.030617 | 0.030617 | met on the schematic |
| Spread of unit 2's quiescent current, 1 sigma over the mean | at most 0.08 | 0.034546 |  | tt, sigma/mean of 30 samples | 0.034546 | 0.034546 | met on the schematic |
| Spread of unit 3's quiescent current, 1 sigma over the mean | at most 0.08 | 0.038786 |  | tt, sigma/mean of 30 samples | 0.038786 | 0.038786 | met on the schematic |
| Spread of unit 4's quiescent current, 1 sigma over the mean | at most 0.08 | 0.042347 |  | tt, sigma/mean of 30 samples | 0.042347 | 0.042347 | met on the schematic |

```
quiescent tt mismatch: copy_tail_1_ua=48.887..51.865(sigma 0.83), copy_gate_1_ua=47.617..50.797(sigma 0.836), copy_tail_2a_ua=48.497..51.976(sigma 0.836), copy_gate_2a_ua=47.534..51.421(sigma 0.892), copy_tail_2b_ua=48.589..51.587(sigma 0.759), copy_gate_2b_ua=47.58..51.095(sigma 0.895), copy_unit_1_ua=169.63..182.06(sigma 3.05), copy_unit_2_ua=170.12..181.72(sigma 2.91), copy_unit_3_ua=170.67..182.23(sigma 2.87), copy_unit_4_ua=171.76..181.9(sigma 2.85), unit_1_ma=3.2942..3.6688(sigma 0.107), unit_2_ma=3.2226..3.7785(sigma 0.122), unit_3_ma=3.2618..3.7186(sigma 0.136), unit_4_ma=3.1867..3.8439(sigma 0.147), supply_ma=31.746..34.045(sigma 0.603)
row copy_tail_1_spread, met on the schematic: 0.01649945 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_1_spread, met on the schematic: 0.01704419 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_tail_2a_spread, met on the schematic: 0.01659637 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_2a_spread, met on the schematic: 0.01815441 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_tail_2b_spread, met on the schematic: 0.01508762 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_2b_spread, met on the schematic: 0.01822452 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_1_spread, met on the schematic: 0.01738885 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_2_spread, met on the schematic: 0.01660245 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_3_spread, met on the schematic: 0.01636677 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_4_spread, met on the schematic: 0.01627935 (at most 0.02) at tt, sigma/mean of 30 samples
row unit_1_spread, met on the schematic: 0.03061674 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_2_spread, met on the schematic: 0.03454581 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_3_spread, met on the schematic: 0.0387863 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_4_spread, met on the schematic: 0.04234742 (at most 0.08) at tt, sigma/mean of 30 samples
Not a sign-off. Schematic of hq_bias, hq_input_match, hq_splitter, hq_interstage, hq_combiner; runs in build/mismatch/spec
```
