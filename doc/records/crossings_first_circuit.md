# Crossings on the first circuit

Written from the output of `signoff sim build/crossings.toml sparams drive --at vdd=1.71,1.89 -j 8 --out build/xc_before`, run on the first circuit (schematic, 10 kohm unit gate feeds). That configuration included signoff/horizon_quad.toml with the four locked corners and added all twenty crossings of process (tt, ss, ff, sf, fs), temperature (-40 and 85 C) and passives (low and high) at 1.71 V, each run at both supply ends. signoff/horizon_quad.toml and sweeps/crossings.toml now hold the same points, and `make crossings` reruns them.

```
sparams tt vdd=1.71: gain_db=18.914, flatness_db=1.0381, s11_max_db=-22.583, k_min_dm=2.5209e+06, k_min_dm_ghz=2.67, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0291, k_min_cm_ghz=13.183, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt vdd=1.89: gain_db=20.257, flatness_db=1.0415, s11_max_db=-22.584, k_min_dm=2.2432e+06, k_min_dm_ghz=2.65, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0294, k_min_cm_ghz=13.183, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot vdd=1.71: gain_db=18.895, flatness_db=1.6797, s11_max_db=-28.536, k_min_dm=2.6416e+06, k_min_dm_ghz=2.61, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0336, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_hot vdd=1.89: gain_db=20.692, flatness_db=1.6795, s11_max_db=-28.541, k_min_dm=2.3073e+06, k_min_dm_ghz=2.61, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.034, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold vdd=1.71: gain_db=22.472, flatness_db=1.5764, s11_max_db=-30.917, k_min_dm=2.5145e+06, k_min_dm_ghz=2.59, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0334, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold vdd=1.89: gain_db=23.948, flatness_db=1.5793, s11_max_db=-30.924, k_min_dm=2.247e+06, k_min_dm_ghz=2.58, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0337, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold vdd=1.71: gain_db=18.498, flatness_db=0.62401, s11_max_db=-15.723, k_min_dm=2.0022e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0249, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold vdd=1.89: gain_db=21.156, flatness_db=0.60882, s11_max_db=-15.723, k_min_dm=1.5013e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0253, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_low vdd=1.71: gain_db=18.482, flatness_db=0.66568, s11_max_db=-15.677, k_min_dm=3.5208e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0235, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_low vdd=1.89: gain_db=19.793, flatness_db=0.66455, s11_max_db=-15.677, k_min_dm=3.1579e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0238, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_cold_high vdd=1.71: gain_db=23.747, flatness_db=1.6253, s11_max_db=-30.724, k_min_dm=1.4847e+06, k_min_dm_ghz=2.51, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0348, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_cold_high vdd=1.89: gain_db=25.18, flatness_db=1.6335, s11_max_db=-30.729, k_min_dm=1.3045e+06, k_min_dm_ghz=2.49, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0352, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_low vdd=1.71: gain_db=14.441, flatness_db=0.71743, s11_max_db=-16.32, k_min_dm=3.99e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0236, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_hot_low vdd=1.89: gain_db=15.68, flatness_db=0.71983, s11_max_db=-16.32, k_min_dm=3.6135e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0238, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams tt_hot_high vdd=1.71: gain_db=19.45, flatness_db=1.7413, s11_max_db=-28.353, k_min_dm=1.8033e+06, k_min_dm_ghz=2.51, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0351, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams tt_hot_high vdd=1.89: gain_db=20.951, flatness_db=1.7454, s11_max_db=-28.357, k_min_dm=1.5865e+06, k_min_dm_ghz=2.51, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0354, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold_low vdd=1.71: gain_db=17.383, flatness_db=0.71976, s11_max_db=-15.632, k_min_dm=4.8966e+06, k_min_dm_ghz=3.1623, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0225, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_cold_low vdd=1.89: gain_db=18.545, flatness_db=0.72141, s11_max_db=-15.633, k_min_dm=4.5473e+06, k_min_dm_ghz=3.1623, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0227, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_cold_high vdd=1.71: gain_db=22.472, flatness_db=1.5764, s11_max_db=-30.917, k_min_dm=2.5145e+06, k_min_dm_ghz=2.59, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0334, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_cold_high vdd=1.89: gain_db=23.948, flatness_db=1.5793, s11_max_db=-30.924, k_min_dm=2.247e+06, k_min_dm_ghz=2.58, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0337, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_hot_low vdd=1.71: gain_db=14.216, flatness_db=0.78254, s11_max_db=-16.272, k_min_dm=4.3748e+06, k_min_dm_ghz=3.3113, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0224, k_min_cm_ghz=13.183, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot_low vdd=1.89: gain_db=15.473, flatness_db=0.78659, s11_max_db=-16.272, k_min_dm=4.0515e+06, k_min_dm_ghz=3.3113, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0226, k_min_cm_ghz=13.183, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ss_hot_high vdd=1.71: gain_db=18.895, flatness_db=1.6797, s11_max_db=-28.536, k_min_dm=2.6416e+06, k_min_dm_ghz=2.61, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0336, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ss_hot_high vdd=1.89: gain_db=20.692, flatness_db=1.6795, s11_max_db=-28.541, k_min_dm=2.3073e+06, k_min_dm_ghz=2.61, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.034, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold_low vdd=1.71: gain_db=18.498, flatness_db=0.62401, s11_max_db=-15.723, k_min_dm=2.0022e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0249, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold_low vdd=1.89: gain_db=21.156, flatness_db=0.60882, s11_max_db=-15.723, k_min_dm=1.5013e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0253, k_min_cm_ghz=14.454, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_cold_high vdd=1.71: gain_db=23.33, flatness_db=1.6094, s11_max_db=-30.565, k_min_dm=8.05e+05, k_min_dm_ghz=2.46, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0364, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_cold_high vdd=1.89: gain_db=25.898, flatness_db=1.6432, s11_max_db=-30.568, k_min_dm=6.002e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.037, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_hot_low vdd=1.71: gain_db=11.941, flatness_db=0.6345, s11_max_db=-16.368, k_min_dm=2.3901e+06, k_min_dm_ghz=2.7542, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0252, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_low vdd=1.89: gain_db=14.082, flatness_db=0.62548, s11_max_db=-16.368, k_min_dm=1.9016e+06, k_min_dm_ghz=2.7, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0255, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams ff_hot_high vdd=1.71: gain_db=16.828, flatness_db=1.7611, s11_max_db=-28.186, k_min_dm=9.4219e+05, k_min_dm_ghz=2.44, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0371, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams ff_hot_high vdd=1.89: gain_db=18.954, flatness_db=1.7847, s11_max_db=-28.19, k_min_dm=7.4585e+05, k_min_dm_ghz=2.43, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0375, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_cold_low vdd=1.71: gain_db=18.653, flatness_db=0.66102, s11_max_db=-15.677, k_min_dm=4.0232e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0241, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_cold_low vdd=1.89: gain_db=19.909, flatness_db=0.65888, s11_max_db=-15.677, k_min_dm=3.5886e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0243, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_cold_high vdd=1.71: gain_db=24.012, flatness_db=1.6209, s11_max_db=-30.725, k_min_dm=1.6148e+06, k_min_dm_ghz=2.49, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0356, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_cold_high vdd=1.89: gain_db=25.339, flatness_db=1.6299, s11_max_db=-30.728, k_min_dm=1.4158e+06, k_min_dm_ghz=2.48, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0359, k_min_cm_ghz=13.804, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_hot_low vdd=1.71: gain_db=14.777, flatness_db=0.71643, s11_max_db=-16.319, k_min_dm=4.9162e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0242, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_hot_low vdd=1.89: gain_db=15.934, flatness_db=0.71746, s11_max_db=-16.319, k_min_dm=4.4383e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0244, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams sf_hot_high vdd=1.71: gain_db=19.961, flatness_db=1.7298, s11_max_db=-28.355, k_min_dm=2.0734e+06, k_min_dm_ghz=2.49, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0359, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams sf_hot_high vdd=1.89: gain_db=21.281, flatness_db=1.7349, s11_max_db=-28.358, k_min_dm=1.8292e+06, k_min_dm_ghz=2.49, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0362, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_cold_low vdd=1.71: gain_db=18.213, flatness_db=0.6696, s11_max_db=-15.677, k_min_dm=3.0498e+06, k_min_dm_ghz=3.02, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0231, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_low vdd=1.89: gain_db=19.6, flatness_db=0.66977, s11_max_db=-15.677, k_min_dm=2.7622e+06, k_min_dm_ghz=2.884, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0233, k_min_cm_ghz=13.804, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_cold_high vdd=1.71: gain_db=23.345, flatness_db=1.6298, s11_max_db=-30.72, k_min_dm=1.353e+06, k_min_dm_ghz=2.52, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0341, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_cold_high vdd=1.89: gain_db=24.937, flatness_db=1.6369, s11_max_db=-30.73, k_min_dm=1.195e+06, k_min_dm_ghz=2.51, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0346, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_hot_low vdd=1.71: gain_db=14.004, flatness_db=0.71715, s11_max_db=-16.32, k_min_dm=3.1892e+06, k_min_dm_ghz=3.02, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0232, k_min_cm_ghz=13.183, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_hot_low vdd=1.89: gain_db=15.361, flatness_db=0.72149, s11_max_db=-16.32, k_min_dm=2.9098e+06, k_min_dm_ghz=3.02, mu_min_dm=1.0002, mu_min_dm_ghz=0.01, k_min_cm=1.0234, k_min_cm_ghz=13.183, mu_min_cm=1.0002, mu_min_cm_ghz=0.01
sparams fs_hot_high vdd=1.71: gain_db=18.748, flatness_db=1.7535, s11_max_db=-28.35, k_min_dm=1.5571e+06, k_min_dm_ghz=2.53, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0344, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
sparams fs_hot_high vdd=1.89: gain_db=20.543, flatness_db=1.7559, s11_max_db=-28.357, k_min_dm=1.3649e+06, k_min_dm_ghz=2.52, mu_min_dm=1.0003, mu_min_dm_ghz=0.01, k_min_cm=1.0348, k_min_cm_ghz=13.183, mu_min_cm=1.0003, mu_min_cm_ghz=0.01
drive tt vdd=1.71: pin_dbm=-8.113, gain_ss_db=18.914, gain_db=18.112, pout_dbm=9.9991, compression_db=0.8017, pae_pct=12.667, pdc_mw=77.708, stress_v=1.4486
drive tt vdd=1.89: pin_dbm=-9.5724, gain_ss_db=20.257, gain_db=19.572, pout_dbm=9.9995, compression_db=0.6849, pae_pct=11.161, pdc_mw=88.597, stress_v=1.4749
drive ss_hot vdd=1.71: pin_dbm=-7.8952, gain_ss_db=18.895, gain_db=17.894, pout_dbm=9.9983, compression_db=1.001, pae_pct=12.582, pdc_mw=78.158, stress_v=1.4739
drive ss_hot vdd=1.89: pin_dbm=-9.9724, gain_ss_db=20.692, gain_db=19.97, pout_dbm=9.9977, compression_db=0.7223, pae_pct=11.185, pdc_mw=88.462, stress_v=1.4801
drive ss_cold vdd=1.71: pin_dbm=-11.666, gain_ss_db=22.472, gain_db=21.666, pout_dbm=9.9996, compression_db=0.8069, pae_pct=12.995, pdc_mw=76.422, stress_v=1.5091
drive ss_cold vdd=1.89: pin_dbm=-13.243, gain_ss_db=23.948, gain_db=23.241, pout_dbm=9.9985, compression_db=0.7067, pae_pct=11.501, pdc_mw=86.505, stress_v=1.5369
drive ff_cold vdd=1.71: pin_dbm=-7.1443, gain_ss_db=18.498, gain_db=17.137, pout_dbm=9.9931, compression_db=1.3607, pae_pct=12.624, pdc_mw=77.558, stress_v=1.4222
drive ff_cold vdd=1.89: pin_dbm=-9.9499, gain_ss_db=21.156, gain_db=19.943, pout_dbm=9.9936, compression_db=1.2124, pae_pct=11.019, pdc_mw=89.697, stress_v=1.4457
drive tt_cold_low vdd=1.71: pin_dbm=-7.6327, gain_ss_db=18.482, gain_db=17.627, pout_dbm=9.9945, compression_db=0.8546, pae_pct=12.754, pdc_mw=76.956, stress_v=1.4917
drive tt_cold_low vdd=1.89: pin_dbm=-8.9941, gain_ss_db=19.793, gain_db=18.997, pout_dbm=10.003, compression_db=0.7964, pae_pct=11.26, pdc_mw=87.751, stress_v=1.5148
drive tt_cold_high vdd=1.71: pin_dbm=-13.263, gain_ss_db=23.747, gain_db=23.223, pout_dbm=9.9608, compression_db=0.5235, pae_pct=12.905, pdc_mw=76.429, stress_v=1.4662
drive tt_cold_high vdd=1.89: pin_dbm=-14.649, gain_ss_db=25.18, gain_db=24.651, pout_dbm=10.002, compression_db=0.5287, pae_pct=11.417, pdc_mw=87.335, stress_v=1.4953
drive tt_hot_low vdd=1.71: pin_dbm=-3.263, gain_ss_db=14.441, gain_db=13.246, pout_dbm=9.9826, compression_db=1.1955, pae_pct=12.072, pdc_mw=78.599, stress_v=1.4332
drive tt_hot_low vdd=1.89: pin_dbm=-4.6355, gain_ss_db=15.68, gain_db=14.64, pout_dbm=10.005, compression_db=1.0396, pae_pct=10.823, pdc_mw=89.317, stress_v=1.4618
drive tt_hot_high vdd=1.71: pin_dbm=-8.732, gain_ss_db=19.45, gain_db=18.732, pout_dbm=9.9998, compression_db=0.7187, pae_pct=12.586, pdc_mw=78.385, stress_v=1.421
drive tt_hot_high vdd=1.89: pin_dbm=-10.349, gain_ss_db=20.951, gain_db=20.346, pout_dbm=9.9967, compression_db=0.6051, pae_pct=11.116, pdc_mw=89.062, stress_v=1.4399
drive ss_cold_low vdd=1.71: pin_dbm=-6.2494, gain_ss_db=17.383, gain_db=16.245, pout_dbm=9.9958, compression_db=1.1378, pae_pct=12.707, pdc_mw=76.754, stress_v=1.5335
drive ss_cold_low vdd=1.89: pin_dbm=-7.5761, gain_ss_db=18.545, gain_db=17.575, pout_dbm=9.9986, compression_db=0.97, pae_pct=11.29, pdc_mw=86.998, stress_v=1.5574
drive ss_cold_high vdd=1.71: pin_dbm=-11.666, gain_ss_db=22.472, gain_db=21.666, pout_dbm=9.9996, compression_db=0.8069, pae_pct=12.995, pdc_mw=76.422, stress_v=1.5091
drive ss_cold_high vdd=1.89: pin_dbm=-13.243, gain_ss_db=23.948, gain_db=23.241, pout_dbm=9.9985, compression_db=0.7067, pae_pct=11.501, pdc_mw=86.505, stress_v=1.5369
drive ss_hot_low vdd=1.71: pin_dbm=-2.8488, gain_ss_db=14.216, gain_db=12.829, pout_dbm=9.9803, compression_db=1.3875, pae_pct=12.031, pdc_mw=78.43, stress_v=1.4745
drive ss_hot_low vdd=1.89: pin_dbm=-4.3203, gain_ss_db=15.473, gain_db=14.321, pout_dbm=10.001, compression_db=1.1517, pae_pct=10.868, pdc_mw=88.629, stress_v=1.504
drive ss_hot_high vdd=1.71: pin_dbm=-7.8952, gain_ss_db=18.895, gain_db=17.894, pout_dbm=9.9983, compression_db=1.001, pae_pct=12.582, pdc_mw=78.158, stress_v=1.4739
drive ss_hot_high vdd=1.89: pin_dbm=-9.9724, gain_ss_db=20.692, gain_db=19.97, pout_dbm=9.9977, compression_db=0.7223, pae_pct=11.185, pdc_mw=88.462, stress_v=1.4801
drive ff_cold_low vdd=1.71: pin_dbm=-7.1443, gain_ss_db=18.498, gain_db=17.137, pout_dbm=9.9931, compression_db=1.3607, pae_pct=12.624, pdc_mw=77.558, stress_v=1.4222
drive ff_cold_low vdd=1.89: pin_dbm=-9.9499, gain_ss_db=21.156, gain_db=19.943, pout_dbm=9.9936, compression_db=1.2124, pae_pct=11.019, pdc_mw=89.697, stress_v=1.4457
drive ff_cold_high vdd=1.71: pin_dbm=-12.211, gain_ss_db=23.33, gain_db=22.212, pout_dbm=10.001, compression_db=1.118, pae_pct=12.906, pdc_mw=77.029, stress_v=1.4016
drive ff_cold_high vdd=1.89: pin_dbm=-14.834, gain_ss_db=25.898, gain_db=24.837, pout_dbm=10.003, compression_db=1.0616, pae_pct=11.191, pdc_mw=89.127, stress_v=1.4307
drive ff_hot_low vdd=1.71: pin_dbm=-0.1089, gain_ss_db=11.941, gain_db=10.081, pout_dbm=9.9716, compression_db=1.8608, pae_pct=11.418, pdc_mw=78.469, stress_v=1.3649
drive ff_hot_low vdd=1.89: pin_dbm=-2.6761, gain_ss_db=14.082, gain_db=12.672, pout_dbm=9.9956, compression_db=1.4101, pae_pct=10.398, pdc_mw=90.88, stress_v=1.3929
drive ff_hot_high vdd=1.71: pin_dbm=-5.6943, gain_ss_db=16.828, gain_db=15.697, pout_dbm=10.002, compression_db=1.1311, pae_pct=12.428, pdc_mw=78.34, stress_v=1.397
drive ff_hot_high vdd=1.89: pin_dbm=-7.9815, gain_ss_db=18.954, gain_db=17.977, pout_dbm=9.9955, compression_db=0.9768, pae_pct=10.87, pdc_mw=90.438, stress_v=1.3853
drive sf_cold_low vdd=1.71: pin_dbm=-7.8447, gain_ss_db=18.653, gain_db=17.842, pout_dbm=9.9977, compression_db=0.8106, pae_pct=12.714, pdc_mw=77.32, stress_v=1.4584
drive sf_cold_low vdd=1.89: pin_dbm=-9.1274, gain_ss_db=19.909, gain_db=19.127, pout_dbm=9.9999, compression_db=0.7821, pae_pct=11.217, pdc_mw=88.055, stress_v=1.4814
drive sf_cold_high vdd=1.71: pin_dbm=-13.531, gain_ss_db=24.012, gain_db=23.494, pout_dbm=9.9628, compression_db=0.518, pae_pct=12.857, pdc_mw=76.771, stress_v=1.4342
drive sf_cold_high vdd=1.89: pin_dbm=-14.855, gain_ss_db=25.339, gain_db=24.815, pout_dbm=9.9594, compression_db=0.5243, pae_pct=11.279, pdc_mw=87.545, stress_v=1.4605
drive sf_hot_low vdd=1.71: pin_dbm=-3.6318, gain_ss_db=14.777, gain_db=13.632, pout_dbm=10, compression_db=1.1448, pae_pct=12.129, pdc_mw=78.874, stress_v=1.4007
drive sf_hot_low vdd=1.89: pin_dbm=-4.9556, gain_ss_db=15.934, gain_db=14.947, pout_dbm=9.9914, compression_db=0.987, pae_pct=10.784, pdc_mw=89.584, stress_v=1.4275
drive sf_hot_high vdd=1.71: pin_dbm=-9.3044, gain_ss_db=19.961, gain_db=19.304, pout_dbm=9.9994, compression_db=0.6571, pae_pct=12.556, pdc_mw=78.701, stress_v=1.3782
drive sf_hot_high vdd=1.89: pin_dbm=-10.722, gain_ss_db=21.281, gain_db=20.723, pout_dbm=10.001, compression_db=0.5587, pae_pct=11.074, pdc_mw=89.556, stress_v=1.407
drive fs_cold_low vdd=1.71: pin_dbm=-7.294, gain_ss_db=18.213, gain_db=17.299, pout_dbm=10.005, compression_db=0.9142, pae_pct=12.821, pdc_mw=76.627, stress_v=1.5253
drive fs_cold_low vdd=1.89: pin_dbm=-8.7869, gain_ss_db=19.6, gain_db=18.789, pout_dbm=10.002, compression_db=0.811, pae_pct=11.292, pdc_mw=87.422, stress_v=1.548
drive fs_cold_high vdd=1.71: pin_dbm=-12.784, gain_ss_db=23.345, gain_db=22.785, pout_dbm=10.001, compression_db=0.5602, pae_pct=13.057, pdc_mw=76.196, stress_v=1.5012
drive fs_cold_high vdd=1.89: pin_dbm=-14.392, gain_ss_db=24.937, gain_db=24.39, pout_dbm=9.9984, compression_db=0.5466, pae_pct=11.466, pdc_mw=86.865, stress_v=1.5277
drive fs_hot_low vdd=1.71: pin_dbm=-2.6856, gain_ss_db=14.004, gain_db=12.689, pout_dbm=10.003, compression_db=1.3154, pae_pct=12.082, pdc_mw=78.366, stress_v=1.4677
drive fs_hot_low vdd=1.89: pin_dbm=-4.3239, gain_ss_db=15.361, gain_db=14.319, pout_dbm=9.9949, compression_db=1.042, pae_pct=10.791, pdc_mw=89.133, stress_v=1.4937
drive fs_hot_high vdd=1.71: pin_dbm=-7.9118, gain_ss_db=18.748, gain_db=17.91, pout_dbm=9.9978, compression_db=0.8386, pae_pct=12.601, pdc_mw=78.036, stress_v=1.4841
drive fs_hot_high vdd=1.89: pin_dbm=-9.9235, gain_ss_db=20.543, gain_db=19.923, pout_dbm=9.9996, compression_db=0.6203, pae_pct=11.149, pdc_mw=88.774, stress_v=1.483
drive tt vdd=1.71 mismatch: pin_dbm=-8.6594..-7.8578(sigma 0.307), gain_ss_db=18.742..19.433(sigma 0.273), gain_db=17.857..18.658(sigma 0.307), pout_dbm=9.998..10.001(sigma 0.00113), compression_db=0.7752..0.8855(sigma 0.0399), pae_pct=12.399..12.762(sigma 0.149), pdc_mw=77.054..79.529(sigma 1.01), stress_v=1.4625..1.4811(sigma 0.0091)
drive tt vdd=1.89 mismatch: pin_dbm=-10.172..-9.2885(sigma 0.338), gain_ss_db=20.072..20.827(sigma 0.293), gain_db=19.287..20.172(sigma 0.338), pout_dbm=9.9983..9.9996(sigma 0.000577), compression_db=0.655..0.7844(sigma 0.0481), pae_pct=10.91..11.26(sigma 0.148), pdc_mw=87.734..90.767(sigma 1.27), stress_v=1.4882..1.5081(sigma 0.00973)
row gain_ss, missed on the schematic: 11.9413 dB (at least 12) at ff_hot_low vdd=1.71; 48 values from 11.941 to 25.898, 1 outside
row gain_flatness, met on the schematic: 1.78474 dB (at most 3) at ff_hot_high vdd=1.89; 48 values from 0.60882 to 1.7847
row k_dm, met on the schematic: 600205 (at least 1) at ff_cold_high vdd=1.89; 48 values from 6.002e+05 to 4.9162e+06
row k_cm, met on the schematic: 1.02242 (at least 1) at ss_hot_low vdd=1.71; 48 values from 1.0224 to 1.0375
row s11, met on the schematic: -15.6324 dB (at most -10) at ss_cold_low vdd=1.71; 48 values from -30.924 to -15.632
row op1db_typical, met on the schematic: 0.8017 dB (at most 1) at tt vdd=1.71; 2 values from 0.6849 to 0.8017
row compression, missed on the schematic: 1.8608 dB (at most 1) at ff_hot_low vdd=1.71; 48 values from 0.518 to 1.8608, 19 outside
row compression_mismatch, met on the schematic: 0.8855 dB (at most 1) at tt vdd=1.71 sample 5; 10 values from 0.655 to 0.8855
row pae, met on the schematic: 10.3981 % (at least 10) at ff_hot_low vdd=1.89; 48 values from 10.398 to 13.057
row stress, met on the schematic: 1.5574 V (at most 2) at ss_cold_low vdd=1.89; 48 values from 1.3649 to 1.5574
row dc_power, met on the schematic: 88.5973 mW (at most 120) at tt vdd=1.89; 2 values from 77.708 to 88.597
Not a sign-off. Schematic of hq_bias, hq_input_match, hq_splitter, hq_interstage, hq_unit and 2 more; runs in build/xc_before/spec
```
