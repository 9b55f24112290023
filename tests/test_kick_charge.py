import math
import time
from pathlib import Path

import jinja2
import pytest

from pacsink import design, ngspice
from pacsink import kit as kits
from pacsink import startpoint as sp

CASES = Path(__file__).resolve().parent / "cases" / "kick"
TOLERANCE = 0.35  # catches a factor of 2 either way
CONVENTION_TOLERANCE = 0.01
SWEEP_POINTS = 80
AC_FREQUENCY_HZ = 1e3
BOLTZMANN_EV = 8.617333262e-5
FIGURES = ("vd_on", "q_returned", "q_overlap", "sweep_end_v", "cgd_total_zero", "cgd_total_on",
           "dqg_dvd_zero", "dqg_dvd_on")


class ChargeError(Exception):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChargeError(f"{what} is {value!r}, not a number")
    return float(value)


# TRANSIENT FIGURE OF THE START POINT
def transient_entry(point, corner="tt"):
    name = f"r1_{corner}_without_cancel"
    entry = point.get("checks", {}).get(name)
    if not isinstance(entry, dict):
        raise ChargeError(f"design point has no checks.{name}")
    if entry.get("cancel") is not False:
        raise ChargeError(f"checks.{name} is not a run without the cancelling device")
    for key in ("charge_on_fc", "charge_off_fc", "temp_c", "dvdd_v", "avdd_v"):
        _number(entry.get(key), f"checks.{name}.{key}")
    if not isinstance(entry.get("process"), str):
        raise ChargeError(f"checks.{name} names no process")
    return entry


def bias(point):
    table = point.get("bias", {})
    return (_number(table.get("vbias_v"), "bias.vbias_v"), _number(table.get("vcasc_v"), "bias.vcasc_v"))


# SECOND CALCULATION FROM DC OPERATING POINTS
def render(point, kit, entry):
    vbias, vcasc = bias(point)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("gate_charge.sp.j2").render(
        title=f"{entry['process']} {entry['temp_c']:g} C", cell=point["icell"], models=design.ICELL_DEVICES,
        libraries=kit.corner_lines(entry["process"]), temp=entry["temp_c"], dvdd=entry["dvdd_v"],
        avdd=entry["avdd_v"], r_load=sp.LOAD_R * sp.CELLS, vbias=vbias, vcasc=vcasc,
        points=SWEEP_POINTS, frequency=AC_FREQUENCY_HZ,
    )


def dc_charge(point, kit, folder, entry):
    """Charge the sink's gate gives up as its drain rises from 0 V to the on-state voltage, in fC."""
    result = ngspice.run(render(point, kit, entry), folder, kit, FIGURES)
    if not 0 < result["vd_on"] < entry["dvdd_v"]:
        raise ChargeError(f"{folder}: on-state sink drain at {result['vd_on']} V")
    if abs(result["sweep_end_v"] - result["vd_on"]) > 1e-6:
        raise ChargeError(f"{folder}: sweep ends at {result['sweep_end_v']} V, not at {result['vd_on']} V")

    # cgd + cgdol must be -dQg/dVd, or the sign and the overlap share are unknown
    for end in ("zero", "on"):
        measured, reported = -result[f"dqg_dvd_{end}"], result[f"cgd_total_{end}"]
        if not measured > 0 or abs(reported / measured - 1) > CONVENTION_TOLERANCE:
            raise ChargeError(f"{folder}: cgd + cgdol = {reported} F but -dQg/dVd = {measured} F at the {end} end")

    return {"vd_on_v": result["vd_on"], "returned_fc": result["q_returned"] * 1e15,
            "overlap_fc": result["q_overlap"] * 1e15,
            "channel_fc": (result["q_returned"] - result["q_overlap"]) * 1e15}


def compare(transient_fc, dc_fc, tolerance=TOLERANCE):
    """Relative deviation of the transient figure from the DC one; an error past the tolerance or sign."""
    transient_fc = _number(transient_fc, "transient charge")
    dc_fc = _number(dc_fc, "DC charge")
    if dc_fc == 0:
        raise ChargeError("DC charge is zero")
    if math.copysign(1, transient_fc) != math.copysign(1, dc_fc):
        raise ChargeError(f"transient {transient_fc} fC and DC {dc_fc} fC flow in opposite senses")
    deviation = transient_fc / dc_fc - 1
    if abs(deviation) > tolerance:
        raise ChargeError(f"transient {transient_fc} fC is {deviation:+.1%} from DC {dc_fc} fC")
    return deviation


# HAND ESTIMATE
def hand_estimate(point, oxide_values, vd_on, temp_c=27.0):
    """Square-law and EKV channel charge between 0 V and saturation, plus the drain overlap, in fC."""
    sink = point["icell"]["sink"]
    fit = point["kit"]["fit"]
    width, length = sink["w_um"] * 1e-6, sink["l_um"] * 1e-6
    slope = _number(fit.get("slope_factor"), "kit.fit.slope_factor")
    overdrive = bias(point)[0] - _number(fit.get("vt_v"), "kit.fit.vt_v")
    gate = oxide_values["cox_f_m2"] * width * length
    thermal = BOLTZMANN_EV * (temp_c + 273.15)

    # EKV: source charge from gm/Id = 1 / (n Ut (1 + qs)), drain end pinched off
    gm_over_i = _number(point.get("estimate", {}).get("tt", {}).get("sink_gm_over_i"), "estimate.tt.sink_gm_over_i")
    source = 1 / (slope * thermal * gm_over_i) - 1
    moderate = 2 * gate * thermal * (source**2 / 3 + source / 2) / (source + 1)

    return {
        "cox_ff_um2": oxide_values["cox_f_m2"] * 1e3,
        "overdrive_v": overdrive,
        "square_law_fc": gate * overdrive / (3 * slope) * 1e15,
        "moderate_fc": moderate * 1e15,
        "overlap_fc": oxide_values["cov_f_m2"] * width * oxide_values["lov_m"] * vd_on * 1e15,
    }


# KIT RUN
@pytest.fixture(scope="module")
def second(point, kit, tmp_path_factory):
    entry = transient_entry(point)
    begin = time.monotonic()
    figures = dc_charge(point, kit, tmp_path_factory.mktemp("kick") / "gate_charge_tt", entry)
    figures["seconds"] = time.monotonic() - begin
    return entry, figures


def test_dc_gate_charge_agrees_with_the_transient(second):
    entry, figures = second
    deviation = compare(entry["charge_on_fc"], figures["returned_fc"])
    print(f"\ntransient {entry['charge_on_fc']} fC, DC {figures['returned_fc']:.4g} fC "
          f"({figures['channel_fc']:.4g} channel, {figures['overlap_fc']:.4g} overlap) at drain "
          f"{figures['vd_on_v']:.4g} V, {deviation:+.2%}, ngspice {figures['seconds']:.2f} s")


def test_turn_off_returns_the_same_charge_the_other_way(second):
    entry, figures = second
    compare(-entry["charge_off_fc"], figures["returned_fc"])


def test_charge_leaves_the_gate_on_turn_on(second):
    # positive: the gate gives charge to vbias as the drain rises, which the driver carries away
    entry, figures = second
    assert figures["returned_fc"] > 0
    assert entry["charge_on_fc"] > 0 > entry["charge_off_fc"]


def test_hand_estimate_has_the_order_of_magnitude(point, kit, second):
    _, figures = second
    models = kit.models
    estimate = hand_estimate(point, kits.oxide(models / "sg13g2_moshv_parm.lib", models / "cornerMOShv.lib",
                                          models / "sg13g2_moshv_mod.lib"), figures["vd_on_v"])
    print(f"\nCox {estimate['cox_ff_um2']:.4g} fF/um2, overdrive {estimate['overdrive_v']:.4g} V, "
          f"square law {estimate['square_law_fc']:.4g} fC, EKV {estimate['moderate_fc']:.4g} fC, "
          f"overlap {estimate['overlap_fc']:.4g} fC")
    for channel in ("square_law_fc", "moderate_fc"):
        total = estimate[channel] + estimate["overlap_fc"]
        assert 0.5 < total / figures["returned_fc"] < 2


# COMPARISON LIMITS
@pytest.mark.parametrize("transient, dc", [(2.0, 1.0), (1.0, 2.0), (1.36, 1.0), (0.64, 1.0)])
def test_past_the_tolerance_fails(transient, dc):
    with pytest.raises(ChargeError, match="from DC"):
        compare(transient * 3.55, dc * 3.55)


@pytest.mark.parametrize("transient", [1.34, 0.66])
def test_inside_the_tolerance_passes(transient):
    assert abs(compare(transient * 3.55, 3.55)) < TOLERANCE


def test_factor_of_two_on_the_kit_figure_fails(second):
    entry, figures = second
    with pytest.raises(ChargeError, match="from DC"):
        compare(2 * entry["charge_on_fc"], figures["returned_fc"])
    with pytest.raises(ChargeError, match="from DC"):
        compare(entry["charge_on_fc"] / 2, figures["returned_fc"])


@pytest.mark.parametrize("transient, dc", [(-3.55, 3.55), (3.55, -3.55)])
def test_opposite_sense_fails(transient, dc):
    with pytest.raises(ChargeError, match="opposite senses"):
        compare(transient, dc)


@pytest.mark.parametrize("value", [float("nan"), "3.55", None, True])
def test_garbled_charge_fails(value):
    with pytest.raises(ChargeError, match="not a number"):
        compare(value, 3.55)


# MISSING INPUTS
def test_design_point_without_the_kick_figure_fails(point, tmp_path):
    checks = {name: entry for name, entry in point["checks"].items() if name != "r1_tt_without_cancel"}
    path = design.save(dict(point, checks=checks), "test copy without the tt kick", tmp_path / "csdac8.toml")
    with pytest.raises(ChargeError, match="no checks.r1_tt_without_cancel"):
        transient_entry(design.load(path))


@pytest.mark.parametrize("key", ["charge_on_fc", "charge_off_fc", "temp_c"])
def test_kick_entry_without_a_figure_fails(point, key):
    entry = {k: v for k, v in point["checks"]["r1_tt_without_cancel"].items() if k != key}
    with pytest.raises(ChargeError, match=f"r1_tt_without_cancel.{key} is None"):
        transient_entry(dict(point, checks={"r1_tt_without_cancel": entry}))


def test_kick_entry_with_the_cancelling_device_is_refused(point):
    entry = dict(point["checks"]["r1_tt_without_cancel"], cancel=True)
    with pytest.raises(ChargeError, match="not a run without the cancelling device"):
        transient_entry(dict(point, checks={"r1_tt_without_cancel": entry}))


def test_design_point_without_vbias_fails(point):
    with pytest.raises(ChargeError, match="bias.vbias_v is None"):
        bias(dict(point, bias={"vcasc_v": 1.46}))


def test_kit_model_without_gate_oxide_fails(kit):
    models = kit.models
    with pytest.raises(kits.KitError, match="has no toxo"):
        kits.oxide(CASES / "moshv_parm_no_toxo.lib", models / "cornerMOShv.lib", models / "sg13g2_moshv_mod.lib")


def test_unknown_corner_parameter_fails(kit):
    models = kit.models
    with pytest.raises(kits.KitError, match="cannot evaluate"):
        kits.oxide(models / "sg13g2_moshv_parm.lib", CASES / "corner_no_toxo.lib", models / "sg13g2_moshv_mod.lib")
