"""Start point of the unit cell: sizes and bias from the specification and kit runs."""

import argparse
import math
import os
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pacsink import design, ngspice
from pacsink import kit as kits

LIMITS_FILE = design.ROOT / "signoff" / "csdac8.limits.toml"
BUILD = design.ROOT / "build" / "startpoint"
TEMPLATES = "startpoint"

# BUDGETS OF THE PLAN
CELLS = 255  # unary cells on at code 255
SITES = 288  # 16 rows of 18 sites
LOAD_R = 1e3
LOAD_C = 5e-12
IOUT_WIRING_C = 0.5e-12
INL_SYSTEMATIC_LSB = 0.4  # load bow 0.15, ground bow 0.15, gradients 0.1
LOAD_BOW_LSB = 0.15
FAILURE_PER_SAMPLE = 0.01
HEADROOM_MIN_V = 0.050
IOUT_CAP_MAX_F = 2e-15
KICK_MAX_V = 0.010
DRIVER_R = 1e3
LINE_C_PER_CELL = 3e-15
EDGE_S = 100e-12

# SETTLING ESTIMATE
# The start point runs before any layout, so it takes the extracted cell's worst on-cell iout capacitance
# at 1.3 V from the icell_cap_on_1v3 row of the last sign-off of the drawn cell, renewed with every redraw.
EXTRACTED_CELL_IOUT_F = 3.351e-15  # ff_cold, 125 C, after the redraw of the iout wiring
C_DAC_MAX_F = 1.0e-12  # including the edge bus
CELL_IOUT_MAX_F = 3.7e-15  # devices and wiring at 1.3 V
CELLS_ON_IOUT = 256  # every matrix cell but the dummies hangs on iout
EDGE_BUS_F = C_DAC_MAX_F - CELLS_ON_IOUT * CELL_IOUT_MAX_F
LOGIC_ALLOWANCE_NS = 2.6  # the settling row less the output pole's share at the C_dac budget
LATE_S = 2e-9  # kick left 20 edge times after the edge

# DEVICE RANGES AND CHOICES
HV_L_MIN_UM = 0.45
# The cascode_half faults plant a cascode of half this length, which must still be a legal hv device.
CASCODE_L_MIN_UM = 2 * HV_L_MIN_UM
HV_W_MIN_UM = 0.3
FINGER_W_MAX_UM = 10.0
GRID_UM = 0.05
SWITCH_WIDTHS_UM = (2.0, 4.0, 8.0)
SINK_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0)
CASCODES_UM = ((2.0, CASCODE_L_MIN_UM, 2), (3.0, CASCODE_L_MIN_UM, 2), (3.5, CASCODE_L_MIN_UM, 2), (3.0, 1.2, 2))
OFFSETS_V = tuple(round(0.50 + 0.05 * step, 2) for step in range(8))
PULLUP_UM = (0.3, 0.13)
LOGIC_N_UM = (0.3, 0.13)
LOGIC_P_UM = (0.6, 0.13)
FIT_DEVICE_UM = (2.0, 2.0)
BISECTION_RATIO = 1.03
SATURATION_SCALE_V = 0.1  # cascode vds - vdss that counts as a margin of one
SERVO_TOLERANCE = 1e-3

# While the sink is sized at the lowest output voltage, the cascode and vcasc are held at a
# provisional pair that keeps the stack saturated there. The pair is chosen afterwards.
SIZING_CASCODE_UM = (3.0, CASCODE_L_MIN_UM, 2)
SIZING_OFFSET_V = 0.65

CELL_FIGURES = (
    "vbias_v", "vcasc_v", "vsink_v", "vncas_v", "ids_sink", "icell", "gm_sink", "gds_sink",
    "vdss_sink", "cgg_sink", "cgsol_sink", "cgdol_sink", "gm_switch", "vdss_switch", "vds_switch", "gm_cascode",
    "vdss_cascode", "vds_cascode", "cdd_cascode", "cjd_cascode", "cgdol_cascode",
    "headroom_v",
)
SENSITIVITY_FIGURES = ("sens_sink", "sens_switch", "sens_cascode")
KICK_FIGURES = (
    "kick_on_max", "kick_on_min", "kick_off_max", "kick_off_min", "late_on_max", "late_on_min",
    "late_off_max", "late_off_min", "charge_on", "charge_off",
    "vout_on_settle", "vout_on_final", "vout_off_settle", "vout_off_final",
)


class StartpointError(Exception):
    pass


# SPECIFICATION
@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    dvdd: float
    avdd: float
    extreme: str = "typ"  # res, cap and hbt libraries: typ, bcs or wcs

    @property
    def key(self):
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(self.temp):g}c_{self.dvdd:g}v".replace(".", "p")


@dataclass(frozen=True)
class Specification:
    kit: str
    full_scale_ma: tuple
    inl_max_lsb: float
    yield_min: float
    samples: int
    settling_ns: float
    matrix_area_um2: float
    corners: tuple
    temp_range: tuple


def _row(rows, name, key, path):
    if name not in rows:
        raise StartpointError(f"{path}: no [[spec]] row {name}")
    if key not in rows[name]:
        raise StartpointError(f"{path}: row {name} has no {key}")
    value = rows[name][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StartpointError(f"{path}: {name}.{key} = {value!r} is not a number")
    return float(value)


def _extreme(corner, path):
    """The one library extreme of a corner's resistors, capacitors and bipolars."""
    found = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    if len(found) != 1 or not found <= set(kits.EXTREMES):
        raise StartpointError(f"{path}: corner {corner.get('name')!r} mixes res, cap and hbt extremes {sorted(found)}")
    return found.pop()


def read_specification(path=LIMITS_FILE):
    path = Path(path)
    if not path.is_file():
        raise StartpointError(f"{path}: no specification file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StartpointError(f"{path}: not TOML: {error}") from error
    rows = {row.get("name"): row for row in limits.get("spec", [])}

    corners = []
    temps = set()
    for corner in limits.get("corner", []):
        try:
            corners.append(Condition(corner["name"], corner["process"], float(corner["temp"]),
                                     float(corner["params"]["dvdd"]), float(corner["vdd"]), _extreme(corner, path)))
        except (KeyError, TypeError, ValueError) as error:
            raise StartpointError(f"{path}: corner {corner.get('name')!r} lacks {error}") from None
        temps.add(float(corner["temp"]))
    if not corners:
        raise StartpointError(f"{path}: no [[corner]] table")
    for row in rows.values():
        temps.update(float(value) for value in row.get("at", {}).get("temp", []))
    if "kit" not in limits:
        raise StartpointError(f"{path}: no kit")

    return Specification(
        kit=limits["kit"],
        full_scale_ma=(_row(rows, "full_scale", "min", path), _row(rows, "full_scale", "max", path)),
        inl_max_lsb=_row(rows, "inl", "max", path),
        yield_min=_row(rows, "linearity_yield", "min", path),
        samples=int(_row(rows, "linearity_yield", "samples", path)),
        settling_ns=_row(rows, "settling", "max", path),
        matrix_area_um2=_row(rows, "matrix_area", "max", path),
        corners=tuple(corners),
        temp_range=(min(temps), max(temps)),
    )


def corner(spec, name):
    for condition in spec.corners:
        if condition.name == name:
            return condition
    raise StartpointError(f"specification has no corner {name}")


# BUDGET ARITHMETIC
def sigma_target(cells, inl_lsb, failure):
    """Largest sigma(I)/I for which P(max|INL| > inl_lsb) = 2 exp(-2 x^2 / (N sigma^2)) is failure."""
    if not 0 < failure < 2 or inl_lsb <= 0 or cells < 1:
        raise StartpointError(f"no sigma target for N = {cells}, x = {inl_lsb} LSB, P = {failure}")
    return inl_lsb * math.sqrt(2 / (cells * math.log(2 / failure)))


def failure_risk(failure, samples, allowed):
    """Chance that more than `allowed` of `samples` fail, each with probability `failure`."""
    within = sum(math.comb(samples, k) * failure**k * (1 - failure) ** (samples - k) for k in range(allowed + 1))
    return 1 - within


def budget(spec):
    low, high = spec.full_scale_ma
    full_scale = (low + high) / 2 * 1e-3
    unit = full_scale / CELLS
    random_lsb = spec.inl_max_lsb - INL_SYSTEMATIC_LSB
    allowed = math.floor(spec.samples * (1 - spec.yield_min) + 1e-9)
    avdd = [condition.avdd for condition in spec.corners]
    return {
        "full_scale_ma": full_scale * 1e3,
        "full_scale_max_ma": high,
        "unit_current_ua": unit * 1e6,
        "lsb_mv": unit * LOAD_R * 1e3,
        "inl_max_lsb": spec.inl_max_lsb,
        "inl_systematic_lsb": INL_SYSTEMATIC_LSB,
        "inl_random_lsb": random_lsb,
        "failure_per_sample": FAILURE_PER_SAMPLE,
        "yield_samples": spec.samples,
        "yield_failures_allowed": allowed,
        "yield_row_risk": failure_risk(FAILURE_PER_SAMPLE, spec.samples, allowed),
        "sigma_target_pct": sigma_target(CELLS, random_lsb, FAILURE_PER_SAMPLE) * 100,
        "load_bow_lsb": LOAD_BOW_LSB,
        "rcell_min_mohm": LOAD_R * CELLS**2 / (4 * LOAD_BOW_LSB) / 1e6,
        "vout_min_v": min(avdd) - high * 1e-3 * LOAD_R,
        "vout_max_v": max(avdd),
        "headroom_min_mv": HEADROOM_MIN_V * 1e3,
        "iout_cap_max_ff": IOUT_CAP_MAX_F * 1e15,
        "kick_max_mv": KICK_MAX_V * 1e3,
        "sink_area_max_um2": spec.matrix_area_um2 / SITES / 2,
    }


# MISMATCH ESTIMATE
def sigma_shares(mismatch, cell, op):
    """sigma(I)/I of each stack device, gate-referred through its measured sensitivity."""
    shares = {}
    for group in ("sink", "switch", "cascode"):
        w, l = cell[group]["w_um"], cell[group]["l_um"]
        area = w * l
        threshold = mismatch.avt_mv_um * 1e-3 / math.sqrt(area)
        factor = math.sqrt((mismatch.abeta_pct_um / 100) ** 2 / area
                           + (mismatch.dw_nm * 1e-3 / w) ** 2 + (mismatch.dl_nm * 1e-3 / l) ** 2)
        gm_over_i = op[f"gm_{group}"] / op["ids_sink"]
        shares[group] = op[f"sens_{group}"] * math.hypot(threshold, factor / gm_over_i)
    return shares


def sigma_total(shares):
    return math.sqrt(sum(value**2 for value in shares.values()))


# DEVICE SIZES
def snap(value, up=False):
    steps = value / GRID_UM
    steps = math.ceil(steps - 1e-9) if up else round(steps)
    return round(max(steps, 1) * GRID_UM, 3)


def device(w_um, l_um, ng=None):
    if ng is None:
        ng = max(1, math.ceil(w_um / FINGER_W_MAX_UM - 1e-9))
    return {"w_um": round(w_um, 3), "l_um": round(l_um, 3), "ng": int(ng)}


def make_cell(sink, switch, cascode, cancel=None):
    return {
        "sink": device(*sink),
        "switch": device(*switch),
        "cascode": device(*cascode),
        "cancel": device(*(cancel or (HV_W_MIN_UM, sink[1]))),
        "pullup": device(*PULLUP_UM),
        "logic_n": device(*LOGIC_N_UM),
        "logic_p": device(*LOGIC_P_UM),
    }


# SQUARE-LAW FIT
def fit_square_law(bench, temp=27.0):
    w, l = FIT_DEVICE_UM
    strong = [0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15]
    weak = [0.35, 0.45]
    points = [(f"id_s{index}", vgs) for index, vgs in enumerate(strong)]
    points += [(f"id_w{index}", vgs) for index, vgs in enumerate(weak)]
    deck = ngspice.render("fit.sp.j2", TEMPLATES, model=kits.HV_NMOS, libraries=bench.kit.corner_lines("tt"),
                          temp=temp, w_um=w, l_um=l, vds=1.0, vgs_max=1.2, points=points)
    result = bench.run([ngspice.Job("fit/tt_27c", deck, tuple(name for name, _ in points))])[0]

    xs = strong
    ys = [math.sqrt(max(result[f"id_s{index}"], 0.0)) for index in range(len(strong))]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    vt = mean_x - mean_y / slope
    kprime = 2 * slope**2 * l / w
    thermal = 8.617333e-5 * (temp + 273.15)
    low, high = result["id_w0"], result["id_w1"]
    if not 0 < low < high:
        raise StartpointError(f"square-law fit: subthreshold currents {low}, {high} are not rising")
    swing = (weak[1] - weak[0]) / math.log(high / low)
    return {
        "device": f"{kits.HV_NMOS} W/L = {w:g}/{l:g} um, Vds 1 V, tt, {temp:g} C",
        "vt_v": vt,
        "kprime_ua_per_v2": kprime * 1e6,
        "slope_mv_per_decade": swing * math.log(10) * 1e3,
        "slope_factor": swing / thermal,
    }


def first_guess(fit, mismatch, current, sigma, dvdd_min, switch_um):
    """Sink W/L and area from the square law: overdrive that leaves the headroom under a follower switch."""
    kprime = fit["kprime_ua_per_v2"] * 1e-6
    switch_overdrive = math.sqrt(2 * current / (kprime * switch_um[0] / switch_um[1]))
    weak_limit = 2 * fit["slope_factor"] * 8.617333e-5 * 300.15
    overdrive = max(dvdd_min - fit["vt_v"] - switch_overdrive - HEADROOM_MIN_V, weak_limit)
    ratio = 2 * current / (kprime * overdrive**2)
    gm_over_i = 2 / overdrive
    area = ((gm_over_i * mismatch.avt_mv_um * 1e-3) ** 2 + (mismatch.abeta_pct_um / 100) ** 2) / sigma**2
    return {
        "overdrive_v": overdrive,
        "w_over_l": ratio,
        "gm_over_i": gm_over_i,
        "area_um2": area,
        "w_um": math.sqrt(area * ratio),
        "l_um": math.sqrt(area / ratio),
        "vbias_v": fit["vt_v"] + overdrive,
    }


# RUNS
class Bench:
    def __init__(self, kit, root, workers):
        self.kit = kit
        self.root = Path(root)
        self.workers = workers
        self.count = 0

    def run(self, jobs):
        done = ngspice.run_many(jobs, self.root, self.kit, self.workers)
        self.count += len(done)
        return [job.result for job in done]


def cell_job(bench, name, cell, condition, vout, offset, current, guess, sensitivities=False, sweep=None):
    deck = ngspice.render(
        "cell_dc.sp.j2", TEMPLATES, title=name, cell=cell, models=design.ICELL_DEVICES,
        libraries=bench.kit.corner_lines(condition.process), temp=condition.temp, dvdd=condition.dvdd,
        vout=vout, current=current, vcasc_offset=offset, vbias_guess=guess,
        sensitivities=sensitivities, sweep=sweep,
    )
    figures = CELL_FIGURES
    if sensitivities:
        figures += SENSITIVITY_FIGURES
    if sweep:
        figures += ("rout_min_ohm",) + tuple(name for name, _, _ in sweep["finds"])
    return ngspice.Job(name, deck, figures)


def checked(results, jobs, current):
    """Every servo must have set the unit current; a lost servo is an error, not a figure."""
    for job, result in zip(jobs, results):
        if abs(result["icell"] - current) > SERVO_TOLERANCE * current or not 0 < result["vbias_v"] < 3.3:
            raise StartpointError(
                f"{job.name}: current servo missed, {result['icell']:.4g} A at vbias {result['vbias_v']:.4g} V")
    return results


# SINK AND SWITCH
def sink_conditions(spec):
    low, high = spec.temp_range
    dvdd_min = min(condition.dvdd for condition in spec.corners)
    headroom = [Condition("r3_cold", "ss", low, dvdd_min, min(c.avdd for c in spec.corners)),
                Condition("r3_hot", "ss", high, dvdd_min, min(c.avdd for c in spec.corners))]
    return headroom, list(spec.corners)


def evaluate_sinks(bench, trials, spec, numbers, mismatch, guess):
    """R3 headroom and sigma of each trial (switch W, sink L, sink W) at the sizing bias."""
    headroom, corners = sink_conditions(spec)
    current = numbers["unit_current_ua"] * 1e-6
    vout = numbers["vout_min_v"]
    jobs, index = [], []
    for trial in trials:
        switch_w, sink_l, sink_w = trial
        cell = make_cell((sink_w, sink_l), (switch_w, HV_L_MIN_UM), SIZING_CASCODE_UM)
        runs = {}
        for condition in headroom + corners:
            if condition.key in runs.values():
                continue
            name = f"sink/sw{switch_w:g}_l{sink_l:g}_w{sink_w:.3f}_{condition.key}"
            jobs.append(cell_job(bench, name, cell, condition, vout, SIZING_OFFSET_V, current, guess, True))
            runs[condition.name] = condition.key
            index.append((trial, condition.key))
    results = checked(bench.run(jobs), jobs, current)
    by_trial = {}
    for (trial, key), result in zip(index, results):
        by_trial.setdefault(trial, {})[key] = result

    evaluated = {}
    for trial, runs in by_trial.items():
        switch_w, sink_l, sink_w = trial
        cell = make_cell((sink_w, sink_l), (switch_w, HV_L_MIN_UM), SIZING_CASCODE_UM)
        margin = min(runs[condition.key]["headroom_v"] for condition in headroom)
        sigma = max(sigma_total(sigma_shares(mismatch, cell, runs[condition.key])) for condition in corners)
        evaluated[trial] = {"headroom_v": margin, "sigma": sigma,
                            "ok": margin >= HEADROOM_MIN_V and sigma <= numbers["sigma_target_pct"] / 100}
    return evaluated


def size_sink(bench, spec, numbers, mismatch, guess):
    """Smallest sink W for each switch W and sink L that meets R3 and the sigma target."""
    area_max = numbers["sink_area_max_um2"]
    brackets = {}
    for switch_w in SWITCH_WIDTHS_UM:
        for sink_l in SINK_LENGTHS_UM:
            brackets[(switch_w, sink_l)] = [max(HV_W_MIN_UM, sink_l / 2), area_max / sink_l]

    tops = evaluate_sinks(bench, [(sw, l, hi) for (sw, l), (lo, hi) in brackets.items()], spec, numbers,
                          mismatch, guess["vbias_v"])
    feasible = {combo: bracket for combo, bracket in brackets.items() if tops[(*combo, bracket[1])]["ok"]}
    found = {combo: tops[(*combo, bracket[1])] for combo, bracket in feasible.items()}

    first = True
    while any(hi / lo > BISECTION_RATIO for lo, hi in feasible.values()):
        probes = {}
        for combo, (lo, hi) in feasible.items():
            if hi / lo <= BISECTION_RATIO:
                continue
            probe = math.sqrt(lo * hi)
            if first:
                probe = min(max(guess["w_over_l"] * combo[1], lo * 1.01), hi / 1.01)
            probes[combo] = probe
        first = False
        results = evaluate_sinks(bench, [(*combo, w) for combo, w in probes.items()], spec, numbers,
                                 mismatch, guess["vbias_v"])
        for combo, w in probes.items():
            result = results[(*combo, w)]
            if result["ok"]:
                feasible[combo][1] = w
                found[combo] = result
            else:
                feasible[combo][0] = w

    candidates = []
    for (switch_w, sink_l), (lo, hi) in feasible.items():
        sink_w = snap(hi, up=True)
        candidates.append({"switch_w": switch_w, "sink_l": sink_l, "sink_w": sink_w,
                           "area": sink_w * sink_l, **found[(switch_w, sink_l)]})
    candidates.sort(key=lambda item: (item["area"], item["switch_w"]))
    return candidates, len(brackets)


# CASCODE AND VCASC
def stack_conditions(spec):
    headroom, _ = sink_conditions(spec)
    nominal = corner(spec, "tt")
    hot = Condition("r4_tt", "tt", spec.temp_range[1], nominal.dvdd, nominal.avdd)
    return headroom, [headroom[1], hot]


def bow_condition(spec):
    """The load bow is worst at ff and 125 C, where the switch adds no gain."""
    fast = corner(spec, "ff_cold")
    return Condition("bow_ff", "ff", spec.temp_range[1], fast.dvdd, fast.avdd)


def choose_cascode(bench, spec, numbers, candidate, guess):
    """Cascode and vcasc offset with the largest worst margin at the lowest output voltage: headroom, the
    cascode's saturation, its iout capacitance and the load bow."""
    headroom, impedance = stack_conditions(spec)
    conditions = {condition.key: condition for condition in headroom + impedance}
    current = numbers["unit_current_ua"] * 1e-6
    vout = numbers["vout_min_v"]
    sweep = {"start": round(vout - 0.05, 3), "stop": round(vout + 0.05, 3), "low": vout - 0.02,
             "high": vout + 0.02, "finds": [("rout_low_ohm", "rout", vout)]}
    bow = bow_condition(spec)
    bow_sweep, _, codes = full_sweep(numbers, bow.avdd, corner(spec, "tt").avdd)
    jobs, index = [], []
    for cascode in CASCODES_UM:
        cell = make_cell((candidate["sink_w"], candidate["sink_l"]), (candidate["switch_w"], HV_L_MIN_UM), cascode)
        for offset in OFFSETS_V:
            prefix = f"stack/l{candidate['sink_l']:g}_sw{candidate['switch_w']:g}_c{cascode[0]:g}x{cascode[1]:g}" \
                     f"n{cascode[2]}_o{offset:.2f}"
            for key, condition in conditions.items():
                jobs.append(cell_job(bench, f"{prefix}_{key}", cell, condition, vout, offset, current, guess,
                                     sweep=sweep))
                index.append((cascode, offset, key))
            jobs.append(cell_job(bench, f"{prefix}_bow_{bow.key}", cell, bow, vout, offset, current, guess,
                                 sweep=bow_sweep))
            index.append((cascode, offset, "bow"))
    results = checked(bench.run(jobs), jobs, current)
    table = {}
    for (cascode, offset, key), result in zip(index, results):
        table.setdefault((cascode, offset), {})[key] = result

    options = []
    for (cascode, offset), runs in table.items():
        bow_lsb = load_bow(runs.pop("bow"), codes)
        headroom_v = min(runs[c.key]["headroom_v"] for c in headroom)
        saturation_v = min(runs[key]["vds_cascode"] - runs[key]["vdss_cascode"] for key in runs)
        rout = min(runs[c.key]["rout_low_ohm"] for c in impedance)
        cap = max(iout_cap(result) for result in runs.values())
        # The cell's resistance at the lowest output is a proxy for the load bow, and with a cascode of
        # 0.9 um or longer no option reaches it at 125 C, so the bow itself decides and the resistance is
        # only reported.
        margins = [
            headroom_v / HEADROOM_MIN_V - 1,
            saturation_v / SATURATION_SCALE_V,
            1 - cap / IOUT_CAP_MAX_F,
            1 - bow_lsb / LOAD_BOW_LSB,
        ]
        options.append({"cascode": cascode, "offset": offset, "headroom_v": headroom_v,
                        "saturation_v": saturation_v, "rout_ohm": rout, "cap_f": cap, "bow_lsb": bow_lsb,
                        "ok": min(margins) >= 0, "worst_margin": min(margins)})
    best = max(options, key=lambda option: option["worst_margin"])
    return best, best["ok"]


def iout_cap(result):
    return result["cjd_cascode"] + result["cgdol_cascode"] + max(result["cdd_cascode"], 0.0)


# VBIAS KICK
def kick_job(bench, name, cell, condition, vbias, vcasc, cancel, numbers, spec):
    t_on = 2e-9
    window = 80e-9
    deck = ngspice.render(
        "kick.sp.j2", TEMPLATES, title=name, cell=cell, models=design.ICELL_DEVICES, cancel=cancel,
        libraries=bench.kit.corner_lines(condition.process), temp=condition.temp, dvdd=condition.dvdd,
        avdd=condition.avdd, t_on=t_on, t_off=t_on + window, t_end=t_on + 2 * window, t_edge=EDGE_S,
        t_step=10e-12, t_late=LATE_S, t_settle=spec.settling_ns * 1e-9 + EDGE_S / 2,
        r_load=LOAD_R * CELLS, c_load=(LOAD_C + IOUT_WIRING_C) / CELLS, r_drive=DRIVER_R * CELLS,
        c_line=LINE_C_PER_CELL, vbias=vbias, vcasc=vcasc,
    )
    return ngspice.Job(name, deck, KICK_FIGURES)


def kick_figures(result, condition, numbers):
    lsb = numbers["lsb_mv"] * 1e-3
    on_dc = condition.avdd - CELLS * LOAD_R * numbers["unit_current_ua"] * 1e-6
    on = max(abs(result["kick_on_max"]), abs(result["kick_on_min"]))
    off = max(abs(result["kick_off_max"]), abs(result["kick_off_min"]))
    late = max(abs(result[f"late_{edge}_{end}"]) for edge in ("on", "off") for end in ("max", "min"))
    return {
        "kick_on_mv": _sig(math.copysign(on, result["kick_on_max"] + result["kick_on_min"]) * 1e3),
        "kick_off_mv": _sig(math.copysign(off, result["kick_off_max"] + result["kick_off_min"]) * 1e3),
        "kick_late_mv": _sig(late * 1e3),
        "charge_on_fc": _sig(result["charge_on"] * 1e15),
        "charge_off_fc": _sig(result["charge_off"] * 1e15),
        "settle_on_lsb": _sig(abs(result["vout_on_settle"] - on_dc) / lsb),
        "settle_off_lsb": _sig(abs(result["vout_off_settle"] - condition.avdd) / lsb),
        "peak_mv": max(on, off) * 1e3,
        "late_mv": late * 1e3,
    }


def size_cancel(bench, spec, numbers, cell, nominal, vbias, vcasc):
    """Cancelling width that returns no net charge at turn-on, at tt, by two secant steps."""
    sink = cell["sink"]

    def charge(width, tag):
        trial = dict(cell, cancel=device(width, sink["l_um"]))
        job = kick_job(bench, f"cancel/{tag}_w{width:.3f}_{nominal.key}", trial, nominal, vbias, vcasc,
                       width > 0, numbers, spec)
        return bench.run([job])[0]["charge_on"]

    without = charge(0.0, "without")
    points = [(0.0, without)]
    width = max(HV_W_MIN_UM, sink["w_um"] / 4)
    points.append((width, charge(width, "probe")))
    for step in range(2):
        (w0, q0), (w1, q1) = points[-2], points[-1]
        if q1 == q0:
            raise StartpointError("cancelling device: the charge does not change with its width")
        width = w1 - q1 * (w1 - w0) / (q1 - q0)
        width = max(width, HV_W_MIN_UM)
        if step == 0:
            points.append((width, charge(width, "secant")))
    return snap(width), points


# FINAL CHECKS
def _sig(value, digits=4):
    return float(f"{value:.{digits}g}")


def regime(result):
    return "follower" if result["vds_switch"] >= result["vdss_switch"] else "triode"


def full_sweep(numbers, avdd, nominal_v):
    vout_min, vout_max = numbers["vout_min_v"], numbers["vout_max_v"]
    unit = numbers["unit_current_ua"] * 1e-6
    finds = [("rout_low_ohm", "rout", vout_min), ("rout_nominal_ohm", "rout", nominal_v)]
    grid = [round(0.8 + 0.1 * step, 2) for step in range(int(round((vout_max - 0.8) / 0.1)) + 1)]
    finds += [(f"rout_{round(volts * 100):03d}", "rout", volts) for volts in grid]
    codes = sorted(set(range(0, CELLS + 1, 15)) | {CELLS})
    finds += [(f"ibow_{code:03d}", "i(vsense)", round(avdd - code * unit * LOAD_R, 5)) for code in codes]
    sweep = {"start": round(vout_min - 0.07, 3), "stop": round(vout_max + 0.07, 3),
             "low": vout_min, "high": vout_max, "finds": finds}
    return sweep, grid, codes


@dataclass(frozen=True)
class Check:
    name: str
    condition: Condition
    vout: float
    sweep: dict = None
    grid: tuple = ()
    codes: tuple = ()
    bow_avdd: float = 0.0


def check_plan(spec, numbers):
    """The DC checks of the chosen cell: R3 at ss, R4 at 125 C, and sigma at the locked corners."""
    headroom, corners = sink_conditions(spec)
    nominal = corner(spec, "tt")
    hot_tt = stack_conditions(spec)[1][1]
    fast = corner(spec, "ff_cold")
    hot_ff = bow_condition(spec)
    vout_min = numbers["vout_min_v"]
    plan = [Check("r3_cold", headroom[0], vout_min)]
    for name, condition, avdd in (("r3_hot", headroom[1], corner(spec, "ss_hot").avdd),
                                  ("r4_tt_hot", hot_tt, nominal.avdd),
                                  ("r4_ff_hot", hot_ff, fast.avdd)):
        sweep, grid, codes = full_sweep(numbers, avdd, nominal.avdd)
        plan.append(Check(name, condition, vout_min, sweep, tuple(grid), tuple(codes), avdd))
    for condition in corners:
        vout = condition.avdd - numbers["full_scale_ma"] * 1e-3 * LOAD_R
        plan.append(Check(f"sigma_{condition.name}", condition, vout))
    return plan


def load_bow(result, codes):
    """Endpoint INL of the load bow, n (I(V_n) / I(V_255) - 1), from the measured I(V)."""
    top = result[f"ibow_{CELLS:03d}"]
    return max(abs(code * (result[f"ibow_{code:03d}"] / top - 1)) for code in codes)


def impedance_figures(result, grid, codes, numbers, bow_avdd):
    limit = numbers["rcell_min_mohm"] * 1e6
    below = [volts for volts in grid if result[f"rout_{round(volts * 100):03d}"] < limit]
    return {
        "rout_at_vout_min_mohm": _sig(result["rout_low_ohm"] / 1e6),
        "rout_at_nominal_avdd_mohm": _sig(result["rout_nominal_ohm"] / 1e6),
        "rout_min_over_range_mohm": _sig(result["rout_min_ohm"] / 1e6),
        "rout_below_limit_from_v": below[0] if below else numbers["vout_max_v"],
        "load_bow_lsb": _sig(load_bow(result, codes)),
        "bow_avdd_v": bow_avdd,
    }


def settling_estimate(spec):
    """Full-scale settling by the single-pole rule from the extracted cell's iout capacitance."""
    c_dac = CELLS_ON_IOUT * EXTRACTED_CELL_IOUT_F + EDGE_BUS_F
    tau = LOAD_R * (LOAD_C + c_dac)
    pole_ns = math.log(2 * CELLS) * tau * 1e9
    total = pole_ns + LOGIC_ALLOWANCE_NS
    return {
        "cell_iout_ff": _sig(EXTRACTED_CELL_IOUT_F * 1e15),
        "edge_bus_ff": _sig(EDGE_BUS_F * 1e15),
        "c_dac_pf": _sig(c_dac * 1e12),
        "tau_ns": _sig(tau * 1e9),
        "output_pole_ns": _sig(pole_ns),
        "logic_allowance_ns": LOGIC_ALLOWANCE_NS,
        "estimate_ns": _sig(total),
        "limit_ns": spec.settling_ns,
        "holds": total <= spec.settling_ns,
    }


def operating_figures(result):
    return {
        "vbias_v": _sig(result["vbias_v"], 5),
        "vcasc_v": _sig(result["vcasc_v"], 5),
        "sink_drain_v": _sig(result["vsink_v"]),
        "sink_vdss_v": _sig(result["vdss_sink"]),
        "headroom_mv": _sig(result["headroom_v"] * 1e3),
        "switch_vds_v": _sig(result["vds_switch"]),
        "switch_vdss_v": _sig(result["vdss_switch"]),
        "switch_regime": regime(result),
        "cascode_vds_v": _sig(result["vds_cascode"]),
        "cascode_vdss_v": _sig(result["vdss_cascode"]),
        "iout_cap_ff": _sig(iout_cap(result) * 1e15),
        "iout_junction_overlap_ff": _sig((result["cjd_cascode"] + result["cgdol_cascode"]) * 1e15),
        "iout_intrinsic_ff": _sig(max(result["cdd_cascode"], 0.0) * 1e15),
        "sink_gm_over_i": _sig(result["gm_sink"] / result["ids_sink"]),
    }


def where(condition, vout):
    return {"process": condition.process, "dvdd_v": condition.dvdd, "temp_c": condition.temp, "vout_v": _sig(vout)}


# STARTPOINT
def startpoint(spec, kit, bench, log=print):
    numbers = budget(spec)
    current = numbers["unit_current_ua"] * 1e-6
    sigma_limit = numbers["sigma_target_pct"] / 100
    mismatch = kits.hv_nmos_mismatch(kit)
    headroom, corners = sink_conditions(spec)
    nominal = corner(spec, "tt")
    stamp = time.monotonic()

    def stage(name):
        nonlocal stamp
        now = time.monotonic()
        log(f"startpoint: {name} in {now - stamp:.1f} s, {bench.count} runs so far")
        stamp = now

    fit = fit_square_law(bench)
    guess = first_guess(fit, mismatch, current, sigma_limit, headroom[0].dvdd, (SWITCH_WIDTHS_UM[1], HV_L_MIN_UM))
    stage("square-law fit")

    candidates, combos = size_sink(bench, spec, numbers, mismatch, guess)
    stage(f"sink search over {combos} switch and length pairs")

    chosen, stack, stack_ok, tried = None, None, False, []
    for candidate in candidates:
        option, ok = choose_cascode(bench, spec, numbers, candidate, guess["vbias_v"])
        tried.append(f"switch {candidate['switch_w']:g} um, sink {candidate['sink_w']:g}/{candidate['sink_l']:g} um: "
                     f"{'meets' if ok else 'misses'} R3, the cascode's saturation, the iout budget and the load bow")
        if chosen is None or ok or option["worst_margin"] > stack["worst_margin"]:
            chosen, stack = candidate, option
        if ok:
            stack_ok = True
            break
    stage(f"cascode and vcasc over {len(tried)} sink candidates")
    if chosen is None:
        chosen = {"switch_w": SWITCH_WIDTHS_UM[-1], "sink_l": SINK_LENGTHS_UM[-1],
                  "sink_w": snap(numbers["sink_area_max_um2"] / SINK_LENGTHS_UM[-1])}
        stack = {"cascode": SIZING_CASCODE_UM, "offset": SIZING_OFFSET_V}

    offset = stack["offset"]
    cell = make_cell((chosen["sink_w"], chosen["sink_l"]), (chosen["switch_w"], HV_L_MIN_UM), stack["cascode"])

    # DC checks
    plan = check_plan(spec, numbers)
    jobs = [cell_job(bench, f"check/{check.name}_{check.condition.key}", cell, check.condition, check.vout, offset,
                     current, guess["vbias_v"], sensitivities=True, sweep=check.sweep) for check in plan]
    results = dict(zip([check.name for check in plan], checked(bench.run(jobs), jobs, current)))
    stage("DC checks")

    # cancelling device
    vbias = {condition.name: results[f"sigma_{condition.name}"]["vbias_v"] for condition in corners}
    width, secant = size_cancel(bench, spec, numbers, cell, nominal, vbias["tt"], vbias["tt"] + offset)
    cell = make_cell((chosen["sink_w"], chosen["sink_l"]), (chosen["switch_w"], HV_L_MIN_UM), stack["cascode"],
                     (width, chosen["sink_l"]))
    jobs, kicks = [], []
    for condition in corners:
        for cancel in (False, True):
            tag = "with" if cancel else "without"
            jobs.append(kick_job(bench, f"kick/{condition.name}_{tag}", cell, condition, vbias[condition.name],
                                 vbias[condition.name] + offset, cancel, numbers, spec))
            kicks.append((condition, cancel))
    kick_results = bench.run(jobs)
    stage("vbias kick")

    return assemble(spec, numbers, mismatch, fit, guess, candidates, tried, chosen, stack, stack_ok, cell,
                    offset, results, plan, kicks, kick_results, secant)


def assemble(spec, numbers, mismatch, fit, guess, candidates, tried, chosen, stack, stack_ok, cell, offset,
             results, plan, kicks, kick_results, secant):
    sigma_limit = numbers["sigma_target_pct"] / 100
    checks, status = {}, {}

    # R3
    checks_by_name = {check.name: check for check in plan}
    r3 = {}
    for name in ("r3_cold", "r3_hot"):
        check = checks_by_name[name]
        figures = operating_figures(results[name])
        r3[name] = {**where(check.condition, check.vout), **figures, "limit_mv": numbers["headroom_min_mv"],
                    "holds": figures["headroom_mv"] >= numbers["headroom_min_mv"]}
    checks.update(r3)
    status["r3_headroom"] = "holds" if all(check["holds"] for check in r3.values()) else "fails"

    # R4
    r4 = {}
    limit = numbers["rcell_min_mohm"]
    for name, label in (("r3_hot", "r4_ss_hot"), ("r4_tt_hot", "r4_tt_hot"), ("r4_ff_hot", "r4_ff_hot")):
        check = checks_by_name[name]
        figures = impedance_figures(results[name], check.grid, check.codes, numbers, check.bow_avdd)
        r4[label] = {**where(check.condition, check.vout), **figures, "cascode_vds_v": _sig(results[name]["vds_cascode"]),
                     "cascode_vdss_v": _sig(results[name]["vdss_cascode"]), "limit_mohm": limit,
                     "holds_at_vout_min": figures["rout_at_vout_min_mohm"] >= limit,
                     "holds_over_range": figures["rout_min_over_range_mohm"] >= limit,
                     "load_bow_holds": figures["load_bow_lsb"] <= LOAD_BOW_LSB}
    checks.update(r4)
    status["r4_rout_at_vout_min"] = "holds" if all(c["holds_at_vout_min"] for c in r4.values()) else "fails"
    status["r4_rout_over_range"] = "holds" if all(c["holds_over_range"] for c in r4.values()) else "fails"
    status["r4_load_bow"] = "holds" if all(c["load_bow_holds"] for c in r4.values()) else "fails"

    # mismatch
    estimate = {"target_pct": _sig(numbers["sigma_target_pct"])}
    worst = 0.0
    for check in plan:
        name, condition, vout = check.name, check.condition, check.vout
        if not name.startswith("sigma_"):
            continue
        shares = sigma_shares(mismatch, cell, results[name])
        total = sigma_total(shares)
        worst = max(worst, total)
        estimate[condition.name] = {
            **where(condition, vout), "sigma_pct": _sig(total * 100),
            **{f"{group}_share_pct": _sig(value * 100) for group, value in shares.items()},
            "sink_gm_over_i": _sig(results[name]["gm_sink"] / results[name]["ids_sink"]),
            "dvdd_sensitivity_pct_per_v": _sig(results[name]["sens_switch"] * 100),
            "switch_regime": regime(results[name]),
            "vbias_v": _sig(results[name]["vbias_v"], 5),
        }
    estimate["worst_pct"] = _sig(worst * 100)
    estimate["settling"] = settling_estimate(spec)
    status["sigma"] = "holds" if worst <= sigma_limit else "fails"

    # iout capacitance
    caps = {check.name: iout_cap(results[check.name]) for check in plan}
    worst_cap = max(caps, key=caps.get)
    checks["iout_cap"] = {"worst_ff": _sig(caps[worst_cap] * 1e15), "worst_at": worst_cap,
                          "limit_ff": numbers["iout_cap_max_ff"],
                          "holds": caps[worst_cap] <= IOUT_CAP_MAX_F}
    status["iout_cap"] = "holds" if checks["iout_cap"]["holds"] else "fails"

    # R1
    kick_ok = late_ok = True
    for (condition, cancel), result in zip(kicks, kick_results):
        figures = kick_figures(result, condition, numbers)
        peak = figures.pop("peak_mv")
        late = figures.pop("late_mv")
        entry = {"process": condition.process, "dvdd_v": condition.dvdd, "avdd_v": condition.avdd,
                 "temp_c": condition.temp, "cancel": cancel, **figures}
        if cancel:
            entry["limit_mv"] = numbers["kick_max_mv"]
            entry["holds"] = peak <= numbers["kick_max_mv"]
            entry["late_holds"] = late <= numbers["kick_max_mv"]
            kick_ok = kick_ok and entry["holds"]
            late_ok = late_ok and entry["late_holds"]
        checks[f"r1_{condition.name}_{'with' if cancel else 'without'}_cancel"] = entry
    status["r1_kick_peak"] = "holds" if kick_ok else "fails"
    status["r1_kick_late"] = "holds" if late_ok else "fails"

    # bias
    tt = checks_by_name["sigma_tt"]
    cold, hot, hot_tt = checks_by_name["r3_cold"], checks_by_name["r3_hot"], checks_by_name["r4_tt_hot"]
    tt_result = results["sigma_tt"]
    regimes = {name: regime(results[name]) for name in ("r3_cold", "r3_hot", "r4_tt_hot")}
    bias = {
        "unit_current_ua": _sig(numbers["unit_current_ua"], 5),
        "vbias_v": _sig(tt_result["vbias_v"], 5),
        "vcasc_v": _sig(tt_result["vbias_v"] + offset, 5),
        "vcasc_offset_v": offset,
        "at": f"tt, {tt.condition.temp:g} C, DVDD {tt.condition.dvdd:g} V, output {tt.vout:.3g} V",
        "vcasc_tracking": "vcasc = vbias + vcasc_offset_v at every corner in the start-point benches",
        "switch_regime": (
            f"at ss and DVDD {cold.condition.dvdd:g} V: {regimes['r3_cold']} at {cold.condition.temp:g} C, "
            f"{regimes['r3_hot']} at {hot.condition.temp:g} C; at tt and {hot_tt.condition.temp:g} C: "
            f"{regimes['r4_tt_hot']}; all at the lowest output {cold.vout:g} V"),
        "switch_regime_reason": (
            "The switch gate only reaches DVDD, so a follower switch gives the sink its highest drain voltage, "
            "which R3 needs at ss and 1.08 V. A triode switch everywhere would need ncas below the follower level "
            "at ss -40 C and leave less headroom. Where DVDD is higher the switch enters triode and the sink's "
            "drain follows vcasc, and the replica on the same DVDD cancels what remains."),
    }

    # kit
    kit_table = {
        "mismatch_library": "sg13g2_moshv_mismatch.lib",
        "mismatch_form": "agauss one sigma, divided by sqrt(m l w) in um2",
        "avt_mv_um": mismatch.avt_mv_um,
        "abeta_pct_um": mismatch.abeta_pct_um,
        "dw_nm": mismatch.dw_nm,
        "dl_nm": mismatch.dl_nm,
        "fit": {key: (_sig(value) if isinstance(value, float) else value) for key, value in fit.items()},
        "first_guess": {key: _sig(value) for key, value in guess.items()},
    }

    sizing = {
        "sink_candidates": len(candidates),
        "tried": tried or ["no sink of acceptable area meets R3 and the sigma target"],
        "sink_headroom_mv_at_sizing": _sig(chosen.get("headroom_v", 0.0) * 1e3),
        "sink_area_um2": _sig(chosen["sink_w"] * chosen["sink_l"]),
        "sink_area_max_um2": _sig(numbers["sink_area_max_um2"]),
        "cascode_options_ok": stack_ok,
        "cancel_secant_um_fc": [[_sig(w), _sig(q * 1e15)] for w, q in secant],
        "vbias_line_intrinsic_pf": _sig(tt_result["cgg_sink"] * SITES * 1e12),
        "vbias_line_gate_pf": _sig((tt_result["cgg_sink"] + tt_result["cgsol_sink"] + tt_result["cgdol_sink"])
                                   * SITES * 1e12),
    }
    if not candidates:
        status["r3_headroom"] = "fails"
        status["r3_note"] = "no sink of acceptable area meets R3; fallback is a level-shifted switch rail (doc/)"

    point = {
        "icell": cell,
        "bias": bias,
        "status": status,
        "budget": {key: (_sig(value, 5) if isinstance(value, float) else value) for key, value in numbers.items()},
        "kit": kit_table,
        "sizing": sizing,
        "estimate": estimate,
        "checks": checks,
    }
    return point


def header(point):
    status = point["status"]
    lines = [
        "Generated by pacsink.startpoint from signoff/csdac8.limits.toml and the kit; do not edit.",
        "Regenerate with `python3 -m pacsink.startpoint` (make startpoint).",
    ]
    for key, value in status.items():
        lines.append(f"{key}: {value}")
    if status["r1_kick_peak"] == "fails":
        lines.append("R1 peak fails: the cancelling device acts within the enable edge while the sink's drain takes")
        lines.append("a few hundred ps, so a short spike is left; checks.r1_* give the peak and the kick after 2 ns.")
    if status["r3_headroom"] == "fails":
        lines.append("No sink of acceptable area meets R3 here; the fallback is a level-shifted switch rail (doc/).")
    if status["r4_rout_at_vout_min"] == "fails":
        lines.append("R4 at the lowest output fails where the switch is in deep triode (ff, DVDD 1.32 V) and adds")
        lines.append("no gain, so the sink's ro times one cascode's gain is left; see checks.r4_ff_hot.")
    if status["r4_rout_over_range"] == "fails":
        lines.append("R4 over the whole output range fails: impact ionisation in the cascode lowers the cell's")
        lines.append("output impedance at high output voltage; see checks.r4_* for where and the measured load bow.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pacsink.startpoint")
    parser.add_argument("--out", default=str(design.STARTPOINT_FILE))
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    parser.add_argument("--kit", default=None, help="kit name, default the one in the limits file")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at a time")
    args = parser.parse_args(argv)

    begin = time.monotonic()
    try:
        spec = read_specification(args.limits)
        kit = kits.open_kit(args.kit or spec.kit)
        build = Path(args.build)
        if build.exists():
            shutil.rmtree(build)
        bench = Bench(kit, build, max(1, args.jobs))
        point = startpoint(spec, kit, bench)
        elapsed = time.monotonic() - begin
        path = design.save(point, header(point), args.out)
    except (StartpointError, kits.KitError, ngspice.SimulationError, design.DesignError) as error:
        print(f"startpoint: {error}", file=sys.stderr)
        return 1
    print(f"startpoint: wrote {path} after {bench.count} runs in {elapsed:.0f} s, {bench.workers} at a time")
    for key, value in point["status"].items():
        print(f"startpoint: {key} {value}")
    settle = point["estimate"]["settling"]
    print(f"startpoint: full-scale settling estimate {settle['estimate_ns']:.4g} ns against {settle['limit_ns']:g} ns "
          f"({settle['cell_iout_ff']:.4g} fF a cell, C_dac {settle['c_dac_pf']:.4g} pF, output pole "
          f"{settle['output_pole_ns']:.4g} ns, logic {settle['logic_allowance_ns']:g} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
