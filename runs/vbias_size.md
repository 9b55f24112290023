# Sizing run of the Vbias generator

Made by `python -m pacsink.vbias_size --values design/csdac8.toml --report runs/vbias_size.md --infeasible-out runs/vbias_size/least_infeasible.toml --jobs 6` in 54 s with 6 ngspice runs at a time (6 runs, the rest from the cache). The point was written to `design/csdac8.toml`.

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
| pm_bandgap | 54.31 | min 45 | +9.315 | condition ff_cold setting 7 | yes | 54.31 |
| pm_replica | 69.63 | min 45 | +24.63 | condition ss_hot setting 0 | yes | 69.63 |
| pm_vbias_stage | 53.03 | min 45 | +8.033 | condition ff_cold setting 0 | yes | 53.03 |
| pm_vcasc_stage | 48.62 | min 45 | +3.618 | condition ff_cold setting 7 | yes | 48.62 |
| kick_mv | 0.1561 | max 0.4 | +0.2439 | condition tt direction down | yes | 0.1561 |
| kick_lsb | 0.08997 | max 0.1 | +0.01003 | condition ff_cold direction down | yes | 0.08997 |
| quiescent | 130.8 | max 200 | +69.23 | condition ff_cold setting 7 | yes | 130.8 |

Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched on as a row):

| corner | full scale (mA) | error (%) |
|---|---|---|
| tt | 1.9646 | -1.77 |
| ss_hot | 1.7650 | -11.75 |
| ff_cold | 2.1911 | +9.55 |
