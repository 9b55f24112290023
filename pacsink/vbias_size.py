"""pacsink vbias_size: search the Vbias generator's output stages and trim over the corners, reduce, re-simulate."""

import argparse
import copy
import hashlib
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pacsink import design, ngspice, search, sizing, startpoint, vbias_benches, worst
from pacsink import kit as kits
from pacsink.cells import icell, vbias

BUILD = design.ROOT / "build" / "vbias_size"
TEMPLATES = "vbias_sizing"
SEED = 1
EVALUATIONS = 36
POPULATION = 12
RESIMULATION_TOLERANCE = 1e-3
INFEASIBLE = 1
FAILED = 2

# BUDGETS
PHASE_MARGIN_MIN_DEG = 45.0
KICK_MAX_MV = 0.4
KICK_MAX_LSB = 0.1  # the vbias driver's share of the settling band, referred to 255 cells
QUIESCENT_MAX_UA = 200.0
FULL_SCALE_MA = 2.0
LOOP_SETTINGS = (0, 4, 7)
NOMINAL_SETTING = 4
FINGER_MAX_UM = 10.0
GRID_UM = 0.01  # finger widths, so that w / ng stays on the layout grid
FAILED_FIGURES = {"pm_bandgap": 0.0, "pm_replica": 0.0, "pm_vbias_stage": 0.0, "pm_vcasc_stage": 0.0,
                  "kick_mv": 10.0, "kick_lsb": 10.0, "quiescent": 1000.0, "full_scale_err": 100.0}

# loop-gain sweep
AC = {"points": 40, "low": 100.0, "high": 1e9}
LINE_VBIAS_F = vbias_benches.LINE_VBIAS_PF * 1e-12
LINE_VCASC_F = vbias_benches.LINE_VCASC_PF * 1e-12

# setting steps of the loop report: into each setting from the one below it, and 1 to 0
SETTING_STEPS = (*((setting - 1, setting) for setting in range(1, 8)), (1, 0))
OVERSHOOT_MAX_PCT = 25.0  # the vbias_overshoot row of signoff/vbias.toml
OVERSHOOT_TABLE = "overshoot_dc.txt"

# SEARCH VARIABLES
VARIABLES = (
    search.Variable("stage_ua", 20.0, 120.0, 2.0, "uA", "standing current of the vbias stage, an nbias mirror"),
    search.Variable("drain_l", 20.0, 200.0, 1.0, "um", "the vbias follower's drain resistor; sets its current"),
    search.Variable("follower_w", 4.0, 40.0, 0.5, "um", "vbias follower, 0.5 um long"),
    search.Variable("shunt_w", 5.0, 60.0, 1.0, "um", "vbias shunt PMOS, 0.45 um long"),
    search.Variable("casc_ua", 8.0, 60.0, 2.0, "uA", "standing current of the vcasc stage, an nbias mirror"),
    search.Variable("casc_drain_l", 10.0, 60.0, 1.0, "um", "segment of the vcasc follower's drain resistor (10 segments)"),
    search.Variable("trim_l", 20.0, 45.0, 0.1, "um", "trim segment of the conversion resistor; centres the full scale"),
)

# scale of each row's margin, in its own unit
SCALES = {"pm_bandgap": 45.0, "pm_replica": 45.0, "pm_vbias_stage": 45.0, "pm_vcasc_stage": 45.0,
          "kick_mv": KICK_MAX_MV, "kick_lsb": KICK_MAX_LSB, "quiescent": QUIESCENT_MAX_UA}

ROWS = (
    *(worst.Bound(f"pm_{name}", min=PHASE_MARGIN_MIN_DEG, unit="deg") for name in vbias.LOOPS),
    worst.Bound("kick_mv", max=KICK_MAX_MV, unit="mV"),
    worst.Bound("kick_lsb", max=KICK_MAX_LSB, unit="LSB"),
    worst.Bound("quiescent", max=QUIESCENT_MAX_UA, unit="uA"),
)
ABOUT = {
    "pm_bandgap": "phase margin of the bandgap loop at settings 0, 4 and 7",
    "pm_replica": "phase margin of the replica loop with the whole vbias line, settings 0, 4 and 7",
    "pm_vbias_stage": "phase margin of the vbias stage's local loop",
    "pm_vcasc_stage": "phase margin of the vcasc stage's local loop",
    "kick_mv": "vbias error 35 ns after a full-scale step of the matrix model, either way",
    "kick_lsb": "that error as output current of 255 cells",
    "quiescent": "generator's AVDD current, largest over settings 0, 4 and 7",
}

OBJECTIVES = (
    search.Objective("quiescent", "quiescent", QUIESCENT_MAX_UA, "uA"),
    search.Objective("kick_lsb", "kick_lsb", KICK_MAX_LSB, "LSB"),
    search.Objective("full_scale", "full_scale_err", 10.0, "%"),
)


class SizeError(Exception):
    pass


ERRORS = (search.SearchError, SizeError, startpoint.StartpointError, kits.KitError, ngspice.SimulationError,
          design.DesignError, worst.WorstError, vbias_benches.BenchError, vbias_benches.FigureError)


# DESIGN POINT
def fingers(width):
    """Finger count and total width: fingers of at most FINGER_MAX_UM on the kit's grid."""
    count = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    finger = round(width / count / GRID_UM) * GRID_UM
    return count, round(finger * count, 6)


def make_sizes(values, start):
    sizes = copy.deepcopy(start)
    for name, width in (("Msink", values["stage_ua"]), ("Mfollower", values["follower_w"]),
                        ("Mshunt", values["shunt_w"]), ("Mcasc_sink", values["casc_ua"])):
        count, total = fingers(width)
        sizes[name]["w_um"] = total
        sizes[name]["ng"] = count
    sizes["Rdrain"]["l_um"] = float(values["drain_l"])
    sizes["Rcasc_drain"]["l_um"] = float(values["casc_drain_l"])
    sizes["Rconvert_trim"]["l_um"] = float(values["trim_l"])
    return sizes


def start_values(start):
    values = {
        "stage_ua": start["Msink"]["w_um"], "drain_l": start["Rdrain"]["l_um"],
        "follower_w": start["Mfollower"]["w_um"], "shunt_w": start["Mshunt"]["w_um"],
        "casc_ua": start["Mcasc_sink"]["w_um"], "casc_drain_l": start["Rcasc_drain"]["l_um"],
        "trim_l": start["Rconvert_trim"]["l_um"],
    }
    return {variable.name: search.snap(variable, min(max(values[variable.name], variable.low), variable.high))
            for variable in VARIABLES}


def with_sizes(cell_point, sizes):
    point = copy.deepcopy(cell_point)
    point["vbias"] = sizes
    return point


def _key(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# DECKS
def _number(value):
    return f"{value:.6g}"


def loop_job(kit, point, corner, cells, settings=LOOP_SETTINGS):
    deck = ngspice.render(
        "loop.sp.j2", TEMPLATES, title=f"{corner.name}, {corner.temp:g} C", fmt=_number,
        libraries=kit.block_lines(corner.process, corner.extreme), temp=corner.temp, cells=cells,
        probe_ports=vbias.probe_ports(), loops=vbias.LOOPS, vbias=point["bias"]["vbias_v"],
        vcasc=point["bias"]["vcasc_v"], vbg=vbias_benches.BANDGAP_V, cells_on=vbias_benches.CELLS,
        optran=ngspice.SETTLED_TRANSIENT_OP,
        line_vbias_f=LINE_VBIAS_F, line_vcasc_f=LINE_VCASC_F, load_ohm=vbias_benches.CELLS * vbias_benches.LOAD_OHM,
        avdd=corner.avdd, dvdd=corner.dvdd, settings=settings, **AC)
    figures = [f"pm_s{s}_{name}_deg" for s in settings for name in vbias.LOOPS]
    figures += [f"iavdd_s{s}_ua" for s in settings] + [f"ifs_s{s}_ma" for s in settings]
    return ngspice.Job(name=f"loop_{corner.name}", deck=deck, figures=tuple(figures))


def overshoot_name(low, high):
    return f"overshoot_s{low}_s{high}_pct"


def overshoot_file(low, high):
    return f"overshoot_{low}_{high}.txt"


def overshoot_job(kit, point, condition, cells, steps=SETTING_STEPS):
    """Steps of vbias on the sign-off bench's matrix model, one transient for each change of setting."""
    deck = ngspice.render(
        "overshoot.sp.j2", TEMPLATES, title=f"{condition.name}, {condition.temp:g} C", fmt=_number,
        libraries=kit.block_lines(condition.process, condition.extreme), temp=condition.temp, cells=cells,
        vbias=point["bias"]["vbias_v"], vcasc=point["bias"]["vcasc_v"], vbg=vbias_benches.BANDGAP_V,
        cells_on=vbias_benches.CELLS, line_vbias_f=LINE_VBIAS_F, line_vcasc_f=LINE_VCASC_F,
        load_ohm=vbias_benches.CELLS * vbias_benches.LOAD_OHM, load_f=vbias_benches.LOAD_F / vbias_benches.CELLS,
        avdd=condition.avdd, dvdd=condition.dvdd, optran=ngspice.SETTLED_TRANSIENT_OP, table=OVERSHOOT_TABLE,
        waveform=overshoot_file, steps=steps, step=vbias_benches.STEP)
    return ngspice.Job(name=f"overshoot_{condition.name}", deck=deck,
                       post=lambda folder, _: overshoot_figures(folder, steps), post_name="vbias_overshoot")


def overshoot_figures(folder, steps=SETTING_STEPS):
    """Overshoot of every step, in percent of the step, from the DC table and the waveforms of the deck."""
    folder = Path(folder)
    table = vbias_benches.read_table(folder / OVERSHOOT_TABLE)
    dc = {}
    for setting, volts in vbias_benches.rows_of(table, "dc", 2, OVERSHOOT_TABLE):
        dc[vbias_benches.match(setting, range(8), "setting")] = volts
    figures = {}
    for low, high in steps:
        if low not in dc or high not in dc:
            raise vbias_benches.FigureError(f"{OVERSHOOT_TABLE}: no vbias at setting {low if low not in dc else high}")
        times, volts = vbias_benches.read_columns(folder / overshoot_file(low, high), "vline")
        step = vbias_benches.STEP
        figures[overshoot_name(low, high)] = vbias_benches.overshoot_pct(times, volts, dc[low], dc[high], step["at"],
                                                                         step["stop"])
    return figures


def kick_job(kit, point, corner, netlist):
    own = vbias_benches.own_setup(kit, corner, [netlist.parent / "icell.spice", netlist])
    deck = vbias_benches.render_decks(point, own=own)["vbias_kick"]
    return ngspice.Job(name=f"kick_{corner.name}", deck=deck,
                       post=lambda folder, _: vbias_benches.POSTS["vbias_kick"](folder), post_name="vbias_kick")


# EVALUATION
class Evaluator:
    def __init__(self, spec, kit, cell_point, start, build, workers, log=print):
        self.spec, self.kit, self.cell_point, self.start = spec, kit, cell_point, start
        self.build = Path(build)
        self.workers = workers
        self.log = log
        self.cache = ngspice.Cache(self.build / "cache")
        self.count = 0
        self.failed_runs = []

    def netlists(self, point):
        """The point's icell and vbias netlists, in a folder named by their text, so that a deck that
        includes them is keyed by what they hold."""
        cells = icell.render(point)
        generator = vbias.render(point)
        folder = self.build / "netlists" / _key(cells + generator)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "icell.spice").write_text(cells)
        (folder / "vbias.spice").write_text(generator)
        return folder / "vbias.spice", cells + "\n" + vbias.render(point, probe=True)

    def jobs(self, point, tag):
        netlist, probe_cells = self.netlists(point)
        jobs = []
        for corner in self.spec.corners:
            for job in (loop_job(self.kit, point, corner, probe_cells), kick_job(self.kit, point, corner, netlist)):
                job.name = f"{tag}_{job.name}"
                jobs.append(job)
        return jobs

    def _run(self, job):
        stored = self.cache.get(job, self.kit)
        if stored is not None:
            job.result, job.cached = stored, True
            return job
        ngspice.run_job(job, self.build / "runs" / job.name, self.kit)
        self.cache.put(job, self.kit, job.result)
        return job

    def evaluate(self, batch, tolerate=False):
        """Samples of each point. With tolerate, a point whose run fails gives None, so that a search
        can count it as violating every row; otherwise the failure ends the evaluation."""
        points = [with_sizes(self.cell_point, make_sizes(values, self.start)) for values in batch]
        jobs = []
        for index, point in enumerate(points):
            jobs += self.jobs(point, f"p{index}")
        failed = {}

        def one(job):
            try:
                return self._run(job)
            except (ngspice.SimulationError, vbias_benches.FigureError) as error:
                if not tolerate:
                    raise
                failed[job.name] = str(error)
                return job

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            done = list(pool.map(one, jobs))
        self.count += sum(not job.cached for job in done if job.name not in failed)
        self.failed_runs += sorted(failed)
        for name, error in failed.items():
            self.log(f"vbias_size: {name} failed and counts as violating every row: {error.splitlines()[0][:200]}")
        results = {job.name: job.result for job in done}
        evaluated = []
        for index in range(len(points)):
            names = [f"p{index}_{kind}_{corner.name}" for corner in self.spec.corners for kind in ("loop", "kick")]
            if any(name in failed for name in names):
                evaluated.append(None)
                continue
            evaluated.append(samples(self.spec, {corner.name: (results[f"p{index}_loop_{corner.name}"],
                                                               results[f"p{index}_kick_{corner.name}"])
                                                 for corner in self.spec.corners}))
        return evaluated


def where(corner, **more):
    return {"condition": corner.name, "process": corner.process, "temp_c": corner.temp, "avdd_v": corner.avdd,
            "dvdd_v": corner.dvdd, **more}


def samples(spec, runs):
    """Samples of every row and the full-scale figures, from the loop and kick runs of each corner."""
    try:
        return _samples(spec, runs)
    except KeyError as error:
        raise SizeError(f"no figure {error} in the runs") from None


def _samples(spec, runs):
    rows = {bound.row: [] for bound in ROWS}
    full_scale = []
    for corner in spec.corners:
        loop, kick = runs[corner.name]
        for setting in LOOP_SETTINGS:
            for name in vbias.LOOPS:
                rows[f"pm_{name}"].append(worst.Sample(loop[f"pm_s{setting}_{name}_deg"],
                                                       where(corner, bench="loop", setting=setting)))
            rows["quiescent"].append(worst.Sample(loop[f"iavdd_s{setting}_ua"],
                                                  where(corner, bench="loop", setting=setting)))
        for direction in ("up", "down"):
            rows["kick_mv"].append(worst.Sample(kick[f"kick_{direction}_mv"],
                                                where(corner, bench="kick", direction=direction)))
            rows["kick_lsb"].append(worst.Sample(kick[f"kick_{direction}_lsb"],
                                                 where(corner, bench="kick", direction=direction)))
        full_scale.append(worst.Sample(loop[f"ifs_s{NOMINAL_SETTING}_ma"], where(corner, bench="loop")))
    return {"rows": rows, "full_scale": full_scale}


def figures(evaluated):
    """The search's figures of one point: every row's worst and the full-scale error. A point whose
    runs failed takes figures that violate every row."""
    if evaluated is None:
        return dict(FAILED_FIGURES)
    result = {bound.row: worst.reduce(bound, evaluated["rows"][bound.row]).value for bound in ROWS}
    errors = [abs(sample.value / FULL_SCALE_MA - 1) * 100 for sample in evaluated["full_scale"]]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise SizeError(f"full-scale figures {[sample.value for sample in evaluated['full_scale']]} are not numbers")
    result["full_scale_err"] = max(errors)
    return result


def problem(evaluator):
    def evaluate(batch):
        return [figures(item) for item in evaluator.evaluate(batch, tolerate=True)]

    constraints = [search.Constraint(bound.row, bound.row, bound.min, bound.max, SCALES[bound.row], bound.unit)
                   for bound in ROWS]
    return search.Problem(list(VARIABLES), list(OBJECTIVES), constraints, evaluate)


# LOOP REPORT
def loop_report(args, log=print):
    """Phase margin of every loop at all 8 settings and the overshoot of vbias on every setting step, at
    every locked corner and -40, 27 and 125 C, as a markdown table; the search itself holds the margins
    at settings 0, 4 and 7 and at each corner's own temperature."""
    spec = startpoint.read_specification(args.limits)
    kit = kits.open_kit(spec.kit)
    point = design.load(args.cell)
    evaluator = Evaluator(spec, kit, cell_part(point), vbias.start_sizes(args.start), args.build,
                          max(1, args.jobs), log)
    netlist, probe_cells = evaluator.netlists(point)
    cells = (netlist.parent / "icell.spice").read_text() + "\n" + netlist.read_text()
    conditions = sizing.dc_conditions(spec)

    # the transients take longest, so they start first
    jobs = []
    for condition in conditions:
        job = overshoot_job(kit, point, condition, cells)
        job.name = f"report_overshoot_{condition.name}"
        jobs.append(job)
    for condition in conditions:
        job = loop_job(kit, point, condition, probe_cells, settings=tuple(range(8)))
        job.name = f"report_{condition.name}"
        jobs.append(job)
    done = {job.name: job.result for job in ngspice.run_many(jobs, evaluator.build / "report", kit,
                                                              evaluator.workers, evaluator.cache)}
    margins = least_margins({condition.name: done[f"report_{condition.name}"] for condition in conditions})
    overshoots = worst_overshoots({condition.name: done[f"report_overshoot_{condition.name}"]
                                   for condition in conditions})

    steps = ", ".join(f"{low} to {high}" for low, high in SETTING_STEPS)
    lines = ["# Loop phase margins and setting steps of the Vbias generator", "",
             f"Made by `python -m pacsink.vbias_size --loop-report {args.loop_report}` from the design point "
             f"{design.relative(args.cell)} on the schematic, each corner with its own AVDD and DVDD. The margins "
             "come from Tian's method on the probe copy of the netlist with the matrix at code 255 on the line, "
             "and each is the least over the 8 settings, in degrees. The overshoot is that of vbias beyond its "
             "final value in percent of the step, on the matrix model of the sign-off step bench, with "
             f"the bits switched in {vbias_benches.STEP['edge'] * 1e9:g} ns. It is the largest over the steps "
             f"{steps}, and the step where it occurs is given. The limits are {PHASE_MARGIN_MIN_DEG:g} degrees "
             f"and {OVERSHOOT_MAX_PCT:g}%. The full scale is that at setting {NOMINAL_SETTING}.", "",
             "| condition | " + " | ".join(vbias.LOOPS) + " | overshoot (%) | step | full scale (mA) |",
             "|---|" + "---|" * (len(vbias.LOOPS) + 3)]
    for name, (loop_margins, full_scale) in margins.items():
        value, (low, high) = overshoots[name]
        lines.append(f"| {name} | " + " | ".join(f"{loop_margins[loop]:.1f}" for loop in vbias.LOOPS)
                     + f" | {value:.1f} | {low} to {high} | {full_scale:.4f} |")
    Path(args.loop_report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.loop_report).write_text("\n".join(lines) + "\n")
    return margins, overshoots


def least_margins(runs, settings=range(8)):
    """For each condition, the least phase margin of every loop over the settings and the full scale
    at the nominal setting."""
    rows = {}
    for condition, run in runs.items():
        try:
            margins = {loop: min(run[f"pm_s{setting}_{loop}_deg"] for setting in settings) for loop in vbias.LOOPS}
            full_scale = run[f"ifs_s{NOMINAL_SETTING}_ma"]
        except KeyError as missing:
            raise ValueError(f"{condition}: no figure {missing}") from None
        values = [*margins.values(), full_scale]
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise ValueError(f"{condition}: a phase margin or the full scale is not a number")
        rows[condition] = (margins, full_scale)
    return rows


def worst_overshoots(runs, steps=SETTING_STEPS):
    """For each condition, the largest overshoot over the setting steps and the step (low, high) where it
    occurs."""
    rows = {}
    for condition, run in runs.items():
        try:
            values = {step: run[overshoot_name(*step)] for step in steps}
        except KeyError as missing:
            raise ValueError(f"{condition}: no figure {missing}") from None
        if not values or not all(isinstance(value, float) and math.isfinite(value) and value >= 0
                                 for value in values.values()):
            raise ValueError(f"{condition}: an overshoot is not a number of percent")
        step = max(values, key=values.get)
        rows[condition] = (values[step], step)
    return rows


def report_failures(margins, overshoots):
    """Every loop margin below the budget and every worst overshoot above the limit, as text."""
    failures = []
    for condition, (loop_margins, _) in margins.items():
        failures += [f"{condition} {loop} margin {value:.2f} degrees" for loop, value in loop_margins.items()
                     if value < PHASE_MARGIN_MIN_DEG]
    for condition, (value, (low, high)) in overshoots.items():
        if value > OVERSHOOT_MAX_PCT:
            failures.append(f"{condition} overshoot {value:.2f}% on the step {low} to {high}")
    return failures


# RE-SIMULATION
def resimulate(evaluator, point, worsts, root):
    """Every worst case run again from a fresh render in a fresh folder, without the cache. Worst cases
    that come from the same deck share its one fresh run."""
    root = Path(root)
    if root.exists():
        shutil.rmtree(root)
    corners = {corner.name: corner for corner in evaluator.spec.corners}
    netlist, probe_cells = evaluator.netlists(point)
    fresh_runs = {}

    def fresh_run(job):
        if job.name not in fresh_runs:
            fresh_runs[job.name] = ngspice.run_job(job, root / job.name, evaluator.kit).result
        return fresh_runs[job.name]

    entries, failed = {}, []
    for name, item in worsts.items():
        corner = corners[item.where["condition"]]
        if item.where["bench"] == "loop":
            run = fresh_run(loop_job(evaluator.kit, point, corner, probe_cells))
            if name == "quiescent":
                fresh = run[f"iavdd_s{item.where['setting']}_ua"]
            else:
                fresh = run[f"pm_s{item.where['setting']}_{name.removeprefix('pm_')}_deg"]
        else:
            run = fresh_run(kick_job(evaluator.kit, point, corner, netlist))
            fresh = run[f"kick_{item.where['direction']}_{name.removeprefix('kick_')}"]
        difference = abs(fresh - item.value) / max(abs(item.value), 1e-12)
        entries[name] = {"search": item.value, "resimulated": fresh, "difference": difference,
                         "agrees": difference <= RESIMULATION_TOLERANCE}
        if difference > RESIMULATION_TOLERANCE:
            failed.append(f"{name}: {item.value:.6g} in the search, {fresh:.6g} re-simulated")
    if failed:
        raise SizeError("re-simulation disagrees: " + "; ".join(failed))
    return entries


# WRITING
def full_scale_table(evaluated):
    table = {}
    for sample in evaluated["full_scale"]:
        table[sample.where["condition"]] = {
            "ifs_ma": sample.value, "error_pct": (sample.value / FULL_SCALE_MA - 1) * 100,
            "temp_c": sample.where["temp_c"], "avdd_v": sample.where["avdd_v"], "setting": NOMINAL_SETTING}
    return table


def vbias_tables(sizes, values, worsts, resimulated, evaluated):
    rows = {}
    for row in worst.table(worsts.values()):
        name = row.pop("row")
        rows[name] = {**row, "about": ABOUT[name]}
    return {
        "vbias": sizes,
        "vbias_search": {"variables": values},
        "vbias_worst": design.rounded(rows),
        "vbias_resimulated": design.rounded(resimulated),
        "vbias_full_scale": design.rounded(full_scale_table(evaluated)),
    }


HEADER = ("Generated by pacsink.size (unit cell) and pacsink.vbias_size (Vbias generator) from the start point, "
          "the generator's start sizes,\nsignoff/csdac8.limits.toml and the kit; do not edit. Regenerate with "
          "`make size`.")


GENERATOR_TABLES = ("vbias", "vbias_search", "vbias_worst", "vbias_resimulated", "vbias_full_scale")


def cell_part(point):
    """The unit cell's part of a design point, without what this command writes."""
    return {key: value for key, value in point.items() if key not in GENERATOR_TABLES}


def run(args, log=print):
    spec = startpoint.read_specification(args.limits)
    kit = kits.open_kit(spec.kit)
    cell_point = cell_part(design.load(args.cell))
    start = vbias.start_sizes(args.start)
    evaluator = Evaluator(spec, kit, cell_point, start, args.build, max(1, args.jobs), log)

    if args.values:
        values = design.load(args.values).get("vbias_search", {}).get("variables")
        if not isinstance(values, dict) or any(variable.name not in values for variable in VARIABLES):
            raise SizeError(f"{args.values}: no [vbias_search.variables] table with every variable of the search")
        result = None
        chosen = {variable.name: search.snap(variable, values[variable.name]) for variable in VARIABLES}
    else:
        result = search.search(problem(evaluator), args.seed, args.evaluations, args.population,
                               [start_values(start)], log)
        chosen = dict(result.chosen.values)

    sizes = make_sizes(chosen, start)
    evaluated = evaluator.evaluate([chosen])[0]
    worsts = {bound.row: worst.reduce(bound, evaluated["rows"][bound.row]) for bound in ROWS}
    point = with_sizes(cell_point, sizes)
    resimulated = resimulate(evaluator, point, worsts, Path(args.build) / "resimulation")
    point.update(vbias_tables(sizes, chosen, worsts, resimulated, evaluated))
    return result, point, worsts, evaluator


def record(command, result, point, worsts, evaluator, elapsed, path):
    lines = ["# Sizing run of the Vbias generator", "",
             f"Made by `{command}` in {elapsed:.0f} s with {evaluator.workers} ngspice runs at a time "
             f"({evaluator.count} runs, the rest from the cache). The point was written to `{design.relative(path)}`.", ""]
    if result is not None:
        lines += [f"NSGA-II with seed {result.seed} evaluated {len(result.evaluations)} points. "
                  + (f"The first feasible point was evaluation {result.first_feasible}, and the front holds "
                     f"{len(result.front)} points." if result.feasible else "None met every row."), ""]
    if evaluator.failed_runs:
        lines += [f"{len(evaluator.failed_runs)} runs failed, and each counted as violating every row of its point: "
                  + ", ".join(evaluator.failed_runs) + ".", ""]
    lines += ["| variable | value |", "|---|---|"]
    lines += [f"| {name} | {value:g} |" for name, value in point["vbias_search"]["variables"].items()]
    lines += ["", "| row | worst | limit | margin | where | met | re-simulated |", "|---|---|---|---|---|---|---|"]
    for name, item in worsts.items():
        place = " ".join(f"{key} {item.where[key]}" for key in ("condition", "setting", "direction")
                         if key in item.where)
        again = point["vbias_resimulated"][name]["resimulated"]
        lines.append(f"| {name} | {item.value:.4g} | {item.kind} {item.limit:g} | {item.margin:+.4g} | {place} | "
                     f"{'yes' if item.met else 'no'} | {again:.4g} |")
    lines += ["", "Full scale at setting 4, each corner at its own supply and temperature (recorded, not searched "
              "on as a row):", "", "| corner | full scale (mA) | error (%) |", "|---|---|---|"]
    for name, entry in point["vbias_full_scale"].items():
        lines.append(f"| {name} | {entry['ifs_ma']:.4f} | {entry['error_pct']:+.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink vbias_size")
    parser.add_argument("--cell", default=str(design.DESIGN_FILE), help="design point of the unit cell")
    parser.add_argument("--out", default=str(design.DESIGN_FILE))
    parser.add_argument("--infeasible-out", default=str(BUILD / "least_infeasible.toml"))
    parser.add_argument("--start", default=str(vbias.START_FILE))
    parser.add_argument("--limits", default=str(startpoint.LIMITS_FILE))
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--evaluations", type=int, default=EVALUATIONS)
    parser.add_argument("--population", type=int, default=POPULATION)
    parser.add_argument("--values", default=None, help="evaluate the variables of a written design point, no search")
    parser.add_argument("--report", default=None, metavar="FILE")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--loop-report", default=None, metavar="FILE",
                        help="phase margins and setting-step overshoots of the written design point at every setting "
                             "and condition, no search")
    args = parser.parse_args(argv)

    if args.loop_report:
        try:
            margins, overshoots = loop_report(args)
        except (*ERRORS, ValueError) as error:
            print(f"vbias_size: {error}", file=sys.stderr)
            return FAILED
        least = min(min(loop_margins.values()) for loop_margins, _ in margins.values())
        largest = max(value for value, _ in overshoots.values())
        print(f"vbias_size: least phase margin {least:.1f} degrees, largest overshoot {largest:.1f}%; "
              f"wrote {args.loop_report}")
        failures = report_failures(margins, overshoots)
        if failures:
            print("vbias_size: outside the limits: " + "; ".join(failures), file=sys.stderr)
            return INFEASIBLE
        return 0

    begin = time.monotonic()
    try:
        result, point, worsts, evaluator = run(args)
        feasible = all(item.met for item in worsts.values())
        header = HEADER if feasible else HEADER + "\nNo point met every row: this is the least infeasible point."
        path = design.save(point, header, args.out if feasible else args.infeasible_out)
    except ERRORS as error:
        print(f"vbias_size: {error}", file=sys.stderr)
        return FAILED
    elapsed = time.monotonic() - begin
    for name, item in worsts.items():
        print(f"vbias_size: {name:15s} {item.value:10.4g} {item.kind} {item.limit:g}, margin {item.margin:+.4g} "
              f"at {item.where['condition']}: {'met' if item.met else 'VIOLATED'}")
    print(f"vbias_size: {evaluator.count} ngspice runs in {elapsed:.0f} s, {evaluator.workers} at a time")
    if args.report:
        command = "python -m pacsink.vbias_size " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(record(command, result, point, worsts, evaluator, elapsed, path))
    if not feasible:
        violated = ", ".join(name for name, item in worsts.items() if not item.met)
        print(f"vbias_size: no point meets every row; the least infeasible one violates {violated}; written to {path}",
              file=sys.stderr)
        return INFEASIBLE
    print(f"vbias_size: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
