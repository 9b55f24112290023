# Loop phase margins and setting steps of the Vbias generator

Made by `python -m pacsink.vbias_size --loop-report runs/vbias_loop.md` from the design point design/csdac8.toml on the schematic, each corner with its own AVDD and DVDD. The margins come from Tian's method on the probe copy of the netlist with the matrix at code 255 on the line, and each is the least over the 8 settings, in degrees. The overshoot is that of vbias beyond its final value in percent of the step, on the matrix model of the sign-off step bench, with the bits switched in 1 ns. It is the largest over the steps 0 to 1, 1 to 2, 2 to 3, 3 to 4, 4 to 5, 5 to 6, 6 to 7, 1 to 0, and the step where it occurs is given. The limits are 45 degrees and 25%. The full scale is that at setting 4.

| condition | bandgap | replica | vbias_stage | vcasc_stage | overshoot (%) | step | full scale (mA) |
|---|---|---|---|---|---|---|---|
| tt_m40c | 58.2 | 61.9 | 49.1 | 52.8 | 18.2 | 3 to 4 | 1.9895 |
| tt_27c | 61.8 | 65.2 | 52.2 | 54.5 | 16.3 | 3 to 4 | 1.9736 |
| tt_125c | 65.6 | 68.9 | 58.4 | 57.7 | 15.8 | 0 to 1 | 1.9327 |
| ss_hot_m40c | 58.7 | 65.0 | 48.6 | 54.6 | 17.6 | 3 to 4 | 1.8179 |
| ss_hot_27c | 62.3 | 67.9 | 51.5 | 56.4 | 15.7 | 3 to 4 | 1.8060 |
| ss_hot_125c | 66.1 | 71.1 | 57.3 | 60.0 | 15.0 | 3 to 4 | 1.7730 |
| ff_cold_m40c | 57.7 | 58.8 | 49.7 | 47.8 | 18.8 | 3 to 4 | 2.2011 |
| ff_cold_27c | 61.3 | 62.4 | 53.1 | 50.1 | 16.9 | 3 to 4 | 2.1817 |
| ff_cold_125c | 65.2 | 66.6 | 59.6 | 55.0 | 16.6 | 0 to 1 | 2.1340 |
