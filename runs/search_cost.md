# Search cost

The table was made by `python -m pacsink.size --compare runs/search_cost.md --evaluations 120 --population 24 --batch 8 --jobs 8`. Both searches ran on the same problem with seed 1 and the same evaluation budget. Positions count evaluations from 0, and the chosen figures belong to the least infeasible point when a search found no feasible one.

| Method | Evaluations | First feasible at | Front complete at | Front size | Chosen feasible | Least violation | Reached at | area (um2) | c_dac (pF) | quiescent (uA) | full_scale (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nsga2 | 120 | none | none | 0 | no | 0.8178 | 117 | 399.3 | 0.92 | 194.1 | 0.0648 |
| tpe | 120 | none | none | 0 | no | 0.8779 | 107 | 404 | 1.08 | 199.9 | 0.05663 |
