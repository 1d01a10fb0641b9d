# Output noise estimate

Written by sweeps/record.sh, which ran `signoff sim sweeps/model.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/noise` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
noise tt: model_noise_dbm_hz=-137.46, transistors_noise_dbm_hz=-137.5, noise_difference_db=0.0433, model_nf_db=14.79, transistors_nf_db=14.8, model_noise_band_dbm_hz=-137.33, transistors_noise_band_dbm_hz=-137.38, noise_difference_band_db=0.0449, model_nf_band_db=14.855, transistors_nf_band_db=14.865, model_source_dbm_hz=-152.11, model_match_dbm_hz=-151.64, model_splitter_1_dbm_hz=-139.27, model_interstages_15nh_dbm_hz=-144.71, model_splitters_2_dbm_hz=-149.48, model_interstages_11nh_dbm_hz=-156.82, model_units_dbm_hz=-160.53, model_combiner_dbm_hz=-182.29
noise ss_hot: model_noise_dbm_hz=-137.88, transistors_noise_dbm_hz=-137.96, noise_difference_db=0.0785, model_nf_db=15.862, transistors_nf_db=15.889, model_noise_band_dbm_hz=-137.59, transistors_noise_band_dbm_hz=-137.67, noise_difference_band_db=0.0786, model_nf_band_db=15.958, transistors_nf_band_db=15.986, model_source_dbm_hz=-152.85, model_match_dbm_hz=-153.04, model_splitter_1_dbm_hz=-139.68, model_interstages_15nh_dbm_hz=-145.19, model_splitters_2_dbm_hz=-149.35, model_interstages_11nh_dbm_hz=-156.67, model_units_dbm_hz=-159.96, model_combiner_dbm_hz=-181.31
noise ss_cold: model_noise_dbm_hz=-136.67, transistors_noise_dbm_hz=-136.74, noise_difference_db=0.0673, model_nf_db=12.999, transistors_nf_db=13.015, model_noise_band_dbm_hz=-136.34, transistors_noise_band_dbm_hz=-136.41, noise_difference_band_db=0.0676, model_nf_band_db=13.041, transistors_nf_band_db=13.056, model_source_dbm_hz=-150.57, model_match_dbm_hz=-150.65, model_splitter_1_dbm_hz=-138.38, model_interstages_15nh_dbm_hz=-144.23, model_splitters_2_dbm_hz=-149.2, model_interstages_11nh_dbm_hz=-156.96, model_units_dbm_hz=-161.32, model_combiner_dbm_hz=-183.22
noise ff_cold: model_noise_dbm_hz=-137.35, transistors_noise_dbm_hz=-137.44, noise_difference_db=0.0901, model_nf_db=13.822, transistors_nf_db=13.838, model_noise_band_dbm_hz=-137.32, transistors_noise_band_dbm_hz=-137.41, noise_difference_band_db=0.0947, model_nf_band_db=13.974, transistors_nf_band_db=13.988, model_source_dbm_hz=-152.09, model_match_dbm_hz=-150.85, model_splitter_1_dbm_hz=-139.13, model_interstages_15nh_dbm_hz=-144.77, model_splitters_2_dbm_hz=-149.49, model_interstages_11nh_dbm_hz=-157.08, model_units_dbm_hz=-161.32, model_combiner_dbm_hz=-183.58
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/noise/spec
```
