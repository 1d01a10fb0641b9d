# Output noise estimate

Written by sweeps/record.sh, which ran `signoff sim sweeps/model.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/noise` (exit status 0).

No row of the configuration judges these figures. Each run's figures are in the log below.

```
noise tt: model_noise_dbm_hz=-137.66, transistors_noise_dbm_hz=-137.7, noise_difference_db=0.046, model_nf_db=14.84, transistors_nf_db=14.85, model_noise_band_dbm_hz=-137.55, transistors_noise_band_dbm_hz=-137.59, noise_difference_band_db=0.0476, model_nf_band_db=14.904, transistors_nf_band_db=14.914, model_source_dbm_hz=-152.35, model_match_dbm_hz=-151.88, model_splitter_1_dbm_hz=-139.5, model_interstages_15nh_dbm_hz=-144.96, model_splitters_2_dbm_hz=-149.16, model_interstages_11nh_dbm_hz=-156.88, model_units_dbm_hz=-160.57, model_combiner_dbm_hz=-182.29
noise ss_hot: model_noise_dbm_hz=-138, transistors_noise_dbm_hz=-138.08, noise_difference_db=0.0771, model_nf_db=15.89, transistors_nf_db=15.915, model_noise_band_dbm_hz=-137.75, transistors_noise_band_dbm_hz=-137.82, noise_difference_band_db=0.0772, model_nf_band_db=15.982, transistors_nf_band_db=16.009, model_source_dbm_hz=-153, model_match_dbm_hz=-153.19, model_splitter_1_dbm_hz=-139.83, model_interstages_15nh_dbm_hz=-145.36, model_splitters_2_dbm_hz=-149.05, model_interstages_11nh_dbm_hz=-156.74, model_units_dbm_hz=-160.01, model_combiner_dbm_hz=-181.31
noise ss_cold: model_noise_dbm_hz=-136.9, transistors_noise_dbm_hz=-136.97, noise_difference_db=0.0659, model_nf_db=13.021, transistors_nf_db=13.035, model_noise_band_dbm_hz=-136.62, transistors_noise_band_dbm_hz=-136.68, noise_difference_band_db=0.0661, model_nf_band_db=13.063, transistors_nf_band_db=13.076, model_source_dbm_hz=-150.83, model_match_dbm_hz=-150.91, model_splitter_1_dbm_hz=-138.63, model_interstages_15nh_dbm_hz=-144.53, model_splitters_2_dbm_hz=-148.94, model_interstages_11nh_dbm_hz=-157.16, model_units_dbm_hz=-161.44, model_combiner_dbm_hz=-183.21
noise ff_cold: model_noise_dbm_hz=-137.55, transistors_noise_dbm_hz=-137.64, noise_difference_db=0.0916, model_nf_db=13.867, transistors_nf_db=13.882, model_noise_band_dbm_hz=-137.52, transistors_noise_band_dbm_hz=-137.62, noise_difference_band_db=0.0962, model_nf_band_db=14.016, transistors_nf_band_db=14.031, model_source_dbm_hz=-152.33, model_match_dbm_hz=-151.09, model_splitter_1_dbm_hz=-139.36, model_interstages_15nh_dbm_hz=-145.03, model_splitters_2_dbm_hz=-149.17, model_interstages_11nh_dbm_hz=-157.15, model_units_dbm_hz=-161.37, model_combiner_dbm_hz=-183.58
Not a sign-off. Schematic of hq_inductor, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/noise/spec
```
