# Monte Carlo of the unit cell's mismatch

The start point estimates the cell's current mismatch sigma(I)/I from the kit's Pelgrom coefficients of `sg13_hv_nmos` (A_VT 7 mV um, 0.5% um for the current factor, 3 nm for dW and dL), each gate-referred through the device's measured sensitivity. At tt, 27 C, DVDD 1.2 V and the output at 1.3 V the estimate is 1.945%, of which the sink contributes 1.944%. We compare it once with a Monte Carlo of one cell that draws its mismatch from the kit's own model sections.

## Method

The deck places the project's icell subcircuit once, as `xdut`, with row_n, prev_n and col_n at 0 V so the cell is on, DVDD at 1.2 V and the output held at 1.3 V. vcasc is vbias + 0.7 V (`vcasc_offset_v` of the start point's `[bias]`).

- vbias is found first without mismatch. A bisection of 40 operating points between 0.3 and 1.5 V, with the nominal sections `mos_tt` of cornerMOShv.lib and cornerMOSlv.lib, sets the current to the unit current of 7.8431 uA. A miss of more than 1e-4 of it stops the run with an error.
- Each sample is then one ngspice run with `mos_tt_mismatch` of both corner libraries, vbias and vcasc held at the servo's values, and its own seed. All cells of the matrix share one vbias, so the spread of their currents at that vbias is what the estimate predicts.
- The kit draws `delvto`, `factuo`, `w` and `l` of every hv and lv instance with `agauss` at parse time, one sigma per coefficient. The sink's `delvto` is printed with every sample as a check that the draws have the kit's size.
- Every run has its own folder and one thread, and two runs go in parallel. reltol is 1e-6 to keep solver error far below the spread.

The sigma is the sample standard deviation of the currents over their mean. Its 95% interval comes from the chi-square distribution with n - 1 degrees of freedom.

## Seeds

ngspice 45 takes the seed of the draws from `.option seed=N` in the deck. At the start point's vbias of 0.75966 V, two runs with seed 1 give exactly the same current (7.662944 uA) and seed 2 gives another (7.722594 uA). A `set rndseed=1` line in `.spiceinit` does not fix the draws, because two runs with it gave 7.791 and 8.023 uA.

Several samples could share one run. `reset` and `mc_source` reload the circuit and draw again, and after `setseed N` they reproduce the draws of `.option seed=N`, but with `.option seed` in the deck they draw the same values every time. We run one sample per ngspice run instead, so each sample stands on its own seed and deck. 200 samples take 23 to 30 s on two workers, depending on the load of the machine.

## Results

| figure | value |
|---|---|
| conditions | tt, 27 C, DVDD 1.2 V, output 1.3 V |
| vbias (servo, no mismatch) | 0.75964 V |
| vcasc | 1.45964 V |
| current without mismatch | 7.8431 uA |
| samples | 200 (seeds 1 to 200, none dropped) |
| mean current | 7.8537 uA |
| sigma(I)/I, Monte Carlo | 1.867% |
| 95% interval | 1.701% to 2.071% |
| sigma(I)/I, estimate (`[estimate.tt]`) | 1.945% |
| Monte Carlo over estimate | 0.960 (0.875 to 1.065) |
| sink delvto, sample sigma | 1.840 mV |
| sink delvto, kit (7 mV um over sqrt(8.8 x 1.5 um2)) | 1.927 mV |

The two agree. The estimate lies inside the 95% interval of the Monte Carlo. The sample's own sink threshold draws happen to come out 4.5% below the kit's sigma, which accounts for nearly all of the 4% by which the Monte Carlo falls below the estimate. The mean lies 0.14% above the current without mismatch, one standard error of the mean.

The test requires the ratio of the Monte Carlo sigma to the estimate to lie between 0.8 and 1.25. With 200 samples the sigma is known to 5% at one standard deviation, so a correct estimate stays inside the band by 4 to 5 standard deviations, while an estimate off by a factor of 2 (or of 1.4) falls outside. The same band applies to the sink's delvto draws against the kit's coefficient.

## Reproduction

The figures above came from

    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 build/venv/bin/python -m pacsink.montecarlo

which reads the start point and writes its runs to `build/montecarlo/`. `--samples`, `--seed`, `--workers` and `--design` change the run. The test file runs the same 200 seeds and checks the band:

    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 build/venv/bin/python -m pytest -q tests/test_montecarlo.py

It passed 26 tests in 27 s on two workers.
