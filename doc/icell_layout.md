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
| vss plate | Metal3 | horizontal | 0.90 | 11.45 |
| vss spine | Metal1 | vertical | 0.00 | 0.40 |
| col_n | Metal4 | vertical | 3.75 | 4.05 |
| iout | Metal4 | vertical | 18.95 | 19.15 |

The shield and the plate form one vss sheet on Metal3 over the band and the hv row. The plate is open 0.5 um either side of the iout column below 11.15 um, because a plate under the collector added capacitance on iout. Metal5 and TopMetal1 are left free for the matrix's vss and avdd mesh.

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

## iout

The cascode drain is the only device terminal on iout. For ng = 2 it is the shared middle diffusion. The drain reaches the column through one Via1 to Via3 stack in the opening of the plate. The extraction of the current design point (sink 8.8/1.5 um, cascode 3.5/0.5 um with ng = 2) gives 2.56 fF of wiring on iout per cell. About 2.1 fF of that, to vss, comes from the 20 um of collector column that every cell contributes to the matrix. Another 0.28 fF goes to ncas, because the stack sits over the cascode's outer source stripe. The drain junction is 0.665 um2 with 4.26 um of perimeter.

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

The dummy is refused by signoff's lvs with "the schematic holds no device", because `icell_dummy.spice` is an empty subcircuit. With a schematic that lists the 13 devices with every terminal on vss, lvs passes with "13 devices and 1 ports match" at both design points.

We also drew 27 random design points inside the limits above with the final generator. For each we placed a 4 by 3 array of dummies and unit cells, ran drc and lvs on the two cells (the dummy against the listed-device schematic) and drc on the array. All passed. The same runs refused 21 further points with the size errors described above.

## Not drawn yet

- No Metal5 or TopMetal1 mesh, and no LEF view.
- Only one finger is drawn for the logic and the pull-up.
- The ptap1 rows sit at the top and bottom edges only. The top of the tallest hv finger the pitch accepts is about 12 um from a tie, which is inside the 20 um of LU.b.
