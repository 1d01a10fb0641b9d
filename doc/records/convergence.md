# Convergence of the transient benches

Written by sweeps/convergence.py, which reran each transient bench at tt with a reltol 10 times tighter and with the transient step scaled by 0.5.
A level may move by 0.01 dB, a power or efficiency by 0.231 %, a voltage by 0.115 %, a bias error by 0.1 mV, and any other figure not at all. A start-up residual within 10 dB of the solver floor is round-off and is not judged.

Every judged figure moves by no more than it is allowed.

## drive

From signoff/horizon_quad.toml, base reltol 1e-05, tighter reltol 1e-06, step scaled by 0.5.

- base: `signoff sim signoff/horizon_quad.toml drive --corner tt --samples 0 -j 1 --out build/convergence/drive/base` (exit status 0)
- reltol: `signoff sim signoff/horizon_quad.toml drive --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence/drive/reltol` (exit status 0)
- step: `signoff sim signoff/horizon_quad.toml drive --corner tt --samples 0 -j 1 --at step_scale=0.5 --out build/convergence/drive/step` (exit status 0)

| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |
|---|---|---|---|---|---|---|---|---|
| tt | pin_dbm | -11.344 | -11.3447 | -0.0007 | -11.3421 | +0.0019 | 0.01 | yes |
| tt | gain_ss_db | 21.4168 | 21.4168 | +0 | 21.4168 | +0 | 0.01 | yes |
| tt | gain_db | 21.3429 | 21.3436 | +0.0007 | 21.3409 | -0.002 | 0.01 | yes |
| tt | pout_dbm | 9.999 | 9.9989 | -0.0001 | 9.9988 | -0.0002 | 0.01 | yes |
| tt | compression_db | 0.0738 | 0.0732 | -0.0006 | 0.0759 | +0.0021 | 0.01 | yes |
| tt | landing_db | -0.001 | -0.0011 | -0.0001 | -0.0012 | -0.0002 | 0.01 | yes |
| tt | settling_db | 0.0666 | 0.0673 | +0.0007 | 0.0658 | -0.0008 | 0.01 | yes |
| tt | compression_bound_db | 0.1405 | 0.1405 | +0 | 0.1417 | +0.0012 | 0.01 | yes |
| tt | pae_pct | 11.7151 | 11.7133 | -0.0018 | 11.7133 | -0.0018 | 0.027 | yes |
| tt | pdc_mw | 84.7138 | 84.7254 | +0.0116 | 84.7226 | +0.0088 | 0.195 | yes |
| tt | stress_v | 1.4634 | 1.4634 | +0 | 1.4635 | +0.0001 | 0.00169 | yes |
| tt_vdd_1.71 | pin_dbm | -10.6795 | -10.68 | -0.0005 | -10.6775 | +0.002 | 0.01 | yes |
| tt_vdd_1.71 | gain_ss_db | 20.7498 | 20.7498 | +0 | 20.7498 | +0 | 0.01 | yes |
| tt_vdd_1.71 | gain_db | 20.6775 | 20.6781 | +0.0006 | 20.6757 | -0.0018 | 0.01 | yes |
| tt_vdd_1.71 | pout_dbm | 9.998 | 9.9981 | +0.0001 | 9.9981 | +0.0001 | 0.01 | yes |
| tt_vdd_1.71 | compression_db | 0.0723 | 0.0717 | -0.0006 | 0.0742 | +0.0019 | 0.01 | yes |
| tt_vdd_1.71 | landing_db | -0.002 | -0.0019 | +0.0001 | -0.0019 | +0.0001 | 0.01 | yes |
| tt_vdd_1.71 | settling_db | 0.0682 | 0.069 | +0.0008 | 0.0677 | -0.0005 | 0.01 | yes |
| tt_vdd_1.71 | compression_bound_db | 0.1405 | 0.1407 | +0.0002 | 0.1419 | +0.0014 | 0.01 | yes |
| tt_vdd_1.71 | pae_pct | 12.4122 | 12.4106 | -0.0016 | 12.4109 | -0.0013 | 0.0286 | yes |
| tt_vdd_1.71 | pdc_mw | 79.8399 | 79.8515 | +0.0116 | 79.8508 | +0.0109 | 0.184 | yes |
| tt_vdd_1.71 | stress_v | 1.451 | 1.4512 | +0.0002 | 1.4512 | +0.0002 | 0.00167 | yes |
| tt_vdd_1.89 | pin_dbm | -11.9125 | -11.9136 | -0.0011 | -11.9108 | +0.0017 | 0.01 | yes |
| tt_vdd_1.89 | gain_ss_db | 22.004 | 22.004 | +0 | 22.004 | +0 | 0.01 | yes |
| tt_vdd_1.89 | gain_db | 21.9112 | 21.9121 | +0.0009 | 21.9096 | -0.0016 | 0.01 | yes |
| tt_vdd_1.89 | pout_dbm | 9.9987 | 9.9985 | -0.0002 | 9.9988 | +0.0001 | 0.01 | yes |
| tt_vdd_1.89 | compression_db | 0.0927 | 0.0918 | -0.0009 | 0.0944 | +0.0017 | 0.01 | yes |
| tt_vdd_1.89 | landing_db | -0.0013 | -0.0015 | -0.0002 | -0.0012 | +0.0001 | 0.01 | yes |
| tt_vdd_1.89 | settling_db | 0.0646 | 0.0651 | +0.0005 | 0.0638 | -0.0008 | 0.01 | yes |
| tt_vdd_1.89 | compression_bound_db | 0.1573 | 0.157 | -0.0003 | 0.1581 | +0.0008 | 0.01 | yes |
| tt_vdd_1.89 | pae_pct | 11.082 | 11.08 | -0.002 | 11.0807 | -0.0013 | 0.0255 | yes |
| tt_vdd_1.89 | pdc_mw | 89.6292 | 89.6404 | +0.0112 | 89.6399 | +0.0107 | 0.207 | yes |
| tt_vdd_1.89 | stress_v | 1.4756 | 1.4756 | +0 | 1.4756 | +0 | 0.0017 | yes |

## startup

From signoff/horizon_quad.toml, base reltol 1e-05, tighter reltol 1e-06, step scaled by 0.5.

- base: `signoff sim signoff/horizon_quad.toml startup --corner tt --samples 0 -j 1 --out build/convergence/startup/base` (exit status 0)
- reltol: `signoff sim signoff/horizon_quad.toml startup --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence/startup/reltol` (exit status 0)
- step: `signoff sim signoff/horizon_quad.toml startup --corner tt --samples 0 -j 1 --at step_scale=0.5 --out build/convergence/startup/step` (exit status 0)

| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |
|---|---|---|---|---|---|---|---|---|
| tt | residual_dbm | -166.673 | -166.674 | -0.001 | -166.674 | -0.001 | 0.01 | yes |
| tt | growth_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | bias_error_mv | 0.70223 | 0.702331 | +0.000101 | 0.70217 | -6e-05 | 0.1 | yes |
| tt | modes_above_floor | 0 | 0 | +0 | 0 | +0 | 0 | yes |
| tt | floor_dbm | -130 | -130 | +0 | -130 | +0 | 0.01 | yes |
| tt | residual_dm_dbm | -213.372 | -213.373 | -0.001 | -213.369 | +0.003 | 0.01 | round-off, not judged |
| tt | residual_cm_dbm | -176.881 | -176.874 | +0.007 | -176.879 | +0.002 | 0.01 | round-off, not judged |
| tt | residual_u12p_dbm | -166.75 | -166.751 | -0.001 | -166.751 | -0.001 | 0.01 | round-off, not judged |
| tt | residual_u12n_dbm | -174.787 | -174.789 | -0.002 | -174.789 | -0.002 | 0.01 | round-off, not judged |
| tt | residual_u13p_dbm | -166.673 | -166.674 | -0.001 | -166.674 | -0.001 | 0.01 | round-off, not judged |
| tt | residual_u13n_dbm | -174.595 | -174.597 | -0.002 | -174.596 | -0.001 | 0.01 | round-off, not judged |
| tt | residual_u14p_dbm | -166.673 | -166.674 | -0.001 | -166.674 | -0.001 | 0.01 | round-off, not judged |
| tt | residual_u14n_dbm | -174.595 | -174.597 | -0.002 | -174.596 | -0.001 | 0.01 | round-off, not judged |
| tt | residual_u23p_dbm | -207.767 | -207.77 | -0.003 | -207.742 | +0.025 | 0.01 | round-off, not judged |
| tt | residual_u23n_dbm | -207.795 | -207.8 | -0.005 | -207.775 | +0.02 | 0.01 | round-off, not judged |
| tt | residual_u24p_dbm | -207.768 | -207.771 | -0.003 | -207.746 | +0.022 | 0.01 | round-off, not judged |
| tt | residual_u24n_dbm | -207.796 | -207.799 | -0.003 | -207.775 | +0.021 | 0.01 | round-off, not judged |
| tt | residual_u34p_dbm | -262.639 | -262.458 | +0.181 | -261.093 | +1.546 | 0.01 | round-off, not judged |
| tt | residual_u34n_dbm | -262.855 | -262.144 | +0.711 | -260.171 | +2.684 | 0.01 | round-off, not judged |
| tt | growth_dm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_cm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u12p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u12n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u13p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u13n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u14p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u14n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u23p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u23n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u24p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u24n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u34p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt | growth_u34n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |

## unit

From signoff/hq_unit.toml, base reltol 1e-05, tighter reltol 1e-06, step scaled by 0.5.

- base: `signoff sim signoff/hq_unit.toml unit --corner tt --samples 0 -j 1 --out build/convergence/unit/base` (exit status 0)
- reltol: `signoff sim signoff/hq_unit.toml unit --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence/unit/reltol` (exit status 0)
- step: `signoff sim signoff/hq_unit.toml unit --corner tt --samples 0 -j 1 --at step_scale=0.5 --out build/convergence/unit/step` (exit status 0)

| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |
|---|---|---|---|---|---|---|---|---|
| tt | gain_db | 6.1845 | 6.1845 | +0 | 6.1845 | +0 | 0.01 | yes |
| tt | pin_dbm | -1.6751 | -1.674 | +0.0011 | -1.6738 | +0.0013 | 0.01 | yes |
| tt | pout_dbm | 4.7544 | 4.7546 | +0.0002 | 4.7545 | +0.0001 | 0.01 | yes |
| tt | compression_db | 0.245 | 0.2441 | -0.0009 | 0.2438 | -0.0012 | 0.01 | yes |
| tt | pdc_mw | 14.6134 | 14.6154 | +0.002 | 14.617 | +0.0036 | 0.0337 | yes |

## curve

From sweeps/model.toml, base reltol 1e-06, tighter reltol 1e-07, step scaled by 0.5.

- base: `signoff sim sweeps/model.toml curve --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence/curve/base` (exit status 0)
- reltol: `signoff sim sweeps/model.toml curve --corner tt --samples 0 -j 1 -D reltol=1e-07 --out build/convergence/curve/reltol` (exit status 0)
- step: `signoff sim sweeps/model.toml curve --corner tt --samples 0 -j 1 -D reltol=1e-06 --at step_scale=0.5 --out build/convergence/curve/step` (exit status 0)

| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |
|---|---|---|---|---|---|---|---|---|
| tt | transistors_gain_ss_db | 21.4168 | 21.4168 | +0 | 21.4168 | +0 | 0.01 | yes |
| tt | transistors_ip1db_dbm | -5.3977 | -5.3997 | -0.002 | -5.3979 | -0.0002 | 0.01 | yes |
| tt | transistors_op1db_dbm | 15.019 | 15.017 | -0.002 | 15.0189 | -0.0001 | 0.01 | yes |
| tt | model_gain_ss_db | 21.4728 | 21.4728 | +0 | 21.4728 | +0 | 0.01 | yes |
| tt | model_ip1db_dbm | -5.3333 | -5.3336 | -0.0003 | -5.3389 | -0.0056 | 0.01 | yes |
| tt | model_op1db_dbm | 15.1394 | 15.1391 | -0.0003 | 15.1339 | -0.0055 | 0.01 | yes |
| tt | model_output_difference_db | 0.1418 | 0.1444 | +0.0026 | 0.141 | -0.0008 | 0.01 | yes |
| tt | model_compression_difference_db | -0.0858 | -0.0884 | -0.0026 | -0.085 | +0.0008 | 0.01 | yes |

## twotone

From sweeps/model.toml, base reltol 1e-06, tighter reltol 1e-07, step scaled by 0.5.

- base: `signoff sim sweeps/model.toml twotone --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence/twotone/base` (exit status 0)
- reltol: `signoff sim sweeps/model.toml twotone --corner tt --samples 0 -j 1 -D reltol=1e-07 --out build/convergence/twotone/reltol` (exit status 0)
- step: `signoff sim sweeps/model.toml twotone --corner tt --samples 0 -j 1 -D reltol=1e-06 --at step_scale=0.5 --out build/convergence/twotone/step` (exit status 0)

| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |
|---|---|---|---|---|---|---|---|---|
| tt | transistors_tone_dbm | -10 | -10 | +0 | -10 | +0 | 0.01 | yes |
| tt | transistors_im3_lower_dbm | -12.243 | -12.2493 | -0.0063 | -12.2448 | -0.0018 | 0.01 | yes |
| tt | transistors_pout_lower_dbm | 10.3146 | 10.3136 | -0.001 | 10.3146 | +0 | 0.01 | yes |
| tt | transistors_pout_upper_dbm | 10.2309 | 10.2299 | -0.001 | 10.2307 | -0.0002 | 0.01 | yes |
| tt | transistors_im3_upper_dbm | -12.833 | -12.8367 | -0.0037 | -12.8345 | -0.0015 | 0.01 | yes |
| tt | transistors_im3_dbc | -22.4738 | -22.4792 | -0.0054 | -22.4754 | -0.0016 | 0.01 | yes |
| tt | model_pout_lower_dbm | 10.3979 | 10.3979 | +0 | 10.3957 | -0.0022 | 0.01 | yes |
| tt | model_pout_upper_dbm | 10.3979 | 10.3979 | +0 | 10.3957 | -0.0022 | 0.01 | yes |
| tt | model_im3_lower_dbm | -13.2441 | -13.2449 | -0.0008 | -13.2528 | -0.0087 | 0.01 | yes |
| tt | model_im3_upper_dbm | -13.2441 | -13.2449 | -0.0008 | -13.2528 | -0.0087 | 0.01 | yes |
| tt | model_im3_dbc | -23.642 | -23.6428 | -0.0008 | -23.6486 | -0.0066 | 0.01 | yes |
| tt | model_im3_difference_db | -1.1682 | -1.1637 | +0.0045 | -1.1731 | -0.0049 | 0.01 | yes |
