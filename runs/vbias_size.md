# Sizing run of the Vbias generator

Made by `python -m pacsink.vbias_size --cell build/work/lead/csdac8_cell.toml --report runs/vbias_size.md --jobs 8 --evaluations 60` in 197 s with 8 ngspice runs at a time (0 runs, the rest from the cache). The point was written to `/work/main/design/csdac8.toml`.

NSGA-II with seed 1 evaluated 60 points. The first feasible point was evaluation 39, and the front holds 1 points.

| variable | value |
|---|---|
| stage_ua | 50 |
| drain_l | 119 |
| follower_w | 5 |
| shunt_w | 47 |
| casc_ua | 20 |
| casc_drain_l | 26 |
| trim_l | 38.8 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| pm_bandgap | 61.97 | min 45 | +16.97 | condition ff_cold setting 7 | yes | 61.97 |
| pm_replica | 57.52 | min 45 | +12.52 | condition ff_cold setting 7 | yes | 57.52 |
| pm_vbias_stage | 45.79 | min 45 | +0.7949 | condition ff_cold setting 0 | yes | 45.79 |
| pm_vcasc_stage | 45.04 | min 45 | +0.0364 | condition ff_cold setting 7 | yes | 45.04 |
| kick_mv | 0.1332 | max 0.4 | +0.2668 | condition tt direction down | yes | 0.1332 |
| kick_lsb | 0.0761 | max 0.1 | +0.0239 | condition tt direction down | yes | 0.0761 |
| quiescent | 128.8 | max 200 | +71.24 | condition ff_cold setting 7 | yes | 128.8 |

Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched on as a row):

| corner | full scale (mA) | error (%) |
|---|---|---|
| tt | 1.9733 | -1.34 |
| ss_hot | 1.7726 | -11.37 |
| ff_cold | 2.2008 | +10.04 |
