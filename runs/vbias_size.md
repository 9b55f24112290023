# Sizing run of the Vbias generator

Made by `python -m pacsink.vbias_size --report runs/vbias_size.md --infeasible-out runs/vbias_size/least_infeasible.toml --jobs 7 --evaluations 60` in 599 s with 7 ngspice runs at a time (357 runs, the rest from the cache). The point was written to `design/csdac8.toml`.

NSGA-II with seed 1 evaluated 60 points. The first feasible point was evaluation 0, and the front holds 11 points.

3 runs failed, and each counted as violating every row of its point: p2_loop_ff_cold, p2_loop_ss_hot, p2_loop_tt.

| variable | value |
|---|---|
| stage_ua | 48 |
| drain_l | 118 |
| follower_w | 9.5 |
| shunt_w | 26 |
| casc_ua | 20 |
| casc_drain_l | 23 |
| trim_l | 40.8 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| pm_bandgap | 57.45 | min 45 | +12.45 | condition ff_cold setting 7 | yes | 57.45 |
| pm_replica | 69.63 | min 45 | +24.63 | condition ss_hot setting 0 | yes | 69.63 |
| pm_vbias_stage | 53.03 | min 45 | +8.034 | condition ff_cold setting 0 | yes | 53.03 |
| pm_vcasc_stage | 48.61 | min 45 | +3.609 | condition ff_cold setting 7 | yes | 48.61 |
| kick_mv | 0.1521 | max 0.4 | +0.2479 | condition tt direction down | yes | 0.1521 |
| kick_lsb | 0.08701 | max 0.1 | +0.01299 | condition tt direction down | yes | 0.08701 |
| quiescent | 130.3 | max 200 | +69.7 | condition ff_cold setting 7 | yes | 130.3 |

Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched on as a row):

| corner | full scale (mA) | error (%) |
|---|---|---|
| tt | 1.9646 | -1.77 |
| ss_hot | 1.7650 | -11.75 |
| ff_cold | 2.1911 | +9.55 |
