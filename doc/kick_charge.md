# Gate charge returned by one sink

When a cell switches, its sink's drain moves between 0 V and its on-state voltage, and the sink's gate charge changes with it. The start point measures that charge in its one-cell kick bench, and here we check that figure against a second calculation that uses no transient, and against a hand estimate. The sink is the design point's `sg13_hv_nmos` of W 8.8 um, L 1.5 um, ng 1, with its gate at vbias 0.75966 V (`[bias] vbias_v`), at tt and 27 C.

## Sign convention

Qg is the charge on the sink's gate terminal. On turn-on the drain rises, Qg falls, and the difference leaves the gate for the vbias line, so vbias jumps up (+72 mV in the bench) and the charge drains through the driver. On turn-off the same charge flows back from the line into the gate. We report the returned charge Qg(0 V) - Qg(on), which is positive.

## Transient figure of the start point

The kick bench (`pacsink/templates/startpoint/kick.sp.j2`) loads one cell with its 1/255 share of the load (255 kOhm to AVDD, 21.6 fF) and of the vbias driver (255 kOhm from an ideal source at vbias), plus 3 fF of line. The current into the driver, (v(vbias) - v(drive)) / 255 kOhm, is integrated over 80 ns after the enable edge (`charge_on`) and over 80 ns after the opposite edge (`charge_off`). The driver's time constant on the line and the sink's gate is about 10 ns. In the start point's tt deck (build/startpoint/kick/tt_without, run again with measures of v(nsink) and of the kick at the window ends added), vbias is back within 0.11 mV of its value at the end of the turn-on window, which leaves under 0.01 fC on the line, and the sink's drain sits at 0.3960 V on and 4 uV off.

| figure | value | source |
|---|---|---|
| charge_on, without the cancelling device | +3.554 fC | `checks.r1_tt_without_cancel` of design/csdac8.toml (`python3 -m pacsink.startpoint`) |
| charge_off, without the cancelling device | -3.535 fC | same |
| charge_on, with the cancelling device (W 2.25 um, L 1.5 um) | -0.027 fC | `checks.r1_tt_with_cancel` |

## Second calculation from DC operating points

The deck `tests/cases/kick/gate_charge.sp.j2` first solves the cell switched on with the kick bench's load and finds the sink's drain at 0.39603 V. A lone sink of the same size, with its gate at vbias, then has its drain swept from 0 V to that voltage in 80 steps. PSP's `cgd` is intrinsic only, so the deck integrates `cgd + cgdol` over the drain voltage. This sum is -dQg/dVd, which an AC run confirms at both ends of the sweep from the gate current of a drain excitation (25.49 fF at 0 V and 3.498 fF at the on-state voltage, the same to four digits). The returned charge is therefore

    Qg(0) - Qg(Vd_on) = integral from 0 to Vd_on of (cgd + cgdol) dVd

| share | charge (fC) |
|---|---|
| channel (intrinsic cgd) | 2.152 |
| drain overlap (cgdol) | 1.405 |
| returned charge | 3.557 |

Halving or doubling the number of steps moves the figure by less than 0.02%. The transient figure lies 0.08% below it. Turn-off returns 3.535 fC, 0.6% below it, with the opposite sign as expected.

## Hand estimate

The kit gives the hv NMOS gate oxide as toxo 7.4256 nm with epsroxo 3.9 (`sg13g2_hv_nmos_psp` in sg13g2_moshv_parm.lib, multiplier 1.0 at mos_tt), so Cox is 4.65 fF/um2 and Cox W L is 61.4 fF. The overlap oxide has the same thickness, and lov is 63.9 nm.

With the drain at 0 V the channel is uniform. In saturation the inversion charge falls to 2/3 of that, and the depletion charge takes up (n - 1)/n of the change, so the gate gives up

    dQ_channel = Cox W L (Vgs - VT) / (3 n)

The start point's square-law fit gives VT = 0.5919 V and n = 1.358, so the overdrive is 0.168 V and dQ_channel is 2.53 fC. The sink runs in moderate inversion (gm/Id = 10.08 per volt at tt in the start point), where the EKV charge with the source charge qs = 1 / (n UT gm/Id) - 1 = 1.82 and the drain end pinched off gives

    dQ_channel = 2 Cox W L UT (qs^2 / 3 + qs / 2) / (qs + 1) = 2.27 fC

The drain overlap adds Cox W lov Vd_on = 2.62 fF x 0.396 V = 1.04 fC. The hand estimate is therefore 3.3 to 3.6 fC, within 10% of both simulations. The kit's cgdol is 3.5 fF rather than 2.6 fF, mostly because PSP adds the outer fringe capacitance to it (cfrw is 0.12 fF per um of width, about 1.1 fF here). That accounts for most of the gap between the hand overlap share (1.04 fC) and the simulated one (1.40 fC). The square law in turn overestimates the channel share (2.53 against 2.15 fC), so its total agrees better than its parts do.

## Agreement

| calculation | returned charge (fC) | against the transient |
|---|---|---|
| kick bench transient (start point) | 3.554 | reference |
| DC operating points, cgd + cgdol integrated | 3.557 | +0.08% |
| hand estimate, square law plus overlap | 3.56 | +0.3% |
| hand estimate, EKV plus overlap | 3.31 | -6.9% |

`python3 -m pytest -s tests/test_kick_charge.py` runs the DC calculation on the kit (0.2 s of ngspice, 0.3 s for the file on one core) and prints the figures above. It fails when the transient figure is more than 35% from the DC figure or has the opposite sign, when turn-off does not return the same charge the other way, when the AC run disagrees with cgd + cgdol by more than 1%, and when `checks.r1_tt_without_cancel`, one of its figures or `[bias] vbias_v` is missing from the design point. The hand estimate is held only to a factor of 2 of the DC figure.

The comparison covers the returned charge, its window and its sign. It does not cover the peak kick in mV, which depends on the edge timing and the line capacitance as well.
