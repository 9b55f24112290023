# Cell impedance at high output, attempt 2: a second cascode on a rail that tracks vbias

A second hv NMOS cascode between the cascode and iout, with its gate on a rail at vbias plus a fixed offset, splits the output voltage so that neither device holds much over 2 V. The lower cascode was 3.5/0.5 um and then 6/0.5 um, the upper one 2/0.5 um and then 1/0.45 um, both ng 2.

| upper gate | lowest impedance from 1.3 V up | small-signal capacitance into iout at 1.3 V |
|---|---|---|
| vbias + 1.6 V | 81 MOhm | 7.7 fF |
| vbias + 1.8 V | 133 MOhm (173 MOhm with the 6/0.5 um lower cascode) | 8.0 fF (5.7 fF) |
| vbias + 2.0 V | 124 MOhm (175 MOhm) | 8.2 fF (5.8 fF) |

The rail at vbias + 1.8 V meets 108 MOhm from 1.3 V up, but it needs a new supply of 2.44 to 2.65 V over the corners, driven to within 0.3 V of AVDD at 2.97 V. At a 1.3 V output the upper device is in triode, so each on cell hangs 5.7 fF on iout against about 1.8 fF for the single cascode. At code 255 that is about 1.5 pF of C_dac against the 1.0 pF budget, and a single-pole estimate puts the full-scale step near 44 ns against the 40 ns settling row.

The runs are described in the Cascode study of the unit cell (Attempts, b).
