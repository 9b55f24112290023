# Sizing run of the Vbias generator

Made by `python -m pacsink.vbias_size --report runs/vbias_size.md --infeasible-out runs/vbias_size/least_infeasible.toml --jobs 8 --evaluations 60` in 1446 s with 8 ngspice runs at a time (360 runs, the rest from the cache). The point was written to `/work/main/design/csdac8.toml`.

NSGA-II with seed 1 evaluated 60 points. The first feasible point was evaluation 44, and the front holds 3 points.

| variable | value |
|---|---|
| stage_ua | 52 |
| drain_l | 146 |
| follower_w | 8.5 |
| shunt_w | 27 |
| casc_ua | 20 |
| casc_drain_l | 23 |
| trim_l | 38.8 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| pm_bandgap | 62 | min 45 | +17 | condition ff_cold setting 7 | yes | 62 |
| pm_replica | 57.36 | min 45 | +12.36 | condition ff_cold setting 7 | yes | 57.36 |
| pm_vbias_stage | 45.44 | min 45 | +0.4387 | condition ff_cold setting 0 | yes | 45.44 |
| pm_vcasc_stage | 48.29 | min 45 | +3.291 | condition ff_cold setting 7 | yes | 48.29 |
| kick_mv | 0.138 | max 0.4 | +0.262 | condition tt direction down | yes | 0.138 |
| kick_lsb | 0.07885 | max 0.1 | +0.02115 | condition tt direction down | yes | 0.07885 |
| quiescent | 130.9 | max 200 | +69.11 | condition ff_cold setting 7 | yes | 130.9 |

Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched on as a row):

| corner | full scale (mA) | error (%) |
|---|---|---|
| tt | 1.9734 | -1.33 |
| ss_hot | 1.7728 | -11.36 |
| ff_cold | 2.2009 | +10.05 |
