# Sizing run

Made by `python -m pacsink.size --report runs/size.md --infeasible-out runs/size/least_infeasible.toml` in 650 s with 8 ngspice runs at a time (5601 runs, the rest from the cache). The point was written to `runs/size/least_infeasible.toml`.

NSGA-II with seed 1 evaluated 480 points. None met every row. The least violation, 0.7293, was reached at evaluation 467.

| variable | value |
|---|---|
| sink_w | 9.05 |
| sink_l | 1.75 |
| switch_w | 8.4 |
| cascode_w | 2.6 |
| cascode_l | 1.4 |
| cancel_ratio | 0.21 |
| vcasc_offset | 0.68 |
| r_out | 290 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| headroom | 72.29 | min 50 | +22.29 | ss_hot_m40c | yes | 72.29 |
| zout_0v77 | 29.61 | min 108.375 | -78.76 | ff_cold_125c | no | 29.61 |
| load_bow | 0.1485 | max 0.15 | +0.00153 | ff_cold_m40c | yes | 0.1485 |
| compliance | 0.3743 | max 1 | +0.6257 | ff_cold_m40c | yes | 0.3743 |
| unit_1v3 | 7.838 | range 7.82745 | +0.01078 | ff_cold_m40c | yes | 7.838 |
| sigma | 1.929 | max 2.30849 | +0.3798 | ff_cold_m40c | yes | 1.929 |
| c_dac | 0.9958 | max 1 | +0.00424 | ss_hot_125c | yes | 0.9958 |
| settling | 37.72 | max 38 | +0.2847 | ss_hot down | yes | 37.72 |
| vbias_residual | 0.07938 | max 0.1 | +0.02062 | ff_cold down | yes | 0.07938 |
| quiescent | 194.1 | max 200 | +5.907 | point | yes | 194.1 |
| row_fit | 8.065 | min 0 | +8.065 | point | yes | 8.065 |
| finger_fit | 0.19 | min 0 | +0.19 | point | yes | 0.19 |
