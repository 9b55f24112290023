# Cascode study of the unit cell

## Decision

The unit cell keeps its single cascode for now. The second cascode described below meets 108 MOhm from 1.3 V up at every corner, but wherever it runs in triode it hangs the lower cascode's drain on iout, so each on cell adds about three times the small-signal capacitance at code 255. The single-pole estimate then puts the full-scale step near 44 ns against the 40 ns settling row, and the C_dac budget of 1.0 pF is broken. The load bow that the 108 MOhm budget stands for is 0.018 to 0.039 LSB with the single cascode at tt and ss_hot. The channel's settling bench will decide between the two stacks, and until then the rows icell_zout_3v3, icell_zout_3v63 and icell_unit_avdd stand on the pending list with the figures of the single cascode.

## Second cascode

The best stack found puts a second hv NMOS cascode between the present cascode and iout, with its gate on AVDD. From iout down the output stage becomes:

| device | instance | W / L (um) | ng | gate | role |
|---|---|---|---|---|---|
| upper cascode | Mcascode2 (new) | 1.0 / 0.45 | 2 | avdd | takes the top of the output swing |
| lower cascode | Mcascode | 6.0 / 0.5 (was 3.5 / 0.5) | 2 | vcasc | gives the gain at low output |
| switch | Mswitch | 4.0 / 0.45 | 1 | en (DVDD) | unchanged |
| sink | Msink | 8.8 / 1.5 | 1 | vbias | unchanged |

The lv PMOS pull-up stays on the lower cascode's source (ncas). The bias rules do not change. vbias is set by the replica for 7.843 uA, and vcasc = vbias + 0.70 V at every corner. The new gate needs no rail of its own, only an avdd pin on icell.

At 3.63 V output the present cascode holds about 3.0 V between drain and source. In the new stack the upper cascode's source settles near AVDD less its Vgs (1.8 to 2.5 V), so the lower cascode sees at most 1.89 V and the upper one at most 1.82 V over AVDD 2.97 to 3.63 V and outputs up to 3.63 V. Below about 1 V under AVDD the upper cascode runs in triode with a large overdrive and drops 12 to 27 mV, and the lower cascode sets the output impedance.

With these sizes the cell holds at least 108 MOhm from 0.77 V to 3.63 V at 125 C at tt (130 MOhm) and ss (168 MOhm), and from 1.3 V up at every corner and temperature (at least 163 MOhm). It misses at ff and 125 C below 0.95 V (26 MOhm at 0.77 V), which the present cell misses as well (28 MOhm). That limit is not avalanche and is treated in its own section below.

## Cause

The loss above 2.8 V is impact ionisation in the cascode. PSP's avalanche current (`iavl`) leaves the drain through the bulk, so it adds to the output current without passing the stack, and no gain below the cascode reduces it. The table gives the present cell (cascode 3.5/0.5 ng 2, AVDD 3.3 V) from the DC sweep, once with the whole output current and once with the cascode's `iavl` taken out (MOhm).

| corner | temp | rout 3.3 V | without avalanche 3.3 V | rout 3.63 V | without avalanche 3.63 V | cascode iavl at 3.63 V | cascode Vds at 3.63 V |
|---|---|---|---|---|---|---|---|
| tt | -40 | 15.3 | 1833 | 6.47 | 1855 | 52.1 nA | 2.96 V |
| tt | 27 | 15.2 | 1682 | 6.46 | 1728 | 52.5 nA | 2.98 V |
| tt | 125 | 15.0 | 867 | 6.44 | 925 | 52.8 nA | 3.01 V |
| ss | -40 | 14.5 | 1033 | 6.22 | 1040 | 54.6 nA | 2.97 V |
| ss | 27 | 14.4 | 1014 | 6.21 | 1024 | 55.0 nA | 2.99 V |
| ss | 125 | 14.3 | 854 | 6.20 | 872 | 55.3 nA | 3.03 V |
| ff | -40 | 15.9 | 1041 | 6.70 | 1125 | 49.8 nA | 2.94 V |
| ff | 27 | 15.5 | 456 | 6.65 | 506 | 50.1 nA | 2.97 V |
| ff | 125 | 14.7 | 187 | 6.52 | 198 | 50.4 nA | 3.00 V |

Without the avalanche current the cell keeps at least 187 MOhm at 3.3 and 3.63 V at every corner, so the sink's and switch's gds and DIBL are not the cause. Our figures repeat the start point's within 1% (tt 125 C: 110.6 MOhm at 0.77 V, 14.98 at 3.3 V, 6.44 minimum; ss 125 C: 186.8, 14.31, 6.20).

A lone hv NMOS (W 3.5 um, ng 2, tt, gate set for 7.843 uA at Vds 1 V) shows the law behind it. r_avl is 1/(d iavl/dVds) in MOhm, set against rout, the device's whole output resistance:

| L | temp | r_avl 2.0 V | r_avl 2.5 V | r_avl 3.0 V | r_avl 3.3 V | r_avl 3.63 V | iavl/ids 3.3 V | rout 3.3 V |
|---|---|---|---|---|---|---|---|---|
| 0.5 | -40 | 102 | 11.0 | 2.47 | 1.24 | 0.66 | 1.99% | 0.22 |
| 0.5 | 27 | 121 | 13.0 | 2.94 | 1.49 | 0.80 | 1.88% | 0.29 |
| 0.5 | 125 | 147 | 15.6 | 3.52 | 1.79 | 0.97 | 1.77% | 0.39 |
| 1 | -40 | 196 | 20.6 | 4.77 | 2.48 | 1.37 | 1.63% | 0.89 |
| 1 | 27 | 224 | 22.8 | 5.21 | 2.70 | 1.49 | 1.53% | 1.03 |
| 1 | 125 | 273 | 26.3 | 5.87 | 3.01 | 1.66 | 1.41% | 1.25 |
| 2 | -40 | 376 | 32.5 | 6.94 | 3.52 | 1.92 | 1.26% | 2.01 |
| 2 | 27 | 432 | 35.8 | 7.47 | 3.76 | 2.04 | 1.18% | 2.21 |
| 2 | 125 | 558 | 42.4 | 8.44 | 4.17 | 2.23 | 1.06% | 2.56 |
| 4 | -40 | 822 | 52.9 | 9.79 | 4.72 | 2.48 | 0.93% | 3.49 |
| 4 | 27 | 1005 | 60.2 | 10.72 | 5.09 | 2.65 | 0.85% | 3.81 |
| 4 | 125 | 1512 | 77.1 | 12.69 | 5.85 | 2.97 | 0.72% | 4.44 |

r_avl falls by a factor of 4 to 10 for each 0.5 V of Vds above 2 V and is lowest at -40 C. A longer channel raises it only three to four times at 3.3 V, far short of the factor of about 18 that 108 MOhm needs. The cure is to keep every device below about 2 V. At 7.843 uA r_avl passes 100 MOhm at 2.0 V for L = 0.5 um even at -40 C.

## Figures of the second cascode

All figures are at AVDD 2.97, 3.3 and 3.63 V with DVDD 1.2 V (tt), 1.08 V (ss) or 1.32 V (ff), and with the output swept from 0.77 V to 3.63 V at every AVDD, which covers the icell_zout row at 3.63 V on the ss corner. Resistances are in MOhm, capacitances in fF. vcasc is vbias + 0.70 V and the upper gate is at AVDD. Compliance is the largest deviation of the current over 1.3 to 3.3 V relative to its value at 3.3 V, and with vbias set for the unit current every cell carries the code 255 current. C is the small-signal capacitance into iout at 1 MHz, the larger of the cell on and off. The load bow is the endpoint INL in LSB of 255 such cells swinging 2.2 V below AVDD. Made by `python3 runvariants.py rec_avdd` and `python3 tables2.py rec_avdd 0.70` (run rec_avdd).

| corner | temp | AVDD | vbias | vcasc | rout 0.77 | 1.3 | 2.3 | 3.3 | 3.63 | min (at V) | >= 108 from | compliance % | C at 0.77 / 1.3 / 2.3 / 3.3 V | load bow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.97 | 0.798 | 1.498 | 497 | 1637 | 37736 | 27027 | 2160 | 497 (0.77) | 0.77 V | 0.005 | 6.9 / 5.8 / 0.7 / 0.6 | 0.012 |
| tt | -40 | 3.3 | 0.798 | 1.498 | 508 | 1618 | 10989 | 39216 | 20619 | 508 (0.77) | 0.77 V | 0.007 | 6.9 / 5.9 / 4.1 / 0.6 | 0.010 |
| tt | -40 | 3.63 | 0.798 | 1.498 | 515 | 1613 | 1350 | 12821 | 12821 | 515 (0.77) | 0.77 V | 0.011 | 6.9 / 5.9 / 5.3 / 0.6 | 0.011 |
| tt | 27 | 2.97 | 0.760 | 1.460 | 356 | 1486 | 32258 | 28986 | 2554 | 356 (0.77) | 0.77 V | 0.005 | 7.1 / 5.7 / 0.7 / 0.6 | 0.014 |
| tt | 27 | 3.3 | 0.760 | 1.460 | 367 | 1464 | 8230 | 37736 | 22472 | 367 (0.77) | 0.77 V | 0.007 | 7.1 / 5.9 / 4.3 / 0.6 | 0.011 |
| tt | 27 | 3.63 | 0.760 | 1.460 | 374 | 1456 | 1399 | 12987 | 13072 | 374 (0.77) | 0.77 V | 0.011 | 7.1 / 5.9 / 5.3 / 0.6 | 0.011 |
| tt | 125 | 2.97 | 0.692 | 1.392 | 130 | 785 | 15625 | 22222 | 3367 | 130 (0.77) | 0.77 V | 0.009 | 7.6 / 5.7 / 1.6 / 0.6 | 0.031 |
| tt | 125 | 3.3 | 0.692 | 1.392 | 136 | 771 | 3683 | 23256 | 19048 | 136 (0.77) | 0.77 V | 0.013 | 7.6 / 5.8 / 4.6 / 0.6 | 0.020 |
| tt | 125 | 3.63 | 0.692 | 1.392 | 140 | 766 | 1015 | 10471 | 10870 | 140 (0.77) | 0.77 V | 0.018 | 7.5 / 5.9 / 5.2 / 0.6 | 0.019 |
| ss | -40 | 2.97 | 0.849 | 1.549 | 340 | 955 | 22989 | 13072 | 1202 | 340 (0.77) | 0.77 V | 0.007 | 6.7 / 5.7 / 0.7 / 0.6 | 0.020 |
| ss | -40 | 3.3 | 0.849 | 1.549 | 347 | 940 | 11628 | 25974 | 10753 | 347 (0.77) | 0.77 V | 0.011 | 6.7 / 5.8 / 3.7 / 0.6 | 0.017 |
| ss | -40 | 3.63 | 0.849 | 1.549 | 351 | 935 | 1035 | 13605 | 13605 | 351 (0.77) | 0.77 V | 0.015 | 6.7 / 5.9 / 5.2 / 0.6 | 0.017 |
| ss | 27 | 2.97 | 0.810 | 1.510 | 271 | 945 | 21739 | 14706 | 1410 | 271 (0.77) | 0.77 V | 0.007 | 6.9 / 5.7 / 0.7 / 0.6 | 0.022 |
| ss | 27 | 3.3 | 0.810 | 1.510 | 280 | 926 | 9174 | 25974 | 12195 | 280 (0.77) | 0.77 V | 0.011 | 6.9 / 5.8 / 3.8 / 0.6 | 0.017 |
| ss | 27 | 3.63 | 0.810 | 1.510 | 285 | 919 | 1108 | 13699 | 13889 | 285 (0.77) | 0.77 V | 0.015 | 6.9 / 5.9 / 5.2 / 0.6 | 0.017 |
| ss | 125 | 2.97 | 0.743 | 1.443 | 168 | 803 | 16393 | 16260 | 1901 | 168 (0.77) | 0.77 V | 0.009 | 7.2 / 5.7 / 0.7 / 0.6 | 0.028 |
| ss | 125 | 3.3 | 0.743 | 1.443 | 175 | 782 | 5634 | 22472 | 13986 | 175 (0.77) | 0.77 V | 0.013 | 7.2 / 5.8 / 4.2 / 0.6 | 0.020 |
| ss | 125 | 3.63 | 0.743 | 1.443 | 180 | 775 | 1057 | 12500 | 12903 | 180 (0.77) | 0.77 V | 0.018 | 7.2 / 5.8 / 5.2 / 0.6 | 0.019 |
| ff | -40 | 2.97 | 0.746 | 1.446 | 143 | 686 | 16949 | 22222 | 3704 | 143 (0.77) | 0.77 V | 0.011 | 7.3 / 5.9 / 0.7 / 0.6 | 0.031 |
| ff | -40 | 3.3 | 0.746 | 1.446 | 146 | 681 | 2703 | 21053 | 18182 | 146 (0.77) | 0.77 V | 0.015 | 7.3 / 6.0 / 4.8 / 0.6 | 0.023 |
| ff | -40 | 3.63 | 0.746 | 1.446 | 148 | 680 | 829 | 7968 | 8097 | 148 (0.77) | 0.77 V | 0.022 | 7.3 / 6.0 / 5.4 / 0.6 | 0.022 |
| ff | 27 | 2.97 | 0.708 | 1.408 | 58 | 331 | 7519 | 11905 | 3731 | 58 (0.77) | 0.82 V | 0.023 | 7.8 / 5.9 / 0.7 / 0.6 | 0.069 |
| ff | 27 | 3.3 | 0.708 | 1.408 | 59 | 328 | 1285 | 11628 | 11173 | 59 (0.77) | 0.82 V | 0.031 | 7.7 / 6.0 / 4.9 / 0.6 | 0.047 |
| ff | 27 | 3.63 | 0.708 | 1.408 | 61 | 326 | 484 | 6192 | 6431 | 61 (0.77) | 0.82 V | 0.041 | 7.7 / 6.0 / 5.3 / 0.6 | 0.041 |
| ff | 125 | 2.97 | 0.641 | 1.341 | 26 | 167 | 2782 | 5618 | 3339 | 26 (0.77) | 0.95 V | 0.048 | 8.7 / 5.9 / 3.5 / 0.6 | 0.144 |
| ff | 125 | 3.3 | 0.641 | 1.341 | 27 | 165 | 502 | 5305 | 5464 | 27 (0.77) | 0.95 V | 0.065 | 8.6 / 6.0 / 4.9 / 0.6 | 0.095 |
| ff | 125 | 3.63 | 0.641 | 1.341 | 28 | 164 | 236 | 3597 | 3891 | 28 (0.77) | 0.95 V | 0.084 | 8.5 / 6.1 / 5.3 / 0.6 | 0.086 |

At the three sign-off corners the compliance figure falls from 0.243% to 0.007% (tt 27 C, 3.3 V), from 0.276% to 0.009% (ss 125 C, 2.97 V) and from 0.245% to 0.022% (ff -40 C, 3.63 V). The load bow there falls from 0.029, 0.034 and 0.093 LSB to 0.011, 0.028 and 0.022 LSB. The worst bow of all 27 cases is 0.144 LSB (ff 125 C, AVDD 2.97 V), against 0.187 LSB for the present cell.

At 0.77 V, ss and DVDD 1.08 V the sink's drain is 65.2 mV (-40 C) and 54.4 mV (125 C) above its vdss, against 64.8 and 53.2 mV before. The lower cascode's Vds at 0.77 V lies between 33 mV below (ff 125 C) and 22 mV above (ss -40 C) PSP's vdss. The stack still meets the impedance there, because the switch still cascodes at tt and ss. Setting vcasc = vbias + 0.62 V puts the lower cascode 27 mV above vdss everywhere, but the output impedance at 125 C then falls to 127 MOhm (tt) and 114 MOhm above 1.3 V, and ff -40 C fails at 0.77 V with 88 MOhm (run rec, `python3 tables2.py rec 0.62`). We keep 0.70 V.

## Costs

- icell gains an avdd pin for the upper cascode's gate. No rail, generator or quiescent current is added, and the vcasc rule stays as it is.
- The cascode gate area grows from 1.75 to 3.45 um2 (lower 3.0, upper 0.45). The layout is not drawn, so the change of the 416 um2 site is not measured.
- The drain junction and overlap on iout (cjd + cgdol + cdd of the device on iout, the start point's measure) fall from 1.80 to 1.88 fF to 1.09 to 1.15 fF.
- The small-signal capacitance into iout rises wherever the upper cascode is in triode, because the lower cascode's drain and the upper cascode's channel then hang on iout. It is 6.7 to 8.7 fF at 0.77 V, 5.7 to 6.1 fF at 1.3 V, up to 5.4 fF at 2.3 V and 0.6 fF at 3.3 V, against 2.2 to 3.4, 1.8 to 2.0, 1.6 to 1.7 and 1.5 to 1.6 fF for the present cell. At code 255 (1.3 V at AVDD 3.3 V) 256 cells then give about 1.56 pF instead of 0.5 pF, and a single-pole estimate with 5 pF of load and 0.5 pF of wiring moves the 0.5 LSB settling from 37.4 ns to about 44 ns, beyond the 40 ns row. This is an estimate, and the settling bench must decide it.
- When a cell turns off at high output, the upper cascode must charge its own source node (about 3 fF) by its subthreshold current, the same 1/t tail as R2. n Vt C / t gives about 3.5 nA per cell at 40 ns and 125 C, near 0.1 LSB for 255 cells. The DVDD pull-up can't reach that node. This is an estimate, not a simulation.
- The upper gate sees AVDD, so its Vgs reaches AVDD less the output, at most 2.9 V in these sweeps.

## Attempts

Each cell below is the lowest output impedance over 0.77 to 3.63 V (MOhm) at that corner and temperature, worst over the AVDD values run, with the output voltage where it occurs. Then come the lowest figure from 1.3 V up over all 27 cases, the lowest at 3.63 V, the sink's headroom at ss, 1.08 V, -40 and 125 C (mV), the worst compliance (%), the capacitances (fF) and the worst load bow (LSB). c1 is the lower cascode and c2 the upper one. Where no c1 is named it is the present 3.5/0.5 ng 2 at vbias + 0.70 V. Made by `python3 tables.py` from the runs named in its list.

| attempt | tt 27 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | min >= 1.3 V | min at 3.63 V | ss headroom | compliance % | C junction+overlap | C small-signal 1.3 / 3.3 V | load bow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| present cell | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 7 (3.63) | 7 (3.63) | 6 | 6 | 53.2 | 0.383 | 1.88 | 2.0 / 1.6 | 0.187 |
| a: cascode 3.5/1 | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 | 6 | 50.2 | 0.361 | 2.11 | 1.9 / 1.5 | 0.169 |
| a: cascode 3.5/2 | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 | 6 | 41.6 | 0.338 | 2.55 | 1.9 / 1.5 | 0.153 |
| a: cascode 3.5/4 | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 (3.63) | 6 | 6 | -4.8 | 0.368 | 3.32 | 1.9 / 1.5 | 0.297 |
| a: cascode 8/2 | 7 (3.63) | 7 (3.63) | 6 (3.63) | 7 (3.63) | 6 (3.63) | 7 (3.63) | 6 | 6 | 51.3 | 0.287 | 5.75 | 4.1 / 3.3 | 0.108 |
| b: c2 2/0.5 ng2 at vbias + 1.6 V | 92 (3.63) | 87 (0.77) | 88 (3.63) | 81 (3.63) | 104 (0.77) | 23 (0.77) | 81 | 81 | 53.1 | 0.016 | 2.46 | 7.7 / 0.9 | 0.173 |
| b: c2 2/0.5 ng2 at vbias + 1.8 V | 228 (3.63) | 91 (0.77) | 215 (3.63) | 156 (0.77) | 106 (0.77) | 23 (0.77) | 133 | 191 | 53.1 | 0.027 | 2.47 | 8.0 / 0.9 | 0.183 |
| b: c2 2/0.5 ng2 at vbias + 2.0 V | 320 (0.77) | 93 (0.77) | 333 (0.77) | 160 (0.77) | 108 (0.77) | 24 (0.77) | 124 | 528 | 53.2 | 0.041 | 2.49 | 8.2 / 1.0 | 0.188 |
| c: c2 2/0.5 ng2 at 0.8 AVDD | 99 (3.63) | 89 (0.77) | 66 (3.63) | 92 (3.63) | 105 (0.77) | 23 (0.77) | 66 | 66 | 53.1 | 0.061 | 2.49 | 8.3 / 1.0 | 0.180 |
| c: c2 2/0.5 ng2 at 0.9 AVDD | 318 (0.77) | 93 (0.77) | 242 (3.63) | 159 (0.77) | 107 (0.77) | 24 (0.77) | 119 | 242 | 53.1 | 0.087 | 2.51 | 8.5 / 1.0 | 0.189 |
| c: c2 2/0.5 ng2 on AVDD | 323 (0.77) | 96 (0.77) | 334 (0.77) | 163 (0.77) | 109 (0.77) | 25 (0.77) | 119 | 1303 | 53.2 | 0.116 | 2.52 | 8.5 / 1.0 | 0.191 |
| c: c2 2/2 ng2 at AVDD - 0.9 V | 28 (3.63) | 20 (0.77) | 21 (3.63) | 30 (3.63) | 29 (3.63) | 7 (0.77) | 21 | 21 | 52.1 | 0.036 | 7.66 | 23.0 / 0.9 | 0.340 |
| c: c2 2/4 ng2 at AVDD - 0.9 V | 22 (0.77) | 5 (0.77) | 21 (3.63) | 11 (0.77) | 6 (0.77) | 3 (0.77) | 21 | 21 | 47.3 | 0.037 | 14.43 | 42.8 / 0.9 | 1.050 |
| c: c2 at 0.5 Vout + 1.5 V (ideal) | 185 (0.77) | 60 (0.77) | 175 (0.77) | 69 (0.77) | 90 (0.77) | 14 (0.77) | 230 | 431 | 54.1 | 0.068 | 1.06 | 4.3 / 1.7 | 0.169 |
| c: c2 at 0.7 Vout + 1.0 V (ideal) | 23 (0.77) | 9 (0.77) | 26 (0.77) | 13 (0.77) | 9 (0.77) | 5 (0.77) | 186 | 271 | 49.8 | 0.093 | 0.74 | 3.5 / 2.2 | 0.547 |
| b: c1 6/0.5, c2 1/0.45 ng2 at vbias + 1.8 V | 220 (3.63) | 116 (0.77) | 198 (3.63) | 151 (0.77) | 135 (0.77) | 23 (0.77) | 173 | 173 | 54.4 | 0.021 | 1.13 | 5.7 / 0.6 | 0.141 |
| b: c1 6/0.5, c2 1/0.45 ng2 at vbias + 2.0 V | 346 (0.77) | 123 (0.77) | 336 (0.77) | 160 (0.77) | 139 (0.77) | 24 (0.77) | 175 | 479 | 54.4 | 0.030 | 1.13 | 5.8 / 0.6 | 0.143 |
| c: c1 6/0.5, c2 1/0.45 ng2 at 0.9 AVDD | 341 (0.77) | 122 (0.77) | 223 (3.63) | 157 (0.77) | 138 (0.77) | 24 (0.77) | 165 | 223 | 54.4 | 0.063 | 1.14 | 6.0 / 0.6 | 0.144 |
| c: c1 6/0.5, c2 1/0.45 ng2 on AVDD | 356 (0.77) | 130 (0.77) | 340 (0.77) | 168 (0.77) | 143 (0.77) | 26 (0.77) | 164 | 1202 | 54.4 | 0.084 | 1.15 | 6.1 / 0.6 | 0.144 |
| d: as above, sink 17.6/3 | 718 (0.77) | 245 (0.77) | 639 (0.77) | 305 (0.77) | 255 (0.77) | 55 (0.77) | 265 | 1220 | 51.8 | 0.055 | 1.15 | 6.1 / 0.6 | 0.083 |
| d: sink 17.6/3, c1 10/2 at 2 vbias, c2 on AVDD | 527 (0.77) | 155 (0.77) | 148 (0.77) | 245 (0.77) | 115 (0.77) | 123 (0.77) | 531 | 1242 | 50.1 | 0.029 | 1.15 | 8.1 / 0.7 | 0.044 |

(a) **Longer and wider cascode.** L of 1, 2 and 4 um and W of 8 um leave the minimum at 6 to 7 MOhm at 3.63 V in every case, as the lone device predicts. Long channels also raise vdss, so L = 4 um breaks the sink's headroom (-4.8 mV) and wide ones the capacitance budget (5.75 fF at W = 8 um). Runs single_l1, single_l2, single_l4, single_w8_l2, single_w1_l4 (`python3 runvariants.py single_l1 ...`), and the grids grid1.py (W 3.5 to 10, L 0.5 to 2, offsets 0.6 to 0.8) and grid2.py.

(b) **Second cascode on a rail that tracks vbias.** vcasc2 = vbias + 1.6, 1.8 or 2.0 V splits the voltage. At 3.63 V the figure rises to 191 and 528 MOhm with vbias + 1.8 and 2.0 V, while vbias + 1.6 V leaves the upper device 2.24 V and only 81 MOhm. With the final sizes vbias + 1.8 V meets from 1.3 V up (173 MOhm) and keeps the upper cascode saturated above about 1.8 V, which keeps the small-signal capacitance at 0.6 fF at 2.3 V. It needs a new rail of 2.44 to 2.65 V over the corners, driven to within 0.3 V of AVDD at 2.97 V, and it does not help the capacitance at 1.3 V (5.7 fF), so we rank it below the AVDD gate. Runs double_vb160, double_vb180, double_vb200, rec_vb180, rec_vb200.

(c) **Second cascode with its gate on AVDD or derived from it.** A fixed fraction k AVDD with k = 0.8 leaves the upper device 2.3 V when the output reaches 3.63 V at AVDD 2.97 V (66 MOhm at ss, -40 C). k = 0.9 and k = 1 both meet from 1.3 V up, and k = 1 needs no divider. The upper device's width trades against the low-output figures. At 2/0.5 um its drop is small but it adds 6.5 fF in triode. At 0.6/0.45 and 1/0.45 um its drop costs the lower cascode its margin, so the tt 125 C figure at 0.77 V falls to 63 to 85 MOhm with c1 = 3.5/0.5. Widening c1 to 5, 6 or 7 um at 0.5 um restores 118, 130 and 140 MOhm (grid4.py, grid9.py, grid10.py, and `python3 grid11.py 5,6,8 0.58,0.62,0.66` and `python3 grid11.py 6,7,8 0.62,0.64` for the vcasc offset). A long upper device at AVDD - 0.9 V (2/2 and 2/4 um, so that it would stay saturated down to 1.3 V) sits in weak triode at low output and squeezes the lower cascode to 3 to 30 MOhm (grid8.py). A gate that follows the output through an ideal source (0.5 Vout + 1.5 V, 0.7 Vout + 1.0 V) lifts the high-output figures but divides the lower stack's impedance by the tracking gain, and at 0.77 V it gives only 5 to 69 MOhm at 125 C (rec_boot50_150, rec_boot70_100).

(d) **Larger sink.** This is the only change that also meets ff at 0.77 V, treated in the next section.

## The low-output limit at ff

At ff and DVDD 1.32 V the switch runs in deep triode (Vds about 50 to 110 mV) and adds no gain, so at 0.77 V the impedance is the sink's ro (1.0 to 1.5 MOhm at 125 C) times the lower cascode's gain. The present cell gives 28 MOhm at ff 125 C and 49 MOhm at ff 27 C at 0.77 V, a failure the start point does not see because it checks tt and ss only. It comes from the stack under the cascode and has nothing to do with avalanche. A lower vcasc offset gives the cascode more Vds at ff but takes the switch out of its cascoding region at tt and ss (present_off55 to present_off65, grid3.py with vcasc servoed for a fixed ncas of 0.40 to 0.50 V). vcasc = 2 vbias + c, as from two stacked replica diodes, tracks better because ncas then falls at ff (grid5.py).

The case is met with the sink at 17.6/3 um (same W/L, four times the area), c1 at 10/2 um ng 2 and vcasc = 2 vbias, with c2 on AVDD (run sinkfix_s17.6x3_c1_10x2_2vb). The lowest impedance over 0.77 to 3.63 V is then 155, 245 and 123 MOhm at 125 C (tt, ss, ff), and at least 111 MOhm at every corner and temperature. The worst load bow is 0.044 LSB and the sink's headroom 50.1 mV. It costs a sink of 52.8 um2, about four times the vbias line capacitance (the design point gives 10.04 pF of sink gates) with a cancelling device scaled to match, a vcasc generator of two stacked diodes, and a small-signal capacitance of 7.5 to 8.1 fF at 1.3 V and up to 37 fF at 0.77 V. We don't recommend it without the settling and kick benches. Keeping the sink and moving only to 17.6/3 um (run sinkfix_s17.6x3_vb70) gives 55 MOhm at ff 125 C.

We also let the start point's own search require 108 MOhm at 0.77 V at ff and 125 C, beside tt and ss, by adding that condition to its cascode choice in a working copy (not committed). None of its 8 sink candidates, from 7/1.5 um to 60.3/1 um with switches of 4 and 8 um, met it with the cascodes of its list (L of 0.5 and 0.7 um) and vcasc = vbias plus 0.50 to 0.85 V. The run took 78 s for 1361 ngspice runs.

In the sign-off corners ff pairs with AVDD 3.63 V, whose lowest output is 1.43 V, and there the recommended cell gives at least 163 MOhm. At 125 C the miss needs ff with AVDD below about 3.15 V, where the lowest output falls under 0.95 V.

## Method and commands

The sweep scripts (runvariants.py, tables.py, tables2.py, checks.py) were run in a working folder outside the repository and are not committed. The two decks in tests/cases/cascode_study/ reproduce the present and the second-cascode cell at tt and 125 C (136.1 MOhm at 0.77 V for the latter).

The decks are our own and use kit models only: `.lib cornerMOShv.lib mos_tt`, `mos_ss` or `mos_ff` with the matching cornerMOSlv section, one thread, ngspice in batch mode with the kit's .spiceinit beside each deck. The cell is the sink stack with the pull-up PMOS as in the start point's deck. The cancelling device and the select logic are left out, since neither is in the output path. vbias is bisected (34 steps) until the cell sinks 7.843 uA with its output at 2.3 V, as in the icell benches, and the cascode gates come from behavioural sources of the testbench. The output is swept from 0.75 V to 3.65 V in 10 mV steps with reltol 1e-10, abstol 1e-16 and vntol 1e-10, and rout is dV/dI by central differences. Every deck also steps the output by plus and minus 10 mV in separate operating points. Below 2 GOhm the two agree within 4.7e-4 in all 36 runs of present and rec_avdd. The figures do not change between reltol 1e-7, 1e-8 and 1e-10 (`python3 checks.py`). The capacitance comes from an AC analysis at 1 MHz with the tolerances relaxed to reltol 1e-6, because with the tight ones the off cell's operating point failed at some outputs.

Scripts and runs are in the run folder /work/run_cascode (study.py renders and runs decks two at a time, runvariants.py names the variants, tables.py, tables2.py and bow.py make the tables, lone.py the lone device, grid1.py to grid11.py the sweeps). Each run has its folder under runs/<variant>/<corner>_<temp>c_avdd<AVDD>/ with deck.sp, stdout.txt, sweep.txt and rout.txt, and runs/<variant>/summary.json. Two decks are kept in tests/cases/cascode_study/ (present and recommended cell at tt, 125 C, AVDD 3.3 V). Each runs on its own with `PDK=ihp-sg13g2 ngspice -b <deck>` beside a copy of the kit's .spiceinit and writes sweep.txt, whose first two columns are the output voltage and the cell current. The recommended deck gives 136.1 MOhm at 0.77 V, the lowest point of its sweep.

## Not run

- Layout, extraction and the icell sign-off benches on the new cell. The bench template has no avdd pin for the upper gate yet.
- Any transient. This leaves out settling with the larger capacitance at low output, the upper cascode's turn-off tail, the vcasc and vbias kicks, and AVDD coupling through the upper gate.
- Monte Carlo mismatch with the wider lower cascode, the supply rows, the off-current and supply-order benches.
- DVDD values other than the corner's own (for example ff with 1.08 V), and the bias settings other than the unit current.
