# Compression curve at ff_hot_high and 1.89 V

Written by sweeps/record.sh, which ran `env HQ_PARALLEL_RUNS=3 signoff sim sweeps/model.toml curve --corner ff_hot_high --at vdd=1.89 -D reltol=1e-6 --out build/curve_ff_hot_high` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
curve ff_hot_high vdd=1.89: transistors_gain_ss_db=20.388, transistors_ip1db_dbm=-3.5555, transistors_op1db_dbm=15.832, model_gain_ss_db=20.481, model_ip1db_dbm=-3.7221, model_op1db_dbm=15.759, model_output_difference_db=0.1459, model_compression_difference_db=0.0768
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/curve_ff_hot_high/spec
```
