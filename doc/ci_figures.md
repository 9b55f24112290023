# CI figures

The unit cell is the only built cell, so these figures cover the start point, its netlists and layouts, the tests and a sign-off of icell and icell_dummy. They come from two runs of `bash .ci/run` on clean clones of commit 6d50663 with an empty HOME, one on all 8 cores of this machine and one restricted to 2 of them with `taskset -c 6,7`, the core count a later CI machine may have.

## Stage times

| stage | 8 cores | 2 cores |
|---|---|---|
| system packages | 0 s | 0 s |
| python packages (already installed) | 7 s | 6 s |
| start point (593 ngspice runs) | 29 s | 66 s |
| netlists | 0 s | 0 s |
| layouts | 1 s | 1 s |
| benches (rendering) | 0 s | 0 s |
| tests (159) | 6 s | 5 s |
| signoff | 7 s | 19 s |
| total | 50 s | 97 s |

On a new machine the python packages stage also downloads numpy, scipy, pymoo, optuna and their dependencies, which this machine already held. Installing them into an empty virtual environment and running the tests there (`make test PYTHON=VENV/bin/python`) took 34 s. The sign-off's DRC takes about 5 s of its time, and the 90 runs of the unit-cell benches (10 rows, 3 corners, 3 temperatures) about 4 s on 8 cores.

## Unit cell

| figure | value |
|---|---|
| site (width x height) | 20.0 um x 20.0 um |
| area | 400 um2 (the stretch bound is 416 um2 per cell site) |
| extracted devices | 14 (13 in the schematic, the cascode's two fingers extracted apart) |
| extracted resistors | 83 (parasitics = "rc") |
| extracted capacitors | 159 |
| wiring capacitance | 65.3 fF in all (signoff's icell.wiring_fF) |
| iout wiring | 2.56 fF, of which 2.1 fF is the cell's 20 um of Metal4 collector |

The resistor and capacitor counts were read from the netlist that signoff's pex wrote in the 2-core run (the 8-core run gave the same). The wiring figures come from the layout note's extraction with parasitics = "c".

## Set-up on the distribution's Python

The Makefile now makes its own environment in build/venv from the first Python 3.11 on PATH. Two runs of `bash .ci/run` on clean clones of commit e724f87, each with an empty HOME and `CI=true`, ran at the same time on the 8 cores of this machine, so their times are longer than a lone run's.

| stage | `env -i PATH=/usr/local/bin:/usr/bin:/bin` | ordinary PATH |
|---|---|---|
| interpreter chosen | /usr/bin/python3.11 (python3 is 3.13) | pyenv's python3.11 (3.11.7) |
| python packages (new venv, every package downloaded) | 36 s | 47 s |
| start point | 43 s | 41 s |
| netlists, layouts, benches | 1 s | 2 s |
| tests | 6 s (170 passed) | 6 s (170 passed) |
| signoff | 9 s | 8 s |
| total | 96 s | 104 s |

Both ended with SIGNOFF OPEN and exit 0, and both HOME folders were still empty afterwards. An strace of `make install` on a third clone showed no file written outside the clone. pip runs `rustc --version` for its user agent, and on the ordinary PATH that is rustup's proxy, which writes its settings under RUSTUP_HOME, so the install points RUSTUP_HOME and TMPDIR into build/.

## With the sizing tool

Two runs of `bash .ci/run` on clean clones of commit 35f63a4, each with an empty HOME and `CI=true`, at the same time on separate cores of this machine: one under `taskset -c 0-5` with `env -i PATH=/usr/local/bin:/usr/bin:/bin`, one under `taskset -c 6,7` with the ordinary PATH. Both ended with SIGNOFF OPEN and exit 0.

| stage | 6 cores | 2 cores |
|---|---|---|
| python packages (new venv) | 35 s | 44 s |
| start point | 32 s | 73 s |
| size record (21 runs and the re-simulation of 12 worst cases) | 9 s | 15 s |
| netlists, layouts, benches | 1 s | 1 s |
| tests (369) | 68 s | 76 s |
| signoff (with the worst_swapped fault) | 11 s | 29 s |
| total | 156 s | 238 s |

The tests now hold one evaluation of the start point with its re-simulation and a two-point run of `pacsink size` (about 20 s on 2 cores) and the 200-sample Monte Carlo of one cell (about 27 s). The search itself does not run in CI: `make size` took 757 s for 480 evaluations on 8 cores (the sizing run record).

## After the redraw of the unit cell

Two runs of `bash .ci/run` on clean clones of commit 1bfd1c6, each with an empty HOME and `CI=true`, at the same time on separate cores: one under `taskset -c 0-5` with `env -i PATH=/usr/local/bin:/usr/bin:/bin`, one under `taskset -c 6,7` with the ordinary PATH (a 40 s test run of the sizing tests shared cores 6 and 7 for part of it). Both ended with SIGNOFF OPEN and exit 0, and both HOME folders stayed empty.

| stage | 6 cores | 2 cores |
|---|---|---|
| python packages (new venv) | 34 s | 50 s |
| start point | 23 s | 49 s |
| size record | 8 s | 12 s |
| netlists, layouts, benches | 0 s | 1 s |
| tests (453 passed, 4 listed misses) | 58 s | 62 s |
| signoff (icell and icell_dummy, 25 spec items, the worst_swapped fault) | 10 s | 18 s |
| total | 133 s | 192 s |

The start point is faster than before because its first sink candidate now meets the cascode choice.

## With the sized design point

Two runs of `bash .ci/run` on clean clones of commit 01f9ab8, each with an empty HOME and `CI=true`, at the same time: one under `taskset -c 0-5` with `env -i PATH=/usr/local/bin:/usr/bin:/bin`, one under `taskset -c 6,7` with the ordinary PATH. Both ended with SIGNOFF OPEN and exit 0, and both HOME folders stayed empty.

| stage | 6 cores | 2 cores |
|---|---|---|
| python packages (new venv) | 25 s | 31 s |
| start point | 21 s | 46 s |
| size record (the design point evaluated again and re-simulated) | 7 s | 10 s |
| netlists, layouts, benches | 0 s | 1 s |
| tests (463 passed, 4 listed misses) | 48 s | 53 s |
| signoff | 9 s | 18 s |
| total | 110 s | 159 s |

## After the Vbias generator's live-state repair

One run of `bash .ci/run` on a clean clone of commit 7d35972 with `env -i PATH=/usr/local/bin:/usr/bin:/bin`, an empty HOME and `CI=true`, under `taskset -c 0,1` and `/usr/bin/time -v`. A second clone ran the same way on cores 2 and 3 at the same time. It ended with SIGNOFF OPEN and exit 0, and the HOME folder stayed empty.

| stage | 2 cores |
|---|---|
| python packages (new venv) | 25 s |
| start point | 43 s |
| size record (both stages) | 82 s |
| netlists, layouts, benches | 1 s |
| tests (717 passed, 4 listed misses) | 74 s |
| signoff (icell, icell_dummy and vbias, 39 spec items, the worst_swapped fault) | 1,568 s |
| total | 1,793 s |

The whole run took 3,386 CPU-seconds of user time and 39 of system time. The generator's benches took 3,076 of them: each of its 66 run folders was timed from its deck to its newest file, with one run a core, by

    cd build/signoff/csdac8/spec && for d in vbias_*/*/; do echo $(( $(stat -c %Y $(ls -td $d* | head -1)) - $(stat -c %Y ${d}run.sp) )); done | awk '{t += $1} END {print t}'

The spec check's 1,564 s on 2 cores is 3,128 CPU-seconds, which that sum and the unit cell's 29 account for. The start-up bench's 9 runs are 2,595 of the 3,076, against the 900 that the architecture's CI table gives the generator's benches (the Vbias generator's design note, section CI cost, and `pacsink:budget:vbias_ci_cost`).

The second clone was of commit 0d05e75, which adds the tests for the surviving mutants and registers the nine mutant patches with the sign-off's faults check. It ended with SIGNOFF OPEN and exit 0 in 1,880 s on cores 2 and 3 (3,522 CPU-seconds of user time): tests 74 s (781 passed, 4 listed misses) and signoff 1,650 s, of which the faults check took 82 s for its 10 patched copies.
