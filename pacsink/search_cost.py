from pacsink.search import least_infeasible, search, search_tpe


def _row(problem, result):
    least = least_infeasible(result.evaluations)
    return {
        "least_violation": least.violation,
        "least_at": least.index,
        "method": result.method,
        "seed": result.seed,
        "evaluations": len(result.evaluations),
        "first_feasible": result.first_feasible,
        "front_complete": result.front_complete,
        "front_size": len(result.front),
        "feasible": result.feasible,
        "chosen": {row.name: result.chosen.figures[row.figure] for row in problem.objectives},
        "units": {row.name: row.unit for row in problem.objectives},
    }


def compare(problem, seed, evaluations, population, batch, initial=(), log=print):
    """Both searches on one problem with one seed, one start and one evaluation budget."""
    results = [
        search(problem, seed, evaluations, population, initial, log=log),
        search_tpe(problem, seed, evaluations, initial, batch=batch, log=log),
    ]
    return [_row(problem, result) for result in results]


def _count(value):
    return "none" if value is None else str(value)


def markdown(rows, command):
    if not rows:
        raise ValueError("no search to tabulate")
    names = list(dict.fromkeys(name for row in rows for name in row["chosen"]))
    units = {name: unit for row in rows for name, unit in row["units"].items()}
    seeds = sorted({row["seed"] for row in rows})

    headings = ["Method", "Evaluations", "First feasible at", "Front complete at", "Front size", "Chosen feasible",
                "Least violation", "Reached at"]
    headings += [f"{name} ({units[name]})" if units.get(name) else name for name in names]
    lines = [
        "# Search cost",
        "",
        f"The table was made by `{command}`. Both searches ran on the same problem with seed "
        f"{', '.join(map(str, seeds))} and the same evaluation budget. Positions count evaluations from 0, "
        "and the chosen figures belong to the least infeasible point when a search found no feasible one.",
        "",
        "| " + " | ".join(headings) + " |",
        "|" + "|".join("---" for _ in headings) + "|",
    ]
    for row in rows:
        cells = [
            row["method"],
            str(row["evaluations"]),
            _count(row["first_feasible"]),
            _count(row["front_complete"]),
            str(row["front_size"]),
            "yes" if row["feasible"] else "no",
            f"{row['least_violation']:.4g}",
            str(row["least_at"]),
        ]
        cells += [f"{row['chosen'][name]:.4g}" if name in row["chosen"] else "" for name in names]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
