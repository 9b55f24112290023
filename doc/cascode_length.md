# Cascode length of the unit cell

The cascode of icell is held at 0.9 um or longer. The cascode_half faults plant a copy of the design point with half the cascode length, and at 0.5 um that copy was a 0.25 um hv NMOS, below the kit's 0.45 um minimum, which neither the layout nor the models accept (design review R16). The bound is `CASCODE_L_MIN_UM` of the start point, twice the kit's minimum, and the sizing search takes its lower bound of cascode_l from it.

## Start point with the longer cascode

With cascodes of 0.9 um no option of the start point's cascode choice reaches 108 MOhm at 0.77 V and 125 C any more, and the old rule then fell back to the candidate with the best worst margin, a 21.15/3 um sink that loads the vbias line with 52 pF and does not fit the 20 um pitch. The cell's resistance at the lowest output is the budget's proxy for the load bow, so the cascode choice now weighs the headroom, the cascode's saturation, its iout capacitance and the load bow itself, and reports the resistance. The first candidate then meets all four: a switch of 8 um, a sink of 6.8/1.5 um, a cascode of 3.0/0.9 um with two fingers and vcasc 0.70 V above vbias.

## Figures

Both rows come from the sizing benches (`pacsink.sizing`, nine DC runs over the locked corners at -40, 27 and 125 C and six one-cell transients, vbias driver of 400 Ohm), run on the former start point and on the present one with `pacsink.sizing.Evaluator`.

| figure | former start point (sink 8.8/1.5, cascode 3.5/0.5) | start point now (sink 6.8/1.5, cascode 3.0/0.9) | limit |
|---|---|---|---|
| sink headroom at 0.77 V | 53.2 mV (ss_hot, 125 C) | 67.8 mV (ss_hot, -40 C) | 50 mV or more |
| compliance, 1.3 to 3.3 V | 0.383% (ff_cold, 125 C) | 0.355% (ff_cold, 125 C) | 1% or less |
| load bow | 0.151 LSB (ff_cold, 125 C) | 0.139 LSB (ff_cold, 125 C) | 0.15 LSB or less |
| output resistance at 0.77 V | 28.3 MOhm (ff_cold, 125 C) | 20.6 MOhm (ff_cold, 125 C) | 108 MOhm or more |
| sigma(I)/I | 2.237% | 2.319% | 2.308% or less |
| C_dac with 2.56 fF of wiring a cell | 1.136 pF | 1.076 pF | 1.0 pF or less |
| one-cell settling, 0 to 255 | 39.91 ns (ss_hot) | 39.50 ns (ss_hot) | 38 ns in the search |

The headroom, the compliance and the load bow all improve. The smaller sink leaves more room under the switch, and the load bow, now met at every condition on the schematic, is also met by the extracted cell (icell_load_bow, 0.139 LSB at ff_cold and 125 C). The resistance at 0.77 V falls further below the proxy's 108 MOhm, because the longer cascode sits nearer its knee there. sigma misses its target by 0.5%, since the start point sizes the sink with a provisional cascode and vcasc offset and then changes both. The sizing search meets sigma with room (2.18% at its design point).

## Settling estimate

The start point prints the full-scale settling estimate by the single-pole rule from the extracted cell's worst on-cell iout capacitance at 1.3 V, the 5 pF load, an edge bus of 52.8 fF and 2.6 ns for logic and glitches. With the first wiring the icell_cap_on_1v3 row gave 3.90 fF at ff_cold and 125 C, and `make startpoint` at commit b53bdd3 printed 40.33 ns against the 40 ns row (C_dac 1.051 pF, output pole 37.73 ns). After the redraw of the iout wiring the same row gives 3.351 fF, and `make startpoint` printed 39.45 ns (C_dac 0.911 pF, output pole 36.85 ns).
