# iout capacitance of the unit cell

All 256 unit cells hang on the shared output iout, together with the 1 kOhm pull-up and the 5 pF load. For the channel to settle in 40 ns, C_dac (everything on iout except the 5 pF) may be at most 1.0 pF. That budget includes an edge bus of 52.8 fF, so each cell may add at most 3.7 fF at 1.3 V output, devices and wiring together. We measure this on the extracted cell with the testbench icell_cap and judge it with four rows, and we check the extracted wiring against a hand calculation from the drawn layout.

## Testbench

icell_cap places the cell as the other unit cell benches do (Unit cell testbenches, Set-up). vbias is first servoed to the unit current of 7.843 uA at 2.3 V output, and vcasc follows it at the design point's offset. The output source then carries 1 V of AC, and the capacitance is

    C = -Im(I(vout)) / (2 pi f V)

at a single frequency f = 1 MHz. The figures are read with the cell on (select inputs at 0 V) and with the cell off (row_n, prev_n and col_n driven to DVDD, so that the select logic turns the switch off and the pull-up holds ncas at DVDD), each at 1.3 V and at 3.3 V output.

| figure | cell | output | row (at most) |
|---|---|---|---|
| `cout_on_1v3_ff` | on | 1.3 V | icell_cap_on_1v3 (3.7 fF) |
| `cout_on_3v3_ff` | on | 3.3 V | icell_cap_on_3v3 (3.7 fF) |
| `cout_off_1v3_ff` | off | 1.3 V | icell_cap_off_1v3 (3.7 fF) |
| `cout_off_3v3_ff` | off | 3.3 V | icell_cap_off_3v3 (3.7 fF) |

We chose 1 MHz because it is far below every pole inside the cell. The largest extracted resistance on iout is 36 Ohm against a few fF, and the inner nodes (ncas, nsink, the logic outputs) sit at a switch resistance or 1/gm of some kOhm against a few fF. The output conductance of the cell only adds to the real part of the current. At 4 fF and 1 MHz the imaginary current is 25 nA, far above the solver's error. We ran the extracted tt, 27 C deck of the final layout again at other frequencies (the deck that `signoff sim signoff/csdac8.toml icell_cap --corner tt --at temp=27` writes, with the frequency edited, run with ngspice):

| frequency | on, 1.3 V | on, 3.3 V | off, 1.3 V | off, 3.3 V |
|---|---|---|---|---|
| 100 kHz | 3.1348 fF | 2.8205 fF | 3.1200 fF | 2.9099 fF |
| 1 MHz | 3.1348 fF | 2.8205 fF | 3.1200 fF | 2.9099 fF |
| 100 MHz | 3.1352 fF | 2.8220 fF | 3.1200 fF | 2.9099 fF |
| 1 GHz | 3.1491 fF | 2.8899 fF | 3.1195 fF | 2.9094 fF |

The figures agree within 0.06% up to 100 MHz. Only at 1 GHz does the on cell move, by 0.5% at 1.3 V and 2.5% at 3.3 V, as its inner nodes start to show.

## Results on the extracted cell

The figures below came from

    python3 -m pacsink.layout
    python3 -m pacsink.benches
    signoff run signoff/csdac8.toml --only drc,lvs,pex,spec

with the final layout (Layouts tried, layout 3) at the design point of the current start point (sink 6.8/1.5 um, switch 8/0.45 um, cascode 3.0/0.9 um with 2 fingers). Each entry gives the extracted figure, the schematic figure from `signoff sim signoff/csdac8.toml icell_cap --schematic --corner tt,ss_hot,ff_cold --at temp=-40,27,125`, and their difference, which we take as the wiring. All values are in fF.

| corner | temperature | on, 1.3 V | on, 3.3 V | off, 1.3 V | off, 3.3 V |
|---|---|---|---|---|---|
| tt | -40 C | 3.126 / 1.585 / 1.541 | 2.818 / 1.267 / 1.551 | 3.123 / 1.429 / 1.695 | 2.910 / 1.188 / 1.722 |
| tt | 27 C | 3.135 / 1.593 / 1.541 | 2.820 / 1.270 / 1.551 | 3.120 / 1.424 / 1.696 | 2.910 / 1.188 / 1.722 |
| tt | 125 C | 3.215 / 1.675 / 1.541 | 2.852 / 1.303 / 1.549 | 3.117 / 1.418 / 1.699 | 2.908 / 1.185 / 1.723 |
| ss_hot | -40 C | 3.134 / 1.589 / 1.545 | 2.836 / 1.284 / 1.553 | 3.134 / 1.435 / 1.699 | 2.930 / 1.206 / 1.724 |
| ss_hot | 27 C | 3.136 / 1.589 / 1.547 | 2.835 / 1.283 / 1.553 | 3.132 / 1.431 / 1.700 | 2.929 / 1.205 / 1.724 |
| ss_hot | 125 C | 3.152 / 1.602 / 1.550 | 2.836 / 1.282 / 1.553 | 3.130 / 1.427 / 1.703 | 2.928 / 1.203 / 1.725 |
| ff_cold | -40 C | 3.246 / 1.718 / 1.529 | 2.859 / 1.313 / 1.546 | 3.114 / 1.424 / 1.690 | 2.891 / 1.170 / 1.720 |
| ff_cold | 27 C | 3.303 / 1.777 / 1.526 | 2.905 / 1.363 / 1.543 | 3.110 / 1.418 / 1.692 | 2.890 / 1.169 / 1.721 |
| ff_cold | 125 C | 3.351 / 1.823 / 1.528 | 2.933 / 1.391 / 1.542 | 3.104 / 1.410 / 1.695 | 2.889 / 1.167 / 1.722 |

All four rows are met at every corner and temperature. The worst figure is 3.351 fF (on, 1.3 V, ff_cold, 125 C), 0.35 fF below the row and 0.15 fF below the 3.5 fF we aimed for. The devices change by up to 0.24 fF over corner and temperature and the wiring by less than 0.03 fF.

Signoff extracts with the kit's nominal tables at every corner. With the high-capacitance tables (variant hrhc) the hand calculation gives 2.211 fF of wiring instead of 2.016 fF. Added in full to the worst figure, the 0.195 fF would give 3.55 fF, which still meets the row.

The devices alone are well inside the limit. In the off cell they are the cascode's drain junction and gate overlap only, and the tests of the bench check that the off figure of the schematic equals the cascode's `cjd + cgdol` read from its operating point within 1%. The on cell adds 0.16 to 0.41 fF at 1.3 V through the cascode's channel, most at ff_cold.

## Layouts tried

The start point's layout missed icell_cap_on_1v3 at 5 of the 9 pairs. We redrew the iout wiring in the steps below. Each row gives the worst figure of each icell_cap row and where it falls, from `signoff run signoff/csdac8.toml --only drc,lvs,pex,spec` on that layout. All values are in fF, and every layout is at the design point above.

| layout | change | on, 1.3 V | on, 3.3 V | off, 1.3 V | off, 3.3 V |
|---|---|---|---|---|---|
| 0 | start point: Metal4 column 0.2 um wide at x = 18.95 um, plate open 0.5 um either side of its centre up to 11.15 um, Metal2 strap and Metal3 pad 0.5 um high | 3.904 (ff_cold, 125 C) | 3.486 (ff_cold, 125 C) | 3.699 (ss_hot, -40 C) | 3.495 (ss_hot, -40 C) |
| 1 | column moved to x = 19.20 um. Plate open from 0.4 um beyond the vcasc riser's via pad to the right edge and over the first 1.0 um of the left edge, up to the shield. Metal2 strap 0.3 um high, Metal3 only the via pad | 3.468 (ff_cold, 125 C) | 3.050 (ff_cold, 125 C) | 3.246 (ss_hot, -40 C) | 3.041 (ss_hot, -40 C) |
| 2 | as 1, with the Metal3 pad 0.29 x 0.5 um again, because the via pad alone fails M3.d (0.144 um2 at least) | 3.485 (ff_cold, 125 C) | 3.067 (ff_cold, 125 C) | 3.263 (ss_hot, -40 C) | 3.059 (ss_hot, -40 C) |
| 3 | as 2, with the plate stopping 0.2 um beyond the vcasc riser, open over the cascode's fingers, and open over 1.5 um of the left edge | 3.351 (ff_cold, 125 C) | 2.933 (ff_cold, 125 C) | 3.134 (ss_hot, -40 C) | 2.930 (ss_hot, -40 C) |
| 4 | as 3, with the column on Metal5 and a Via4 over a Metal4 pad at its foot | 3.249 (ff_cold, 125 C) | 2.830 (ff_cold, 125 C) | 3.030 (ss_hot, -40 C) | 2.826 (ss_hot, -40 C) |

Layout 1 failed drc (M3.d on the Metal3 via pad, in both cells). Layouts 0, 2, 3 and 4 passed drc and lvs for icell and icell_dummy. We kept layout 3. Layout 4 gains another 0.10 fF, but it would take Metal5 from the matrix's vss and avdd mesh, and layout 3 already meets every row with 0.35 fF to spare.

Between these runs we swept the geometry with `signoff extract signoff/csdac8.toml icell` and the hand calculation. Moving the column from x = 19.20 to 19.40 um saved 0.018 fF in the extraction of the lone cell and cost 0.018 fF in the hand calculation of a row of cells (Hand calculation of the wiring), so it stays at 19.20 um. Taking the plate off the whole cascode, vcasc riser included, gave 1.941 fF of wiring against 2.007 fF for layout 3, but it raised the capacitance from iout to vcasc from 0.178 to 0.188 fF. We keep the riser under the plate, because a step on iout couples into vcasc in every cell.

## Why the wiring shows as less than its capacitor sum

The extracted netlist of the final layout holds 2.007 fF of capacitors on iout, yet the difference to the schematic is 1.54 fF with the cell on and 1.70 fF with it off. Two effects account for this. We removed the capacitors on iout from the extracted netlist of the tt, 27 C run and ran its deck again with ngspice.

| tt, 27 C, 1.3 V | on | off |
|---|---|---|
| extracted cell | 3.135 fF | 3.120 fF |
| extracted devices, no capacitors on iout | 1.328 fF | 1.113 fF |
| schematic | 1.593 fF | 1.424 fF |

- The schematic devices carry the kit's pre-layout allowance (`pre_layout = 1` widens the gate overlap and adds an outer fringe), while the extracted devices use `pre_layout = 0`. So 0.27 to 0.31 fF of the wiring is already in the schematic figure.
- With the cell off, the capacitors add exactly their sum (3.120 - 1.113 = 2.007 fF). With the cell on they add 0.20 fF less, which is the 0.20 fF between iout and ncas. ncas is then the cascode's source, and the charge drawn through that capacitance flows back to iout through the cascode channel.

The sizing search still adds 2.56 fF of wiring a cell, the extracted figure of the start point's layout, against 2.007 fF now, which overstates C_dac by a further 0.14 pF at 256 cells.

## Hand calculation of the wiring

`pacsink.capacitance` reads the capacitance tables of the kit's Magic technology file (the nominal variant of its extract section) and computes the wiring capacitance of the iout net from the drawn GDS. It traces the iout net from its Metal4 label through the via stack to the cascode drain, and every other net from the labels and connectivity of the layout. It then adds three kinds of capacitance, each with the tech file's values:

- Area. Every shape couples to the first conductor straight below it (Metal3 plate and shield, Metal2 and Metal1 lines, poly, diffusion), and to the substrate where there is none. A conductor of the iout net below shields without adding anything.
- Fringe. Every edge couples to the first conductor below or above on each side, within the tech file's side halo of 8 um. We spread the fringe of an edge as the charge of a line at height h over a plane, so a conductor from d1 to d2 beside the edge takes (2/pi)(atan(d2/h) - atan(d1/h)) of it. h is the oxide thickness (er = 3.9) that gives the area capacitance of the pair, because the file holds no layer heights. What is not taken goes to the substrate at the perimeter value.
- Sidewall. Every edge of the iout net couples to the nearest shape of another net on the same layer, with the sidewall value divided by the spacing plus the file's offset. That shape hides whatever lies behind it.

The substrate is counted as vss, as in the extraction. The figures below came from

    signoff extract signoff/csdac8.toml icell
    python3 -m pacsink.capacitance

| iout layer | to vss | to other nets | total |
|---|---|---|---|
| Metal4 collector column | 1.347 fF | 0.087 fF | 1.434 fF |
| Metal3, Metal2, Metal1 and drain (via stack, strap and pads) | 0.186 fF | 0.397 fF | 0.582 fF |
| all | 1.533 fF | 0.484 fF | 2.016 fF |

Of the column, 0.88 fF is fringe onto the substrate and 0.35 fF fringe onto Metal3, of which 0.23 fF goes to the shield that the column crosses in the band and 0.12 fF to the plate edge 1.13 um to its left. Another 0.11 fF is fringe onto the Metal1 and Metal2 lines that the column crosses, and 0.07 fF is area, 0.04 fF of it over the shield. The start point's column carried 0.77 fF of fringe onto Metal3, because the plate edges stood 0.4 um from it on both sides. Of the stack, 0.30 fF is the drain's own Metal1 stripe in the cascode PCell (sidewall to the source stripes on ncas, fringe onto the gates on vcasc), 0.21 fF the Metal2 strap and 0.05 fF the Metal3 pad.

Against the extracted netlist, net by net:

| net | hand calculation | extraction |
|---|---|---|
| vss | 1.533 fF | 1.579 fF |
| vcasc | 0.216 fF | 0.178 fF |
| unlabelled (ncas, nsink) | 0.212 fF | 0.201 fF |
| dvdd | 0.027 fF | 0.024 fF |
| prev_n | 0.015 fF | 0.013 fF |
| row_n | 0.014 fF | 0.013 fF |
| vbias | below 0.001 fF | none |
| total | 2.016 fF | 2.007 fF |

The extraction is 0.4% below the hand calculation in total and 3.0% above it for vss. The test compares both within 25%, which an extraction off by a factor of 2 either way would fail. Note that the hand calculation uses the same tables and the same kind of rules as the extractor, so it checks the geometry, the net assignment and the values that reach the netlist, and not the accuracy of the kit's coefficients.

Both figures are for the cell alone, which is what signoff extracts. For a row of cells we ran the hand calculation on a flattened 3 by 3 array of the cell with only the centre column labelled iout, and divided by 3. It gives 2.187 fF a cell (2.763 fF with the start point's layout). The difference of 0.17 fF is the sidewall of the column to the col_n column of the next cell, 4.35 um to its right on Metal4 (0.23 fF), less what that column and the next cell's plate, which starts 2.1 um to the right of the collector, hide from the substrate.

## Tests

`tests/test_iout_cap.py` holds the comparison of the drawn cell with its extraction (it calls `signoff extract` itself) and short tests of the parts:

- the tech-file reader with a missing file, a missing include, a missing layer, a garbled number and a value left off, each of which must fail,
- the capacitor sum of an extracted netlist, with a garbled value, a netlist without capacitors on iout and a missing netlist,
- the 25% agreement just inside and just outside in both directions, and the report, which must fail when the extracted capacitors on iout are scaled by 2 or by 0.5,
- the hand calculation on drawn test shapes (a lone strip, a strip over a plate, a neighbour at two spacings),
- the bench on a linear stand-in of 3.69 fF and 3.71 fF behind 34 Ohm, which must read each within 1e-4 and on its own side of the limit, and on the schematic, where the off figure must equal the cascode's `cjd + cgdol`.
