# Crossings

Written by sweeps/record.sh, which ran `signoff sim sweeps/crossings.toml sparams drive --at vdd=1.71,1.89 --samples 0 -j 3 --out build/crossings` (exit status 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain at 2.45 GHz | at least 12 | 14.246 | dB | ff_hot_low vdd=1.71 | 14.246 | 27.168 | met on the schematic |
| Gain deviation from its 2.45 GHz value, 2.2 to 2.7 GHz | at most 3 | 2.105 | dB | ff_hot_high vdd=1.89 | 0.6862 | 2.105 | met on the schematic |
| Least Rollett k, differential mode, 10 MHz to 20 GHz | at least 1 | 1.7687e+05 |  | ff_cold_high vdd=1.89 | 1.7687e+05 | 1.4049e+06 | met on the schematic |
| Least Rollett k, common mode, 10 MHz to 20 GHz | at least 1 | 1.028 |  | ss_hot_low vdd=1.71 | 1.028 | 1.0409 | met on the schematic |
| Largest differential S11, 2.2 to 2.7 GHz | at most -10 | -15.543 | dB | ss_cold_low vdd=1.71 | -30.418 | -15.543 | met on the schematic (stretch) |
| Gain at 10 dBm output against small-signal gain, typical | at most 1 | 0.0927 | dB | tt vdd=1.89 | 0.0723 | 0.0927 | met on the schematic |
| Gain at 10 dBm output against small-signal gain | at most 1 | 0.5577 | dB | ss_hot_low vdd=1.71 | 0.0061 | 0.5577 | met on the schematic |
| Power-added efficiency at 10 dBm output | at least 10 | 10.687 | % | ff_hot_low vdd=1.89 | 10.687 | 12.726 | met on the schematic |
| Largest voltage across any terminal pair of a 1.8 V device at 10 dBm output | at most 2 | 1.5647 | V | ss_cold_low vdd=1.89 | 1.372 | 1.5647 | met on the schematic |
| DC power at 10 dBm output, typical | at most 120 | 89.629 | mW | tt vdd=1.89 | 79.84 | 89.629 | met on the schematic |

```
sparams tt vdd=1.71: gain_db=20.75, flatness_db=1.3135, s11_max_db=-22.35, k_min_dm=6.4027e+05, k_min_dm_ghz=2.59, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0339, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt vdd=1.89: gain_db=22.004, flatness_db=1.3179, s11_max_db=-22.35, k_min_dm=5.8569e+05, k_min_dm_ghz=2.57, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.034, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot vdd=1.71: gain_db=19.955, flatness_db=1.8928, s11_max_db=-28.329, k_min_dm=5.4919e+05, k_min_dm_ghz=2.56, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0381, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_hot vdd=1.89: gain_db=21.852, flatness_db=1.8989, s11_max_db=-28.335, k_min_dm=4.9622e+05, k_min_dm_ghz=2.55, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0383, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold vdd=1.71: gain_db=24.012, flatness_db=1.8287, s11_max_db=-30.411, k_min_dm=5.8767e+05, k_min_dm_ghz=2.54, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0385, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold vdd=1.89: gain_db=25.635, flatness_db=1.8393, s11_max_db=-30.418, k_min_dm=5.4342e+05, k_min_dm_ghz=2.52, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0388, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold vdd=1.71: gain_db=20.553, flatness_db=0.72303, s11_max_db=-15.632, k_min_dm=5.4117e+05, k_min_dm_ghz=2.67, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0301, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold vdd=1.89: gain_db=22.485, flatness_db=0.73094, s11_max_db=-15.632, k_min_dm=4.4058e+05, k_min_dm_ghz=2.65, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0305, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_low vdd=1.71: gain_db=14.246, flatness_db=0.84119, s11_max_db=-16.268, k_min_dm=6.2763e+05, k_min_dm_ghz=2.63, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0296, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_low vdd=1.89: gain_db=15.783, flatness_db=0.84482, s11_max_db=-16.268, k_min_dm=5.3064e+05, k_min_dm_ghz=2.62, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0298, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_hot_low vdd=1.71: gain_db=15.679, flatness_db=0.74429, s11_max_db=-16.222, k_min_dm=6.8006e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0286, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_hot_low vdd=1.89: gain_db=16.98, flatness_db=0.74237, s11_max_db=-16.222, k_min_dm=6.4123e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0287, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_hot_low vdd=1.71: gain_db=16.354, flatness_db=0.73659, s11_max_db=-16.221, k_min_dm=1.4049e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0289, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_hot_low vdd=1.89: gain_db=17.476, flatness_db=0.74125, s11_max_db=-16.221, k_min_dm=1.2912e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0291, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_cold_low vdd=1.71: gain_db=19.006, flatness_db=0.77565, s11_max_db=-15.543, k_min_dm=1.0502e+06, k_min_dm_ghz=3.3113, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0283, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_cold_low vdd=1.89: gain_db=20.386, flatness_db=0.78074, s11_max_db=-15.543, k_min_dm=1.0615e+06, k_min_dm_ghz=3.02, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0285, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold_high vdd=1.71: gain_db=25.187, flatness_db=1.9284, s11_max_db=-30.106, k_min_dm=2.1782e+05, k_min_dm_ghz=2.3988, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0404, k_min_cm_ghz=15.849, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold_high vdd=1.89: gain_db=27.037, flatness_db=1.945, s11_max_db=-30.109, k_min_dm=1.7687e+05, k_min_dm_ghz=2.39, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0409, k_min_cm_ghz=15.849, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_low vdd=1.71: gain_db=16.069, flatness_db=0.73519, s11_max_db=-16.221, k_min_dm=9.9799e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0287, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_hot_low vdd=1.89: gain_db=17.26, flatness_db=0.74193, s11_max_db=-16.222, k_min_dm=9.277e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0288, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot_low vdd=1.71: gain_db=15.384, flatness_db=0.86055, s11_max_db=-16.175, k_min_dm=4.7712e+05, k_min_dm_ghz=4.3652, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.028, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot_low vdd=1.89: gain_db=16.817, flatness_db=0.86971, s11_max_db=-16.176, k_min_dm=6.0064e+05, k_min_dm_ghz=4.3652, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.028, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_high vdd=1.71: gain_db=18.878, flatness_db=2.0932, s11_max_db=-27.999, k_min_dm=2.4861e+05, k_min_dm_ghz=2.38, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0399, k_min_cm_ghz=15.849, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_hot_high vdd=1.89: gain_db=20.388, flatness_db=2.105, s11_max_db=-28.005, k_min_dm=2.1035e+05, k_min_dm_ghz=2.37, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0401, k_min_cm_ghz=15.849, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_cold_low vdd=1.71: gain_db=20.613, flatness_db=0.68721, s11_max_db=-15.586, k_min_dm=9.0664e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0292, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_low vdd=1.89: gain_db=21.828, flatness_db=0.68933, s11_max_db=-15.586, k_min_dm=8.4399e+05, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0294, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_high vdd=1.71: gain_db=25.728, flatness_db=1.928, s11_max_db=-30.235, k_min_dm=3.8334e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0394, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_cold_high vdd=1.89: gain_db=27.027, flatness_db=1.938, s11_max_db=-30.241, k_min_dm=3.4778e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0398, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_high vdd=1.71: gain_db=20.899, flatness_db=2.0175, s11_max_db=-28.154, k_min_dm=4.5976e+05, k_min_dm_ghz=2.46, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0389, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_high vdd=1.89: gain_db=22.307, flatness_db=2.0257, s11_max_db=-28.159, k_min_dm=4.126e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0391, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_cold_low vdd=1.71: gain_db=20.74, flatness_db=0.6862, s11_max_db=-15.586, k_min_dm=1.1636e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0295, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_cold_low vdd=1.89: gain_db=21.923, flatness_db=0.68939, s11_max_db=-15.586, k_min_dm=1.0665e+06, k_min_dm_ghz=2.7, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0298, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_cold_high vdd=1.71: gain_db=25.945, flatness_db=1.9193, s11_max_db=-30.236, k_min_dm=4.649e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.04, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_cold_high vdd=1.89: gain_db=27.168, flatness_db=1.93, s11_max_db=-30.241, k_min_dm=4.1802e+05, k_min_dm_ghz=2.43, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0403, k_min_cm_ghz=15.849, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_hot_high vdd=1.71: gain_db=21.359, flatness_db=1.9989, s11_max_db=-28.157, k_min_dm=5.9802e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0393, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_hot_high vdd=1.89: gain_db=22.604, flatness_db=2.0076, s11_max_db=-28.16, k_min_dm=5.3675e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0395, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold_low vdd=1.71: gain_db=20.553, flatness_db=0.72303, s11_max_db=-15.632, k_min_dm=5.4117e+05, k_min_dm_ghz=2.67, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0301, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold_low vdd=1.89: gain_db=22.485, flatness_db=0.73094, s11_max_db=-15.632, k_min_dm=4.4058e+05, k_min_dm_ghz=2.65, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0305, k_min_cm_ghz=15.849, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_low vdd=1.71: gain_db=20.392, flatness_db=0.68888, s11_max_db=-15.587, k_min_dm=6.8439e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.029, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_low vdd=1.89: gain_db=21.661, flatness_db=0.68974, s11_max_db=-15.587, k_min_dm=6.5453e+05, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0292, k_min_cm_ghz=15.136, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_high vdd=1.71: gain_db=25.385, flatness_db=1.9368, s11_max_db=-30.231, k_min_dm=3.1088e+05, k_min_dm_ghz=2.46, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0391, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_cold_high vdd=1.89: gain_db=26.809, flatness_db=1.946, s11_max_db=-30.241, k_min_dm=2.8504e+05, k_min_dm_ghz=2.45, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0394, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_hot_high vdd=1.71: gain_db=20.251, flatness_db=2.0365, s11_max_db=-28.148, k_min_dm=3.4759e+05, k_min_dm_ghz=2.47, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0387, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_hot_high vdd=1.89: gain_db=21.932, flatness_db=2.0436, s11_max_db=-28.157, k_min_dm=3.1127e+05, k_min_dm_ghz=2.46, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0389, k_min_cm_ghz=15.136, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
drive tt vdd=1.71: pin_dbm=-10.68, gain_ss_db=20.75, gain_db=20.677, pout_dbm=9.998, compression_db=0.0723, landing_db=-0.002, settling_db=0.0682, compression_bound_db=0.1405, pae_pct=12.412, pdc_mw=79.84, stress_v=1.451
drive tt vdd=1.89: pin_dbm=-11.912, gain_ss_db=22.004, gain_db=21.911, pout_dbm=9.9987, compression_db=0.0927, landing_db=-0.0013, settling_db=0.0646, compression_bound_db=0.1573, pae_pct=11.082, pdc_mw=89.629, stress_v=1.4756
drive ss_hot vdd=1.71: pin_dbm=-9.7674, gain_ss_db=19.955, gain_db=19.756, pout_dbm=9.9891, compression_db=0.1988, landing_db=-0.0109, settling_db=0.066, compression_bound_db=0.2648, pae_pct=12.346, pdc_mw=79.939, stress_v=1.4642
drive ss_hot vdd=1.89: pin_dbm=-11.756, gain_ss_db=21.852, gain_db=21.754, pout_dbm=9.9981, compression_db=0.0977, landing_db=-0.0019, settling_db=0.064, compression_bound_db=0.1617, pae_pct=11.052, pdc_mw=89.839, stress_v=1.4729
drive ss_cold vdd=1.71: pin_dbm=-14.012, gain_ss_db=24.012, gain_db=24.035, pout_dbm=10.023, compression_db=0.0228, landing_db=0.0228, settling_db=0.0808, compression_bound_db=0.1037, pae_pct=12.726, pdc_mw=78.682, stress_v=1.511
drive ss_cold vdd=1.89: pin_dbm=-15.554, gain_ss_db=25.635, gain_db=25.556, pout_dbm=10.002, compression_db=0.0796, landing_db=0.0015, settling_db=0.0742, compression_bound_db=0.1537, pae_pct=11.293, pdc_mw=88.338, stress_v=1.5336
drive ff_cold vdd=1.71: pin_dbm=-10.461, gain_ss_db=20.553, gain_db=20.459, pout_dbm=9.9977, compression_db=0.0939, landing_db=-0.0023, settling_db=0.0598, compression_bound_db=0.1537, pae_pct=12.412, pdc_mw=79.802, stress_v=1.4389
drive ff_cold vdd=1.89: pin_dbm=-12.32, gain_ss_db=22.485, gain_db=22.316, pout_dbm=9.9958, compression_db=0.1695, landing_db=-0.0042, settling_db=0.0556, compression_bound_db=0.2252, pae_pct=11.069, pdc_mw=89.726, stress_v=1.4617
drive ff_hot_low vdd=1.71: pin_dbm=-3.9735, gain_ss_db=14.246, gain_db=13.945, pout_dbm=9.9713, compression_db=0.3015, landing_db=-0.0287, settling_db=0.0601, compression_bound_db=0.3616, pae_pct=11.828, pdc_mw=80.603, stress_v=1.3797
drive ff_hot_low vdd=1.89: pin_dbm=-5.5822, gain_ss_db=15.783, gain_db=15.568, pout_dbm=9.9856, compression_db=0.2152, landing_db=-0.0144, settling_db=0.0566, compression_bound_db=0.2718, pae_pct=10.687, pdc_mw=90.671, stress_v=1.4397
drive fs_hot_low vdd=1.71: pin_dbm=-5.3084, gain_ss_db=15.679, gain_db=15.263, pout_dbm=9.955, compression_db=0.4157, landing_db=-0.045, settling_db=0.0548, compression_bound_db=0.4705, pae_pct=11.959, pdc_mw=80.292, stress_v=1.4669
drive fs_hot_low vdd=1.89: pin_dbm=-6.6988, gain_ss_db=16.98, gain_db=16.677, pout_dbm=9.9779, compression_db=0.3029, landing_db=-0.0221, settling_db=0.0511, compression_bound_db=0.354, pae_pct=10.787, pdc_mw=90.254, stress_v=1.4938
drive sf_hot_low vdd=1.71: pin_dbm=-6.0176, gain_ss_db=16.354, gain_db=15.98, pout_dbm=9.9628, compression_db=0.3739, landing_db=-0.0372, settling_db=0.0551, compression_bound_db=0.429, pae_pct=12.081, pdc_mw=80, stress_v=1.4074
drive sf_hot_low vdd=1.89: pin_dbm=-7.1837, gain_ss_db=17.476, gain_db=17.16, pout_dbm=9.9763, compression_db=0.3157, landing_db=-0.0237, settling_db=0.0509, compression_bound_db=0.3666, pae_pct=10.846, pdc_mw=89.935, stress_v=1.4323
drive ss_cold_low vdd=1.71: pin_dbm=-8.7762, gain_ss_db=19.006, gain_db=18.767, pout_dbm=9.9903, compression_db=0.2391, landing_db=-0.0097, settling_db=0.0537, compression_bound_db=0.2928, pae_pct=12.487, pdc_mw=78.845, stress_v=1.5429
drive ss_cold_low vdd=1.89: pin_dbm=-10.072, gain_ss_db=20.386, gain_db=20.061, pout_dbm=9.9885, compression_db=0.3247, landing_db=-0.0115, settling_db=0.0483, compression_bound_db=0.3731, pae_pct=11.139, pdc_mw=88.65, stress_v=1.5647
drive ff_cold_high vdd=1.71: pin_dbm=-15.271, gain_ss_db=25.187, gain_db=25.269, pout_dbm=9.9984, compression_db=0.0816, landing_db=-0.0016, settling_db=0.0867, compression_bound_db=0.1683, pae_pct=12.539, pdc_mw=79.488, stress_v=1.4088
drive ff_cold_high vdd=1.89: pin_dbm=-17.037, gain_ss_db=27.037, gain_db=27.012, pout_dbm=9.975, compression_db=0.025, landing_db=-0.025, settling_db=0.0814, compression_bound_db=0.1064, pae_pct=11.123, pdc_mw=89.212, stress_v=1.4318
drive tt_hot_low vdd=1.71: pin_dbm=-5.7255, gain_ss_db=16.069, gain_db=15.687, pout_dbm=9.9612, compression_db=0.3822, landing_db=-0.0388, settling_db=0.0549, compression_bound_db=0.4371, pae_pct=12.026, pdc_mw=80.186, stress_v=1.4373
drive tt_hot_low vdd=1.89: pin_dbm=-6.9763, gain_ss_db=17.26, gain_db=16.954, pout_dbm=9.9776, compression_db=0.3063, landing_db=-0.0224, settling_db=0.0511, compression_bound_db=0.3574, pae_pct=10.817, pdc_mw=90.121, stress_v=1.4631
drive ss_hot_low vdd=1.71: pin_dbm=-4.827, gain_ss_db=15.384, gain_db=14.826, pout_dbm=9.9995, compression_db=0.5577, landing_db=-0.0005, settling_db=0.0531, compression_bound_db=0.6108, pae_pct=12.073, pdc_mw=80.097, stress_v=1.4812
drive ss_hot_low vdd=1.89: pin_dbm=-6.4053, gain_ss_db=16.817, gain_db=16.366, pout_dbm=9.9607, compression_db=0.4506, landing_db=-0.0393, settling_db=0.0484, compression_bound_db=0.499, pae_pct=10.78, pdc_mw=89.803, stress_v=1.5033
drive ff_hot_high vdd=1.71: pin_dbm=-8.962, gain_ss_db=18.878, gain_db=18.963, pout_dbm=10.001, compression_db=0.0853, landing_db=0.0014, settling_db=0.0774, compression_bound_db=0.1627, pae_pct=12.23, pdc_mw=80.756, stress_v=1.372
drive ff_hot_high vdd=1.89: pin_dbm=-10.492, gain_ss_db=20.388, gain_db=20.492, pout_dbm=9.9996, compression_db=0.1042, landing_db=-0.0004, settling_db=0.0744, compression_bound_db=0.1787, pae_pct=10.936, pdc_mw=90.616, stress_v=1.4229
drive tt_cold_low vdd=1.71: pin_dbm=-10.456, gain_ss_db=20.613, gain_db=20.451, pout_dbm=9.9952, compression_db=0.1617, landing_db=-0.0048, settling_db=0.0543, compression_bound_db=0.216, pae_pct=12.492, pdc_mw=79.244, stress_v=1.5002
drive tt_cold_low vdd=1.89: pin_dbm=-11.603, gain_ss_db=21.828, gain_db=21.597, pout_dbm=9.994, compression_db=0.2309, landing_db=-0.006, settling_db=0.0498, compression_bound_db=0.2807, pae_pct=11.136, pdc_mw=89.058, stress_v=1.5226
drive tt_cold_high vdd=1.71: pin_dbm=-15.842, gain_ss_db=25.728, gain_db=25.839, pout_dbm=9.9964, compression_db=0.111, landing_db=-0.0036, settling_db=0.083, compression_bound_db=0.194, pae_pct=12.619, pdc_mw=78.976, stress_v=1.4683
drive tt_cold_high vdd=1.89: pin_dbm=-17.027, gain_ss_db=27.027, gain_db=27.038, pout_dbm=10.011, compression_db=0.0113, landing_db=0.0113, settling_db=0.078, compression_bound_db=0.0894, pae_pct=11.27, pdc_mw=88.783, stress_v=1.4937
drive tt_hot_high vdd=1.71: pin_dbm=-10.899, gain_ss_db=20.899, gain_db=20.918, pout_dbm=10.019, compression_db=0.0191, landing_db=0.0191, settling_db=0.0712, compression_bound_db=0.0903, pae_pct=12.386, pdc_mw=80.433, stress_v=1.4083
drive tt_hot_high vdd=1.89: pin_dbm=-12.37, gain_ss_db=22.307, gain_db=22.37, pout_dbm=10, compression_db=0.0629, landing_db=0.0001, settling_db=0.0692, compression_bound_db=0.1321, pae_pct=11.03, pdc_mw=90.137, stress_v=1.4324
drive sf_cold_low vdd=1.71: pin_dbm=-10.578, gain_ss_db=20.74, gain_db=20.573, pout_dbm=9.995, compression_db=0.1673, landing_db=-0.005, settling_db=0.0538, compression_bound_db=0.2211, pae_pct=12.517, pdc_mw=79.103, stress_v=1.4706
drive sf_cold_low vdd=1.89: pin_dbm=-11.691, gain_ss_db=21.923, gain_db=21.684, pout_dbm=9.9927, compression_db=0.2389, landing_db=-0.0073, settling_db=0.0495, compression_bound_db=0.2884, pae_pct=11.148, pdc_mw=88.941, stress_v=1.4925
drive sf_cold_high vdd=1.71: pin_dbm=-16.051, gain_ss_db=25.945, gain_db=26.048, pout_dbm=9.9967, compression_db=0.1023, landing_db=-0.0033, settling_db=0.0833, compression_bound_db=0.1856, pae_pct=12.622, pdc_mw=78.972, stress_v=1.4383
drive sf_cold_high vdd=1.89: pin_dbm=-17.168, gain_ss_db=27.168, gain_db=27.162, pout_dbm=9.9939, compression_db=0.0061, landing_db=-0.0061, settling_db=0.078, compression_bound_db=0.0841, pae_pct=11.235, pdc_mw=88.711, stress_v=1.462
drive sf_hot_high vdd=1.71: pin_dbm=-11.359, gain_ss_db=21.359, gain_db=21.405, pout_dbm=10.046, compression_db=0.0463, landing_db=0.0463, settling_db=0.0723, compression_bound_db=0.1186, pae_pct=12.46, pdc_mw=80.531, stress_v=1.3793
drive sf_hot_high vdd=1.89: pin_dbm=-12.656, gain_ss_db=22.604, gain_db=22.656, pout_dbm=10, compression_db=0.0517, landing_db=0.0001, settling_db=0.0693, compression_bound_db=0.121, pae_pct=11.038, pdc_mw=90.109, stress_v=1.4017
drive ff_cold_low vdd=1.71: pin_dbm=-10.461, gain_ss_db=20.553, gain_db=20.459, pout_dbm=9.9977, compression_db=0.0939, landing_db=-0.0023, settling_db=0.0598, compression_bound_db=0.1537, pae_pct=12.412, pdc_mw=79.802, stress_v=1.4389
drive ff_cold_low vdd=1.89: pin_dbm=-12.32, gain_ss_db=22.485, gain_db=22.316, pout_dbm=9.9958, compression_db=0.1695, landing_db=-0.0042, settling_db=0.0556, compression_bound_db=0.2252, pae_pct=11.069, pdc_mw=89.726, stress_v=1.4617
drive fs_cold_low vdd=1.71: pin_dbm=-10.233, gain_ss_db=20.392, gain_db=20.229, pout_dbm=9.995, compression_db=0.1629, landing_db=-0.005, settling_db=0.055, compression_bound_db=0.2179, pae_pct=12.472, pdc_mw=79.33, stress_v=1.5303
drive fs_cold_low vdd=1.89: pin_dbm=-11.442, gain_ss_db=21.661, gain_db=21.436, pout_dbm=9.9943, compression_db=0.2246, landing_db=-0.0057, settling_db=0.0505, compression_bound_db=0.2751, pae_pct=11.124, pdc_mw=89.129, stress_v=1.5534
drive fs_cold_high vdd=1.71: pin_dbm=-15.494, gain_ss_db=25.385, gain_db=25.491, pout_dbm=9.9971, compression_db=0.1063, landing_db=-0.0029, settling_db=0.0831, compression_bound_db=0.1895, pae_pct=12.621, pdc_mw=78.958, stress_v=1.499
drive fs_cold_high vdd=1.89: pin_dbm=-16.809, gain_ss_db=26.809, gain_db=26.834, pout_dbm=10.025, compression_db=0.0252, landing_db=0.0252, settling_db=0.078, compression_bound_db=0.1032, pae_pct=11.3, pdc_mw=88.823, stress_v=1.5254
drive fs_hot_high vdd=1.71: pin_dbm=-10.191, gain_ss_db=20.251, gain_db=20.189, pout_dbm=9.9973, compression_db=0.0628, landing_db=-0.0027, settling_db=0.0708, compression_bound_db=0.1336, pae_pct=12.323, pdc_mw=80.322, stress_v=1.4724
drive fs_hot_high vdd=1.89: pin_dbm=-11.997, gain_ss_db=21.932, gain_db=21.996, pout_dbm=9.9994, compression_db=0.0646, landing_db=-0.0006, settling_db=0.0682, compression_bound_db=0.1328, pae_pct=11.022, pdc_mw=90.143, stress_v=1.4834
row gain_ss, met on the schematic: 14.2462 dB (at least 12) at ff_hot_low vdd=1.71; 44 values from 14.246 to 27.168
row gain_flatness, met on the schematic: 2.10498 dB (at most 3) at ff_hot_high vdd=1.89; 44 values from 0.6862 to 2.105
row k_dm, met on the schematic: 176872 (at least 1) at ff_cold_high vdd=1.89; 44 values from 1.7687e+05 to 1.4049e+06
row k_cm, met on the schematic: 1.028 (at least 1) at ss_hot_low vdd=1.71; 44 values from 1.028 to 1.0409
row s11, met on the schematic: -15.5429 dB (at most -10) at ss_cold_low vdd=1.71; 44 values from -30.418 to -15.543
row op1db_typical, met on the schematic: 0.0927 dB (at most 1) at tt vdd=1.89; 2 values from 0.0723 to 0.0927
row compression, met on the schematic: 0.5577 dB (at most 1) at ss_hot_low vdd=1.71; 44 values from 0.0061 to 0.5577
row pae, met on the schematic: 10.6873 % (at least 10) at ff_hot_low vdd=1.89; 44 values from 10.687 to 12.726
row stress, met on the schematic: 1.5647 V (at most 2) at ss_cold_low vdd=1.89; 44 values from 1.372 to 1.5647
row dc_power, met on the schematic: 89.6292 mW (at most 120) at tt vdd=1.89; 2 values from 79.84 to 89.629
Not a sign-off. Schematic of hq_bias, hq_input_match, hq_splitter, hq_interstage, hq_combiner and 1 more; runs in build/crossings/spec
```
