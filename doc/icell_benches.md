# Unit cell testbenches

We check the unit cell (icell) on its own with five DC testbenches. signoff runs them on the extracted cell at the three locked corners, each at -40, 27 and 125 C, and judges the rows in `signoff/icell.toml`. The decks are rendered from the design point into `build/benches/` by

    python3 -m pacsink.benches

so they must be rendered again whenever `design/csdac8.toml` changes.

## Set-up

Every bench places the cell as `xdut` with vss on ground and drives its pins from ideal sources, which a testbench may use. The bias values come from `[bias]` in the design point (from `[bench]` while there is no `[bias]`), and DVDD is the corner's `{dvdd}`. The select inputs are at 0 V, so the cell is on unless a bench says otherwise.

vbias is not taken from the design point. Each bench first searches for it as the replica loop of the Vbias generator will: a bisection of 26 steps over 0.5 V either side of the design point's `vbias_v` finds the vbias at which the cell sinks 2.0 mA / 255 = 7.843 uA with its output at 2.3 V. If the current then misses 7.843 uA by more than 1e-4 of it, the deck prints an error and stops, and signoff voids the run. When `[bias]` gives `vcasc_offset_v`, vcasc follows the searched vbias at that offset, as the design's vcasc generator will. Otherwise vcasc stays at `vcasc_v`.

The output impedance is a current difference of about 2e-5 of the cell current, so every deck sets `reltol = 1e-7`. We left vntol and abstol at their defaults because tightening them made the first operating point fall back to ngspice's transient method.

## Benches and rows

| bench | condition | figures | rows (limit) |
|---|---|---|---|
| icell_unit | output at 1.3 V, 2.3 V and AVDD (`{vdd}`) | `vbias_v`, `vcasc_v`, `iout_2v3_ua`, `iout_1v3_ua`, `iout_avdd_ua` | icell_unit_1v3, icell_unit_avdd (7.827 to 7.859 uA) |
| icell_zout | output stepped by +-10 mV around 0.77, 3.3 and 3.63 V, then swept from AVDD - 2.0 V to AVDD | `zout_0v77_mohm`, `zout_3v3_mohm`, `zout_3v63_mohm`, `bow_lsb` | icell_zout_0v77, icell_zout_3v3, icell_zout_3v63 (at least 108 MOhm) |
| icell_margin | output at 0.77 V and at 2.3 V | `margin_mv` (the lesser), `nsink_v`, `vdss_v` | icell_margin (at least 50 mV) |
| icell_off | row_n, prev_n and col_n at DVDD, output at AVDD | `ioff_na`, `idvdd_off_na` | icell_off (at most 3.0 nA) |
| icell_order | DVDD at 0 V, output through 255 kOhm to AVDD | `idvdd_drive_ua`, `iout_drive_ua`, `idvdd_hold_na`, `iout_hold_na` | icell_hold_dvdd, icell_hold_iout (at most 1.0 nA) |
| icell_zcheck | as icell_zout, schematic only | `zstep_*`, `zcalc_*`, `zavl_*` | none |

The unit current band is 0.2% either side of 7.843 uA, which is 0.5 LSB at full scale. The servo holds the current at 2.3 V, so the two rows measure how far it moves at the ends of the output range.

The 108 MOhm limit comes from the load bow budget of 0.15 LSB with a resistance that does not depend on voltage. icell_zout therefore also gives the bow itself. It sweeps the output in 256 steps of 1 kOhm x 7.843 uA, one for each code from 255 to 0, and takes the largest |n (I(V_n) / I(V_255) - 1)| in LSB, which is the endpoint INL of 255 equal cells on a 1 kOhm load. `bow_lsb` has no row.

The knee of the sink can't be read from the extracted cell, whose devices are renumbered. icell_margin therefore carries its own reference sink of the design point's W, L and ng, with its gate on vbias and its drain forced to `v(xdut.nsink)` by a voltage-controlled source, and the margin is `v(xdut.nsink)` less the reference's `vdss`. signoff notes this device as a kit device in no layout, which is intended.

Currents that may flow either way (off current, supply-order currents) are printed as magnitudes, so that a negative value can't pass a lone upper limit.

## Off-current limit

255 off cells at 0.01 LSB each would leak 2.5 LSB, which is not small against an LSB. We hold 255 off cells to 0.1 LSB in all instead, which is 7.843 uA x 0.1 / 255 = 3.1 nA per cell, rounded down to 3.0 nA.

## Supply order

With AVDD present and DVDD at 0 V, a Vbias generator whose replica switch sits on DVDD would drive vbias and vcasc towards AVDD. The cascode then conducts, and the current flows from iout into the drain junction and n-well of the lv PMOS pull-up, that is into the DVDD rail. icell_order measures this for one cell with its output tied to AVDD through 255 kOhm (its share of the 1 kOhm load), first with vbias and vcasc at AVDD and then with both held at 0 V. Only the held case is a row, because holding the bias lines is the cell's side of the contract with the generator.

| corner | temperature | into DVDD, lines at AVDD | iout, lines at AVDD | into DVDD, lines at 0 V | iout, lines at 0 V |
|---|---|---|---|---|---|
| tt | -40 C | 10.40 uA | 10.40 uA | 6.9e-06 nA | 7.3e-06 nA |
| tt | 27 C | 10.50 uA | 10.50 uA | 1.8e-04 nA | 1.9e-04 nA |
| tt | 125 C | 10.67 uA | 10.67 uA | 0.056 nA | 0.061 nA |
| ss_hot | -40 C | 8.79 uA | 8.79 uA | 5.8e-06 nA | 6.2e-06 nA |
| ss_hot | 27 C | 8.99 uA | 8.99 uA | 3.0e-05 nA | 3.5e-05 nA |
| ss_hot | 125 C | 9.17 uA | 9.17 uA | 0.012 nA | 0.014 nA |
| ff_cold | -40 C | 11.93 uA | 11.93 uA | 1.1e-05 nA | 1.2e-05 nA |
| ff_cold | 27 C | 12.01 uA | 12.01 uA | 0.0012 nA | 0.0012 nA |
| ff_cold | 125 C | 12.19 uA | 12.19 uA | 0.25 nA | 0.27 nA |

With the lines at AVDD the whole output current goes into DVDD, about 2.2 to 3.1 mA for 255 cells, which would pull up an unpowered DVDD rail. With the lines held at 0 V every current stays below 0.27 nA per cell.

## Cross-check of the output impedance

icell_zcheck repeats the impedance step on the schematic and computes the same impedance a second way, from the operating points of sink, switch and cascode. Each device of the stack multiplies the resistance below it by 1 + (gm + gmb) / gds, which gives `zcalc`. `zavl` adds, in parallel, the change of the cascode's avalanche current (`iavl`) over the same step, because that current leaves through the bulk and is not in gds. The figures below came from

    signoff sim signoff/csdac8.toml icell_zcheck --corner tt --schematic --at temp=27,125

| temperature | output | step | stack formula | with avalanche |
|---|---|---|---|---|
| 27 C | 0.77 V | 359.5 MOhm | 360.9 MOhm | 360.9 MOhm |
| 27 C | 3.3 V | 15.20 MOhm | 1639 MOhm | 15.19 MOhm |
| 27 C | 3.63 V | 6.460 MOhm | 1627 MOhm | 6.459 MOhm |
| 125 C | 0.77 V | 110.6 MOhm | 111.2 MOhm | 111.2 MOhm |
| 125 C | 3.3 V | 14.98 MOhm | 842.2 MOhm | 14.97 MOhm |
| 125 C | 3.63 V | 6.441 MOhm | 859.9 MOhm | 6.437 MOhm |

At 0.77 V the step and the formula agree within 0.6%. At 3.3 V and above the cell's impedance is set by avalanche in the cascode, not by its gds, and the step agrees with the formula within 0.1% once that current is included.

The start point computes the same quantities with its own benches, and they agree with the extracted run below: 110.6 against 111.6 MOhm at 0.77 V and 0.0389 against 0.0387 LSB of load bow at tt and 125 C, 186.8 against 188.2 MOhm and 0.0255 against 0.0255 LSB at ss_hot and 125 C (`checks.r4_tt_hot` and `checks.r4_ss_hot` in `design/csdac8.toml`).

## Figures of the last run

The figures below came from a copy of the project with the design point that `pacsink.startpoint` wrote (sink 8.8/1.5 um, switch 4/0.45 um, cascode 3.5/0.5 um with 2 fingers, vbias guess 0.760 V, vcasc = vbias + 0.7 V) and its layout, which passed LVS:

    python3 -m pacsink.netlist && python3 -m pacsink.layout && python3 -m pacsink.benches
    signoff run signoff/csdac8.toml --only spec -v

| figure | tt -40 | tt 27 | tt 125 | ss_hot -40 | ss_hot 27 | ss_hot 125 | ff_cold -40 | ff_cold 27 | ff_cold 125 |
|---|---|---|---|---|---|---|---|---|---|
| vbias_v (V) | 0.7980 | 0.7596 | 0.6920 | 0.8491 | 0.8105 | 0.7426 | 0.7457 | 0.7079 | 0.6409 |
| vcasc_v (V) | 1.498 | 1.460 | 1.392 | 1.549 | 1.510 | 1.443 | 1.446 | 1.408 | 1.341 |
| iout_1v3_ua (uA) | 7.842 | 7.842 | 7.841 | 7.842 | 7.842 | 7.842 | 7.841 | 7.839 | 7.836 |
| iout_avdd_ua (uA) | 7.861 | 7.861 | 7.862 | 7.848 | 7.849 | 7.849 | 7.894 | 7.896 | 7.901 |
| zout_0v77_mohm (MOhm) | 525.1 | 359.5 | 110.6 | 359.4 | 301.9 | 186.8 | 120.1 | 49.16 | 28.34 |
| zout_3v3_mohm (MOhm) | 15.31 | 15.20 | 14.98 | 14.53 | 14.43 | 14.31 | 15.93 | 15.53 | 14.73 |
| zout_3v63_mohm (MOhm) | 6.471 | 6.460 | 6.441 | 6.219 | 6.209 | 6.202 | 6.701 | 6.646 | 6.519 |
| bow_lsb (LSB) | 0.0301 | 0.0313 | 0.0389 | 0.0184 | 0.0193 | 0.0255 | 0.1006 | 0.1169 | 0.1508 |
| margin_mv (mV) | 225.6 | 217.8 | 204.3 | 64.85 | 59.19 | 53.21 | 383.2 | 361.4 | 309.4 |
| ioff_na (nA) | 4.9e-06 | 3.8e-05 | 0.0018 | 4.9e-05 | 0.0014 | 0.031 | 5.0e-06 | 8.9e-06 | 2.1e-04 |
| idvdd_hold_na (nA) | 6.9e-06 | 1.8e-04 | 0.056 | 5.8e-06 | 3.0e-05 | 0.012 | 1.1e-05 | 0.0012 | 0.25 |
| iout_hold_na (nA) | 7.3e-06 | 1.9e-04 | 0.061 | 6.2e-06 | 3.5e-05 | 0.014 | 1.2e-05 | 0.0012 | 0.27 |

The generator must supply vbias from 0.641 V (ff_cold, 125 C) to 0.849 V (ss_hot, -40 C), and vcasc from 1.341 to 1.549 V.

With this design point icell_unit_1v3, icell_margin, icell_off and both hold rows are met. Four rows are missed:

- icell_unit_avdd, which exceeds its upper limit by up to 0.54% of the unit current, because the cascode's avalanche current makes the current rise by 0.06 to 0.74% from 2.3 V to AVDD.
- icell_zout_3v3 and icell_zout_3v63 at every corner and temperature, for the same reason (6.2 to 15.9 MOhm). The load bow that the 108 MOhm stands for is 0.018 to 0.039 LSB at tt and ss_hot, because the low impedance only acts near AVDD, where few cells are on.
- icell_zout_0v77 at ff_cold, 27 C (49.2 MOhm) and 125 C (28.3 MOhm). There DVDD is 1.32 V, the switch is in triode, and the cascode's source follows vcasc = vbias + 0.7 V so closely that the cascode is at the edge of saturation at a 0.77 V output. The bow there reaches 0.151 LSB at 125 C.

## Run time

Each run is one ngspice process of about 30 operating points (and one 256-point sweep in icell_zout), and takes about 0.18 s on one core. Rerunning the 45 decks of the last run one after another on one core took 1.56 to 1.64 s for each bench's 9 runs, 8.1 s in all, or about 2.7 s for each corner. signoff ran the whole set in 8 s on 2 cores.
