"""Schematic-level rows of the unit cell and its vbias line, evaluated for the sizing search."""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from pacsink import layout, ngspice, settling, startpoint, worst
from pacsink import kit as kits
from pacsink.cells import icell
from pacsink.startpoint import Condition

TEMPLATES = "sizing"

# BUDGETS
SETTLING_MAX_NS = 38.0  # the 40 ns row less 2 ns for logic and glitches
C_DAC_MAX_PF = startpoint.C_DAC_MAX_F * 1e12
CELL_IOUT_MAX_FF = startpoint.CELL_IOUT_MAX_F * 1e15
CELLS_ON_IOUT = startpoint.CELLS_ON_IOUT
EDGE_BUS_FF = startpoint.EDGE_BUS_F * 1e15
# What the extracted cell hangs on iout beyond the cascode figure of the DC deck: its wiring, and the parts
# of the cell the deck does not count. The extracted cell's worst on-cell figure at 1.3 V (3.351 fF at ff_cold
# and 125 C, icell_cap_on_1v3) less the deck's 1.410 fF there.
IOUT_WIRING_FF = 1.94
VBIAS_WIRING_FF = startpoint.LINE_C_PER_CELL * 1e15
RESIDUAL_MAX_LSB = 0.1  # the vbias driver's share of the settling band at 35 ns
QUIESCENT_MAX_UA = 200.0
COMPLIANCE_MAX_PCT = 1.0
UNIT_TOLERANCE = 0.002  # 0.5 LSB at full scale
FULL_SCALE_PCT = 10.0  # the full_scale row's 1.8 to 2.2 mA
LINE_REFERENCE_PF = 15.1  # 256 sinks and cancelling devices of the plan, for which the driver was set

# QUIESCENT ESTIMATE
# An npn13G2 follower draws about 130 uA for 294 Ohm at hbt_wcs and 125 C, so current times output
# resistance is about 38 mV; a bias made from rppd is 1.25 times larger at res_bcs and -40 C.
FOLLOWER_IR_V = 0.038
RPPD_SPREAD = 1.25
REPLICA_UA = 3 * 10.1  # three replica instances at setting 7, res_bcs, -40 C

# AREA ESTIMATE
# The drawn cell is a fixed 20 x 20 um site. The estimate keeps the part of it that does not
# follow the hv devices and adds the hv row's footprint, so that it equals the drawn area at the
# start point and tells how a packed site would grow or shrink.
HV_FRAME_UM = layout.HV_BOTTOM + 0.9  # below the fingers, and the gate strip above them

# ONE-CELL TRANSIENT
EDGE_S = 100e-12
T_EDGE_S = 2e-9
WINDOW_S = 100e-9
T_STEP_S = 20e-12
RESIDUAL_AT_S = 35e-9

# DC BENCH
SERVO_VOUT_V = 2.3
ZOUT_STEP_V = 0.01
COMPLIANCE_V = (1.3, 3.3)
COMPLIANCE_STEP_V = 0.02


class SizingError(Exception):
    pass


# CONDITIONS
def dc_conditions(spec):
    """Every locked corner, with its supplies, at every temperature the rows name."""
    temps = sorted({spec.temp_range[0], 27.0, spec.temp_range[1]})
    return [Condition(condition_name(corner.name, temp), corner.process, temp, corner.dvdd, corner.avdd,
                      corner.extreme) for corner in spec.corners for temp in temps]


def condition_name(corner, temp):
    return f"{corner}_{temp:g}c".replace("-", "m")


def settle_conditions(spec):
    return list(spec.corners)


def where(condition, kind):
    return {"bench": kind, "condition": condition.name, "process": condition.process, "temp_c": condition.temp,
            "avdd_v": condition.avdd, "dvdd_v": condition.dvdd}


# DESIGN POINT
def make_point(values, base):
    """The design point of a vector of search variables; the lv devices come from the start point."""
    sink = (values["sink_w"], values["sink_l"])
    cancel_w = startpoint.snap(values["cancel_ratio"] * values["sink_w"])
    cell = startpoint.make_cell(sink, (values["switch_w"], startpoint.HV_L_MIN_UM),
                                (values["cascode_w"], values["cascode_l"]), (cancel_w, values["sink_l"]))
    for name in ("pullup", "logic_n", "logic_p"):
        cell[name] = dict(base["icell"][name])
    return {
        "icell": cell,
        "bias": {"vcasc_offset_v": values["vcasc_offset"], "vcasc_slope": values["vcasc_slope"]},
        "vbias_line": {"r_out_ohm": values["r_out"]},
    }


def vcasc_slope(point):
    return point["bias"].get("vcasc_slope", 1.0)


def vcasc(point, vbias):
    """The vcasc generator's law: slope 1 is one diode above vbias, slope 2 two stacked replica diodes."""
    return vcasc_slope(point) * vbias + point["bias"]["vcasc_offset_v"]


def point_key(point):
    text = json.dumps({"icell": point["icell"], "bias": point["bias"], "vbias_line": point["vbias_line"]},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


# ROWS
@dataclass(frozen=True)
class Row:
    bound: worst.Bound
    bench: str  # dc, settle or point
    about: str


def rows(numbers):
    unit = numbers["unit_current_ua"]
    return [
        Row(worst.Bound("headroom", min=numbers["headroom_min_mv"], unit="mV"), "dc",
            "sink drain above its knee at the lowest output"),
        # 0.77 V is the lowest output at ss_hot only; each corner is held at its own lowest output, where
        # the channel runs at the largest full scale, so that the proxy is kept where it is reachable.
        Row(worst.Bound("zout_corner", min=numbers["rcell_min_mohm"], unit="MOhm"), "dc",
            "cell output resistance at the corner's own lowest output, AVDD less 2.2 mA x 1 kOhm"),
        Row(worst.Bound("load_bow", max=numbers["load_bow_lsb"], unit="LSB"), "dc",
            "endpoint INL of 255 such cells from AVDD down by 2.0 mA x 1 kOhm"),
        Row(worst.Bound("compliance", max=COMPLIANCE_MAX_PCT, unit="%"), "dc",
            "largest current change from 1.3 to 3.3 V against its 3.3 V value"),
        Row(worst.Bound("unit_1v3", min=unit * (1 - UNIT_TOLERANCE), max=unit * (1 + UNIT_TOLERANCE), unit="uA"), "dc",
            "cell current at 1.3 V with vbias servoed at 2.3 V"),
        Row(worst.Bound("sigma", max=numbers["sigma_target_pct"], unit="%"), "dc",
            "sigma(I)/I from the kit's Pelgrom coefficients and each device's sensitivity"),
        Row(worst.Bound("c_dac", max=C_DAC_MAX_PF, unit="pF"), "dc",
            "256 cells' iout capacitance at 1.3 V with the wiring estimate and the edge bus"),
        Row(worst.Bound("settling", max=SETTLING_MAX_NS, unit="ns"), "settle",
            "one-cell model of 0 to 255 and 255 to 0, last exit from 0.5 LSB"),
        Row(worst.Bound("vbias_residual", max=RESIDUAL_MAX_LSB, unit="LSB"), "settle",
            "vbias error 35 ns after the data edge, referred to the output"),
        Row(worst.Bound("quiescent", max=QUIESCENT_MAX_UA, unit="uA"), "point",
            "replicas and a follower with the line's output resistance"),
        Row(worst.Bound("row_fit", min=0.0, unit="um"), "point",
            "room left in the 20 um pitch for the hv row"),
        Row(worst.Bound("finger_fit", min=0.0, unit="um"), "point",
            "room left under the tracks for the tallest finger, and above the 0.6 um the wiring needs"),
    ]


def reported(numbers):
    """Figures reported with their worst and not searched on. Rows that three recorded attempts show out of
    reach are among them, like full_scale (the attempt records of icell_unit_avdd and icell_zout_0v77). A row
    without a bound is reported at its greatest."""
    unit = numbers["unit_current_ua"]
    return [
        Row(worst.Bound("unit_avdd", min=unit * (1 - UNIT_TOLERANCE), max=unit * (1 + UNIT_TOLERANCE), unit="uA"),
            "dc", "cell current at AVDD, out of reach through the cascode's avalanche"),
        Row(worst.Bound("zout_0v77", min=numbers["rcell_min_mohm"], unit="MOhm"), "dc",
            "cell output resistance at 0.77 V, out of reach at ff and 125 C; the load bow it stands for is a row"),
        Row(worst.Bound("full_scale_err", min=-FULL_SCALE_PCT, max=FULL_SCALE_PCT, unit="%"), "dc",
            "code 255 current of 255 cells against 2.0 mA with vbias servoed at 2.3 V"),
        Row(worst.Bound("kick_peak", max=numbers["kick_max_mv"], unit="mV"), "settle",
            "vbias kick peak in the one-cell model"),
        Row(worst.Bound("line_c", max=LINE_REFERENCE_PF, unit="pF"), "dc",
            "vbias line of 256 active cells with the wiring estimate, against the line the plan's driver was set for"),
        Row(worst.Bound("area", max=numbers["sink_area_max_um2"] * 2, unit="um2"), "point",
            "site area estimate, against the matrix's stretch area over 288 sites"),
    ]


# DECKS
def dc_job(kit, point, condition, numbers, models=True):
    """models=False renders the sign-off form, without model libraries, temperature or cells."""
    offset = point["bias"]["vcasc_offset_v"]
    slope = vcasc_slope(point)
    deck = ngspice.render(
        "cell_dc.sp.j2", TEMPLATES, title=condition.name, fmt=_fmt,
        libraries=_libraries(kit, condition) if models else [], temp=condition.temp,
        cells=icell.render(point) if models else None, dvdd=_fmt(condition.dvdd), avdd=_fmt(condition.avdd),
        servo_vout=SERVO_VOUT_V, current=f"{numbers['unit_current_ua'] * 1e-6:.10g}", vcasc_offset=offset, vcasc_slope=slope,
        vbias_guess=0.8, vout_min=numbers["vout_min_v"], zout_step=ZOUT_STEP_V,
        vout_corner=condition.avdd - numbers["full_scale_max_ma"] * 1e-3 * startpoint.LOAD_R,
        vout_full=condition.avdd - numbers["full_scale_ma"] * 1e-3 * startpoint.LOAD_R,
        cells_on=startpoint.CELLS, full_scale=f"{numbers['full_scale_ma'] * 1e-3:.10g}",
        compliance_low=COMPLIANCE_V[0], compliance_high=COMPLIANCE_V[1], compliance_step=COMPLIANCE_STEP_V,
        code_step=startpoint.LOAD_R * numbers["unit_current_ua"] * 1e-6,
    )
    figures = ("vbias_v", "iservo", "headroom_mv", "cascode_margin_mv", "zout_low_mohm", "zout_corner_mohm", "iout_1v3_ua", "cout_ff",
               "iout_avdd_ua", "gm_over_i", "cline_ff", "fs_err_pct", "gm_switch_over_i", "gm_cascode_over_i",
               "sens_sink", "sens_cascode", "sens_switch", "compliance_pct", "bow_lsb")
    return ngspice.Job(f"{point_key(point)}/dc_{condition.name}", deck, figures)


def settle_job(kit, point, condition, direction, cancel, vbias, numbers):
    """0 to 255 (up) or 255 to 0 (down) in the one-cell model, with or without the cancelling device."""
    r_out = point["vbias_line"]["r_out_ohm"]
    cells = startpoint.CELLS
    c_load = (startpoint.LOAD_C + (EDGE_BUS_FF + CELLS_ON_IOUT * IOUT_WIRING_FF) * 1e-15) / cells
    on, off = 0.0, condition.dvdd
    initial, final = (off, on) if direction == "up" else (on, off)
    deck = ngspice.render(
        "cell_settle.sp.j2", TEMPLATES, title=f"{condition.name} {direction}{'' if cancel else ' without cancel'}",
        fmt=_fmt, libraries=_libraries(kit, condition), temp=condition.temp,
        cells=icell.render(point, cancel=cancel),
        cells_on=cells, dvdd=_fmt(condition.dvdd), avdd=_fmt(condition.avdd), row_initial=initial, row_final=final,
        t_edge=T_EDGE_S, edge=EDGE_S, r_load=startpoint.LOAD_R * cells, c_load=c_load, vbias=vbias,
        vcasc=vcasc(point, vbias), r_drive=r_out * cells, c_line=VBIAS_WIRING_FF * 1e-15,
        t_step=T_STEP_S, t_stop=T_EDGE_S + WINDOW_S,
    )
    band = 0.5 * numbers["lsb_mv"] * 1e-3
    tag = f"{direction}{'' if cancel else '_nocancel'}"

    def post(folder, figures):
        return settle_figures(folder / "wave.txt", figures, band, condition.dvdd / 2)

    return ngspice.Job(f"{point_key(point)}/settle_{condition.name}_{tag}", deck, ("vout_dc", "vbias_dc"), post,
                       f"settle band {band:.6g} edge {condition.dvdd / 2:.6g} residual {RESIDUAL_AT_S:g}")


def settle_figures(path, figures, band, edge_level):
    times, waves = settling.read_wrdata(path, ("iout", "vbias", "row_n"))
    start = settling.edge_time(times, waves["row_n"], edge_level)
    try:
        tsettle = settling.last_exit(times, waves["iout"], figures["vout_dc"], band, start)
    except settling.NotSettled:
        # still outside the band at the end of the window: the whole window is the figure, which fails the row
        tsettle = times[-1] - start
    after = times >= start
    kick = abs(waves["vbias"][after] - figures["vbias_dc"]).max()
    residual = abs(_at(times, waves["vbias"], start + RESIDUAL_AT_S) - figures["vbias_dc"])
    return {"tsettle_ns": float(tsettle) * 1e9, "kick_peak_mv": float(kick) * 1e3,
            "vbias_residual_mv": float(residual) * 1e3}


def _at(times, values, instant):
    return float(numpy.interp(instant, times, values))


def _libraries(kit, condition):
    return kit.corner_lines(condition.process)


def _fmt(value):
    return f"{value:.6g}"


# FIGURES
def sigma_pct(mismatch, cell, run):
    shares = []
    for group, gm_over_i in (("sink", run["gm_over_i"]), ("switch", run["gm_switch_over_i"]),
                             ("cascode", run["gm_cascode_over_i"])):
        w, l = cell[group]["w_um"], cell[group]["l_um"]
        area = w * l
        threshold = mismatch.avt_mv_um * 1e-3 / math.sqrt(area)
        factor = math.sqrt((mismatch.abeta_pct_um / 100) ** 2 / area
                           + (mismatch.dw_nm * 1e-3 / w) ** 2 + (mismatch.dl_nm * 1e-3 / l) ** 2)
        shares.append(run[f"sens_{group}"] * math.hypot(threshold, factor / gm_over_i))
    return math.sqrt(sum(share**2 for share in shares)) * 100


def dc_samples(run, point, mismatch):
    """Row figures of one DC run."""
    return {
        "headroom": run["headroom_mv"],
        "zout_0v77": run["zout_low_mohm"],
        "zout_corner": run["zout_corner_mohm"],
        "load_bow": run["bow_lsb"],
        "compliance": run["compliance_pct"],
        "unit_1v3": run["iout_1v3_ua"],
        "sigma": sigma_pct(mismatch, point["icell"], run),
        "c_dac": (CELLS_ON_IOUT * (run["cout_ff"] + IOUT_WIRING_FF) + EDGE_BUS_FF) * 1e-3,
        "unit_avdd": run["iout_avdd_ua"],
        "full_scale_err": run["fs_err_pct"],
        "line_c": CELLS_ON_IOUT * (run["cline_ff"] + VBIAS_WIRING_FF) * 1e-3,
    }


def settle_samples(run, gm_over_i):
    return {
        "settling": run["tsettle_ns"],
        "vbias_residual": run["vbias_residual_mv"] * 1e-3 * gm_over_i * startpoint.CELLS,
        "kick_peak": run["kick_peak_mv"],
    }


def point_samples(point, base_footprint):
    fit = icell.hv_fit(point["icell"])
    fingers = min(min(fit["finger_slack_um"].values()),
                  min(layout._finger(point["icell"][name]) for name in icell.HV_ROW) - icell.FINGER_MIN)
    return {
        "quiescent": REPLICA_UA + RPPD_SPREAD * FOLLOWER_IR_V / point["vbias_line"]["r_out_ohm"] * 1e6,
        "row_fit": fit["row_slack_um"],
        "finger_fit": fingers,
        "area": layout.WIDTH * layout.HEIGHT - base_footprint + footprint(point["icell"]),
    }


def footprint(cell):
    fit = icell.hv_fit(cell)
    return fit["row_width_um"] * (fit["finger_max_um"] + HV_FRAME_UM)


# EVALUATION
@dataclass
class Evaluated:
    point: dict
    samples: dict  # row -> [worst.Sample]
    figures: dict
    dc: dict  # condition name -> figures of its DC run  # row -> worst value, and the objectives


class Evaluator:
    def __init__(self, spec, kit, base, root, workers, cache=True, log=print):
        self.spec = spec
        self.kit = kit
        self.base = base
        self.numbers = startpoint.budget(spec)
        self.rows = rows(self.numbers)
        self.mismatch = kits.hv_nmos_mismatch(kit)
        self.root = Path(root)
        self.workers = workers
        self.cache = ngspice.Cache(self.root / "cache") if cache else None
        self.log = log
        self.count = 0
        self.base_footprint = footprint(base["icell"])

    def run(self, jobs, label):
        done = ngspice.run_many(jobs, self.root / "runs", self.kit, self.workers, self.cache,
                                ngspice.progress_printer(label, self.log))
        self.count += sum(not job.cached for job in done)
        return done

    def evaluate(self, points, cancel=(True,)):
        """Every row's samples at every condition for a batch of design points."""
        # Two vectors of the search can give one design point (a cancelling width snaps to the same grid
        # step), and their runs would share a folder, so each point runs once.
        unique = list({point_key(point): point for point in points}.values())
        if len(unique) < len(points):
            done = {point_key(item.point): item for item in self.evaluate(unique, cancel)}
            return [done[point_key(point)] for point in points]

        dc = [(point, condition) for point in points for condition in dc_conditions(self.spec)]
        dc_done = self.run([dc_job(self.kit, point, condition, self.numbers) for point, condition in dc], "dc runs")
        by_point = {}
        for (point, condition), job in zip(dc, dc_done):
            by_point.setdefault(point_key(point), {})[condition.name] = job.result

        settle = []
        for point in points:
            for condition in settle_conditions(self.spec):
                vbias = by_point[point_key(point)][_dc_name(condition)]["vbias_v"]
                for direction in ("up", "down"):
                    for with_cancel in cancel:
                        settle.append((point, condition, direction, with_cancel, vbias))
        settle_done = self.run([settle_job(self.kit, point, condition, direction, with_cancel, vbias, self.numbers)
                                for point, condition, direction, with_cancel, vbias in settle], "one-cell transients")

        results = []
        for point in points:
            key = point_key(point)
            samples = {}
            for condition in dc_conditions(self.spec):
                for name, value in dc_samples(by_point[key][condition.name], point, self.mismatch).items():
                    samples.setdefault(name, []).append(worst.Sample(value, where(condition, "dc")))
            for (owner, condition, direction, with_cancel, _), job in zip(settle, settle_done):
                if point_key(owner) != key:
                    continue
                gm_over_i = by_point[key][_dc_name(condition)]["gm_over_i"]
                label = {**where(condition, "settle"), "direction": direction, "cancel": with_cancel}
                for name, value in settle_samples(job.result, gm_over_i).items():
                    row = name if with_cancel else f"{name}_without_cancel"
                    samples.setdefault(row, []).append(worst.Sample(value, label))
            for name, value in point_samples(point, self.base_footprint).items():
                samples.setdefault(name, []).append(worst.Sample(value, {"bench": "point"}))
            results.append(Evaluated(point, samples, self.figures(samples), by_point[key]))
        return results

    def figures(self, samples):
        """Each row's worst value and the objectives."""
        reduced = worst.reduce_all([row.bound for row in self.rows], {row.bound.row: samples[row.bound.row]
                                                                     for row in self.rows})
        figures = {name: item.value for name, item in reduced.items()}
        figures["area"] = samples["area"][0].value
        figures["full_scale_err"] = max(abs(sample.value) for sample in samples["full_scale_err"])
        return figures

    def worst_cases(self, evaluated):
        bounds = {row.bound.row: row.bound for row in self.rows}
        return worst.reduce_all(list(bounds.values()), {name: evaluated.samples[name] for name in bounds})


def _dc_name(condition):
    return condition_name(condition.name, condition.temp)
