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

We chose 1 MHz because it is far below every pole inside the cell. The largest extracted resistance on iout is 34 Ohm against a few fF, and the inner nodes (ncas, nsink, the logic outputs) sit at a switch resistance or 1/gm of some kOhm against a few fF. The output conductance of the cell only adds to the real part of the current. At 4 fF and 1 MHz the imaginary current is 25 nA, far above the solver's error. We ran the extracted tt, 27 C deck again at other frequencies (the deck that `signoff sim signoff/csdac8.toml icell_cap --corner tt --at temp=27` leaves in `build/signoff/csdac8.sim.icell_cap/`, with the frequency edited, run with ngspice):

| frequency | on, 1.3 V | on, 3.3 V | off, 1.3 V | off, 3.3 V |
|---|---|---|---|---|
| 100 kHz | 3.7964 fF | 3.5024 fF | 3.8515 fF | 3.6058 fF |
| 1 MHz | 3.7964 fF | 3.5024 fF | 3.8515 fF | 3.6058 fF |
| 100 MHz | 3.7968 fF | 3.5029 fF | 3.8515 fF | 3.6058 fF |
| 1 GHz | 3.8238 fF | 3.5397 fF | 3.8506 fF | 3.6049 fF |

The figures agree within 0.02% up to 100 MHz. Only at 1 GHz does the on cell move, by 0.7%, as its inner nodes start to show.

## Results on the extracted cell

The figures below came from

    python3 -m pacsink.benches
    signoff run signoff/csdac8.toml --only spec

at the design point of the current start point (sink 8.8/1.5 um, switch 4/0.45 um, cascode 3.5/0.5 um with 2 fingers). Each entry gives the extracted figure, the schematic figure from `signoff sim signoff/csdac8.toml icell_cap --schematic`, and their difference, which we take as the wiring. All values are in fF.

| corner | temperature | on, 1.3 V | on, 3.3 V | off, 1.3 V | off, 3.3 V |
|---|---|---|---|---|---|
| tt | -40 C | 3.794 / 1.798 / 1.996 | 3.502 / 1.486 / 2.016 | 3.856 / 1.665 / 2.191 | 3.606 / 1.383 / 2.223 |
| tt | 27 C | 3.796 / 1.798 / 1.998 | 3.502 / 1.487 / 2.016 | 3.852 / 1.658 / 2.193 | 3.606 / 1.382 / 2.224 |
| tt | 125 C | 3.823 / 1.823 / 2.000 | 3.511 / 1.496 / 2.015 | 3.847 / 1.651 / 2.196 | 3.604 / 1.379 / 2.225 |
| ss_hot | -40 C | 3.805 / 1.804 / 2.001 | 3.524 / 1.506 / 2.018 | 3.868 / 1.671 / 2.196 | 3.629 / 1.403 / 2.225 |
| ss_hot | 27 C | 3.806 / 1.803 / 2.003 | 3.524 / 1.506 / 2.018 | 3.865 / 1.667 / 2.198 | 3.628 / 1.403 / 2.226 |
| ss_hot | 125 C | 3.813 / 1.807 / 2.006 | 3.523 / 1.505 / 2.018 | 3.863 / 1.662 / 2.201 | 3.627 / 1.400 / 2.227 |
| ff_cold | -40 C | 3.812 / 1.822 / 1.990 | 3.489 / 1.475 / 2.014 | 3.845 / 1.659 / 2.186 | 3.583 / 1.362 / 2.221 |
| ff_cold | 27 C | 3.869 / 1.881 / 1.989 | 3.515 / 1.503 / 2.012 | 3.839 / 1.651 / 2.188 | 3.583 / 1.361 / 2.222 |
| ff_cold | 125 C | 3.962 / 1.974 / 1.988 | 3.593 / 1.585 / 2.008 | 3.833 / 1.641 / 2.191 | 3.581 / 1.357 / 2.223 |

Both rows at 1.3 V are missed at every corner and temperature, by up to 0.26 fF (on, ff_cold, 125 C) and 0.17 fF (off, ss_hot, -40 C). Both rows at 3.3 V are met, with 0.07 to 0.21 fF to spare. The devices change by at most 0.18 fF over corner and temperature, and the wiring by less than 0.02 fF, so the wiring must come down by more than 0.26 fF for the 1.3 V rows to hold.

The devices alone are well inside the limit. In the off cell they are the cascode's drain junction and gate overlap only. At tt and 27 C the off figure of the schematic (1.658 fF) equals the cascode's `cjd + cgdol` read from its operating point in all seven digits that ngspice prints, and the tests of the bench repeat this check within 1%. The on cell adds 0.14 fF at 1.3 V through the cascode's channel.

## Why the wiring shows as 2.0 to 2.2 fF

The extracted netlist holds 2.56 fF of capacitors on iout, yet the difference to the schematic is 2.0 fF with the cell on and 2.2 fF with it off. Two effects account for this. We removed the capacitors on iout from the extracted netlist of the tt, 27 C run and ran its deck again with ngspice.

| tt, 27 C, 1.3 V | on | off |
|---|---|---|
| extracted cell | 3.796 fF | 3.852 fF |
| extracted devices, no capacitors on iout | 1.528 fF | 1.296 fF |
| schematic | 1.798 fF | 1.658 fF |

- The schematic devices carry the kit's pre-layout allowance (`pre_layout = 1` widens the gate overlap and adds an outer fringe), while the extracted devices use `pre_layout = 0`. So 0.27 to 0.36 fF of the wiring is already in the schematic figure.
- With the cell off, the capacitors add exactly their sum (3.852 - 1.296 = 2.556 fF). With the cell on they add 0.29 fF less, which is the 0.28 fF between iout and ncas. ncas is then the cascode's source, and the charge drawn through that capacitance flows back to iout through the cascode channel.

The sizing search adds the full 2.56 fF to its operating-point estimate of the devices (1.66 fF at tt, 27 C and 1.3 V), which gives 4.22 fF against the 3.80 fF measured here. Its C_dac is therefore about 0.1 pF pessimistic at 256 cells.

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
| Metal4 collector column | 1.701 fF | 0.078 fF | 1.779 fF |
| Metal3, Metal2, Metal1 and drain (via stack and landing pads) | 0.340 fF | 0.465 fF | 0.805 fF |
| all | 2.041 fF | 0.543 fF | 2.584 fF |

Of the column, 0.77 fF is fringe onto the Metal3 plate and shield, whose edges stand 0.4 um from the column along the opening, and 0.82 fF is fringe onto the substrate. Another 0.12 fF is fringe onto the Metal1 and Metal2 lines that the column crosses, and 0.08 fF is area, half of it over the shield between 11.15 and 14.37 um. The stack's coupling to other nets is mostly the sidewall of the drain's Metal1 stripe to the cascode's source stripes (ncas, 0.21 fF) and the fringe of that stripe onto the cascode gates (vcasc, 0.10 fF).

Against the extracted netlist, net by net:

| net | hand calculation | extraction |
|---|---|---|
| vss | 2.041 fF | 2.074 fF |
| unlabelled (ncas, nsink) | 0.302 fF | 0.287 fF |
| vcasc | 0.181 fF | 0.142 fF |
| dvdd | 0.028 fF | 0.025 fF |
| prev_n | 0.015 fF | 0.014 fF |
| row_n | 0.015 fF | 0.014 fF |
| vbias | 0.001 fF | none |
| total | 2.584 fF | 2.556 fF |

The extraction is 1.1% below the hand calculation in total and 1.6% above it for vss. The test compares both within 25%, which an extraction off by a factor of 2 either way would fail. Note that the hand calculation uses the same tables and the same kind of rules as the extractor, so it checks the geometry, the net assignment and the values that reach the netlist, and not the accuracy of the kit's coefficients.

Both figures are for the cell alone. In the matrix the next cell's plate continues beyond the cell edge, 0.85 um to the right of the column, where the cell alone has only substrate, so the column will couple a little more to vss there.

## Tests

`tests/test_iout_cap.py` holds the comparison of the drawn cell with its extraction (it calls `signoff extract` itself) and short tests of the parts:

- the tech-file reader with a missing file, a missing include, a missing layer, a garbled number and a value left off, each of which must fail,
- the capacitor sum of an extracted netlist, with a garbled value, a netlist without capacitors on iout and a missing netlist,
- the 25% agreement just inside and just outside in both directions, and the report, which must fail when the extracted capacitors on iout are scaled by 2 or by 0.5,
- the hand calculation on drawn test shapes (a lone strip, a strip over a plate, a neighbour at two spacings),
- the bench on a linear stand-in of 3.69 fF and 3.71 fF behind 34 Ohm, which must read each within 1e-4 and on its own side of the limit, and on the schematic, where the off figure must equal the cascode's `cjd + cgdol`.
