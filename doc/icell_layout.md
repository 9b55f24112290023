# icell layout

`python3 -m pacsink.layout` draws the unit cell `icell` and its row-end dummy `icell_dummy` with klayout.db from the design point and writes them to `build/gds/`. The transistors are the kit's SG13_dev PCells (nmosHV, nmos, pmos, ptap1, ntap1). Every contact, via, strap and rail is drawn by `pacsink/cells/icell.py` with the primitives of `pacsink/layout.py`, and no kit standard cell is placed.

## Pitch and floorplan

The cell is 20.0 um wide and 20.0 um high, so one site takes 400 um2. The pitch is fixed in `WIDTH` and `HEIGHT` and does not follow the device sizes. Every line that leaves the cell runs from edge to edge, so cells abut in rows and columns without mirroring, and the dummy abuts the unit cell on either side.

From the bottom up the cell holds:

- a vss half rail on Metal1 over a ptap1 row, which the cell below completes with its top rail,
- the hv row on one thick-oxide band: cancel, sink, switch and cascode side by side, bottoms level at 1.3 um and packed against the right edge, each with a poly gate strip on top,
- three Metal2 jog rows just below the track band, where the logic outputs are moved sideways to their hv devices,
- the track band (eight Metal2 lines),
- the logic: the PMOS row (OAI21, inverter and cascode pull-up) in one n-well with its ntap1, a 0.72 um channel, and the NMOS row,
- a vss half rail on Metal1 over a ptap1 row.

A vss spine on Metal1 runs up the left edge and ties both rails, the three vss tracks and the Metal3 shield together through vias.

## Metal plan

Positions are the low and high edge across the line, in um from the cell's lower-left corner, as returned by `pacsink.layout.tracks()` for the matrix generator.

| line | layer | runs | low | high |
|---|---|---|---|---|
| vss (bottom rail) | Metal1 | horizontal | 0.00 | 0.62 |
| vss_a | Metal2 | horizontal | 11.45 | 11.83 |
| vbias | Metal2 | horizontal | 12.07 | 12.57 |
| vss_b | Metal2 | horizontal | 12.81 | 13.19 |
| vcasc | Metal2 | horizontal | 13.40 | 13.78 |
| vss_c | Metal2 | horizontal | 13.99 | 14.37 |
| row_n | Metal2 | horizontal | 14.58 | 14.88 |
| prev_n | Metal2 | horizontal | 15.09 | 15.39 |
| dvdd | Metal2 | horizontal | 15.63 | 16.13 |
| vss (top rail) | Metal1 | horizontal | 19.38 | 20.00 |
| vss shield | Metal3 | horizontal | 11.45 | 14.37 |
| vss spine | Metal1 | vertical | 0.00 | 0.40 |
| col_n | Metal4 | vertical | 3.75 | 4.05 |
| iout | Metal4 | vertical | 19.20 | 19.40 |

The shield and the plate below it form one vss sheet on Metal3. The shield runs edge to edge over the band. The plate covers the hv row from 0.90 um up to the shield, but it stops short of both side edges, so it is drawn by the cell and is not among the lines of `tracks()`. On the right it ends 0.2 um beyond the rightmost gate riser, which is the vcasc riser (18.07 um at the design point), and below the top of the cascode's Activ it ends at the cascode's left edge. On the left it starts 1.5 um in, or 0.2 um left of the cancel device if that is nearer, so the iout column of the cell to the left also runs in an opening. Metal5 and TopMetal1 are left free for the matrix's vss and avdd mesh. A strap of that mesh laid across the collector would add to iout (on Metal5 of the order of 0.05 to 0.09 fF per um of strap width, by the extraction tables), so the mesh should run along the columns, between the collectors.

## Ports

Every port is labelled in the top cell with a pin shape (datatype 2) and a text (datatype 25) on the line that carries it.

| port | layer | where |
|---|---|---|
| iout | Metal4 | collector column |
| vbias | Metal2 | vbias track |
| vcasc | Metal2 | vcasc track |
| row_n | Metal2 | row_n track |
| prev_n | Metal2 | prev_n track |
| col_n | Metal4 | column |
| dvdd | Metal2 | dvdd track |
| vss | Metal2 | vss_b track |

The dummy carries one label, vss, on vss_b.

## Shielding

Each vbias shape is kept apart from the select lines as follows.

- On Metal2 the vbias track has vss_a and vss_b on its two sides, and row_n and prev_n lie beyond vss_c.
- The Metal3 sheet lies between every Metal4 line and the vbias track, the sink and cancel gates and their risers.
- The sink and cancel gates, their poly strips and their Metal1 risers stay below the band or under vss_a, vbias and vss_b. The select inputs reach the logic gates only above the band, and their risers stop at their own tracks.

The logic outputs en and en_n and the pull-up drain ncas cross the band on Metal1 under the tracks, vbias included, and their Metal2 jogs pass over the vbias risers. They are not select lines. In the extraction of the current design point the wiring between vbias and en is 0.13 fF, to en_n 0.44 fF (most of it in the cancel device's own straps) and to ncas 0.17 fF. Because en and en_n switch in opposite directions, their difference of 0.31 fF adds to the cancel device's charge, and the cancel sizing should be checked on the extracted cell.

The iout column crosses the vbias and vcasc tracks only over the shield. Below the band it runs in the opening of the plate, at least 0.2 um clear of the cascode gates and of the vcasc riser, which stays under the plate. The generator refuses a column that comes closer. The Metal2 drain strap still passes over the cascode's outer gate finger, which no route from the middle drain to the column can avoid.

## iout

The cascode drain is the only device terminal on iout. For ng = 2 it is the shared middle diffusion. A Via1 on the drain stripe lands on a Metal2 strap 0.3 um high, which runs over the outer gate finger and source stripe to the column. There a Via2 and Via3 stack with a 0.29 x 0.5 um Metal3 pad (the Metal3 minimum area is 0.144 um2) reaches the column. The column is 0.2 um wide, the Metal4 minimum, and runs the full 20 um height at 19.20 to 19.40 um, 1.13 um from the plate edge on its left and 0.6 um from the right edge of the cell.

At the design point (sink 6.8/1.5 um, cascode 3.0/0.9 um with ng = 2) the extraction gives 2.007 fF of wiring on iout per cell, against 2.572 fF with the start point's layout, where the column stood in a 1 um slot of the plate. By the hand calculation (iout capacitance of the unit cell, Hand calculation of the wiring) 1.43 fF of that is the column and 0.58 fF the drain stripe, strap and stack. Another 0.20 fF goes to ncas, mostly the sidewall of the drain stripe to the source stripes beside it and the strap over the outer source stripe. The drain junction is 0.57 um2 with 3.76 um of perimeter (ad and pd of the extracted devices).

## Sizes the pitch accepts

The generator places each device from the sizes that it reads. It refuses a design point that does not fit, and the error names the device and the excess. At this pitch:

- The summed Activ width of cancel, sink, switch and cascode must not exceed 16.1 um (0.3 + ng (L + 0.38) each).
- A sink or cancel finger (w/ng) may be 10.8 um high. Where a logic output comes down over it, the limit is about 8.0 um. The switch finger may be 8.6 um and the cascode finger 12.1 um. Every hv finger must be at least 0.6 um.
- The logic and the pull-up are drawn with one finger. The logic PMOS must be at least 0.5 um wide, and the logic NMOS width plus the larger PMOS width must not exceed 1.6 um.

Raising `HEIGHT` or `WIDTH` moves the band and the right-hand devices with it, so a larger pitch needs no other change.

The logic is shifted along the row in 0.5 um steps until its three outputs route clear of the hv risers. The dummy makes the same choice, because clearances are checked against the dummy's via positions in both cells.

## Dummy

`icell_dummy` holds the same devices and wiring. The vias that would join a device to vbias, vcasc, row_n, prev_n or dvdd land on vss_b or vss_c instead. Metal1 bridges short the drain and source of the sink, the cascode, n1, n2, n4, p3 and the pull-up, and a poly strip joins the logic gates. Every terminal, the n-well included, is then on vss. The tracks pass through the dummy unconnected, so row lines continue across it. The collector and col_n columns of the dummy are tied to vss.

## Verification

These results come from `signoff run signoff/csdac8.toml --only drc,lvs,pex -v`, run in a copy of the repository with an extra `[[cell]]` entry for `icell_dummy`.

| design point | drc | lvs icell | pex icell wiring | extracted |
|---|---|---|---|---|
| design/csdac8.toml (sink 8.8/1.5 um, ng 1) | pass, both cells | 13 devices, 8 ports match | 65.3 fF | 14 devices, 68 capacitors, no resistors |
| large sink (sink 16/3 um ng 2, cancel 8/3 um, switch 6/0.45 um ng 2) | pass, both cells | 13 devices, 8 ports match | 74.5 fF | 16 devices, 69 capacitors, no resistors |

The dummy was then refused by signoff's lvs with "the schematic holds no device", because `icell_dummy.spice` was an empty subcircuit. With a schematic that lists the 13 devices with every terminal on vss, lvs passes with "13 devices and 1 ports match" at both design points.

We also drew 27 random design points inside the limits above with that generator. For each we placed a 4 by 3 array of dummies and unit cells, ran drc and lvs on the two cells (the dummy against the listed-device schematic) and drc on the array. All passed. The same runs refused 21 further points with the size errors described above.

After the iout redraw, `signoff run signoff/csdac8.toml --only drc,lvs,pex,spec` at the design point (sink 6.8/1.5 um, switch 8/0.45 um, cascode 3.0/0.9 um with ng 2) passes drc for both cells and lvs with 13 devices and 8 ports for icell and 13 devices and 1 port for icell_dummy, and pex gives 64.7 fF of wiring for icell. In a copy of the repository we drew the large sink point above and 12 random design points inside the limits, placed each in a 4 by 3 array of dummies and unit cells, and ran `signoff run --only drc,lvs` with the array as an extra cell. drc passed on both cells and the array and lvs on both cells at every point. `tests/test_layout.py` checks that the column runs edge to edge on its track, that no plate lies within 1 um of it below the band in a row of cells, that it comes near vbias and vcasc shapes only over the shield, that the dummy carries the same Metal3, and that a column moved one grid step closer to the cascode gates than 0.2 um is refused.

## Not drawn yet

- No Metal5 or TopMetal1 mesh, and no LEF view.
- Only one finger is drawn for the logic and the pull-up.
- The ptap1 rows sit at the top and bottom edges only. The top of the tallest hv finger the pitch accepts is about 12 um from a tie, which is inside the 20 um of LU.b.
