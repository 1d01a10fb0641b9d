# Compression curve at tt

Written by sweeps/record.sh, which ran `env HQ_PARALLEL_RUNS=3 signoff sim sweeps/model.toml curve --corner tt -D reltol=1e-6 --out build/curve_tt` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
curve tt: transistors_gain_ss_db=21.417, transistors_ip1db_dbm=-5.3977, transistors_op1db_dbm=15.019, model_gain_ss_db=21.473, model_ip1db_dbm=-5.3333, model_op1db_dbm=15.139, model_output_difference_db=0.1418, model_compression_difference_db=-0.0858
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/curve_tt/spec
```
