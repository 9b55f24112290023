# Search cost

The table was made by `python -m pacsink.size --compare runs/search_cost.md --evaluations 120 --population 24 --batch 8 --jobs 8`. Both searches ran on the same problem with seed 1 and the same evaluation budget. Positions count evaluations from 0, and the chosen figures belong to the least infeasible point when a search found no feasible one.

| Method | Evaluations | First feasible at | Front complete at | Front size | Chosen feasible | Least violation | Reached at | area (um2) | c_dac (pF) | quiescent (uA) | full_scale (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nsga2 | 120 | none | none | 0 | no | 1.121 | 60 | 394.7 | 1.308 | 152.1 | 0.04424 |
| tpe | 120 | none | none | 0 | no | 0.9326 | 98 | 396.5 | 0.9473 | 194.1 | 0.04421 |
