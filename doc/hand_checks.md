# Hand checks of the start point

The start point writes three kinds of figure that the sign-off does not simulate again and that no other test recomputes: the capacitance one cell puts on iout, the gate capacitance of the vbias line, and the square-law fit of the hv NMOS. We compare each with a hand calculation from the kit's model parameters at one point of the design. The comparison must be tight enough to catch a factor of 2 or a swapped edge or sense. The design is the current design point (sink 6.8/1.5 um, cascode 3.0/0.9 um with ng = 2, all `sg13_hv_nmos`).

Design-point figures come from `python3 -m pacsink.startpoint` (`make startpoint`), which writes design/startpoint.toml. Hand figures and the kit runs below come from `python3 -m pytest -s tests/test_hand_checks.py`. The file runs three single-device or single-cell operating points on the kit and takes under 1 s on one core.

Every kit parameter is read from the model files (`sg13g2_hv_nmos_psp` in sg13g2_moshv_parm.lib, its corner multipliers in cornerMOShv.lib, the subcircuit defaults in sg13g2_moshv_mod.lib). The oxide figures come from the model-card reader of pacsink.kit.

## Per-cell iout capacitance

The start point computes the iout capacitance of a cell as `cjd + cgdol + max(cdd, 0)` of the cascode, from the operating point of its one-cell DC deck (`iout_cap()` in pacsink/startpoint.py, figures `cjd_cascode`, `cgdol_cascode` and `cdd_cascode` of templates/startpoint/cell_dc.sp.j2). It is worst at `r3_hot` (ss, 125 C, DVDD 1.08 V, iout at 0.77 V), where `checks.iout_cap.worst_ff` is 1.874 fF against the 2 fF budget. `checks.r3_cold` gives the figure at ss and -40 C. Each of these run tables also stores the figure in two parts:

| key | kit terms |
|---|---|
| `iout_cap_ff` | cjd + cgdol + max(cdd, 0) |
| `iout_junction_overlap_ff` | cjd + cgdol |
| `iout_intrinsic_ff` | max(cdd, 0) |

The hand model covers the junction, the overlap and the fringe. We hold `iout_junction_overlap_ff` to it at the worst run and at both R3 runs, and we check that `iout_cap_ff` is the sum of the two parts within the rounding of the design point (four significant digits), with the intrinsic part not negative and below the junction-and-overlap part.

**Drain geometry.** The cascode is 3.0/0.9 um with two fingers, and its drain is the shared middle diffusion. The kit's pre-layout drain for even ng is W/ng wide and z2 = 0.38 um long, so

    AD = 1.5 um x 0.38 um = 0.57 um2
    PD = 2 (1.5 + 0.38) um = 3.76 um

which matches the drawn cell, where the middle diffusion of the cascode measures 0.38 x 1.5 um. The model runs with swjuncap = 3, which takes the gate edge (2 x 1.5 = 3.0 um) out of PD, so 0.76 um of the perimeter is STI edge.

**Junction.** JUNCAP2 has three components, each C = Cjor x size x (Vbir / (Vbi(T) + Vr))^P, where Vbi(T) follows from Vbir at trj = 21 C with the Varshni bandgap of the model.

| component | Cjor at tt | Vbir (V) | P | Vbi at 125 C (V) | factor at Vr = 0.77 V, 125 C |
|---|---|---|---|---|---|
| bottom | 0.8586 fF/um2 | 0.7437 | 0.2742 | 0.537 | 0.857 |
| STI edge | 0.0246 fF/um | 1.597 | 0.1657 | 1.760 | 0.927 |
| gate edge | 0.0138 fF/um | 0.6629 | 0.1451 | 0.745 | 0.887 |

At ss every Cjor is 1.08 times its tt value. The drain sits at the output voltage against the grounded substrate, so it is reverse biased by 0.77 V. At ss and 125 C the junction falls from 0.642 fF at 0 V to 0.511 fF there (bottom 0.453, STI edge 0.019, gate edge 0.040), and at -40 C it is 0.486 fF. At higher outputs it falls further, so 0.77 V is the worst case.

**Overlap.** The overlap oxide is toxovo = 7.4256 nm (x 1.04 at ss) with epsroxo 3.9, and lov is 63.87 nm, which gives 0.297 fF per um of width at tt and 0.286 fF/um at ss. Over W = 3.0 um that is 0.857 fF at ss. PSP adds the outer fringe capacitance to cgdol, with cfrw = 1.2e-16/ng F per um of finger width, so 0.18 fF for the cascode. The gate sits at vcasc (1.475 V at `r3_hot`, 1.573 V at `r3_cold`) and the drain at 0.77 V, so the n+ overlap is accumulated and we take the full oxide capacitance.

| point | junction (fF) | overlap + fringe (fF) | hand (fF) | cjd + cgdol (fF) | apart | max(cdd, 0) (fF) | total (fF) | apart |
|---|---|---|---|---|---|---|---|---|
| `r3_hot`, ss 125 C (worst) | 0.511 | 1.037 | 1.548 | 1.496 | -3.4% | 0.379 | 1.874 | +21.1% |
| `r3_cold`, ss -40 C | 0.486 | 1.037 | 1.522 | 1.491 | -2.1% | 0.238 | 1.728 | +13.5% |

The same deck run again at `r3_hot` splits the figure into cjd 0.514 fF (+0.6% from the hand junction), cgdol 0.981 fF (-5.3% from the hand overlap and fringe) and cdd 0.379 fF, which sum to 1.875 fF. The overlap runs 5% below the oxide figure, because PSP takes it over a finger width 30 nm narrower than drawn (wot and dwq) and because the n+ overlap is not fully accumulated with 0.7 V between gate and drain.

**Listed miss.** The full figure lies 13.5% (`r3_cold`) and 21.1% (`r3_hot`, the worst run) above the hand total, past the bound. The hand total has no cdd, because the channel's drain charge does not move with the drain in saturation. The 0.9 um cascode sits near its knee at 0.77 V (vds 0.266 V against vdss 0.248 V at `r3_hot`, 0.206 V against 0.159 V at `r3_cold`), where its cdd is still 0.24 to 0.38 fF. We keep the comparison of the full figure in the file with its bound unchanged and mark its three cases (worst, `r3_cold`, `r3_hot`) as expected failures (strict), so they report as xfailed and fail the run if they start to pass.

The bound is 10%. Taking the outer source junction (1.02 um2, 7.36 um) in place of the drain's gives a hand total of 1.994 fF at `r3_hot`, so cjd + cgdol lies 25% below it (23.5% at `r3_cold`) and the kit's cjd lies 46% below the source junction alone. A junction left out on either side puts the two 36% or 44% apart. All of these fail. Note that the full figure would not catch the swapped junction at `r3_hot`, where it lies only 6% below the swapped hand total.

## Vbias line gate capacitance

`sizing.vbias_line_intrinsic_pf` is the `cgg` of the sink in the start point's tt run (`sigma_tt`: tt, 27 C, DVDD 1.2 V, iout 1.3 V), times the 288 sites of the matrix. For the 6.8/1.5 um sink it reads 7.909 pF. `sizing.vbias_line_gate_pf` adds the overlaps `cgsol` and `cgdol` and reads 9.487 pF.

The hand estimate takes Cox = 3.9 e0 / 7.4256 nm = 4.650 fF/um2, so Cox W L = 47.43 fF for the sink. In saturation the channel holds 2/3 of that, 31.62 fF, and 288 sinks give 9.107 pF. The design-point figure is 13.2% below this, because the sink runs in moderate inversion, where the inversion charge is not yet fully formed and the intrinsic gate capacitance stays below the strong-inversion limit of 2/3 Cox W L. The bound is 30%, which still catches Cox W L in place of 2/3 of it (+50%).

The hand estimate with overlaps does not agree as well, and the reason is in the figure rather than in the hand calculation. PSP's `cgg` is the intrinsic gate capacitance only, while the overlap and the outer fringe are reported apart as `cgsol` and `cgdol`, and the gate-bulk overlap is not reported at all. The line also charges those.

| per sink | hand (fF) | kit at bias.vbias_v (fF) |
|---|---|---|
| intrinsic | 31.62 (2/3 Cox W L) | 27.46 (cgg) |
| source and drain overlap with fringe | 2 x 6.8 um x (0.297 + 0.12) fF/um = 5.67 | 6.05 (cgsol + cgdol), +6.7% |
| gate-bulk overlap | 0.2522 fF/um x 1.5 um = 0.38 | not reported, hand figure used |
| line of 288 sinks | 10.85 pF | 9.60 pF |

The line therefore carries about 9.6 pF of sink gates, 21% more than the intrinsic 7.909 pF. The start point reports both, the intrinsic part as `sizing.vbias_line_intrinsic_pf` (which the test checks) and the sum with the overlaps as `sizing.vbias_line_gate_pf` (9.487 pF, without the gate-bulk overlap). These figures come from `pytest -s tests/test_hand_checks.py -k vbias_line` on the start point of commit b53bdd3.

## Square-law fit

`kit.fit` gives VT = 0.5919 V and k' = 94.59 uA/V2 for the hv NMOS of W/L = 2/2 um at Vds = 1 V, tt and 27 C. The start point fits the square root of the drain current from a DC sweep over Vgs 0.85 to 1.15 V (templates/startpoint/fit.sp.j2). At Vgs = 1.0 V the square law gives

    Id = k'/2 (W/L) (Vgs - VT)^2 = 47.30 uA/V2 x (0.4081 V)^2 = 7.877 uA

A fresh operating point of the same device at Vgs = 1.0 V and Vds = 1.0 V (tests/cases/handcheck/fit_point.sp.j2) gives 7.809 uA, 0.9% below the hand figure. The bound is 10%, which is 20 mV of VT at this overdrive and catches k' taken as mu Cox without its factor of 1/2 (or with it twice).

## Summary

| figure | hand | design point or kit | apart | bound |
|---|---|---|---|---|
| iout capacitance, cjd + cgdol, worst (ss, 125 C, 0.77 V) | 1.548 fF | 1.496 fF | -3.4% | 10% |
| iout capacitance, total, worst (listed miss) | 1.548 fF | 1.874 fF | +21.1% | 10% |
| vbias line gate capacitance, intrinsic | 9.107 pF | 7.909 pF | -13.2% | 30% |
| square-law current at Vgs 1.0 V, Vds 1.0 V | 7.877 uA | 7.809 uA (kit) | -0.9% | 10% |

Each comparison fails when the figure lies past its bound on either side, when it has the opposite sign, and when the figure, its run or the kit parameter it needs is missing or not a number. The junction check also refuses a forward-biased drain, an odd finger count (a drain at the device edge) and a model whose swjuncap or swjunasym would change the split of the perimeter. The split check refuses a total that is not the sum of its parts and an intrinsic part that is negative or not below the junction-and-overlap part.
