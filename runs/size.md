# Sizing run

Made by `python -m pacsink.size --report runs/size.md --infeasible-out runs/size/least_infeasible.toml` in 757 s with 8 ngspice runs at a time (7071 runs, the rest from the cache). The point was written to `runs/size/least_infeasible.toml`.

NSGA-II with seed 1 evaluated 480 points. None met every row. The least violation, 0.8767, was reached at evaluation 459.

| variable | value |
|---|---|
| sink_w | 10.6 |
| sink_l | 1.65 |
| switch_w | 4.2 |
| cascode_w | 1.7 |
| cascode_l | 1.05 |
| cancel_ratio | 0.245 |
| vcasc_offset | 0.77 |
| r_out | 290 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| headroom | 52.41 | min 50 | +2.412 | ss_hot_125c | yes | 52.41 |
| zout_0v77 | 16.77 | min 108.375 | -91.61 | ff_cold_125c | no | 16.77 |
| load_bow | 0.1399 | max 0.15 | +0.01012 | ff_cold_125c | yes | 0.1399 |
| compliance | 0.3591 | max 1 | +0.6409 | ff_cold_125c | yes | 0.3591 |
| unit_1v3 | 7.837 | range 7.82745 | +0.009425 | ff_cold_125c | yes | 7.837 |
| sigma | 2 | max 2.30849 | +0.309 | ff_cold_m40c | yes | 2 |
| c_dac | 1.003 | max 1 | -0.002893 | ss_hot_125c | no | 1.003 |
| settling | 38.97 | max 38 | -0.9719 | ss_hot up | no | 38.97 |
| vbias_residual | 0.02035 | max 0.1 | +0.07965 | ff_cold down | yes | 0.02035 |
| quiescent | 194.1 | max 200 | +5.907 | point | yes | 194.1 |
| row_fit | 6.585 | min 0 | +6.585 | point | yes | 6.585 |
| finger_fit | 1.1 | min 0 | +1.1 | point | yes | 1.1 |
