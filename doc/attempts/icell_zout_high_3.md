# Cell impedance at high output, attempt 3: a second cascode with its gate on AVDD

The second hv NMOS cascode of attempt 2 was given its gate on AVDD (also 0.8 and 0.9 of AVDD), so that it needs no new rail. With the upper cascode at 1/0.45 um and the lower one widened to 6/0.5 um, both ng 2, the cell holds at least 130 MOhm at tt and 168 MOhm at ss over 0.77 to 3.63 V at 125 C, and at least 163 MOhm from 1.3 V up at every corner and temperature. The compliance figure falls to 0.007 to 0.084% and the worst load bow to 0.144 LSB.

| upper gate | lowest impedance from 1.3 V up | lowest at 3.63 V |
|---|---|---|
| 0.8 AVDD (upper 2/0.5 um, lower 3.5/0.5 um) | 66 MOhm | 66 MOhm |
| 0.9 AVDD | 165 MOhm | 223 MOhm |
| AVDD | 164 MOhm | 1202 MOhm |

Below about AVDD less 0.9 V the upper cascode runs in triode with a large overdrive, and the lower cascode's drain and the upper cascode's channel hang on iout. Each on cell then adds 5.7 to 6.1 fF at 1.3 V and 6.7 to 8.7 fF at 0.77 V, against 1.8 to 2.0 fF and 2.2 to 3.4 fF for the single cascode. At code 255 this is about 1.5 pF of C_dac against the 1.0 pF budget, and the single-pole estimate of the full-scale step moves from 37.4 ns to about 44 ns, past the 40 ns settling row. A smaller upper device drops more voltage in triode and costs the lower cascode its margin at 0.77 V (63 to 85 MOhm at tt and 125 C with the 3.5/0.5 um lower cascode). We keep the single cascode, whose load bow on the extracted cell is 0.018 to 0.039 LSB at tt and ss_hot against the 0.15 LSB share that the 108 MOhm limit stands for.

The runs are described in the Cascode study of the unit cell (Attempts, c, and Costs).
