# Quiescent spread over mismatch

Written by sweeps/record.sh, which ran `signoff sim sweeps/mismatch.toml quiescent --corner tt --samples 30 -j 8 --out build/mismatch` (exit status 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the tail 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.01661 |  | tt, sigma/mean of 30 samples | 0.01661 | 0.01661 | met on the schematic |
| Spread of the gate 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.014741 |  | tt, sigma/mean of 30 samples | 0.014741 | 0.014741 | met on the schematic |
| Spread of the tail 2a bias copy, 1 sigma over the mean | at most 0.02 | 0.013435 |  | tt, sigma/mean of 30 samples | 0.013435 | 0.013435 | met on the schematic |
| Spread of the gate 2a bias copy, 1 sigma over the mean | at most 0.02 | 0.013623 |  | tt, sigma/mean of 30 samples | 0.013623 | 0.013623 | met on the schematic |
| Spread of the tail 2b bias copy, 1 sigma over the mean | at most 0.02 | 0.017163 |  | tt, sigma/mean of 30 samples | 0.017163 | 0.017163 | met on the schematic |
| Spread of the gate 2b bias copy, 1 sigma over the mean | at most 0.02 | 0.012828 |  | tt, sigma/mean of 30 samples | 0.012828 | 0.012828 | met on the schematic |
| Spread of the unit 1 bias copy, 1 sigma over the mean | at most 0.02 | 0.010564 |  | tt, sigma/mean of 30 samples | 0.010564 | 0.010564 | met on the schematic |
| Spread of the unit 2 bias copy, 1 sigma over the mean | at most 0.02 | 0.011565 |  | tt, sigma/mean of 30 samples | 0.011565 | 0.011565 | met on the schematic |
| Spread of the unit 3 bias copy, 1 sigma over the mean | at most 0.02 | 0.011116 |  | tt, sigma/mean of 30 samples | 0.011116 | 0.011116 | met on the schematic |
| Spread of the unit 4 bias copy, 1 sigma over the mean | at most 0.02 | 0.010985 |  | tt, sigma/mean of 30 samples | 0.010985 | 0.010985 | met on the schematic |
| Spread of unit 1's quiescent current, 1 sigma over the mean | at most 0.08 | 0.038363 |  | tt, sigma/mean of 30 samples | 0.038363 | 0.038363 | met on the schematic |
| Spread of unit 2's quiescent current, 1 sigma over the mean | at most 0.08 | 0.039498 |  | tt, sigma/mean of 30 samples | 0.039498 | 0.039498 | met on the schematic |
| Spread of unit 3's quiescent current, 1 sigma over the mean | at most 0.08 | 0.037653 |  | tt, sigma/mean of 30 samples | 0.037653 | 0.037653 | met on the schematic |
| Spread of unit 4's quiescent current, 1 sigma over the mean | at most 0.08 | 0.033113 |  | tt, sigma/mean of 30 samples | 0.033113 | 0.033113 | met on the schematic |

```
quiescent tt mismatch: copy_tail_1_ua=48.49..51.971(sigma 0.837), copy_gate_1_ua=47.837..50.865(sigma 0.73), copy_tail_2a_ua=49.301..51.977(sigma 0.678), copy_gate_2a_ua=48.73..51.436(sigma 0.677), copy_tail_2b_ua=48.124..51.577(sigma 0.865), copy_gate_2b_ua=48.52..50.762(sigma 0.637), copy_unit_1_ua=171.59..179.72(sigma 1.87), copy_unit_2_ua=170.65..180.49(sigma 2.04), copy_unit_3_ua=172.45..180.08(sigma 1.96), copy_unit_4_ua=172.32..180.04(sigma 1.94), unit_1_ma=3.0658..3.7538(sigma 0.135), unit_2_ma=3.3066..3.8002(sigma 0.14), unit_3_ma=3.326..3.7319(sigma 0.133), unit_4_ma=3.2269..3.7075(sigma 0.116), supply_ma=31.485..34.164(sigma 0.614)
row copy_tail_1_spread, met on the schematic: 0.01660981 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_1_spread, met on the schematic: 0.01474113 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_tail_2a_spread, met on the schematic: 0.01343486 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_2a_spread, met on the schematic: 0.01362268 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_tail_2b_spread, met on the schematic: 0.01716254 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_gate_2b_spread, met on the schematic: 0.01282828 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_1_spread, met on the schematic: 0.01056421 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_2_spread, met on the schematic: 0.01156496 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_3_spread, met on the schematic: 0.0111158 (at most 0.02) at tt, sigma/mean of 30 samples
row copy_unit_4_spread, met on the schematic: 0.01098502 (at most 0.02) at tt, sigma/mean of 30 samples
row unit_1_spread, met on the schematic: 0.03836254 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_2_spread, met on the schematic: 0.03949818 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_3_spread, met on the schematic: 0.03765349 (at most 0.08) at tt, sigma/mean of 30 samples
row unit_4_spread, met on the schematic: 0.03311285 (at most 0.08) at tt, sigma/mean of 30 samples
Not a sign-off. Schematic of hq_bias, hq_input_match, hq_splitter, hq_interstage, hq_combiner; runs in build/mismatch/spec
```
