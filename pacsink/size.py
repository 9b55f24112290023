"""pacsink size: search the unit cell and its vbias line over the corners, reduce, re-simulate."""

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from pacsink import design, ngspice, search, search_cost, sizing, startpoint, worst
from pacsink import kit as kits

BUILD = design.ROOT / "build" / "size"
RESIMULATION_TOLERANCE = 1e-3  # relative; a figure of the search must be found again within 0.1%
SEED = 1
EVALUATIONS = 480
POPULATION = 24
INFEASIBLE = 1  # exit status when no point meets every row
FAILED = 2  # exit status when the search or a run cannot be completed

# SEARCH VARIABLES
VARIABLES = (
    search.Variable("sink_w", 2.0, 20.0, 0.05, "um", "two fingers of 10 um at most; finger_fit keeps them under the tracks"),
    search.Variable("sink_l", 0.9, 4.0, 0.05, "um", "longer sinks load the vbias line past what a 1 kOhm driver settles"),
    search.Variable("switch_w", 1.0, 10.0, 0.05, "um", "the range over which the switch holds the sink's drain near 0.2 to 0.4 V"),
    search.Variable("cascode_w", 0.6, 8.0, 0.05, "um", "0.6 um is the narrowest finger the cell's wiring contacts"),
    search.Variable("cascode_l", startpoint.CASCODE_L_MIN_UM, 2.0, 0.05, "um",
                    "0.9 um or longer, so that the halved cascode of the cascode_half faults is a legal 0.45 um device"),
    search.Variable("cancel_ratio", 0.1, 0.5, 0.005, "", "cancelling width over sink width, at the sink's length"),
    search.Variable("vcasc_slope", 1.0, 2.0, 0.05, "",
                    "vcasc per volt of vbias, from one diode above vbias (1) to two stacked replica diodes (2)"),
    search.Variable("vcasc_offset", -0.3, 0.9, 0.01, "V", "vcasc at vbias = 0, set by the vcasc generator"),
    search.Variable("r_out", 150.0, 1000.0, 10.0, "Ohm", "the vbias driver's output resistance, 1 kOhm at most"),
)

# scale of each row's margin, in its own unit, so that shortfalls of different rows add up
SCALES = {"headroom": 50.0, "zout_corner": 108.0, "load_bow": 0.15, "compliance": 1.0, "unit_1v3": 0.0157,
          "sigma": 2.3, "c_dac": 1.0, "settling": 38.0, "vbias_residual": 0.1, "quiescent": 200.0,
          "row_fit": 1.0, "finger_fit": 1.0}

OBJECTIVES = (
    search.Objective("area", "area", 416.0, "um2"),
    search.Objective("c_dac", "c_dac", 1.0, "pF"),
    search.Objective("quiescent", "quiescent", 200.0, "uA"),
    search.Objective("full_scale", "full_scale_err", 10.0, "%"),
)


class SizeError(Exception):
    pass


# what ends a run with status FAILED and one line instead of a traceback
ERRORS = (search.SearchError, sizing.SizingError, SizeError, startpoint.StartpointError, kits.KitError,
          ngspice.SimulationError, design.DesignError, worst.WorstError)


def _setup(args, log=print):
    spec = startpoint.read_specification(args.limits)
    kit = kits.open_kit(spec.kit)
    base = design.load(args.start)
    return sizing.Evaluator(spec, kit, base, args.build, max(1, args.jobs), log=log), base


def constraints(evaluator):
    return [search.Constraint(row.bound.row, row.bound.row, row.bound.min, row.bound.max, SCALES[row.bound.row],
                              row.bound.unit) for row in evaluator.rows]


def start_values(base):
    """The start point as a vector of the search, moved inside the bounds."""
    cell = base["icell"]
    values = {
        "sink_w": cell["sink"]["w_um"], "sink_l": cell["sink"]["l_um"], "switch_w": cell["switch"]["w_um"],
        "cascode_w": cell["cascode"]["w_um"], "cascode_l": cell["cascode"]["l_um"],
        "cancel_ratio": cell["cancel"]["w_um"] / cell["sink"]["w_um"],
        "vcasc_slope": base["bias"].get("vcasc_slope", 1.0), "vcasc_offset": base["bias"]["vcasc_offset_v"],
        "r_out": 400.0,
    }
    return {variable.name: search.snap(variable, min(max(values[variable.name], variable.low), variable.high))
            for variable in VARIABLES}


def problem(evaluator, base):
    def evaluate(batch):
        points = [sizing.make_point(values, base) for values in batch]
        return [item.figures for item in evaluator.evaluate(points)]

    return search.Problem(list(VARIABLES), list(OBJECTIVES), constraints(evaluator), evaluate)


# RE-SIMULATION
def resimulate(evaluator, evaluated, worsts, root):
    """Render every worst case again and run it in a fresh folder without the cache.

    Returns one entry a row with the search's figure and the fresh one; SizeError when any
    differs by more than RESIMULATION_TOLERANCE."""
    root = Path(root)
    if root.exists():
        shutil.rmtree(root)
    point = evaluated.point
    conditions = {condition.name: condition for condition in sizing.dc_conditions(evaluator.spec)}
    corners = {condition.name: condition for condition in sizing.settle_conditions(evaluator.spec)}
    entries, failed = {}, []
    for name, item in worsts.items():
        bench = item.where.get("bench")
        if bench == "dc":
            condition = conditions[item.where["condition"]]
            run = _fresh(sizing.dc_job(evaluator.kit, point, condition, evaluator.numbers), root, evaluator.kit)
            fresh = sizing.dc_samples(run, point, evaluator.mismatch)[name]
        elif bench == "settle":
            corner = corners[item.where["condition"]]
            dc = _fresh(sizing.dc_job(evaluator.kit, point, conditions[sizing.condition_name(corner.name, corner.temp)],
                                      evaluator.numbers), root, evaluator.kit)
            job = sizing.settle_job(evaluator.kit, point, corner, item.where["direction"], item.where["cancel"],
                                    dc["vbias_v"], evaluator.numbers)
            run = _fresh(job, root, evaluator.kit)
            fresh = sizing.settle_samples(run, dc["gm_over_i"])[name]
        elif bench == "point":
            fresh = sizing.point_samples(point, evaluator.base_footprint)[name]
        else:
            raise SizeError(f"row {name}: worst case from an unknown bench {bench!r}")
        difference = abs(fresh - item.value) / max(abs(item.value), 1e-12)
        entries[name] = {"search": item.value, "resimulated": fresh, "difference": difference,
                         "agrees": difference <= RESIMULATION_TOLERANCE}
        if difference > RESIMULATION_TOLERANCE:
            failed.append(f"{name}: {item.value:.6g} in the search, {fresh:.6g} re-simulated")
    if failed:
        raise SizeError("re-simulation disagrees: " + "; ".join(failed))
    return entries


def _fresh(job, root, kit):
    return ngspice.run_job(job, root / job.name, kit).result


# REPORT
def worst_table(worsts, evaluator):
    about = {row.bound.row: row.about for row in evaluator.rows}
    table = {}
    for row in worst.table(worsts.values()):
        name = row.pop("row")
        table[name] = {**{k: v for k, v in row.items() if v is not None}, "about": about[name]}
    return table


def reported(evaluated, evaluator):
    """Figures that are reported and not searched on, each at its worst."""
    figures = {}
    for row in sizing.reported(evaluator.numbers):
        item = worst.reduce(row.bound, evaluated.samples.get(row.bound.row, []))
        figures[row.bound.row] = {"value": item.value, "unit": row.bound.unit, "limit": item.limit, "met": item.met,
                                  "about": row.about, **{k: v for k, v in item.where.items() if k != "bench"}}
    slowest = [(f"settling_{direction}", [s for s in evaluated.samples["settling"] if s.where["direction"] == direction])
               for direction in ("up", "down")]
    slowest += [(name, evaluated.samples.get(name, [])) for name in ("settling_without_cancel", "kick_peak_without_cancel")]
    for name, samples in slowest:
        if not samples:
            raise SizeError(f"no samples of {name} to report")
        item = max(samples, key=lambda sample: sample.value)
        figures[name] = {"value": item.value, **{k: v for k, v in item.where.items() if k != "bench"}}
    return figures


def design_point(evaluated, values, worsts, resimulated, evaluator, base):
    point = evaluated.point
    tt = sizing.condition_name("tt", 27.0)
    if tt not in evaluated.dc:
        raise SizeError(f"no DC run at {tt} for the design's bias")
    vbias = evaluated.dc[tt]["vbias_v"]
    offset = point["bias"]["vcasc_offset_v"]
    line = max(sample.value for sample in evaluated.samples["line_c"])
    return {
        "icell": point["icell"],
        "bias": {
            "unit_current_ua": round(evaluator.numbers["unit_current_ua"], 5),
            "vbias_v": round(vbias, 5),
            "vcasc_v": round(sizing.vcasc(point, vbias), 5),
            "vcasc_offset_v": offset,
            "vcasc_slope": sizing.vcasc_slope(point),
            "at": "tt, 27 C, DVDD 1.2 V, servoed at 2.3 V output",
        },
        "vbias_line": {"r_out_ohm": point["vbias_line"]["r_out_ohm"], "line_pf": round(line, 4)},
        "search": {"variables": values},
        "worst": design.rounded(worst_table(worsts, evaluator)),
        "resimulated": design.rounded(resimulated),
        "reported": design.rounded(reported(evaluated, evaluator)),
    }


def header(feasible):
    lines = ["Generated by pacsink.size from the start point, signoff/csdac8.limits.toml and the kit; do not edit.",
             "Regenerate with `make size`."]
    if not feasible:
        lines.append("No point met every row: this is the least infeasible point, and no design was written.")
    return "\n".join(lines)


# COMMAND
def run(args, log=print):
    evaluator, base = _setup(args, log)

    if args.values:
        values = design.load(args.values).get("search", {}).get("variables")
        if not isinstance(values, dict) or any(variable.name not in values for variable in VARIABLES):
            raise SizeError(f"{args.values}: no [search.variables] table with every variable of the search")
        result = None
        chosen_values = {variable.name: search.snap(variable, values[variable.name]) for variable in VARIABLES}
    else:
        result = search.search(problem(evaluator, base), args.seed, args.evaluations, args.population,
                               [start_values(base)], log)
        chosen_values = dict(result.chosen.values)

    # the chosen point again, with the runs that no search needs
    evaluated = evaluator.evaluate([sizing.make_point(chosen_values, base)], cancel=(True, False))[0]
    worsts = evaluator.worst_cases(evaluated)
    resimulated = resimulate(evaluator, evaluated, worsts, Path(args.build) / "resimulation")
    point = design_point(evaluated, chosen_values, worsts, resimulated, evaluator, base)
    feasible = all(item.met for item in worsts.values())
    return result, point, feasible, worsts, evaluator


def compare(args, argv):
    try:
        evaluator, base = _setup(args)
        rows = search_cost.compare(problem(evaluator, base), args.seed, args.evaluations, args.population, args.batch,
                                   [start_values(base)])
    except ERRORS as error:
        print(f"size: {error}", file=sys.stderr)
        return FAILED
    command = "python -m pacsink.size " + " ".join(argv if argv is not None else sys.argv[1:])
    Path(args.compare).parent.mkdir(parents=True, exist_ok=True)
    Path(args.compare).write_text(search_cost.markdown(rows, command))
    print(f"size: wrote {args.compare}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink size")
    parser.add_argument("--out", default=str(design.DESIGN_FILE))
    parser.add_argument("--infeasible-out", default=str(BUILD / "least_infeasible.toml"))
    parser.add_argument("--start", default=str(design.STARTPOINT_FILE))
    parser.add_argument("--limits", default=str(startpoint.LIMITS_FILE))
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--evaluations", type=int, default=EVALUATIONS)
    parser.add_argument("--population", type=int, default=POPULATION)
    parser.add_argument("--values", default=None, help="evaluate the variables of a written design point, no search")
    parser.add_argument("--compare", default=None, metavar="TABLE",
                        help="run NSGA-II and TPE on the same problem and write their cost as a markdown table")
    parser.add_argument("--batch", type=int, default=8, help="TPE trials a batch, with --compare")
    parser.add_argument("--report", default=None, metavar="FILE", help="write a markdown record of the run")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at a time")
    args = parser.parse_args(argv)

    begin = time.monotonic()
    if args.compare:
        return compare(args, argv)
    try:
        result, point, feasible, worsts, evaluator = run(args)
        if feasible:
            path = design.save(point, header(True), args.out)
        else:
            path = design.save(point, header(False), args.infeasible_out)
    except ERRORS as error:
        print(f"size: {error}", file=sys.stderr)
        return FAILED
    elapsed = time.monotonic() - begin
    for name, item in worsts.items():
        state = "met" if item.met else "VIOLATED"
        where = item.where.get("condition", "every condition")
        print(f"size: {name:15s} {item.value:10.4g} {item.kind} {item.limit:g}, margin {item.margin:+.4g} at {where}: {state}")
    print(f"size: {evaluator.count} ngspice runs in {elapsed:.0f} s, {evaluator.workers} at a time")
    if args.report:
        command = "python -m pacsink.size " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(record(command, args, result, point, worsts, evaluator, elapsed, path))
    if not feasible:
        violated = ", ".join(name for name, item in worsts.items() if not item.met)
        print(f"size: no point meets every row; the least infeasible one violates {violated}; written to {path}",
              file=sys.stderr)
        return INFEASIBLE
    print(f"size: wrote {path}")
    return 0


def record(command, args, result, point, worsts, evaluator, elapsed, path):
    """A short markdown record of one run of the command."""
    path = design.relative(path)
    lines = ["# Sizing run", "", f"Made by `{command}` in {elapsed:.0f} s with {evaluator.workers} ngspice runs at a time "
             f"({evaluator.count} runs, the rest from the cache). The point was written to `{path}`.", ""]
    if result is not None:
        least = search.least_infeasible(result.evaluations)
        lines += [f"NSGA-II with seed {result.seed} evaluated {len(result.evaluations)} points. "
                  + (f"The first feasible point was evaluation {result.first_feasible}, and the front holds "
                     f"{len(result.front)} points." if result.feasible else
                     f"None met every row. The least violation, {least.violation:.4g}, was reached at evaluation "
                     f"{least.index}."), ""]
    lines += ["| variable | value |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in point["search"]["variables"].items()]
    lines += ["", "| row | worst | limit | margin | where | met | re-simulated |", "|---|---|---|---|---|---|---|"]
    for name, item in worsts.items():
        where = " ".join(str(item.where[key]) for key in ("condition", "direction") if key in item.where) or "point"
        again = point["resimulated"][name]["resimulated"]
        lines.append(f"| {name} | {item.value:.4g} | {item.kind} {item.limit:g} | {item.margin:+.4g} | {where} | "
                     f"{'yes' if item.met else 'no'} | {again:.4g} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
