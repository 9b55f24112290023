# Sizing run of the Vbias generator

Made by `python -m pacsink.vbias_size --cell build/work/lead/csdac8_cell.toml --report runs/vbias_size.md --jobs 5 --evaluations 60` in 1650 s with 5 ngspice runs at a time (315 runs, the rest from the cache). The point was written to `/work/main/build/vbias_size/least_infeasible.toml`.

NSGA-II with seed 1 evaluated 60 points. None met every row.

| variable | value |
|---|---|
| stage_ua | 50 |
| drain_l | 102 |
| follower_w | 9 |
| shunt_w | 27 |
| casc_ua | 18 |
| casc_drain_l | 26 |
| trim_l | 38.8 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| pm_bandgap | 61.94 | min 45 | +16.94 | condition ff_cold setting 7 | yes | 61.94 |
| pm_replica | 57.31 | min 45 | +12.31 | condition ff_cold setting 7 | yes | 57.31 |
| pm_vbias_stage | 54.6 | min 45 | +9.596 | condition ff_cold setting 0 | yes | 54.6 |
| pm_vcasc_stage | 46.44 | min 45 | +1.439 | condition ff_cold setting 7 | yes | 46.44 |
| kick_mv | 0.1661 | max 0.4 | +0.2339 | condition tt direction down | yes | 0.1661 |
| kick_lsb | 0.1024 | max 0.1 | -0.002364 | condition ff_cold direction up | no | 0.1024 |
| quiescent | 126.4 | max 200 | +73.61 | condition ff_cold setting 7 | yes | 126.4 |

Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched on as a row):

| corner | full scale (mA) | error (%) |
|---|---|---|
| tt | 1.9735 | -1.33 |
| ss_hot | 1.7728 | -11.36 |
| ff_cold | 2.2010 | +10.05 |
