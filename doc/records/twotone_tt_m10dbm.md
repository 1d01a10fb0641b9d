# Two tones of -10 dBm at tt

Written by sweeps/record.sh, which ran `env HQ_TONE_DBM=-10 HQ_PARALLEL_RUNS=3 signoff sim sweeps/model.toml twotone --corner tt -D reltol=1e-6 --out build/twotone_m10dbm` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
twotone tt: transistors_tone_dbm=-10, transistors_im3_lower_dbm=-12.243, transistors_pout_lower_dbm=10.315, transistors_pout_upper_dbm=10.231, transistors_im3_upper_dbm=-12.833, transistors_im3_dbc=-22.474, model_pout_lower_dbm=10.398, model_pout_upper_dbm=10.398, model_im3_lower_dbm=-13.244, model_im3_upper_dbm=-13.244, model_im3_dbc=-23.642, model_im3_difference_db=-1.1682
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/twotone_m10dbm/spec
```
