# Cell impedance at high output, attempt 1: a longer or wider cascode

The cell's output impedance above about 2.8 V is set by the avalanche current of the hv cascode, which holds nearly 3 V at a 3.63 V output. We tried a longer and a wider cascode in the single-cascode stack (sink 8.8/1.5 um, switch 4/0.45 um, vcasc = vbias + 0.70 V), at tt, ss and ff and -40, 27 and 125 C.

| cascode W/L (um), ng 2 | lowest impedance, 0.77 to 3.63 V | sink headroom at ss, 1.08 V | iout junction and overlap |
|---|---|---|---|
| 3.5/0.5 (kept) | 6 MOhm at 3.63 V | 53.2 mV | 1.88 fF |
| 3.5/1 | 6 MOhm at 3.63 V | 50.2 mV | 2.11 fF |
| 3.5/2 | 6 MOhm at 3.63 V | 41.6 mV | 2.55 fF |
| 3.5/4 | 6 MOhm at 3.63 V | -4.8 mV | 3.32 fF |
| 8/2 | 6 to 7 MOhm at 3.63 V | 51.3 mV | 5.75 fF |

A lone hv NMOS at 7.843 uA shows why: its avalanche-limited resistance at 3.3 V is 1.2 to 5.9 MOhm for L from 0.5 to 4 um, and it passes 100 MOhm only while the drain-source voltage stays at or below about 2.0 V. The limit is missed by a factor of 7 to 17, and the longer channels break the headroom and capacitance budgets first.

The runs are described in the Cascode study of the unit cell (Attempts, a), and were made with its schematic-level decks and the kit's models.
