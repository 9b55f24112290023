# Cell impedance at the lowest output, attempt 3: the sizing search with a free vcasc law

A vcasc that rises faster than vbias (vcasc = 2 vbias + c, as from two stacked replica diodes) lowers the cascode's source at ff, where vbias is lowest, and the Cascode study of the unit cell found that it tracks better than a fixed offset. We gave the search that freedom: vcasc = slope vbias + offset with the slope from 1 to 2 and the offset from -0.3 to 0.9 V, every other variable and row as in attempt 2. The run is the sizing run record of commit 5d1a551 (480 evaluations, seed 1).

No point met every row. The least infeasible point keeps slope 1 (sink 9.8/1.9 um, switch 7.25 um, cascode 2.55/1.3 um, vcasc = vbias + 0.67 V) and has 32.8 MOhm at 0.77 V, ff_cold and 125 C, with a load bow of 0.153 LSB. Over its 480 evaluations no steeper law gave a smaller violation than the best point at slope 1.

Over the three attempts the best figure at 0.77 V, ff and 125 C without a second cascode is 32.8 MOhm, a factor of 3.3 short, and the only stack that met it breaks the settling budget. The load bow that the 108 MOhm stands for is met by the drawn cell (icell_load_bow, 0.139 LSB at worst), and in the locked corners ff comes with AVDD 3.63 V, whose lowest output is 1.43 V, not 0.77 V.
