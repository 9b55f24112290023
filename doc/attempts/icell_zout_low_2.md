# Cell impedance at the lowest output, attempt 2: the sizing search with vcasc at a fixed offset

`pacsink size` searched the sink, switch, cascode (0.9 um or longer), cancelling device, vcasc offset and vbias driver with NSGA-II over the locked corners at -40, 27 and 125 C, with the output impedance at 0.77 V as a constraint of 108 MOhm beside every other row. The run is the sizing run record of commit 7c2c386 (480 evaluations, seed 1, after the redraw of the iout wiring).

No point met every row. The least infeasible point (sink 9.05/1.75 um, switch 8.4 um, cascode 2.6/1.4 um, vcasc = vbias + 0.68 V) meets headroom, load bow (0.148 LSB), compliance, unit current, sigma, C_dac (0.996 pF), settling (37.7 ns) and the vbias residual, and misses only the impedance at 0.77 V: 29.6 MOhm at ff_cold and 125 C.

The search cannot trade its way out. A longer sink raises ro but loads the vbias line and the kick, a larger vcasc offset starves the sink at ss, and a smaller one leaves the cascode at its knee at ff.
