# Loop phase margins and setting steps of the Vbias generator

Made by `python -m pacsink.vbias_size --loop-report runs/vbias_loop.md` from the design point design/csdac8.toml on the schematic, each corner with its own AVDD and DVDD. The margins come from Tian's method on the probe copy of the netlist with the matrix at code 255 on the line, and each is the least over the 8 settings, in degrees. The overshoot is that of vbias beyond its final value in percent of the step, on the matrix model of the sign-off step bench, with the bits switched in 1 ns. It is the largest over the steps 0 to 1, 1 to 2, 2 to 3, 3 to 4, 4 to 5, 5 to 6, 6 to 7, 1 to 0, and the step where it occurs is given. The limits are 45 degrees and 25%. The full scale is that at setting 4.

| condition | bandgap | replica | vbias_stage | vcasc_stage | overshoot (%) | step | full scale (mA) |
|---|---|---|---|---|---|---|---|
| tt_m40c | 55.0 | 72.8 | 51.2 | 53.1 | 20.9 | 6 to 7 | 1.9805 |
| tt_27c | 59.0 | 72.1 | 55.5 | 54.8 | 19.7 | 6 to 7 | 1.9646 |
| tt_125c | 63.3 | 68.8 | 62.9 | 58.0 | 22.8 | 1 to 0 | 1.9239 |
| ss_hot_m40c | 55.7 | 74.1 | 50.5 | 54.9 | 19.0 | 6 to 7 | 1.8096 |
| ss_hot_27c | 59.6 | 73.1 | 54.4 | 56.7 | 18.2 | 0 to 1 | 1.7978 |
| ss_hot_125c | 63.9 | 69.6 | 61.4 | 60.2 | 22.0 | 1 to 0 | 1.7650 |
| ff_cold_m40c | 54.3 | 71.3 | 53.0 | 48.6 | 22.5 | 6 to 7 | 2.1911 |
| ff_cold_27c | 58.3 | 70.9 | 57.2 | 50.8 | 21.2 | 3 to 4 | 2.1718 |
| ff_cold_125c | 62.6 | 67.7 | 64.2 | 55.5 | 23.9 | 1 to 0 | 2.1243 |
