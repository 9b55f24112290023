# Sizing search of the unit cell and its vbias line

`pacsink size` sizes icell and the vbias line that drives it. It starts from the start point, evaluates every candidate with ngspice over the locked corners, reduces each row to its worst case, and runs every reported worst case a second time from a freshly rendered deck. The search is pymoo's NSGA-II with a fixed seed and a budget counted in evaluations.

## Variables

| variable | range | step | reason for the bound |
|---|---|---|---|
| sink_w | 2 to 20 um | 0.05 um | two fingers of 10 um at most; finger_fit keeps them under the tracks |
| sink_l | 0.9 to 4 um | 0.05 um | longer sinks load the vbias line past what a 1 kOhm driver settles |
| switch_w | 1 to 10 um | 0.05 um | the range over which the switch holds the sink's drain near 0.2 to 0.4 V |
| cascode_w | 0.6 to 8 um | 0.05 um | 0.6 um is the narrowest finger the cell's wiring contacts |
| cascode_l | 0.9 to 2 um | 0.05 um | the halved cascode of the cascode_half faults must be a legal 0.45 um device (design review R16) |
| cancel_ratio | 0.1 to 0.5 | 0.005 | cancelling width over sink width, at the sink's length |
| vcasc_offset | 0.55 to 0.9 V | 0.01 V | vcasc above vbias, set by the vcasc generator |
| r_out | 150 to 1000 Ohm | 10 Ohm | output resistance of the vbias driver, 1 kOhm at most |

The switch length stays at the kit's 0.45 um minimum, and the lv pull-up and select logic keep the start point's sizes. Every device takes one finger per 10 um of width.

## Benches

Each candidate runs two kinds of deck, both rendered from jinja2 templates with the icell subcircuit of the design point. With `models=False` the same templates leave out the model libraries, the temperature and the cells, which is the form that signoff runs.

- **DC** (`cell_dc`), at every locked corner with its own AVDD and DVDD, at -40, 27 and 125 C, so nine runs. vbias is servoed to the unit current of 7.843 uA at 2.3 V output and then held, with vcasc = vbias + vcasc_offset. The deck gives the sink's drain above its knee at 0.77 V, the output resistance at 0.77 V from a 20 mV step, the current at 1.3 V and at AVDD, the cascode's iout capacitance at 1.3 V, the gate sensitivities and gm/I at the code 255 output, the compliance deviation from 1.3 to 3.3 V, and the load bow from one DC point per code from AVDD down by 2.0 V.
- **One-cell transient** (`cell_settle`), at the three locked corners, 0 to 255 and 255 to 0. One cell carries its 1/255 share of the 1 kOhm and 5 pF load, of the iout wiring and edge bus, and of the vbias and vcasc drivers (255 r_out each). This is exact for identical cells on a shared line. The deck first finds the DC output of the target code with an operating point, then runs the step with a 100 ps edge on row_n. The settling time is the last exit from 0.5 LSB around that DC value, from the 50% point of the edge. The same run gives the vbias kick and its error 35 ns after the edge. The chosen point is also run without its cancelling device.

## Rows

Every binding row is a constraint, and its margin is kept in the row's own unit. The margins are added after division by the scale in the table, which makes the violation of an infeasible point a single number.

| row | limit | scale | worst over |
|---|---|---|---|
| headroom | 50 mV or more | 50 mV | nine DC runs |
| zout_corner | 108.4 MOhm or more at the corner's own lowest output, AVDD less 2.2 V | 108 MOhm | nine DC runs |
| load_bow | 0.15 LSB or less | 0.15 LSB | nine DC runs |
| compliance | 1.0% or less | 1% | nine DC runs |
| unit_1v3 | 7.827 to 7.859 uA | 0.0157 uA | nine DC runs |
| sigma | 2.308% or less | 2.3% | nine DC runs |
| c_dac | 1.0 pF or less | 1 pF | nine DC runs |
| settling | 38 ns or less | 38 ns | six transients |
| vbias_residual | 0.1 LSB or less | 0.1 LSB | six transients |
| quiescent | 200 uA or less | 200 uA | the point |
| row_fit, finger_fit | 0 um or more | 1 um | the point |

The settling limit is the 40 ns row less 2 ns for the encoders and glitches. C_dac adds 256 times the cascode's capacitance at 1.3 V from the DC deck and 1.94 fF a cell that the extracted cell hangs on iout beyond it, plus an edge bus of 52.8 fF, which is what the 1.0 pF budget leaves after 256 cells of 3.7 fF. The 1.94 fF is the redrawn cell's worst icell_cap_on_1v3 figure (3.351 fF at ff_cold and 125 C) less the deck's 1.410 fF at the same corner, so the estimate equals the extracted figure there. The one-cell transient carries the same 1.94 fF in its share of the load. sigma uses the kit's Pelgrom coefficients through each device's measured sensitivity, as the start point does, and its limit of 2.308% is the one that gives 1% failure per Monte Carlo sample (design review R8). The cell current at AVDD and the output resistance at 0.77 V at every corner are reported and are not constraints, because three recorded attempts each put them out of reach (the out-of-reach records of icell_unit_avdd and icell_zout_0v77). 0.77 V is the lowest output at ss_hot only, so the search holds the 108 MOhm at each corner's own lowest output instead, where the channel runs at its largest full scale.

## Objectives and estimates

The objectives are the site area, C_dac, the quiescent estimate and the full-scale error. full_scale is an objective and not a constraint (design review R5 and R10). At this level it is the code 255 current of 255 cells against 2.0 mA with vbias servoed at 2.3 V, so it holds the cell's share of the error and none of the reference's.

- **Area.** The drawn site is a fixed 20 x 20 um. The estimate keeps the part of the site that does not follow the hv devices and adds the hv row's footprint, which is its width times the tallest finger plus 2.2 um. It equals the drawn 400 um2 at the start point.
- **Quiescent.** Three replica instances at setting 7 (10.1 uA each) and an npn13G2 follower whose current times its output resistance is 38 mV at hbt_wcs and 125 C, scaled by 1.25 for a bias made from rppd at res_bcs and -40 C.
- **Fit.** The layout's own placement of the hv row (`pacsink.cells.icell.hv_fit`) gives the room left in the 20 um pitch and under the tracks.

When no point is feasible, `pacsink size` reports the least infeasible point, prints the rows it violates and exits with status 1, and nothing is written to design/csdac8.toml.

## Re-simulation

Every worst case of the chosen point is rendered again from the design point and run in a fresh folder without the cache (`pacsink.size.resimulate`). A figure that differs from the search's by more than 0.1% fails the report. A test plants a cached DC run whose headroom is 1% off and sees the report fail.

## Results

The sizing run record (`make size`, 480 evaluations of NSGA-II with seed 1 and a population of 24, 6520 ngspice runs in 495 s on 8 cores) found its first feasible point at evaluation 209 and a front of 48 points, and wrote the chosen one to design/csdac8.toml.

| row | design point | limit |
|---|---|---|
| headroom | 59.5 mV (ss_hot, -40 C) | 50 mV or more |
| zout_corner | 112.6 MOhm (ss_hot, 125 C) | 108.4 MOhm or more |
| load_bow | 0.128 LSB (ff_cold, 125 C) | 0.15 LSB or less |
| compliance | 0.328% (ff_cold, 125 C) | 1% or less |
| sigma | 2.18% (ff_cold, -40 C) | 2.308% or less |
| c_dac | 0.980 pF (ss_hot, 125 C) | 1.0 pF or less |
| settling | 37.7 ns (ss_hot, 0 to 255) | 38 ns or less |
| vbias_residual | 0.096 LSB (ff_cold, 255 to 0) | 0.1 LSB or less |
| quiescent | 138 uA | 200 uA or less |

The point has a sink of 6.95/1.6 um, a switch of 6.85 um, a cascode of 2.5/0.9 um, a cancelling device of 1.7/1.6 um, vcasc 0.73 V above vbias (slope 1) and a driver of 440 Ohm. Without its cancelling device it settles in 42.6 ns (ff_cold, 0 to 255). Every worst case was run again from a fresh deck and agreed exactly. The output resistance at 0.77 V, reported and not searched on, is 18.5 MOhm at ff_cold and 125 C.

The sign-off of the cell drawn from this point (`signoff run signoff/csdac8.toml --only drc,lvs,pex,spec` on the extracted cell) passes drc, lvs and pex and every icell row but the four recorded out of reach. Its iout capacitance is 3.46 fF at worst, and its load bow 0.128 LSB.

Three earlier runs, each recorded in runs/size.md at its commit, found no feasible point. With 2.56 fF of iout wiring a cell (commit 35f63a4) the search ended at C_dac 1.003 pF and 38.97 ns. After the redraw of the iout wiring (commit 7c2c386) and with the vcasc law free (commit 5d1a551) every row was met but the output resistance at 0.77 V, whose three attempts are recorded.

## Search cost

The search-cost table in runs/ compares NSGA-II with optuna's TPE on the same problem, the same start point, seed 1 and 120 evaluations each, after the redraw. Neither found a feasible point. NSGA-II reached a violation of 0.818 at its 117th evaluation and TPE 0.878 at its 107th, and NSGA-II went on to 0.729 at evaluation 467 of the full run. Before the redraw the order was the other way round in the table of commit 35f63a4 (TPE 0.933 at evaluation 98, NSGA-II still at the start point's 1.12 after 120), so one seed and one budget say little about which sampler is cheaper here.
