# Loop phase margins of the Vbias generator

Made by `python -m pacsink.vbias_size --loop-report runs/vbias_loop.md` from the design point design/csdac8.toml. Tian's method on the probe copy of the netlist, the matrix at code 255 on the line, each corner with its own AVDD and DVDD. Least phase margin over the 8 settings, in degrees, and the full scale at setting 4.

| condition | bandgap | replica | vbias_stage | vcasc_stage | full scale at setting 4 (mA) |
|---|---|---|---|---|---|
| tt_m40c | 62.8 | 59.9 | 43.8 | 53.0 | 1.9892 |
| tt_27c | 65.9 | 59.6 | 47.3 | 54.7 | 1.9734 |
| tt_125c | 69.3 | 56.5 | 54.2 | 57.8 | 1.9326 |
| ss_hot_m40c | 63.6 | 62.1 | 43.3 | 54.7 | 1.8175 |
| ss_hot_27c | 66.7 | 61.7 | 46.4 | 56.5 | 1.8057 |
| ss_hot_125c | 70.0 | 58.1 | 52.6 | 60.0 | 1.7728 |
| ff_cold_m40c | 62.0 | 57.4 | 45.4 | 48.3 | 2.2009 |
| ff_cold_27c | 65.2 | 57.3 | 49.1 | 50.5 | 2.1816 |
| ff_cold_125c | 68.6 | 54.5 | 55.9 | 55.1 | 2.1340 |
