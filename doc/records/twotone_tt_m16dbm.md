# Two tones of -16 dBm at tt

Written by sweeps/record.sh, which ran `env HQ_TONE_DBM=-16 HQ_PARALLEL_RUNS=3 signoff sim sweeps/model.toml twotone --corner tt --out build/twotone_m16dbm` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
twotone tt: transistors_tone_dbm=-16, transistors_im3_lower_dbm=-23.603, transistors_pout_lower_dbm=5.7978, transistors_pout_upper_dbm=5.7041, transistors_im3_upper_dbm=-30.799, transistors_im3_dbc=-29.307, model_pout_lower_dbm=5.8392, model_pout_upper_dbm=5.8392, model_im3_lower_dbm=-29.618, model_im3_upper_dbm=-29.618, model_im3_dbc=-35.457, model_im3_difference_db=-6.1504
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/twotone_m16dbm/spec
```
