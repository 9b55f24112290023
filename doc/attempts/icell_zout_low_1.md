# Cell impedance at the lowest output, attempt 1: cascodes, vcasc laws and a second cascode

At 0.77 V, ff, DVDD 1.32 V and 125 C the switch runs in deep triode and adds no gain, so the cell's output impedance is the sink's ro (1.0 to 1.5 MOhm at 125 C) times the gain of a cascode that sits near its knee. The first drawn cell (sink 8.8/1.5 um, cascode 3.5/0.5 um, vcasc = vbias + 0.70 V) gave 28 MOhm there against the 108 MOhm of the budget.

The Cascode study of the unit cell (Attempts, and The low-output limit at ff) ran the variants below with its schematic-level decks at tt, ss and ff and -40, 27 and 125 C.

| variant | ff, 125 C, 0.77 V | cost |
|---|---|---|
| second cascode on vbias + 1.6 to 2.0 V, or on 0.8 AVDD to AVDD | 23 to 26 MOhm | 5.7 to 8.5 fF of small-signal capacitance on iout at 1.3 V |
| vcasc servoed for a fixed ncas of 0.40 to 0.50 V | misses at ff, takes the switch out of its cascoding region at tt and ss | none |
| sink 17.6/3 um alone | 55 MOhm | four times the vbias line |
| sink 17.6/3 um, lower cascode 10/2 um at 2 vbias, second cascode on AVDD | 123 MOhm | four times the vbias line, 8.1 fF on iout at 1.3 V |

The start point's own search, made to require 108 MOhm at ff and 125 C, found no candidate among 8 sinks from 7/1.5 to 60.3/1 um with vcasc = vbias + 0.50 to 0.85 V.

Only the last variant meets the budget, and its 8.1 fF per cell on iout is more than twice the 3.7 fF that the 40 ns settling row leaves (design review R12), so it cannot be used.
