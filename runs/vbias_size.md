# Sizing run of the Vbias generator

Made by `python -m pacsink.vbias_size --report runs/vbias_size.md --infeasible-out runs/vbias_size/least_infeasible.toml --jobs 8 --evaluations 60` in 458 s with 8 ngspice runs at a time (356 runs, the rest from the cache). The point was written to `runs/vbias_size/least_infeasible.toml`.

NSGA-II with seed 1 evaluated 60 points. None met every row.

4 runs failed, and each counted as violating every row of its point: p1_kick_ss_hot, p1_loop_ff_cold, p1_loop_ss_hot, p1_loop_tt.

| variable | value |
|---|---|
| stage_ua | 50 |
| drain_l | 126 |
| follower_w | 9.5 |
| shunt_w | 28 |
| casc_ua | 18 |
| casc_drain_l | 23 |
| trim_l | 38.8 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| pm_bandgap | 57.56 | min 45 | +12.56 | condition ff_cold setting 7 | yes | 57.56 |
| pm_replica | 69.73 | min 45 | +24.73 | condition ss_hot setting 0 | yes | 69.73 |
| pm_vbias_stage | 49.43 | min 45 | +4.434 | condition ff_cold setting 0 | yes | 49.43 |
| pm_vcasc_stage | 49.81 | min 45 | +4.813 | condition ff_cold setting 7 | yes | 49.81 |
| kick_mv | 0.1626 | max 0.4 | +0.2374 | condition ff_cold direction down | yes | 0.1626 |
| kick_lsb | 0.1022 | max 0.1 | -0.002183 | condition ff_cold direction down | no | 0.1022 |
| quiescent | 130.8 | max 200 | +69.16 | condition ff_cold setting 7 | yes | 130.8 |

Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched on as a row):

| corner | full scale (mA) | error (%) |
|---|---|---|
| tt | 1.9735 | -1.32 |
| ss_hot | 1.7729 | -11.35 |
| ff_cold | 2.2010 | +10.05 |
