# Two tones of -16 dBm, 4.9 MHz apart, at tt

Written by sweeps/record.sh, which ran `env HQ_TONE_DBM=-16 HQ_TONE_OFFSET_MHZ=2.45 HQ_PARALLEL_RUNS=4 signoff sim sweeps/model.toml twotone --corner tt --out build/twotone_m16dbm_narrow` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
twotone tt: transistors_tone_dbm=-16, transistors_im3_lower_dbm=-25.532, transistors_pout_lower_dbm=5.8954, transistors_pout_upper_dbm=5.89, transistors_im3_upper_dbm=-31.152, transistors_im3_dbc=-31.422, model_pout_lower_dbm=5.8392, model_pout_upper_dbm=5.8392, model_im3_lower_dbm=-29.618, model_im3_upper_dbm=-29.618, model_im3_dbc=-35.457, model_im3_difference_db=-4.035
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/twotone_m16dbm_narrow/spec
```
