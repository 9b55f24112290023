# Full scale at one fixed setting, attempt 1: bandgap over rppd

The Vbias generator makes its reference current as vbg over an rppd string and scales it by the setting, so at a fixed setting the full scale follows 1/R_rppd. The bandgap itself holds within 0.2% over -40 to 125 C (1041.3 mV at tt and 27 C, within 0.1% of the hand calculation in `tests/test_bandgap.py`), and the mirrors and the replica loop add little, so the full_scale row is decided by the resistor.

## Figures

Full scale at setting 4, 255 times the current of one extracted unit cell through its share of the load, on the extracted generator, from the `vbias_fullscale` bench of `signoff run signoff/csdac8.toml` on the design point of runs/vbias_size.md (the data table in build/signoff/csdac8/spec/vbias_fullscale/). In mA.

| corner | -40 C, 2.97 V | -40 C, 3.3 V | -40 C, 3.63 V | 27 C, 2.97 V | 27 C, 3.3 V | 27 C, 3.63 V | 125 C, 2.97 V | 125 C, 3.3 V | 125 C, 3.63 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.987 | 1.987 | 3.561 | 1.972 | 1.972 | 1.972 | 1.931 | 1.931 | 1.931 |
| ss_hot | 1.816 | 1.816 | 1.816 | 1.804 | 1.804 | 1.804 | 1.772 | 1.772 | 1.771 |
| ff_cold | 2.198 | 2.198 | 2.199 | 2.179 | 2.179 | 2.180 | 2.131 | 2.132 | 2.132 |

The row misses at ss_hot and 125 C (1.771 mA against 1.8) and meets it elsewhere, with 0.05% to spare at ff_cold, -40 C and 3.63 V, once the entry at tt, -40 C and 3.63 V is set aside. That entry (3.561 mA) is not a full scale. At that temperature and supply the bandgap has a second state, with both npn saturated and vbg near AVDD, which this operating point found and which a 1 us AVDD ramp to 3.63 V reaches at -40 C at every corner (the Vbias generator's design note, section Start-up). The state is an open design fault on the pending list, and attempt 2 starts from a generator without it.

## Why it lands there

`tests/test_full_scale_arithmetic.py` measures a 0.5 x 10 um rppd with the kit's models at each locked corner's resistor extreme and -40, 27 and 125 C. The typical resistor at 27 C is 5218 Ohm. The least value over the rows' conditions is 4675 Ohm (res_bcs, -40 C, the ff_cold corner) and the greatest 5828 Ohm (res_wcs, 125 C, the ss_hot corner). A current of vbg over rppd therefore spans +11.6% to -10.5% of its typical value, a ratio of 1.2466, while the row's 1.8 to 2.2 mA is a ratio of 1.2222. No centring of the trim resistor fits both ends, even with a perfect reference. This corrects the design review's arithmetic (R10: 4645 and 5834 Ohm, ratio 1.256) with the kit's own figures. The conclusion stands.

The sizing search places the trim segment so that the two ends share the miss. Its record (runs/vbias_size.md) gives the full scale at setting 4 at each corner's own supply and temperature, and the table above gives every supply and temperature on the extracted generator.

## What the next attempt changes

Of the 1.2466, the process extremes at one temperature take 1.2157 (4710 against 5726 Ohm at 27 C), and the temperature the rest. The next attempt tilts the bandgap so that vbg rises with temperature as rppd does (about +150 ppm/K, set by the Rsum to Rptat ratio), so that the reference current is flat over temperature. That leaves 0.53% of the row's span for the mirrors, the replica's mismatch and the supply, which is expected to be too little, so the record of attempt 3 is expected to close the row as out of reach. The full_scale_trimmed row, where the setting is chosen once per process corner, is the binding one.
