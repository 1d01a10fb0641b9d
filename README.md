# horizon-quad

horizon-quad is the 2.45 GHz transmit power amplifier of a low-power transceiver on SKY130, drawn at transistor level. A 50 ohm differential input is split actively into four paths by a tree of 1-to-2 splitters, each path drives a differential cascode unit, and a lumped zero-degree combiner sums the four unit currents in phase into a 50 ohm differential load. The combiner is also the units' output match, so each unit sees 240 ohm across its drains and no single wide device loads the match.

```
             +-------+   +-----+   +-------+   +-----+   +------+
inp/inn ---->| match |-->| SP1 |-+>| IS x2 |-->| SP2a|-+>| IS   |--> U1 --+
 (50 ohm     +-------+   +-----+ | +-------+   +-----+ +>| IS   |--> U2 --+   +----------+
  diff)                          |             +-----+ +>| IS   |--> U3 --+-->| combiner |--> outp/outn
                                 +------------>| SP2b|-+>| IS   |--> U4 --+   +----------+    (50 ohm diff)
                                               +-----+   +------+
iref --> hq_bias --> own mirror of each stage (SP1, SP2a, SP2b, U1..U4)
```

SP is an active splitter (hq_splitter), IS an interstage (hq_interstage) and U a PA unit (hq_unit). Each splitter and its output interstages run from their own RC-filtered supply.

## Results

Every figure below comes from `signoff run signoff/horizon_quad.toml` on the schematic netlists (junction areas and estimated wire loads, no layout yet), at the four locked corners (tt, ss_hot, ss_cold, ff_cold). The large-signal rows run each corner at 1.71 V and 1.89 V. The worst value over the corners is shown.

| Row | Limit | Figure | Where | Run | Source | Status |
|---|---|---|---|---|---|---|
| gain_ss | at least 12 dB | 18.90 dB | ss_hot | sparams | schematic | met |
| gain_flatness | at most 3 dB | 1.68 dB | ss_hot | sparams | schematic | met |
| k_dm | at least 1 | 1.5e6 | ff_cold | sparams | schematic | met |
| k_cm | at least 1 | 1.025 | ff_cold | sparams | schematic | met |
| s11 (stretch) | at most -10 dB | -15.72 dB | ff_cold | sparams | schematic | met |
| op1db_typical | at most 1 dB | 0.74 dB | tt | drive | schematic | met |
| compression | at most 1 dB | 1.36 dB | ff_cold, 1.71 V | drive | schematic | missed, pending |
| compression_mismatch | at most 1 dB | 0.83 dB | tt, sample 5 | drive | schematic | met |
| pae | at least 10 % | 11.02 % | ff_cold, 1.89 V | drive | schematic | met |
| stress | at most 2.0 V | 1.54 V | ss_cold, 1.89 V | drive | schematic | met |
| dc_power | at most 120 mW | 83.1 mW | tt | drive | schematic | met |
| startup | at most -50 dBm | -106.6 dBm | ss_cold | startup | schematic | met |
| model_gain | at most 1 dB | not measured | | model | | not built, pending |

The compression row also misses at ff_cold and 1.89 V (1.21 dB) and at ss_hot and 1.71 V (1.001 dB). signoff/pending lists every row not met and every part of the specification not built yet: the Python model, the drawn unit and its configuration, and the planted faults.

## Commands

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the tests of the measurement code, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make sim` | runs the sparams, drive and startup benches at tt through `signoff sim` and prints their figures (`CORNER=ss_hot make sim` for another corner) |
| `make gmid` | remakes the gm/ID tables in design/ |

CI runs `.ci/run`, which checks the tools and calls `make test`.

## Sign-off

The project needs `signoff`, the machine's sign-off command, together with ngspice and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_unit, hq_combiner, hq_bias) and the top level horizon_quad |
| benches/ | the bench fixture, the sparams and startup decks, the drive command bench, the post scripts and the measurement package hqmeasure |
| design/ | the gm/ID table script and its tables, and the junction-area script |
| signoff/ | the configuration, the copied locked limits and the pending list |
| tests/ | pytest tests of the measurement code and of the operating point |
| doc/ | the datasheet, the design review, the failure notes and the plots |
