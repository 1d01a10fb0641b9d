# Two tones of -16 dBm, 4.9 MHz apart, at tt

Written by sweeps/record.sh, which ran `env HQ_TONE_DBM=-16 HQ_TONE_OFFSET_MHZ=2.45 HQ_PARALLEL_RUNS=3 signoff sim sweeps/model.toml twotone --corner tt --out build/twotone_m16dbm_narrow` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
twotone tt: transistors_tone_dbm=-16, transistors_im3_lower_dbm=-26.905, transistors_pout_lower_dbm=5.3556, transistors_pout_upper_dbm=5.3489, transistors_im3_upper_dbm=-29.141, transistors_im3_dbc=-32.254, model_pout_lower_dbm=5.46, model_pout_upper_dbm=5.46, model_im3_lower_dbm=-29.137, model_im3_upper_dbm=-29.137, model_im3_dbc=-34.597, model_im3_difference_db=-2.3426
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/twotone_m16dbm_narrow/spec
```
