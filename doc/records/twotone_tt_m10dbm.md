# Two tones of -10 dBm at tt

Written by sweeps/record.sh, which ran `env HQ_TONE_DBM=-10 HQ_PARALLEL_RUNS=3 signoff sim sweeps/model.toml twotone --corner tt --out build/twotone_m10dbm` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
twotone tt: transistors_tone_dbm=-10, transistors_im3_lower_dbm=-11.381, transistors_pout_lower_dbm=10.571, transistors_pout_upper_dbm=10.463, transistors_im3_upper_dbm=-11.76, transistors_im3_dbc=-21.844, model_pout_lower_dbm=10.556, model_pout_upper_dbm=10.556, model_im3_lower_dbm=-11.644, model_im3_upper_dbm=-11.644, model_im3_dbc=-22.2, model_im3_difference_db=-0.3557
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/twotone_m10dbm/spec
```
