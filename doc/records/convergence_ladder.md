# Convergence of the ramp and level_startup benches

Written by sweeps/convergence.py, which reran each transient bench at tt with a reltol 10 times tighter and with the transient step scaled by 0.5.
A level may move by 0.01 dB, a power or efficiency by 0.231 %, a voltage by 0.115 %, a bias error by 0.1 mV, and any other figure not at all. A start-up residual within 10 dB of the solver floor is round-off and is not judged. A figure printed several times is compared value by value in the order printed.

1 figures or benches are not converged or not compared.

## ramp

From signoff/horizon_quad.toml, base reltol 1e-05, tighter reltol 1e-06, step scaled by 0.5.

- base: `signoff sim signoff/horizon_quad.toml ramp --corner tt --samples 0 -j 1 --out build/convergence_ladder/ramp/base` (exit status 0, 954 s of CPU, 867 s of wall time)
- reltol: `signoff sim signoff/horizon_quad.toml ramp --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence_ladder/ramp/reltol` (exit status 1, 1041 s of CPU, 835 s of wall time)
- step: `signoff sim signoff/horizon_quad.toml ramp --corner tt --samples 0 -j 1 --at step_scale=0.5 --out build/convergence_ladder/ramp/step` (exit status 1, 315 s of CPU, 208 s of wall time)

Not compared: signoff sim failed for reltol, step, see build/convergence_ladder/ramp

## level_startup

From signoff/horizon_quad.toml, base reltol 1e-05, tighter reltol 1e-06, step scaled by 0.5.

- base: `signoff sim signoff/horizon_quad.toml level_startup --corner tt --samples 0 -j 1 --out build/convergence_ladder/level_startup/base` (exit status 0, 59 s of CPU, 75 s of wall time)
- reltol: `signoff sim signoff/horizon_quad.toml level_startup --corner tt --samples 0 -j 1 -D reltol=1e-06 --out build/convergence_ladder/level_startup/reltol` (exit status 0, 59 s of CPU, 74 s of wall time)
- step: `signoff sim signoff/horizon_quad.toml level_startup --corner tt --samples 0 -j 1 --at step_scale=0.5 --out build/convergence_ladder/level_startup/step` (exit status 0, 119 s of CPU, 154 s of wall time)

| Point | Figure | Base | Tighter reltol | Change | Half step | Change | Allowed | Converged |
|---|---|---|---|---|---|---|---|---|
| tt_level_0_powered_1 | residual_dbm | -151.013 | -151.016 | -0.003 | -151.017 | -0.004 | 0.01 | yes |
| tt_level_0_powered_1 | growth_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | bias_error_mv | 1.04006e-09 | 2.87104e-10 | -7.53e-10 | 1.54499e-09 | +5.049e-10 | 0.1 | yes |
| tt_level_0_powered_1 | modes_above_floor | 0 | 0 | +0 | 0 | +0 | 0 | yes |
| tt_level_0_powered_1 | floor_dbm | -130 | -130 | +0 | -130 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | residual_dm_dbm | -198.232 | -198.234 | -0.002 | -198.235 | -0.003 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_cm_dbm | -191.119 | -191.121 | -0.002 | -191.12 | -0.001 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u12p_dbm | -151.013 | -151.016 | -0.003 | -151.017 | -0.004 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u12n_dbm | -156.733 | -156.736 | -0.003 | -156.737 | -0.004 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u13p_dbm | -151.013 | -151.016 | -0.003 | -151.017 | -0.004 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u13n_dbm | -156.733 | -156.736 | -0.003 | -156.737 | -0.004 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u14p_dbm | -151.013 | -151.016 | -0.003 | -151.017 | -0.004 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u14n_dbm | -156.733 | -156.736 | -0.003 | -156.737 | -0.004 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u23p_dbm | -255.984 | -255.703 | +0.281 | -252.083 | +3.901 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u23n_dbm | -256.01 | -256.82 | -0.81 | -253.416 | +2.594 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u24p_dbm | -255.659 | -255.721 | -0.062 | -252.856 | +2.803 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u24n_dbm | -255.747 | -256.645 | -0.898 | -253.371 | +2.376 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u34p_dbm | -259.294 | -258.359 | +0.935 | -254.287 | +5.007 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | residual_u34n_dbm | -256.425 | -262.362 | -5.937 | -252.579 | +3.846 | 0.01 | round-off, not judged |
| tt_level_0_powered_1 | growth_dm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_cm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u12p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u12n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u13p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u13n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u14p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u14n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u23p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u23n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u24p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u24n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u34p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_0_powered_1 | growth_u34n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | residual_dbm | -145.353 | -145.355 | -0.002 | -145.356 | -0.003 | 0.01 | yes |
| tt_level_1_powered_1 | growth_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | bias_error_mv | 3.92131e-10 | 3.92131e-10 | +0 | 5.40901e-10 | +1.488e-10 | 0.1 | yes |
| tt_level_1_powered_1 | modes_above_floor | 0 | 0 | +0 | 0 | +0 | 0 | yes |
| tt_level_1_powered_1 | floor_dbm | -130 | -130 | +0 | -130 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | residual_dm_dbm | -188.857 | -188.859 | -0.002 | -188.86 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_cm_dbm | -185.03 | -185.033 | -0.003 | -185.034 | -0.004 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u12p_dbm | -145.353 | -145.355 | -0.002 | -145.356 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u12n_dbm | -157.208 | -157.211 | -0.003 | -157.211 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u13p_dbm | -145.353 | -145.355 | -0.002 | -145.356 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u13n_dbm | -157.208 | -157.211 | -0.003 | -157.211 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u14p_dbm | -145.353 | -145.355 | -0.002 | -145.356 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u14n_dbm | -157.208 | -157.211 | -0.003 | -157.211 | -0.003 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u23p_dbm | -253.529 | -252.953 | +0.576 | -251.311 | +2.218 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u23n_dbm | -253.141 | -254.244 | -1.103 | -250.738 | +2.403 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u24p_dbm | -253.827 | -252.458 | +1.369 | -250.769 | +3.058 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u24n_dbm | -254.119 | -254.346 | -0.227 | -250.883 | +3.236 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u34p_dbm | -260.28 | -261.937 | -1.657 | -258.081 | +2.199 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | residual_u34n_dbm | -260.257 | -261.159 | -0.902 | -255.026 | +5.231 | 0.01 | round-off, not judged |
| tt_level_1_powered_1 | growth_dm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_cm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u12p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u12n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u13p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u13n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u14p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u14n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u23p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u23n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u24p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u24n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u34p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_1_powered_1 | growth_u34n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | residual_dbm | -145.356 | -145.358 | -0.002 | -145.359 | -0.003 | 0.01 | yes |
| tt_level_2_powered_1 | growth_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | bias_error_mv | 3.01981e-10 | 3.01981e-10 | +0 | 6.25056e-10 | +3.231e-10 | 0.1 | yes |
| tt_level_2_powered_1 | modes_above_floor | 0 | 0 | +0 | 0 | +0 | 0 | yes |
| tt_level_2_powered_1 | floor_dbm | -130 | -130 | +0 | -130 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | residual_dm_dbm | -188.859 | -188.861 | -0.002 | -188.862 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_cm_dbm | -184.96 | -184.963 | -0.003 | -184.963 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u12p_dbm | -145.463 | -145.465 | -0.002 | -145.466 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u12n_dbm | -157.64 | -157.642 | -0.002 | -157.643 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u13p_dbm | -145.356 | -145.358 | -0.002 | -145.359 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u13n_dbm | -157.212 | -157.215 | -0.003 | -157.215 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u14p_dbm | -145.356 | -145.358 | -0.002 | -145.359 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u14n_dbm | -157.212 | -157.215 | -0.003 | -157.215 | -0.003 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u23p_dbm | -183.571 | -183.586 | -0.015 | -183.578 | -0.007 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u23n_dbm | -183.57 | -183.585 | -0.015 | -183.577 | -0.007 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u24p_dbm | -183.571 | -183.587 | -0.016 | -183.578 | -0.007 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u24n_dbm | -183.57 | -183.585 | -0.015 | -183.577 | -0.007 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u34p_dbm | -260.497 | -262.924 | -2.427 | -254.742 | +5.755 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | residual_u34n_dbm | -257.422 | -259.946 | -2.524 | -253.902 | +3.52 | 0.01 | round-off, not judged |
| tt_level_2_powered_1 | growth_dm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_cm_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u12p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u12n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u13p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u13n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u14p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u14n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u23p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u23n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u24p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u24n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u34p_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
| tt_level_2_powered_1 | growth_u34n_db | -999 | -999 | +0 | -999 | +0 | 0.01 | yes |
