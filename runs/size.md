# Sizing run

Made by `python -m pacsink.size --report runs/size.md --infeasible-out runs/size/least_infeasible.toml` in 621 s with 8 ngspice runs at a time (6861 runs, the rest from the cache). The point was written to `runs/size/least_infeasible.toml`.

NSGA-II with seed 1 evaluated 480 points. None met every row. The least violation, 0.7219, was reached at evaluation 436.

| variable | value |
|---|---|
| sink_w | 9.8 |
| sink_l | 1.9 |
| switch_w | 7.25 |
| cascode_w | 2.55 |
| cascode_l | 1.3 |
| cancel_ratio | 0.255 |
| vcasc_slope | 1 |
| vcasc_offset | 0.67 |
| r_out | 330 |

| row | worst | limit | margin | where | met | re-simulated |
|---|---|---|---|---|---|---|
| headroom | 63.92 | min 50 | +13.92 | ss_hot_125c | yes | 63.92 |
| zout_0v77 | 32.77 | min 108.375 | -75.61 | ff_cold_125c | no | 32.77 |
| load_bow | 0.1533 | max 0.15 | -0.003283 | ff_cold_m40c | no | 0.1533 |
| compliance | 0.3854 | max 1 | +0.6146 | ff_cold_m40c | yes | 0.3854 |
| unit_1v3 | 7.838 | range 7.82745 | +0.01079 | ff_cold_m40c | yes | 7.838 |
| sigma | 1.77 | max 2.30849 | +0.5381 | ff_cold_m40c | yes | 1.77 |
| c_dac | 0.9869 | max 1 | +0.0131 | ss_hot_125c | yes | 0.9869 |
| settling | 37.76 | max 38 | +0.2433 | ss_hot up | yes | 37.76 |
| vbias_residual | 0.09122 | max 0.1 | +0.008782 | ff_cold down | yes | 0.09122 |
| quiescent | 174.2 | max 200 | +25.76 | point | yes | 174.2 |
| row_fit | 7.865 | min 0 | +7.865 | point | yes | 7.865 |
| finger_fit | 1.04 | min 0 | +1.04 | point | yes | 1.04 |
