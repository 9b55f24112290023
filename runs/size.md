# Sizing run

Made by `python -m pacsink.size --report runs/size.md --infeasible-out runs/size/least_infeasible.toml` in 495 s with 8 ngspice runs at a time (6520 runs, the rest from the cache). The point was written to `design/csdac8.toml`.

NSGA-II with seed 1 evaluated 480 points. The first feasible point was evaluation 209, and the front holds 48 points.

| variable | value |
|---|---|
| sink_w | 6.95 |
| sink_l | 1.6 |
| switch_w | 6.85 |
| cascode_w | 2.5 |
| cascode_l | 0.9 |
| cancel_ratio | 0.245 |
| vcasc_slope | 1 |
| vcasc_offset | 0.73 |
| r_out | 440 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| headroom | 59.5 | min 50 | +9.501 | ss_hot_m40c | yes | 59.5 |
| zout_corner | 112.6 | min 108.375 | +4.204 | ss_hot_125c | yes | 112.6 |
| load_bow | 0.1282 | max 0.15 | +0.02175 | ff_cold_125c | yes | 0.1282 |
| compliance | 0.3279 | max 1 | +0.6721 | ff_cold_125c | yes | 0.3279 |
| unit_1v3 | 7.838 | range 7.82745 | +0.01021 | ff_cold_125c | yes | 7.838 |
| sigma | 2.175 | max 2.30849 | +0.1337 | ff_cold_m40c | yes | 2.175 |
| c_dac | 0.9797 | max 1 | +0.02034 | ss_hot_125c | yes | 0.9797 |
| settling | 37.73 | max 38 | +0.2662 | ss_hot up | yes | 37.73 |
| vbias_residual | 0.09631 | max 0.1 | +0.003692 | ff_cold down | yes | 0.09631 |
| quiescent | 138.3 | max 200 | +61.75 | point | yes | 138.3 |
| row_fit | 8.865 | min 0 | +8.865 | point | yes | 8.865 |
| finger_fit | 1.1 | min 0 | +1.1 | point | yes | 1.1 |
