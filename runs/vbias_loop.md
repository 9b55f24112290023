# Loop phase margins and setting steps of the Vbias generator

Made by `python -m pacsink.vbias_size --loop-report runs/vbias_loop.md` from the design point design/csdac8.toml on the schematic, each corner with its own AVDD and DVDD. The margins come from Tian's method on the probe copy of the netlist with the matrix at code 255 on the line, and each is the least over the 8 settings, in degrees. The overshoot is that of vbias beyond its final value in percent of the step, on the matrix model of the sign-off step bench, with the bits switched in 1 ns. It is the largest over the steps 0 to 1, 1 to 2, 2 to 3, 3 to 4, 4 to 5, 5 to 6, 6 to 7, 1 to 0, and the step where it occurs is given. The limits are 45 degrees and 25%. The full scale is that at setting 4.

| condition | bandgap | replica | vbias_stage | vcasc_stage | overshoot (%) | step | full scale (mA) |
|---|---|---|---|---|---|---|---|
| tt_m40c | 58.1 | 73.9 | 52.0 | 50.8 | 19.0 | 6 to 7 | 1.9895 |
| tt_27c | 61.7 | 74.0 | 56.3 | 52.7 | 17.9 | 0 to 1 | 1.9736 |
| tt_125c | 65.7 | 72.1 | 63.6 | 56.1 | 21.2 | 1 to 0 | 1.9327 |
| ss_hot_m40c | 58.6 | 75.2 | 51.4 | 52.6 | 17.2 | 6 to 7 | 1.8179 |
| ss_hot_27c | 62.3 | 75.2 | 55.3 | 54.4 | 16.7 | 0 to 1 | 1.8060 |
| ss_hot_125c | 66.2 | 73.0 | 62.2 | 58.1 | 20.4 | 1 to 0 | 1.7730 |
| ff_cold_m40c | 57.6 | 72.4 | 54.1 | 46.6 | 20.6 | 6 to 7 | 2.2012 |
| ff_cold_27c | 61.2 | 72.6 | 58.2 | 48.8 | 19.4 | 6 to 7 | 2.1818 |
| ff_cold_125c | 65.2 | 71.1 | 64.9 | 53.6 | 22.2 | 1 to 0 | 2.1340 |
