# Crossings

Written by sweeps/record.sh, which ran `signoff sim sweeps/crossings.toml sparams drive --at vdd=1.71,1.89 --samples 0 -j 8 --out build/crossings` (exit status 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain at 2.45 GHz | at least 12 | 14.507 | dB | ff_hot_low vdd=1.71 | 14.507 | 27.439 | met on the schematic |
| Gain deviation from its 2.45 GHz value, 2.2 to 2.7 GHz | at most 3 | 2.1649 | dB | ff_hot_high vdd=1.89 | 0.72534 | 2.1649 | met on the schematic |
| Least Rollett k, differential mode, 10 MHz to 20 GHz | at least 1 | 1.706e+05 |  | ff_cold_high vdd=1.89 | 1.706e+05 | 1.3522e+06 | met on the schematic |
| Least Rollett k, common mode, 10 MHz to 20 GHz | at least 1 | 1.0209 |  | ss_cold_low vdd=1.71 | 1.0209 | 1.0335 | met on the schematic |
| Largest differential S11, 2.2 to 2.7 GHz | at most -10 | -15.601 | dB | ss_cold_low vdd=1.71 | -30.124 | -15.601 | met on the schematic (stretch) |
| Gain at 10 dBm output against small-signal gain, typical | at most 1 | 0.1795 | dB | tt vdd=1.71 | 0.166 | 0.1795 | met on the schematic |
| Gain at 10 dBm output against small-signal gain | at most 1 | 0.3346 | dB | ff_hot_high vdd=1.89 | 0.0038 | 0.3346 | met on the schematic |
| Power-added efficiency at 10 dBm output | at least 10 | 10.769 | % | ff_hot_low vdd=1.89 | 10.769 | 12.581 | met on the schematic |
| Largest voltage across any terminal pair of a 1.8 V device at 10 dBm output | at most 2 | 1.5614 | V | ss_cold_low vdd=1.89 | 1.3757 | 1.5614 | met on the schematic |
| DC power at 10 dBm output, typical | at most 120 | 89.706 | mW | tt vdd=1.89 | 80.175 | 89.706 | met on the schematic |

```
sparams tt vdd=1.71: gain_db=21.034, flatness_db=1.3699, s11_max_db=-22.461, k_min_dm=6.1914e+05, k_min_dm_ghz=2.57, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0268, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt vdd=1.89: gain_db=22.215, flatness_db=1.373, s11_max_db=-22.462, k_min_dm=5.644e+05, k_min_dm_ghz=2.56, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0269, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot vdd=1.71: gain_db=20.101, flatness_db=1.9604, s11_max_db=-28.06, k_min_dm=5.3998e+05, k_min_dm_ghz=2.55, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0313, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_hot vdd=1.89: gain_db=21.994, flatness_db=1.9653, s11_max_db=-28.067, k_min_dm=4.8183e+05, k_min_dm_ghz=2.54, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0315, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold vdd=1.71: gain_db=24.266, flatness_db=1.8962, s11_max_db=-30.116, k_min_dm=5.7742e+05, k_min_dm_ghz=2.52, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0307, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold vdd=1.89: gain_db=25.866, flatness_db=1.905, s11_max_db=-30.124, k_min_dm=5.2843e+05, k_min_dm_ghz=2.51, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0309, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold vdd=1.71: gain_db=20.865, flatness_db=0.76088, s11_max_db=-15.69, k_min_dm=5.2044e+05, k_min_dm_ghz=2.65, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0223, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold vdd=1.89: gain_db=22.73, flatness_db=0.76766, s11_max_db=-15.69, k_min_dm=4.232e+05, k_min_dm_ghz=2.64, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0225, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_low vdd=1.71: gain_db=14.507, flatness_db=0.88029, s11_max_db=-16.328, k_min_dm=6.0097e+05, k_min_dm_ghz=2.62, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.023, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_low vdd=1.89: gain_db=15.976, flatness_db=0.88295, s11_max_db=-16.328, k_min_dm=5.0857e+05, k_min_dm_ghz=2.61, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0231, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_hot_low vdd=1.71: gain_db=15.917, flatness_db=0.78419, s11_max_db=-16.282, k_min_dm=6.6148e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0219, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_hot_low vdd=1.89: gain_db=17.142, flatness_db=0.78166, s11_max_db=-16.282, k_min_dm=6.1741e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0219, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_hot_low vdd=1.71: gain_db=16.677, flatness_db=0.76533, s11_max_db=-16.281, k_min_dm=1.3522e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0223, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_hot_low vdd=1.89: gain_db=17.7, flatness_db=0.7656, s11_max_db=-16.281, k_min_dm=1.2432e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0224, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_cold_low vdd=1.71: gain_db=19.402, flatness_db=0.76443, s11_max_db=-15.601, k_min_dm=1.0593e+06, k_min_dm_ghz=3.1623, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0209, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_cold_low vdd=1.89: gain_db=20.693, flatness_db=0.76973, s11_max_db=-15.601, k_min_dm=1.041e+06, k_min_dm_ghz=3.02, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.021, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold_high vdd=1.71: gain_db=25.408, flatness_db=1.9904, s11_max_db=-29.817, k_min_dm=2.0967e+05, k_min_dm_ghz=2.39, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0324, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold_high vdd=1.89: gain_db=27.197, flatness_db=2.0051, s11_max_db=-29.821, k_min_dm=1.706e+05, k_min_dm_ghz=2.38, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0326, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_low vdd=1.71: gain_db=16.347, flatness_db=0.77425, s11_max_db=-16.281, k_min_dm=9.6695e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.022, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_hot_low vdd=1.89: gain_db=17.452, flatness_db=0.77333, s11_max_db=-16.281, k_min_dm=8.9275e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0221, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot_low vdd=1.71: gain_db=15.656, flatness_db=0.84932, s11_max_db=-16.235, k_min_dm=5.0144e+05, k_min_dm_ghz=4.3652, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0214, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot_low vdd=1.89: gain_db=17.022, flatness_db=0.85842, s11_max_db=-16.235, k_min_dm=5.9419e+05, k_min_dm_ghz=4.3652, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0214, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_high vdd=1.71: gain_db=19.055, flatness_db=2.1548, s11_max_db=-27.743, k_min_dm=2.3895e+05, k_min_dm_ghz=2.37, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0333, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_hot_high vdd=1.89: gain_db=20.518, flatness_db=2.1649, s11_max_db=-27.749, k_min_dm=2.025e+05, k_min_dm_ghz=2.37, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0335, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_cold_low vdd=1.71: gain_db=21.023, flatness_db=0.72597, s11_max_db=-15.644, k_min_dm=8.7591e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0216, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_low vdd=1.89: gain_db=22.129, flatness_db=0.72701, s11_max_db=-15.645, k_min_dm=8.1304e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0217, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_high vdd=1.71: gain_db=26.026, flatness_db=1.9938, s11_max_db=-29.944, k_min_dm=3.6962e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0315, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_cold_high vdd=1.89: gain_db=27.254, flatness_db=2.0019, s11_max_db=-29.951, k_min_dm=3.3507e+05, k_min_dm_ghz=2.43, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0317, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_high vdd=1.71: gain_db=21.075, flatness_db=2.0829, s11_max_db=-27.891, k_min_dm=4.4575e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0322, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_high vdd=1.89: gain_db=22.438, flatness_db=2.0897, s11_max_db=-27.897, k_min_dm=3.9868e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0324, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_cold_low vdd=1.71: gain_db=21.214, flatness_db=0.72534, s11_max_db=-15.644, k_min_dm=1.1121e+06, k_min_dm_ghz=2.7, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.022, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_cold_low vdd=1.89: gain_db=22.27, flatness_db=0.7274, s11_max_db=-15.644, k_min_dm=1.02e+06, k_min_dm_ghz=2.7, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0221, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_cold_high vdd=1.71: gain_db=26.309, flatness_db=1.986, s11_max_db=-29.946, k_min_dm=4.4399e+05, k_min_dm_ghz=2.43, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.032, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_cold_high vdd=1.89: gain_db=27.439, flatness_db=1.9946, s11_max_db=-29.951, k_min_dm=4.005e+05, k_min_dm_ghz=2.42, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0321, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_hot_high vdd=1.71: gain_db=21.579, flatness_db=2.0648, s11_max_db=-27.895, k_min_dm=5.7719e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0326, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_hot_high vdd=1.89: gain_db=22.763, flatness_db=2.072, s11_max_db=-27.898, k_min_dm=5.1805e+05, k_min_dm_ghz=2.43, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0328, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold_low vdd=1.71: gain_db=20.865, flatness_db=0.76088, s11_max_db=-15.69, k_min_dm=5.2044e+05, k_min_dm_ghz=2.65, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0223, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold_low vdd=1.89: gain_db=22.73, flatness_db=0.76766, s11_max_db=-15.69, k_min_dm=4.232e+05, k_min_dm_ghz=2.64, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0225, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_low vdd=1.71: gain_db=20.744, flatness_db=0.72734, s11_max_db=-15.645, k_min_dm=6.7104e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0214, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_low vdd=1.89: gain_db=21.919, flatness_db=0.72714, s11_max_db=-15.645, k_min_dm=6.3274e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0215, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_high vdd=1.71: gain_db=25.616, flatness_db=2.0019, s11_max_db=-29.939, k_min_dm=3.0178e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0312, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_cold_high vdd=1.89: gain_db=26.995, flatness_db=2.0091, s11_max_db=-29.951, k_min_dm=2.7555e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0314, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_hot_high vdd=1.71: gain_db=20.385, flatness_db=2.1013, s11_max_db=-27.886, k_min_dm=3.3769e+05, k_min_dm_ghz=2.46, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.032, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_hot_high vdd=1.89: gain_db=22.037, flatness_db=2.1072, s11_max_db=-27.895, k_min_dm=3.0038e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0322, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
drive tt vdd=1.71: pin_dbm=-11.218, gain_ss_db=21.034, gain_db=21.213, pout_dbm=9.9952, compression_db=0.1795, landing_db=-0.0048, settling_db=0.2068, compression_bound_db=0.3864, pae_pct=12.365, pdc_mw=80.175, stress_v=1.4494
drive tt vdd=1.89: pin_dbm=-12.388, gain_ss_db=22.215, gain_db=22.381, pout_dbm=9.9935, compression_db=0.166, landing_db=-0.0065, settling_db=0.189, compression_bound_db=0.3551, pae_pct=11.066, pdc_mw=89.706, stress_v=1.4745
drive ss_hot vdd=1.71: pin_dbm=-10.101, gain_ss_db=20.101, gain_db=20.114, pout_dbm=10.013, compression_db=0.0126, landing_db=0.0126, settling_db=0.204, compression_bound_db=0.2166, pae_pct=12.384, pdc_mw=80.195, stress_v=1.4707
drive ss_hot vdd=1.89: pin_dbm=-12.143, gain_ss_db=21.994, gain_db=22.139, pout_dbm=9.9958, compression_db=0.1455, landing_db=-0.0042, settling_db=0.1994, compression_bound_db=0.3449, pae_pct=11.06, pdc_mw=89.778, stress_v=1.4727
drive ss_cold vdd=1.71: pin_dbm=-14.492, gain_ss_db=24.266, gain_db=24.477, pout_dbm=9.9854, compression_db=0.2116, landing_db=-0.0146, settling_db=0.2358, compression_bound_db=0.4474, pae_pct=12.578, pdc_mw=78.953, stress_v=1.5083
drive ss_cold vdd=1.89: pin_dbm=-16.026, gain_ss_db=25.866, gain_db=26.022, pout_dbm=9.9959, compression_db=0.1563, landing_db=-0.0041, settling_db=0.2332, compression_bound_db=0.3895, pae_pct=11.25, pdc_mw=88.585, stress_v=1.5348
drive ff_cold vdd=1.71: pin_dbm=-10.95, gain_ss_db=20.865, gain_db=20.953, pout_dbm=10.003, compression_db=0.0886, landing_db=0.0029, settling_db=0.1358, compression_bound_db=0.2244, pae_pct=12.364, pdc_mw=80.284, stress_v=1.4364
drive ff_cold vdd=1.89: pin_dbm=-12.73, gain_ss_db=22.73, gain_db=22.774, pout_dbm=10.044, compression_db=0.0436, landing_db=0.0436, settling_db=0.1425, compression_bound_db=0.1861, pae_pct=11.142, pdc_mw=90.181, stress_v=1.462
drive ff_hot_low vdd=1.71: pin_dbm=-4.5072, gain_ss_db=14.507, gain_db=14.463, pout_dbm=9.9555, compression_db=0.0445, landing_db=-0.0445, settling_db=0.1611, compression_bound_db=0.2056, pae_pct=11.84, pdc_mw=80.607, stress_v=1.3769
drive ff_hot_low vdd=1.89: pin_dbm=-6.0267, gain_ss_db=15.976, gain_db=16.028, pout_dbm=10.001, compression_db=0.0517, landing_db=0.0012, settling_db=0.1538, compression_bound_db=0.2054, pae_pct=10.769, pdc_mw=90.564, stress_v=1.4051
drive fs_hot_low vdd=1.71: pin_dbm=-5.8069, gain_ss_db=15.917, gain_db=15.785, pout_dbm=9.9779, compression_db=0.1321, landing_db=-0.0221, settling_db=0.1704, compression_bound_db=0.3025, pae_pct=12.037, pdc_mw=80.471, stress_v=1.4682
drive fs_hot_low vdd=1.89: pin_dbm=-7.142, gain_ss_db=17.142, gain_db=17.157, pout_dbm=10.015, compression_db=0.0152, landing_db=0.0152, settling_db=0.1719, compression_bound_db=0.187, pae_pct=10.895, pdc_mw=90.334, stress_v=1.4959
drive sf_hot_low vdd=1.71: pin_dbm=-6.5939, gain_ss_db=16.677, gain_db=16.59, pout_dbm=9.9957, compression_db=0.0875, landing_db=-0.0043, settling_db=0.1661, compression_bound_db=0.2536, pae_pct=12.147, pdc_mw=80.438, stress_v=1.408
drive sf_hot_low vdd=1.89: pin_dbm=-7.7, gain_ss_db=17.7, gain_db=17.669, pout_dbm=9.9693, compression_db=0.0307, landing_db=-0.0307, settling_db=0.1589, compression_bound_db=0.1896, pae_pct=10.855, pdc_mw=89.91, stress_v=1.4318
drive ss_cold_low vdd=1.71: pin_dbm=-9.4017, gain_ss_db=19.402, gain_db=19.42, pout_dbm=10.018, compression_db=0.0182, landing_db=0.0182, settling_db=0.1717, compression_bound_db=0.1898, pae_pct=12.486, pdc_mw=79.508, stress_v=1.5425
drive ss_cold_low vdd=1.89: pin_dbm=-10.693, gain_ss_db=20.693, gain_db=20.655, pout_dbm=9.9627, compression_db=0.0373, landing_db=-0.0373, settling_db=0.1723, compression_bound_db=0.2096, pae_pct=11.059, pdc_mw=88.882, stress_v=1.5614
drive ff_cold_high vdd=1.71: pin_dbm=-15.643, gain_ss_db=25.408, gain_db=25.64, pout_dbm=9.9968, compression_db=0.2321, landing_db=-0.0032, settling_db=0.2409, compression_bound_db=0.473, pae_pct=12.475, pdc_mw=79.884, stress_v=1.4079
drive ff_cold_high vdd=1.89: pin_dbm=-17.339, gain_ss_db=27.197, gain_db=27.337, pout_dbm=9.9979, compression_db=0.1394, landing_db=-0.0021, settling_db=0.1716, compression_bound_db=0.311, pae_pct=11.154, pdc_mw=89.447, stress_v=1.4324
drive tt_hot_low vdd=1.71: pin_dbm=-6.2484, gain_ss_db=16.347, gain_db=16.239, pout_dbm=9.9907, compression_db=0.1075, landing_db=-0.0093, settling_db=0.1674, compression_bound_db=0.2749, pae_pct=12.105, pdc_mw=80.474, stress_v=1.4386
drive tt_hot_low vdd=1.89: pin_dbm=-7.4521, gain_ss_db=17.452, gain_db=17.456, pout_dbm=10.004, compression_db=0.0038, landing_db=0.0038, settling_db=0.1673, compression_bound_db=0.1711, pae_pct=10.894, pdc_mw=90.224, stress_v=1.4649
drive ss_hot_low vdd=1.71: pin_dbm=-5.4223, gain_ss_db=15.656, gain_db=15.402, pout_dbm=9.9792, compression_db=0.2546, landing_db=-0.0208, settling_db=0.1578, compression_bound_db=0.4124, pae_pct=12.048, pdc_mw=80.221, stress_v=1.4795
drive ss_hot_low vdd=1.89: pin_dbm=-6.8555, gain_ss_db=17.022, gain_db=16.848, pout_dbm=9.9924, compression_db=0.1743, landing_db=-0.0076, settling_db=0.1472, compression_bound_db=0.3215, pae_pct=10.873, pdc_mw=89.91, stress_v=1.5059
drive ff_hot_high vdd=1.71: pin_dbm=-9.3594, gain_ss_db=19.055, gain_db=19.348, pout_dbm=9.989, compression_db=0.2935, landing_db=-0.011, settling_db=0.2211, compression_bound_db=0.5146, pae_pct=12.204, pdc_mw=80.786, stress_v=1.3771
drive ff_hot_high vdd=1.89: pin_dbm=-10.868, gain_ss_db=20.518, gain_db=20.852, pout_dbm=9.984, compression_db=0.3346, landing_db=-0.016, settling_db=0.2036, compression_bound_db=0.5382, pae_pct=10.933, pdc_mw=90.385, stress_v=1.3757
drive tt_cold_low vdd=1.71: pin_dbm=-11.131, gain_ss_db=21.023, gain_db=21.127, pout_dbm=9.9964, compression_db=0.1039, landing_db=-0.0036, settling_db=0.175, compression_bound_db=0.2789, pae_pct=12.42, pdc_mw=79.83, stress_v=1.4979
drive tt_cold_low vdd=1.89: pin_dbm=-12.129, gain_ss_db=22.129, gain_db=22.171, pout_dbm=10.042, compression_db=0.0423, landing_db=0.0423, settling_db=0.1714, compression_bound_db=0.2137, pae_pct=11.197, pdc_mw=89.634, stress_v=1.5245
drive tt_cold_high vdd=1.71: pin_dbm=-16.316, gain_ss_db=26.026, gain_db=26.308, pout_dbm=9.9919, compression_db=0.282, landing_db=-0.0081, settling_db=0.2288, compression_bound_db=0.5108, pae_pct=12.545, pdc_mw=79.378, stress_v=1.4674
drive tt_cold_high vdd=1.89: pin_dbm=-17.492, gain_ss_db=27.254, gain_db=27.474, pout_dbm=9.9814, compression_db=0.2194, landing_db=-0.0186, settling_db=0.2148, compression_bound_db=0.4342, pae_pct=11.185, pdc_mw=88.864, stress_v=1.4908
drive tt_hot_high vdd=1.71: pin_dbm=-11.303, gain_ss_db=21.075, gain_db=21.315, pout_dbm=10.012, compression_db=0.2402, landing_db=0.0117, settling_db=0.213, compression_bound_db=0.4532, pae_pct=12.357, pdc_mw=80.542, stress_v=1.4144
drive tt_hot_high vdd=1.89: pin_dbm=-12.757, gain_ss_db=22.438, gain_db=22.745, pout_dbm=9.9886, compression_db=0.3075, landing_db=-0.0114, settling_db=0.2075, compression_bound_db=0.5149, pae_pct=11.023, pdc_mw=90.004, stress_v=1.4321
drive sf_cold_low vdd=1.71: pin_dbm=-11.308, gain_ss_db=21.214, gain_db=21.305, pout_dbm=9.9969, compression_db=0.091, landing_db=-0.0031, settling_db=0.1734, compression_bound_db=0.2644, pae_pct=12.424, pdc_mw=79.838, stress_v=1.4669
drive sf_cold_low vdd=1.89: pin_dbm=-12.27, gain_ss_db=22.27, gain_db=22.304, pout_dbm=10.034, compression_db=0.0339, landing_db=0.0339, settling_db=0.1705, compression_bound_db=0.2044, pae_pct=11.179, pdc_mw=89.625, stress_v=1.4922
drive sf_cold_high vdd=1.71: pin_dbm=-16.579, gain_ss_db=26.309, gain_db=26.579, pout_dbm=9.9997, compression_db=0.2696, landing_db=-0.0003, settling_db=0.2286, compression_bound_db=0.4982, pae_pct=12.545, pdc_mw=79.535, stress_v=1.4365
drive sf_cold_high vdd=1.89: pin_dbm=-17.656, gain_ss_db=27.439, gain_db=27.637, pout_dbm=9.9809, compression_db=0.1985, landing_db=-0.0191, settling_db=0.227, compression_bound_db=0.4255, pae_pct=11.167, pdc_mw=89, stress_v=1.46
drive sf_hot_high vdd=1.71: pin_dbm=-11.825, gain_ss_db=21.579, gain_db=21.834, pout_dbm=10.009, compression_db=0.2553, landing_db=0.0089, settling_db=0.233, compression_bound_db=0.4883, pae_pct=12.354, pdc_mw=80.581, stress_v=1.3769
drive sf_hot_high vdd=1.89: pin_dbm=-13.065, gain_ss_db=22.763, gain_db=23.054, pout_dbm=9.9898, compression_db=0.2911, landing_db=-0.0102, settling_db=0.2037, compression_bound_db=0.4949, pae_pct=11.021, pdc_mw=90.076, stress_v=1.4004
drive ff_cold_low vdd=1.71: pin_dbm=-10.95, gain_ss_db=20.865, gain_db=20.953, pout_dbm=10.003, compression_db=0.0886, landing_db=0.0029, settling_db=0.1358, compression_bound_db=0.2244, pae_pct=12.364, pdc_mw=80.284, stress_v=1.4364
drive ff_cold_low vdd=1.89: pin_dbm=-12.73, gain_ss_db=22.73, gain_db=22.774, pout_dbm=10.044, compression_db=0.0436, landing_db=0.0436, settling_db=0.1425, compression_bound_db=0.1861, pae_pct=11.142, pdc_mw=90.181, stress_v=1.462
drive fs_cold_low vdd=1.71: pin_dbm=-10.85, gain_ss_db=20.744, gain_db=20.846, pout_dbm=9.997, compression_db=0.103, landing_db=-0.003, settling_db=0.1729, compression_bound_db=0.2759, pae_pct=12.423, pdc_mw=79.775, stress_v=1.5289
drive fs_cold_low vdd=1.89: pin_dbm=-11.919, gain_ss_db=21.919, gain_db=21.964, pout_dbm=10.046, compression_db=0.0456, landing_db=0.0456, settling_db=0.1559, compression_bound_db=0.2015, pae_pct=11.21, pdc_mw=89.574, stress_v=1.5561
drive fs_cold_high vdd=1.71: pin_dbm=-15.903, gain_ss_db=25.616, gain_db=25.904, pout_dbm=10.001, compression_db=0.2885, landing_db=0.0007, settling_db=0.2279, compression_bound_db=0.5163, pae_pct=12.581, pdc_mw=79.295, stress_v=1.4992
drive fs_cold_high vdd=1.89: pin_dbm=-17.259, gain_ss_db=26.995, gain_db=27.236, pout_dbm=9.977, compression_db=0.2412, landing_db=-0.023, settling_db=0.2167, compression_bound_db=0.4579, pae_pct=11.193, pdc_mw=88.701, stress_v=1.5221
drive fs_hot_high vdd=1.71: pin_dbm=-10.558, gain_ss_db=20.385, gain_db=20.568, pout_dbm=10.01, compression_db=0.1832, landing_db=0.0101, settling_db=0.219, compression_bound_db=0.4021, pae_pct=12.344, pdc_mw=80.487, stress_v=1.4767
drive fs_hot_high vdd=1.89: pin_dbm=-12.361, gain_ss_db=22.037, gain_db=22.358, pout_dbm=9.9971, compression_db=0.3209, landing_db=-0.0029, settling_db=0.2001, compression_bound_db=0.521, pae_pct=11.042, pdc_mw=89.978, stress_v=1.4781
row gain_ss, met on the schematic: 14.5072 dB (at least 12) at ff_hot_low vdd=1.71; 44 values from 14.507 to 27.439
row gain_flatness, met on the schematic: 2.16492 dB (at most 3) at ff_hot_high vdd=1.89; 44 values from 0.72534 to 2.1649
row k_dm, met on the schematic: 170596 (at least 1) at ff_cold_high vdd=1.89; 44 values from 1.706e+05 to 1.3522e+06
row k_cm, met on the schematic: 1.02091 (at least 1) at ss_cold_low vdd=1.71; 44 values from 1.0209 to 1.0335
row s11, met on the schematic: -15.6011 dB (at most -10) at ss_cold_low vdd=1.71; 44 values from -30.124 to -15.601
row op1db_typical, met on the schematic: 0.1795 dB (at most 1) at tt vdd=1.71; 2 values from 0.166 to 0.1795
row compression, met on the schematic: 0.3346 dB (at most 1) at ff_hot_high vdd=1.89; 44 values from 0.0038 to 0.3346
row pae, met on the schematic: 10.7693 % (at least 10) at ff_hot_low vdd=1.89; 44 values from 10.769 to 12.581
row stress, met on the schematic: 1.5614 V (at most 2) at ss_cold_low vdd=1.89; 44 values from 1.3757 to 1.5614
row dc_power, met on the schematic: 89.7059 mW (at most 120) at tt vdd=1.89; 2 values from 80.175 to 89.706
Not a sign-off. Schematic of hq_bias, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/crossings/spec
```
