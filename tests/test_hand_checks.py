import copy
import functools
import math
import re
from pathlib import Path
from types import SimpleNamespace

import jinja2
import pytest

from pacsink import ngspice
from pacsink import kit as kits
from pacsink import startpoint as sp

CASES = Path(__file__).resolve().parent / "cases" / "handcheck"
SITES = 16 * 18
KELVIN = 273.15
BOLTZMANN_EV = 8.617333262e-5

# BOUNDS
# Every bound catches a factor of 2 either way (+100% or -50%).
# Junction and overlap capacitance, alone or summed: the hand total leaves out the partial
# depletion of the drain overlap (-5%). It has no intrinsic cdd, which the 0.9 um cascode adds
# near its knee at 0.77 V (0.24 to 0.38 fF), so the full iout figure misses the bound and only
# its cjd + cgdol part is held to it. 10% still catches the source junction in place of the
# drain's (-25% on cjd + cgdol, -46% on cjd alone) and a junction left out (-36% or +44%).
CAP_TOLERANCE = 0.10

# 2/3 Cox W L is the strong-inversion limit, and at gm/Id 10 per volt the sink's intrinsic gate
# capacitance is about 15% below it. 30% still catches Cox W L in place of 2/3 of it (+50%).
LINE_TOLERANCE = 0.30

# The fit runs from 0.85 to 1.15 V, so its residual at 1.0 V is about 1%. 10% is 20 mV of VT.
FIT_TOLERANCE = 0.10

SERVO_TOLERANCE = 1e-3
STORED_DIGITS = 4  # significant digits of a design-point figure
BIAS_TOLERANCE = 0.10

FIT_VGS = 1.0
STRONG_VGS, STRONG_VDS = 2.0, 3.0
LINE_PROCESS = "tt"  # the start point takes the line figure from its tt run
JUNCTION_PARTS = ("bot", "sti", "gat")
MODEL_KEYS = ("swjuncap", "swjunasym", "trj", "cfrw", "cgbovl") + tuple(
    f"{name}{part}" for name in ("cjor", "vbir", "p", "phig") for part in JUNCTION_PARTS)


class HandCheckError(Exception):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandCheckError(f"{what} is {value!r}, not a number")
    return float(value)


def _table(point, *keys):
    table = point
    for depth in range(len(keys)):
        table = table.get(keys[depth]) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise HandCheckError(f"design point has no [{'.'.join(keys[:depth + 1])}] table")
    return table


def agree(figure, hand, tolerance, what):
    """Relative deviation of a figure from its hand value; an error past the tolerance or in the other sense."""
    figure = _number(figure, what)
    hand = _number(hand, f"hand value of {what}")
    if not hand > 0:
        raise HandCheckError(f"hand value of {what} is {hand:.4g}, not positive")
    if not figure > 0:
        raise HandCheckError(f"{what} is {figure:.4g} against the hand {hand:.4g}: opposite sense")
    deviation = figure / hand - 1
    if abs(deviation) > tolerance:
        raise HandCheckError(f"{what} {figure:.4g} is {deviation:+.1%} from the hand {hand:.4g}")
    return deviation


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


# KIT PARAMETERS
def read_model(parm_path, corner_path, model_path, process, ng, keys=MODEL_KEYS):
    """Parameters of the hv NMOS PSP model, evaluated at one process corner and finger count."""
    values = kits.model_parameters(parm_path, corner_path, model_path, process, keys, ng=ng)
    defaults = kits.subcircuit_defaults(model_path)
    for key in ("z1", "z2"):
        if key not in defaults:
            raise HandCheckError(f"{model_path}: {kits.HV_NMOS} has no default {key}")
        values[f"{key}_m"] = kits.evaluate(defaults[key], {}, key)
    return values


@functools.lru_cache(maxsize=None)
def hv_nmos(kit, process, ng):
    models = kit.models
    files = (models / "sg13g2_moshv_parm.lib", models / "cornerMOShv.lib", models / "sg13g2_moshv_mod.lib")
    return {**read_model(*files, process, ng), **kits.oxide(*files, process)}


# IOUT CAPACITANCE
def drain_geometry(device, z2_m):
    """Bottom area, STI edge and gate edge of the shared middle drains of an even finger count, in m."""
    width, ng = device["w_um"] * 1e-6, device["ng"]
    if ng % 2:
        raise HandCheckError(f"ng = {ng} puts a drain at the device edge; only shared middle drains are covered")
    finger, stripes = width / ng, ng // 2
    perimeter = stripes * 2 * (finger + z2_m)
    gate_edge = stripes * 2 * finger
    return {"area_m2": stripes * finger * z2_m, "perimeter_m": perimeter, "gate_edge_m": gate_edge,
            "sti_edge_m": perimeter - gate_edge}


def built_in(vbir, bandgap, t_ref, t):
    """Junction built-in voltage at t from its value at t_ref, with a Varshni bandgap."""
    def gap(kelvin):
        return bandgap - 7.02e-4 * kelvin**2 / (1108.0 + kelvin)

    ut_ref, ut = BOLTZMANN_EV * t_ref, BOLTZMANN_EV * t
    intrinsic = (t / t_ref) ** 1.5 * math.exp(0.5 * (gap(t_ref) / ut_ref - gap(t) / ut))
    return vbir * t / t_ref - 2 * ut * math.log(intrinsic)


def junction(params, geometry, reverse_v, temp_c):
    """Drain junction capacitance of each component, C = Cjor size (Vbir / (Vbi(T) + Vr))^P, in F."""
    # PD holds the gate edge only under swjuncap 3, and the drain takes the source's values only
    # under swjunasym 0; either change makes the split below wrong.
    if params["swjuncap"] != 3 or params["swjunasym"] != 0:
        raise HandCheckError(f"{kits.HV_NMOS_MODEL}: swjuncap {params['swjuncap']:g} and swjunasym {params['swjunasym']:g}, "
                             "not 3 and 0")
    reverse_v = _number(reverse_v, "drain reverse bias")
    if reverse_v < 0:
        raise HandCheckError(f"drain junction forward biased by {-reverse_v:.3g} V")
    t_ref, t = params["trj"] + KELVIN, _number(temp_c, "temperature") + KELVIN
    sizes = {"bot": geometry["area_m2"], "sti": geometry["sti_edge_m"], "gat": geometry["gate_edge_m"]}
    parts = {}
    for part in JUNCTION_PARTS:
        vbir = params[f"vbir{part}"]
        vbi = built_in(vbir, params[f"phig{part}"], t_ref, t)
        parts[part] = params[f"cjor{part}"] * sizes[part] * (vbir / (vbi + reverse_v)) ** params[f"p{part}"]
    return parts


def source_geometry(device, z1_m):
    """The same for the two outer source stripes of an ng = 2 device, to stand for a swapped edge."""
    width = device["w_um"] * 1e-6
    finger = width / 2
    return {"area_m2": 2 * finger * z1_m, "perimeter_m": 4 * (finger + z1_m), "gate_edge_m": width,
            "sti_edge_m": 4 * (finger + z1_m) - width}


def hand_iout_cap(cascode, params, vout_v, temp_c, geometry=None):
    geometry = geometry or drain_geometry(cascode, params["z2_m"])
    parts = junction(params, geometry, vout_v, temp_c)
    width = cascode["w_um"] * 1e-6
    overlap = params["cov_f_m2"] * params["lov_m"] * width
    fringe = params["cfrw"] * width / 1e-6
    junction_total = sum(parts.values())
    return {**geometry, **{f"junction_{part}_f": value for part, value in parts.items()},
            "junction_f": junction_total, "overlap_f": overlap, "fringe_f": fringe,
            "total_f": junction_total + overlap + fringe}


def iout_point(point, name=None):
    """An iout capacitance figure of the start point with the process, temperature and output of its run."""
    checks = _table(point, "checks")
    if name is None:
        summary = _table(point, "checks", "iout_cap")
        name, what = summary.get("worst_at"), "checks.iout_cap.worst_ff"
        figure = summary.get("worst_ff")
        if not isinstance(name, str):
            raise HandCheckError(f"checks.iout_cap.worst_at is {name!r}, not a run name")
    else:
        what = f"checks.{name}.iout_cap_ff"
        figure = checks[name].get("iout_cap_ff") if isinstance(checks.get(name), dict) else None
    figure = _number(figure, what)

    if isinstance(checks.get(name), dict):
        entry, origin = checks[name], f"checks.{name}"
    elif name.startswith("sigma_") and isinstance(point.get("estimate", {}).get(name[6:]), dict):
        entry, origin = point["estimate"][name[6:]], f"estimate.{name[6:]}"
    else:
        raise HandCheckError(f"{what} names run {name!r}, which the design point does not describe")
    if not isinstance(entry.get("process"), str):
        raise HandCheckError(f"{origin} names no process")
    where = {key: _number(entry.get(key), f"{origin}.{key}") for key in ("temp_c", "vout_v", "dvdd_v")}
    return {"name": name, "what": what, "figure_ff": figure, "process": entry["process"], **where}


def iout_part(point, key, name=None):
    """One stored part of an iout figure, from the table of the figure's run."""
    entry = iout_point(point, name)
    what = f"checks.{entry['name']}.{key}"
    return entry, what, _number(_table(point, "checks", entry["name"]).get(key), what)


def hand_at(point, kit, entry, geometry=None):
    cascode = _table(point, "icell", "cascode")
    return hand_iout_cap(cascode, hv_nmos(kit, entry["process"], cascode["ng"]), entry["vout_v"], entry["temp_c"],
                         geometry)


def rounding(value, digits=STORED_DIGITS):
    """Half a unit in the last stored digit of a figure."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - digits + 1)


def check_iout_cap(point, kit, name=None):
    entry = iout_point(point, name)
    hand = hand_at(point, kit, entry)
    deviation = agree(entry["figure_ff"] * 1e-15, hand["total_f"], CAP_TOLERANCE, entry["what"])
    return entry, hand, deviation


def check_iout_junction_overlap(point, kit, name=None, geometry=None):
    entry, what, figure = iout_part(point, "iout_junction_overlap_ff", name)
    hand = hand_at(point, kit, entry, geometry)
    return entry, figure, hand, agree(figure * 1e-15, hand["total_f"], CAP_TOLERANCE, what)


def check_iout_sum(point, name=None):
    """An iout figure against the sum of its two stored parts, within the rounding of all three."""
    entry, overlap_what, junction_overlap = iout_part(point, "iout_junction_overlap_ff", name)
    _, intrinsic_what, intrinsic = iout_part(point, "iout_intrinsic_ff", name)
    if intrinsic < 0:
        raise HandCheckError(f"{intrinsic_what} is {intrinsic:.4g} fF, below zero")
    if not intrinsic < junction_overlap:
        raise HandCheckError(f"{intrinsic_what} {intrinsic:.4g} fF is not below {overlap_what} "
                             f"{junction_overlap:.4g} fF")
    figure, total = entry["figure_ff"], junction_overlap + intrinsic
    slack = sum(rounding(value) for value in (figure, junction_overlap, intrinsic))
    if abs(figure - total) > slack:
        raise HandCheckError(f"{entry['what']} {figure:.4g} fF is not the sum {total:.5g} fF of its parts")
    return entry, junction_overlap, intrinsic


# VBIAS LINE
def hand_line(sink, params):
    """Gate capacitance of every sink on the line, 2/3 Cox W L in saturation, and its overlaps, in F."""
    width, length = sink["w_um"] * 1e-6, sink["l_um"] * 1e-6
    gate = params["cox_f_m2"] * width * length
    sides = 2 * (params["cov_f_m2"] * params["lov_m"] * width + params["cfrw"] * width / 1e-6)
    bulk = params["cgbovl"] * length / 1e-6
    return {"gate_f": gate, "channel_f": 2 / 3 * gate, "side_overlaps_f": sides, "bulk_overlap_f": bulk,
            "overlaps_f": sides + bulk, "line_channel_f": SITES * 2 / 3 * gate,
            "line_total_f": SITES * (2 / 3 * gate + sides + bulk)}


def check_line(point, kit):
    figure = _number(_table(point, "sizing").get("vbias_line_intrinsic_pf"), "sizing.vbias_line_intrinsic_pf")
    sink = _table(point, "icell", "sink")
    hand = hand_line(sink, hv_nmos(kit, LINE_PROCESS, sink["ng"]))
    deviation = agree(figure * 1e-12, hand["line_channel_f"], LINE_TOLERANCE, "sizing.vbias_line_intrinsic_pf")
    return figure, hand, deviation


# SQUARE-LAW FIT
FIT_DEVICE = re.compile(r"W/L = ([\d.]+)/([\d.]+) um, Vds ([\d.]+) V, (\w+), (-?[\d.]+) C")


def fit_figures(point):
    fit = _table(point, "kit", "fit")
    device = fit.get("device")
    match = FIT_DEVICE.search(device) if isinstance(device, str) else None
    if not match:
        raise HandCheckError(f"kit.fit.device is {device!r}, which names no W/L, Vds, process and temperature")
    w_um, l_um, vds, process, temp = match.groups()
    return {"vt_v": _number(fit.get("vt_v"), "kit.fit.vt_v"),
            "kprime_ua_per_v2": _number(fit.get("kprime_ua_per_v2"), "kit.fit.kprime_ua_per_v2"),
            "w_um": float(w_um), "l_um": float(l_um), "vds_v": float(vds), "process": process, "temp_c": float(temp)}


def hand_current(fit, vgs):
    """Square-law drain current k'/2 (W/L) (Vgs - VT)^2, in A."""
    overdrive = vgs - fit["vt_v"]
    if not overdrive > 0:
        raise HandCheckError(f"Vgs {vgs:g} V is not above the fitted threshold {fit['vt_v']:g} V")
    return fit["kprime_ua_per_v2"] * 1e-6 / 2 * fit["w_um"] / fit["l_um"] * overdrive**2


def check_fit(point, kit_current_a, vgs=FIT_VGS):
    fit = fit_figures(point)
    hand = hand_current(fit, vgs)
    return fit, hand, agree(kit_current_a, hand, FIT_TOLERANCE, f"kit drain current at Vgs {vgs:g} V")


# KIT RUNS
@pytest.fixture(scope="module")
def fit_run(point, kit, tmp_path_factory):
    fit = fit_figures(point)
    deck = render("fit_point.sp.j2", title=f"{fit['process']} {fit['temp_c']:g} C", model=kits.HV_NMOS,
                  libraries=kit.corner_lines(fit["process"]), temp=fit["temp_c"], w_um=fit["w_um"],
                  l_um=fit["l_um"], vgs=FIT_VGS, vds=fit["vds_v"])
    return ngspice.run(deck, tmp_path_factory.mktemp("handcheck") / "fit_point", kit, ("id_point",))["id_point"]


@pytest.fixture(scope="module")
def cascode_run(point, kit, tmp_path_factory):
    """The start point's one-cell DC deck at the run of the worst iout capacitance, for the split."""
    entry = iout_point(point)
    bias = _table(point, "bias")
    current = _number(bias.get("unit_current_ua"), "bias.unit_current_ua") * 1e-6
    # the DC cell deck takes no AVDD
    condition = sp.Condition(entry["name"], entry["process"], entry["temp_c"], entry["dvdd_v"], math.nan)
    job = sp.cell_job(SimpleNamespace(kit=kit), entry["name"], point["icell"], condition, entry["vout_v"],
                      _number(bias.get("vcasc_offset_v"), "bias.vcasc_offset_v"), current,
                      _number(bias.get("vbias_v"), "bias.vbias_v"))
    result = ngspice.run(job.deck, tmp_path_factory.mktemp("handcheck") / "iout_split", kit, job.figures)
    if abs(result["icell"] - current) > SERVO_TOLERANCE * current:
        raise HandCheckError(f"iout split: current servo missed, {result['icell']:.4g} A")
    return entry, result


@pytest.fixture(scope="module")
def sink_run(point, kit, tmp_path_factory):
    sink = point["icell"]["sink"]
    vbias = _number(_table(point, "bias").get("vbias_v"), "bias.vbias_v")
    deck = render("sink_gate.sp.j2", title=f"{LINE_PROCESS} 27 C", model=kits.HV_NMOS,
                  libraries=kit.corner_lines(LINE_PROCESS), temp=27.0, w_um=sink["w_um"], l_um=sink["l_um"],
                  ng=sink["ng"], vbias=vbias, vgs_strong=STRONG_VGS, vds_strong=STRONG_VDS)
    figures = ("ids_bias", "cgg_bias", "cgsol_bias", "cgdol_bias", "cgg_strong")
    return ngspice.run(deck, tmp_path_factory.mktemp("handcheck") / "sink_gate", kit, figures)


# AGREEMENT
@pytest.mark.xfail(strict=True, raises=HandCheckError, reason=(
    "listed miss: the hand model leaves out the kit's intrinsic drain term max(cdd, 0), 0.24 to 0.38 fF for "
    "the 0.9 um cascode near its knee at 0.77 V, which puts the figure 13.5 to 21.1% above the hand total"))
@pytest.mark.parametrize("name", [None, "r3_cold", "r3_hot"])
def test_iout_capacitance_agrees_with_the_hand_figure(point, kit, name):
    entry, hand, deviation = check_iout_cap(point, kit, name)
    params = hv_nmos(kit, entry["process"], point["icell"]["cascode"]["ng"])
    unbiased = sum(junction(params, hand, 0.0, entry["temp_c"]).values())
    print(f"\n{entry['what']} at {entry['name']} ({entry['process']}, {entry['temp_c']:g} C, drain "
          f"{entry['vout_v']:g} V): {entry['figure_ff']:.4g} fF, hand {hand['total_f'] * 1e15:.4g} fF "
          f"(junction {hand['junction_f'] * 1e15:.4g}: bottom {hand['junction_bot_f'] * 1e15:.4g}, "
          f"STI edge {hand['junction_sti_f'] * 1e15:.4g}, gate edge {hand['junction_gat_f'] * 1e15:.4g}; "
          f"overlap {hand['overlap_f'] * 1e15:.4g}, fringe {hand['fringe_f'] * 1e15:.4g}), {deviation:+.1%}; "
          f"junction at 0 V {unbiased * 1e15:.4g} fF")


@pytest.mark.parametrize("name", [None, "r3_cold", "r3_hot"])
def test_iout_junction_and_overlap_agree_with_the_hand_figure(point, kit, name):
    entry, figure, hand, deviation = check_iout_junction_overlap(point, kit, name)
    _, _, intrinsic = iout_part(point, "iout_intrinsic_ff", name)
    print(f"\ncjd + cgdol at {entry['name']} ({entry['process']}, {entry['temp_c']:g} C, drain {entry['vout_v']:g} V): "
          f"{figure:.4g} fF, hand {hand['total_f'] * 1e15:.4g} fF (junction {hand['junction_f'] * 1e15:.4g}, "
          f"overlap {hand['overlap_f'] * 1e15:.4g}, fringe {hand['fringe_f'] * 1e15:.4g}), {deviation:+.1%}; "
          f"intrinsic {intrinsic:.4g} fF on top")


@pytest.mark.parametrize("name", [None, "r3_cold", "r3_hot"])
def test_iout_figure_is_the_sum_of_its_parts(point, name):
    entry, junction_overlap, intrinsic = check_iout_sum(point, name)
    print(f"\n{entry['what']} {entry['figure_ff']:.4g} fF = cjd + cgdol {junction_overlap:.4g} fF "
          f"+ intrinsic {intrinsic:.4g} fF at {entry['name']}")


def test_drain_geometry_is_the_layout_figure(point, kit):
    # middle drain of the cascode as drawn in icell.gds, 0.38 x 1.5 um
    cascode = point["icell"]["cascode"]
    geometry = drain_geometry(cascode, hv_nmos(kit, "tt", cascode["ng"])["z2_m"])
    assert geometry["area_m2"] * 1e12 == pytest.approx(0.57, abs=1e-3)
    assert geometry["perimeter_m"] * 1e6 == pytest.approx(3.76, abs=1e-3)


def test_iout_split_agrees_with_the_kit(point, kit, cascode_run):
    entry, result = cascode_run
    cascode = point["icell"]["cascode"]
    hand = hand_iout_cap(cascode, hv_nmos(kit, entry["process"], cascode["ng"]), entry["vout_v"], entry["temp_c"])
    junction_deviation = agree(result["cjd_cascode"], hand["junction_f"], CAP_TOLERANCE, "kit cjd of the cascode")
    overlap_deviation = agree(result["cgdol_cascode"], hand["overlap_f"] + hand["fringe_f"], CAP_TOLERANCE,
                              "kit cgdol of the cascode")
    assert result["vcasc_v"] > entry["vout_v"]
    print(f"\nkit at {entry['name']}: cjd {result['cjd_cascode'] * 1e15:.4g} fF ({junction_deviation:+.1%}), "
          f"cgdol {result['cgdol_cascode'] * 1e15:.4g} fF ({overlap_deviation:+.1%}), "
          f"cdd {result['cdd_cascode'] * 1e15:.4g} fF, vcasc {result['vcasc_v']:.4g} V, cascode vds "
          f"{result['vds_cascode']:.4g} V against vdss {result['vdss_cascode']:.4g} V, "
          f"sum {sp.iout_cap(result) * 1e15:.4g} fF against {entry['figure_ff']:.4g} fF in the design point")


def test_vbias_line_agrees_with_two_thirds_of_the_channel(point, kit):
    figure, hand, deviation = check_line(point, kit)
    print(f"\nsizing.vbias_line_intrinsic_pf {figure:.4g} pF, hand 2/3 Cox W L x {SITES} "
          f"{hand['line_channel_f'] * 1e12:.4g} pF ({hand['channel_f'] * 1e15:.4g} fF a sink), {deviation:+.1%}; "
          f"with overlaps {hand['overlaps_f'] * 1e15:.4g} fF a sink the line holds "
          f"{hand['line_total_f'] * 1e12:.4g} pF")


def test_sink_gate_split_agrees_with_the_kit(point, kit, sink_run):
    sink = point["icell"]["sink"]
    hand = hand_line(sink, hv_nmos(kit, LINE_PROCESS, sink["ng"]))
    unit = _number(_table(point, "bias").get("unit_current_ua"), "bias.unit_current_ua") * 1e-6
    agree(sink_run["ids_bias"], unit, BIAS_TOLERANCE, "lone sink current at bias.vbias_v")
    overlaps = sink_run["cgsol_bias"] + sink_run["cgdol_bias"]
    overlap_deviation = agree(overlaps, hand["side_overlaps_f"], CAP_TOLERANCE, "kit cgsol + cgdol of the sink")
    strong_deviation = agree(sink_run["cgg_strong"], hand["channel_f"], LINE_TOLERANCE,
                             f"kit cgg of the sink at Vgs {STRONG_VGS:g} V")

    # PSP reports no gate-bulk overlap, so the hand figure stands in for it
    total = sink_run["cgg_bias"] + overlaps + hand["bulk_overlap_f"]
    print(f"\nkit sink at vbias: ids {sink_run['ids_bias'] * 1e6:.4g} uA, cgg {sink_run['cgg_bias'] * 1e15:.4g} fF "
          f"({sink_run['cgg_bias'] / hand['gate_f']:.3f} Cox W L), cgsol + cgdol {overlaps * 1e15:.4g} fF "
          f"against the hand {hand['side_overlaps_f'] * 1e15:.4g} fF ({overlap_deviation:+.1%}); line with overlaps "
          f"{total * SITES * 1e12:.4g} pF; cgg at Vgs {STRONG_VGS:g} V {sink_run['cgg_strong'] * 1e15:.4g} fF "
          f"({sink_run['cgg_strong'] / hand['gate_f']:.3f} Cox W L, {strong_deviation:+.1%} from 2/3)")


def test_square_law_fit_reproduces_a_kit_point(point, fit_run):
    fit, hand, deviation = check_fit(point, fit_run)
    print(f"\nkit.fit VT {fit['vt_v']:g} V, k' {fit['kprime_ua_per_v2']:g} uA/V2: hand {hand * 1e6:.4g} uA at Vgs "
          f"{FIT_VGS:g} V, Vds {fit['vds_v']:g} V; kit {fit_run * 1e6:.4g} uA, {deviation:+.1%}")


# BOUNDS
@pytest.mark.parametrize("tolerance", [CAP_TOLERANCE, LINE_TOLERANCE, FIT_TOLERANCE])
@pytest.mark.parametrize("side", [1, -1])
def test_agreement_bound_holds_on_both_sides(tolerance, side):
    assert agree(1 + side * (tolerance - 0.002), 1.0, tolerance, "figure") == pytest.approx(side * (tolerance - 0.002))
    with pytest.raises(HandCheckError, match="from the hand"):
        agree(1 + side * (tolerance + 0.002), 1.0, tolerance, "figure")


# The hand figure is taken outside the check, because the design point's own total misses the bound.
@pytest.mark.parametrize("side", [1, -1])
def test_iout_figure_just_past_the_bound_fails(point, kit, side):
    hand = hand_at(point, kit, iout_point(point))
    doctored = copy.deepcopy(point)
    doctored["checks"]["iout_cap"]["worst_ff"] = hand["total_f"] * 1e15 * (1 + side * (CAP_TOLERANCE + 0.002))
    with pytest.raises(HandCheckError, match="checks.iout_cap.worst_ff .* from the hand"):
        check_iout_cap(doctored, kit)
    doctored["checks"]["iout_cap"]["worst_ff"] = hand["total_f"] * 1e15 * (1 + side * (CAP_TOLERANCE - 0.002))
    check_iout_cap(doctored, kit)


@pytest.mark.parametrize("side", [1, -1])
def test_iout_junction_and_overlap_just_past_the_bound_fail(point, kit, side):
    hand = hand_at(point, kit, iout_point(point))
    worst = point["checks"]["iout_cap"]["worst_at"]
    doctored = copy.deepcopy(point)
    run = doctored["checks"][worst]
    run["iout_junction_overlap_ff"] = hand["total_f"] * 1e15 * (1 + side * (CAP_TOLERANCE + 0.002))
    with pytest.raises(HandCheckError, match=f"checks.{worst}.iout_junction_overlap_ff .* from the hand"):
        check_iout_junction_overlap(doctored, kit)
    run["iout_junction_overlap_ff"] = hand["total_f"] * 1e15 * (1 + side * (CAP_TOLERANCE - 0.002))
    check_iout_junction_overlap(doctored, kit)


def _split_point(point, figure, junction_overlap, intrinsic, name="r3_hot"):
    doctored = copy.deepcopy(point)
    doctored["checks"][name].update(iout_cap_ff=figure, iout_junction_overlap_ff=junction_overlap,
                                    iout_intrinsic_ff=intrinsic)
    return doctored


@pytest.mark.parametrize("side", [1, -1])
def test_iout_figure_just_past_the_rounding_of_its_parts_fails(point, side):
    slack = rounding(1.75) + rounding(1.5) + rounding(0.25)
    with pytest.raises(HandCheckError, match=r"checks.r3_hot.iout_cap_ff .* is not the sum 1.75 fF"):
        check_iout_sum(_split_point(point, 1.75 + side * (slack + 1e-4), 1.5, 0.25), "r3_hot")
    check_iout_sum(_split_point(point, 1.75 + side * (slack - 1e-4), 1.5, 0.25), "r3_hot")


def test_worst_iout_figure_apart_from_its_run_fails(point):
    doctored = copy.deepcopy(point)
    summary = doctored["checks"]["iout_cap"]
    summary["worst_ff"] = doctored["checks"][summary["worst_at"]]["iout_cap_ff"] + 0.01
    with pytest.raises(HandCheckError, match="checks.iout_cap.worst_ff .* is not the sum"):
        check_iout_sum(doctored)


@pytest.mark.parametrize("value, digits, slack", [(1.874, 4, 5e-4), (0.3786, 4, 5e-5), (-0.3786, 4, 5e-5),
                                                   (12.08, 4, 5e-3), (1.874, 3, 5e-3), (0.0, 4, 0.0)])
def test_rounding_is_half_the_last_stored_digit(value, digits, slack):
    assert rounding(value, digits) == pytest.approx(slack, rel=1e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_line_figure_just_past_the_bound_fails(point, kit, side):
    _, hand, _ = check_line(point, kit)
    doctored = copy.deepcopy(point)
    line_pf = hand["line_channel_f"] * 1e12
    doctored["sizing"]["vbias_line_intrinsic_pf"] = line_pf * (1 + side * (LINE_TOLERANCE + 0.002))
    with pytest.raises(HandCheckError, match="vbias_line_intrinsic_pf .* from the hand"):
        check_line(doctored, kit)
    doctored["sizing"]["vbias_line_intrinsic_pf"] = line_pf * (1 + side * (LINE_TOLERANCE - 0.002))
    check_line(doctored, kit)


@pytest.mark.parametrize("side", [1, -1])
def test_kit_current_just_past_the_bound_fails(point, side):
    hand = hand_current(fit_figures(point), FIT_VGS)
    with pytest.raises(HandCheckError, match="drain current .* from the hand"):
        check_fit(point, hand * (1 + side * (FIT_TOLERANCE + 0.002)))
    check_fit(point, hand * (1 + side * (FIT_TOLERANCE - 0.002)))


def test_factor_of_two_in_the_fit_fails(point, fit_run):
    for scale in (2.0, 0.5):
        doctored = copy.deepcopy(point)
        doctored["kit"]["fit"]["kprime_ua_per_v2"] *= scale
        with pytest.raises(HandCheckError, match="from the hand"):
            check_fit(doctored, fit_run)


@pytest.mark.parametrize("name", [None, "r3_cold", "r3_hot"])
def test_source_junction_in_place_of_the_drain_fails(point, kit, name):
    cascode = point["icell"]["cascode"]
    source = source_geometry(cascode, hv_nmos(kit, iout_point(point, name)["process"], cascode["ng"])["z1_m"])
    with pytest.raises(HandCheckError, match="iout_junction_overlap_ff .* from the hand"):
        check_iout_junction_overlap(point, kit, name, source)


def test_kit_drain_junction_against_the_source_junction_fails(point, kit, cascode_run):
    entry, result = cascode_run
    cascode = point["icell"]["cascode"]
    params = hv_nmos(kit, entry["process"], cascode["ng"])
    swapped = hand_iout_cap(cascode, params, entry["vout_v"], entry["temp_c"],
                            source_geometry(cascode, params["z1_m"]))
    with pytest.raises(HandCheckError, match="from the hand"):
        agree(result["cjd_cascode"], swapped["junction_f"], CAP_TOLERANCE, "kit cjd against the source junction")


# OPPOSITE SENSE
def test_negative_kit_current_fails(point):
    with pytest.raises(HandCheckError, match="opposite sense"):
        check_fit(point, -7.8e-6)


def test_forward_biased_drain_fails(point, kit):
    doctored = copy.deepcopy(point)
    doctored["checks"][doctored["checks"]["iout_cap"]["worst_at"]]["vout_v"] = -0.77
    with pytest.raises(HandCheckError, match="forward biased"):
        check_iout_cap(doctored, kit)


def test_negative_junction_and_overlap_figure_fails(point, kit):
    doctored = copy.deepcopy(point)
    doctored["checks"]["r3_hot"]["iout_junction_overlap_ff"] = -1.496
    with pytest.raises(HandCheckError, match="opposite sense"):
        check_iout_junction_overlap(doctored, kit, "r3_hot")


@pytest.mark.parametrize("junction_overlap, intrinsic", [(0.25, 1.5), (0.875, 0.875)])
def test_intrinsic_part_not_below_the_junction_and_overlap_fails(point, junction_overlap, intrinsic):
    with pytest.raises(HandCheckError, match="iout_intrinsic_ff .* is not below .*iout_junction_overlap_ff"):
        check_iout_sum(_split_point(point, 1.75, junction_overlap, intrinsic), "r3_hot")


def test_intrinsic_part_below_zero_fails(point):
    with pytest.raises(HandCheckError, match="iout_intrinsic_ff is -0.001 fF, below zero"):
        check_iout_sum(_split_point(point, 1.499, 1.5, -0.001), "r3_hot")
    check_iout_sum(_split_point(point, 1.5, 1.5, 0.0), "r3_hot")


def test_gate_below_the_fitted_threshold_fails(point):
    with pytest.raises(HandCheckError, match="not above the fitted threshold"):
        check_fit(point, 7.8e-6, vgs=0.5)


# MISSING AND GARBLED INPUTS
@pytest.mark.parametrize("value", [None, "1.88", float("nan"), True])
def test_garbled_iout_figure_fails(point, kit, value):
    doctored = copy.deepcopy(point)
    doctored["checks"]["iout_cap"]["worst_ff"] = value
    if value is None:
        del doctored["checks"]["iout_cap"]["worst_ff"]
    with pytest.raises(HandCheckError, match="checks.iout_cap.worst_ff is .*, not a number"):
        check_iout_cap(doctored, kit)


@pytest.mark.parametrize("value", [None, "1.496", float("nan"), True])
def test_garbled_junction_and_overlap_figure_fails(point, kit, value):
    worst = point["checks"]["iout_cap"]["worst_at"]
    doctored = copy.deepcopy(point)
    doctored["checks"][worst]["iout_junction_overlap_ff"] = value
    if value is None:
        del doctored["checks"][worst]["iout_junction_overlap_ff"]
    match = f"checks.{worst}.iout_junction_overlap_ff is .*, not a number"
    with pytest.raises(HandCheckError, match=match):
        check_iout_junction_overlap(doctored, kit)
    with pytest.raises(HandCheckError, match=match):
        check_iout_sum(doctored)


@pytest.mark.parametrize("value", [None, "0.2375", float("inf"), False])
def test_garbled_intrinsic_figure_fails(point, value):
    doctored = copy.deepcopy(point)
    doctored["checks"]["r3_cold"]["iout_intrinsic_ff"] = value
    if value is None:
        del doctored["checks"]["r3_cold"]["iout_intrinsic_ff"]
    with pytest.raises(HandCheckError, match="checks.r3_cold.iout_intrinsic_ff is .*, not a number"):
        check_iout_sum(doctored, "r3_cold")


def test_iout_split_of_a_run_without_a_checks_table_fails(point, kit):
    doctored = copy.deepcopy(point)
    doctored["checks"]["iout_cap"]["worst_at"] = "sigma_tt"
    with pytest.raises(HandCheckError, match=r"no \[checks.sigma_tt\] table"):
        check_iout_junction_overlap(doctored, kit)


def test_iout_run_without_its_figure_fails(point, kit):
    doctored = copy.deepcopy(point)
    del doctored["checks"]["r3_cold"]["iout_cap_ff"]
    with pytest.raises(HandCheckError, match="checks.r3_cold.iout_cap_ff is None"):
        check_iout_cap(doctored, kit, "r3_cold")


def test_iout_worst_naming_an_unknown_run_fails(point, kit):
    doctored = copy.deepcopy(point)
    doctored["checks"]["iout_cap"]["worst_at"] = "r9_nowhere"
    with pytest.raises(HandCheckError, match="does not describe"):
        check_iout_cap(doctored, kit)


def test_iout_run_without_its_output_voltage_fails(point, kit):
    doctored = copy.deepcopy(point)
    del doctored["checks"][doctored["checks"]["iout_cap"]["worst_at"]]["vout_v"]
    with pytest.raises(HandCheckError, match="vout_v is None"):
        check_iout_cap(doctored, kit)


def test_design_point_without_checks_fails(point, kit):
    doctored = {key: value for key, value in point.items() if key != "checks"}
    with pytest.raises(HandCheckError, match=r"no \[checks\] table"):
        check_iout_cap(doctored, kit)


def test_odd_finger_cascode_fails(point, kit):
    doctored = copy.deepcopy(point)
    doctored["icell"]["cascode"]["ng"] = 1
    with pytest.raises(HandCheckError, match="ng = 1 puts a drain at the device edge"):
        check_iout_cap(doctored, kit)


@pytest.mark.parametrize("value", [None, "10.04", float("inf")])
def test_garbled_line_figure_fails(point, kit, value):
    doctored = copy.deepcopy(point)
    doctored["sizing"]["vbias_line_intrinsic_pf"] = value
    if value is None:
        del doctored["sizing"]["vbias_line_intrinsic_pf"]
    with pytest.raises(HandCheckError, match="sizing.vbias_line_intrinsic_pf is .*, not a number"):
        check_line(doctored, kit)


def test_design_point_without_sizing_fails(point, kit):
    doctored = {key: value for key, value in point.items() if key != "sizing"}
    with pytest.raises(HandCheckError, match=r"no \[sizing\] table"):
        check_line(doctored, kit)


@pytest.mark.parametrize("key, value", [("vt_v", None), ("kprime_ua_per_v2", "94.59"), ("vt_v", float("nan"))])
def test_garbled_fit_figure_fails(point, key, value):
    doctored = copy.deepcopy(point)
    doctored["kit"]["fit"][key] = value
    if value is None:
        del doctored["kit"]["fit"][key]
    with pytest.raises(HandCheckError, match=f"kit.fit.{key} is .*, not a number"):
        check_fit(doctored, 7.8e-6)


def test_fit_without_its_device_fails(point):
    doctored = copy.deepcopy(point)
    doctored["kit"]["fit"]["device"] = "sg13_hv_nmos, tt"
    with pytest.raises(HandCheckError, match="names no W/L"):
        check_fit(doctored, 7.8e-6)


@pytest.mark.parametrize("value", [None, "7.8e-6", float("nan")])
def test_garbled_kit_current_fails(point, value):
    with pytest.raises(HandCheckError, match="kit drain current .* not a number"):
        check_fit(point, value)


# KIT FILES
def _model_copy(kit, tmp_path, pattern, replacement):
    text = (kit.models / "sg13g2_moshv_parm.lib").read_text()
    changed, count = re.subn(pattern, replacement, text, count=1)
    assert count == 1
    path = tmp_path / "sg13g2_moshv_parm.lib"
    path.write_text(changed)
    return path, kit.models / "cornerMOShv.lib", kit.models / "sg13g2_moshv_mod.lib"


def test_model_without_the_bottom_junction_fails(kit, tmp_path):
    files = _model_copy(kit, tmp_path, r"\bcjorbot\s*=\s*'[^']*'", "")
    with pytest.raises(kits.KitError, match="has no cjorbot"):
        read_model(*files, "tt", 2)


def test_model_with_another_junction_geometry_fails(point, kit, tmp_path):
    files = _model_copy(kit, tmp_path, r"\bswjuncap\s*=\s*3\.0", "swjuncap = 2.0")
    params = read_model(*files, "tt", 2)
    cascode = point["icell"]["cascode"]
    with pytest.raises(HandCheckError, match="swjuncap 2 and swjunasym 0, not 3 and 0"):
        junction(params, drain_geometry(cascode, params["z2_m"]), 0.77, 27.0)


def test_unknown_corner_fails(kit):
    models = kit.models
    with pytest.raises(kits.KitError, match="no section mos_nokit"):
        read_model(models / "sg13g2_moshv_parm.lib", models / "cornerMOShv.lib", models / "sg13g2_moshv_mod.lib",
                   "nokit", 2)
