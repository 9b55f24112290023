import math
import tomllib
from pathlib import Path

import pytest

from pacsink import design, ngspice
from pacsink import kit as kits
from pacsink import startpoint as sp

CASES = Path(__file__).resolve().parent / "cases"
MISMATCH = kits.Mismatch(avt_mv_um=7.0, abeta_pct_um=0.5, dw_nm=3.0, dl_nm=3.0)


# BUDGET ARITHMETIC
def test_sigma_target_by_hand():
    # 0.6 * sqrt(2 / (255 * ln 200)) = 0.6 * sqrt(2 / 1351.071) = 0.6 * 0.0384748
    assert sp.sigma_target(255, 0.6, 0.01) == pytest.approx(0.0230849, abs=1e-6)


def test_sigma_target_refuses_nonsense():
    with pytest.raises(sp.StartpointError):
        sp.sigma_target(255, 0.0, 0.01)


def test_failure_risk_by_hand():
    # 1 - 0.99^30 - 30 * 0.01 * 0.99^29 = 1 - 0.739700 - 0.224152
    assert sp.failure_risk(0.01, 30, 1) == pytest.approx(0.036148, abs=1e-6)


def test_budget_from_the_locked_limits():
    numbers = sp.budget(sp.read_specification())
    assert numbers["unit_current_ua"] == pytest.approx(7.843, abs=1e-3)
    assert numbers["lsb_mv"] == pytest.approx(7.843, abs=1e-3)
    assert numbers["sigma_target_pct"] == pytest.approx(2.3085, abs=1e-4)
    assert numbers["vout_min_v"] == pytest.approx(0.77)
    assert numbers["vout_max_v"] == pytest.approx(3.63)
    assert numbers["rcell_min_mohm"] == pytest.approx(108.375)
    assert numbers["yield_failures_allowed"] == 1


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sp.StartpointError, match="no specification file"):
        sp.read_specification(tmp_path / "absent.toml")


def test_garbled_limits_fail():
    with pytest.raises(sp.StartpointError, match="not TOML"):
        sp.read_specification(CASES / "limits_garbled.toml")


def test_limits_without_inl_row_fail():
    with pytest.raises(sp.StartpointError, match="no \\[\\[spec\\]\\] row inl"):
        sp.read_specification(CASES / "limits_no_inl.toml")


# MISMATCH ESTIMATE
def test_sigma_shares_by_hand():
    cell = sp.make_cell((2.0, 2.0), (4.0, 0.45), (3.0, 0.5, 2))
    op = {"ids_sink": 1e-5, "gm_sink": 5e-5, "gm_switch": 1e-4, "gm_cascode": 1e-4,
          "sens_sink": 5.0, "sens_switch": 0.0, "sens_cascode": 0.0}
    shares = sp.sigma_shares(MISMATCH, cell, op)
    # threshold 7 mV / 2 = 3.5 mV; factor sqrt(0.005^2 / 4 + 2 * (0.003 / 2)^2) = 0.0032787, / 5 per volt = 0.65574 mV
    # 5 per volt * hypot(3.5 mV, 0.65574 mV) = 1.7805 %
    assert shares["sink"] == pytest.approx(0.017805, abs=1e-6)
    assert sp.sigma_total(shares) == pytest.approx(0.017805, abs=1e-6)


# SIZES
def test_wide_devices_are_split_into_fingers():
    assert sp.device(10.0, 1.0)["ng"] == 1
    assert sp.device(20.05, 1.0)["ng"] == 3
    assert sp.snap(7.01, up=True) == 7.05
    assert sp.snap(7.01) == 7.0


# WORST PICKS
def test_load_bow_takes_the_larger_deviation_in_both_orders():
    flat = {"ibow_000": 1.0, "ibow_255": 1.0}
    early = dict(flat, ibow_030=1.002, ibow_120=1.0001)
    late = dict(flat, ibow_030=1.0001, ibow_120=1.002)
    codes = (0, 30, 120, 255)
    assert sp.load_bow(early, codes) == pytest.approx(0.06)
    assert sp.load_bow(late, codes) == pytest.approx(0.24)


def kick_result(**change):
    result = {"kick_on_max": 0.004, "kick_on_min": -0.002, "kick_off_max": 0.003, "kick_off_min": -0.005,
              "late_on_max": 2e-4, "late_on_min": -1e-4, "late_off_max": 1e-4, "late_off_min": -3e-4,
              "charge_on": 1e-17, "charge_off": -1e-17, "vout_on_settle": 1.3, "vout_on_final": 1.3,
              "vout_off_settle": 3.3, "vout_off_final": 3.3}
    result.update(change)
    return result


def test_kick_peak_takes_the_larger_magnitude_in_both_orders(numbers, spec):
    tt = sp.corner(spec, "tt")
    positive = sp.kick_figures(kick_result(kick_on_max=0.009, kick_on_min=-0.001), tt, numbers)
    negative = sp.kick_figures(kick_result(kick_on_max=0.001, kick_on_min=-0.009), tt, numbers)
    assert positive["kick_on_mv"] == pytest.approx(9.0)
    assert negative["kick_on_mv"] == pytest.approx(-9.0)
    assert positive["kick_late_mv"] == pytest.approx(0.3)


def test_kick_charge_in_femtocoulombs(numbers, spec):
    tt = sp.corner(spec, "tt")
    figures = sp.kick_figures(kick_result(charge_on=3.55e-15, charge_off=-2.8e-15), tt, numbers)
    assert figures["charge_on_fc"] == pytest.approx(3.55)
    assert figures["charge_off_fc"] == pytest.approx(-2.8)


def test_kick_without_its_charge_fails(numbers, spec):
    result = kick_result()
    del result["charge_on"]
    with pytest.raises(KeyError, match="charge_on"):
        sp.kick_figures(result, sp.corner(spec, "tt"), numbers)


def test_rout_limit_reports_the_first_voltage_below(numbers):
    grid = (0.8, 0.9, 1.0)
    result = {"rout_low_ohm": 2e8, "rout_nominal_ohm": 2e8, "rout_min_ohm": 1e7, "rout_080": 2e8,
              "rout_090": 1e7, "rout_100": 2e8, "ibow_000": 1.0, "ibow_255": 1.0}
    assert sp.impedance_figures(result, grid, (0, 255), numbers, 3.3)["rout_below_limit_from_v"] == 0.9
    result.update(rout_090=2e8, rout_100=1e7)
    assert sp.impedance_figures(result, grid, (0, 255), numbers, 3.3)["rout_below_limit_from_v"] == 1.0


# JUDGEMENT OF THE CHECKS
@pytest.fixture(scope="module")
def spec():
    return sp.read_specification()


@pytest.fixture(scope="module")
def numbers(spec):
    return sp.budget(spec)


def sound_result(check):
    result = {
        "vbias_v": 0.76, "vcasc_v": 1.46, "vsink_v": 0.27, "vncas_v": 0.55, "ids_sink": 7.843e-6,
        "icell": 7.843e-6, "gm_sink": 7.843e-5, "gds_sink": 5e-7, "vdss_sink": 0.20, "cgg_sink": 3.5e-14, "cgsol_sink": 3.5e-15, "cgdol_sink": 3.5e-15,
        "gm_switch": 1e-4, "vdss_switch": 0.15, "vds_switch": 0.2, "gm_cascode": 1e-4, "vdss_cascode": 0.15,
        "vds_cascode": 0.2, "cdd_cascode": 1e-17, "cjd_cascode": 6e-16, "cgdol_cascode": 1e-15,
        "headroom_v": 0.07, "sens_sink": 10.0, "sens_switch": 0.0, "sens_cascode": 0.0,
    }
    if check.sweep:
        result["rout_min_ohm"] = 2e8
        for name, vector, _ in check.sweep["finds"]:
            result[name] = 2e8 if vector == "rout" else 7.843e-6
    return result


def assembled(spec, numbers, change=None, kick=None):
    plan = sp.check_plan(spec, numbers)
    results = {check.name: sound_result(check) for check in plan}
    for name, values in (change or {}).items():
        results[name].update(values)
    cell = sp.make_cell((8.8, 1.5), (4.0, 0.45), (3.5, 0.5, 2), (2.25, 1.5))
    kicks = [(condition, cancel) for condition in spec.corners for cancel in (False, True)]
    kick_results = [kick_result(**(kick or {})) if cancel else kick_result() for _, cancel in kicks]
    chosen = {"switch_w": 4.0, "sink_l": 1.5, "sink_w": 8.8, "area": 13.2, "headroom_v": 0.07, "sigma": 0.02,
              "ok": True}
    stack = {"cascode": (3.5, 0.5, 2), "offset": 0.7, "worst_margin": 0.1}
    fit = {"device": "fit", "vt_v": 0.59, "kprime_ua_per_v2": 94.6, "slope_mv_per_decade": 81.0, "slope_factor": 1.36}
    guess = {"overdrive_v": 0.3, "w_over_l": 1.8, "gm_over_i": 6.6, "area_um2": 4.1, "w_um": 2.7, "l_um": 1.5,
             "vbias_v": 0.89}
    return sp.assemble(spec, numbers, MISMATCH, fit, guess, [chosen], ["tried"], chosen, stack, True, cell, 0.7,
                       results, plan, kicks, kick_results, [(0.0, 3.5e-15), (2.2, 5e-17)])


def test_sound_point_holds_and_survives_the_design_file(spec, numbers, tmp_path):
    point = assembled(spec, numbers)
    assert set(point["status"].values()) == {"holds"}
    path = design.save(point, sp.header(point), tmp_path / "csdac8.toml")
    text = path.read_text()
    assert text.startswith("# Generated by pacsink.startpoint")
    assert tomllib.loads(text)["bias"]["vcasc_v"] == pytest.approx(1.46)


@pytest.mark.parametrize("name", ["r3_cold", "r3_hot"])
def test_headroom_just_under_the_limit_fails(spec, numbers, name):
    point = assembled(spec, numbers, {name: {"headroom_v": 0.0499}})
    assert point["status"]["r3_headroom"] == "fails"
    assert point["checks"][name]["holds"] is False
    assert assembled(spec, numbers, {name: {"headroom_v": 0.0501}})["status"]["r3_headroom"] == "holds"


@pytest.mark.parametrize("name", ["r3_hot", "r4_tt_hot"])
def test_rout_just_under_the_limit_fails(spec, numbers, name):
    point = assembled(spec, numbers, {name: {"rout_low_ohm": 1.083e8}})
    assert point["status"]["r4_rout_at_vout_min"] == "fails"
    point = assembled(spec, numbers, {name: {"rout_min_ohm": 1.083e8}})
    assert point["status"]["r4_rout_over_range"] == "fails"
    assert point["status"]["r4_rout_at_vout_min"] == "holds"


@pytest.mark.parametrize("name", ["r3_cold", "sigma_ff_cold"])
def test_iout_cap_just_over_the_limit_fails_and_names_its_run(spec, numbers, name):
    point = assembled(spec, numbers, {name: {"cjd_cascode": 1.001e-15}})
    assert point["status"]["iout_cap"] == "fails"
    assert point["checks"]["iout_cap"]["worst_at"] == name


@pytest.mark.parametrize("name", ["sigma_tt", "sigma_ss_hot", "sigma_ff_cold"])
def test_sigma_just_over_the_target_fails(spec, numbers, name):
    cell = sp.make_cell((8.8, 1.5), (4.0, 0.45), (3.5, 0.5, 2))
    unit = sp.sigma_total(sp.sigma_shares(MISMATCH, cell, dict(sound_result(sp.check_plan(spec, numbers)[0]),
                                                                 sens_sink=1.0)))
    target = numbers["sigma_target_pct"] / 100
    point = assembled(spec, numbers, {name: {"sens_sink": 1.001 * target / unit}})
    assert point["status"]["sigma"] == "fails"
    point = assembled(spec, numbers, {name: {"sens_sink": 0.999 * target / unit}})
    assert point["status"]["sigma"] == "holds"


# SINK TRIALS
TRIAL = (4.0, 1.5, 8.8)


class StubKit:
    def corner_lines(self, process):
        return [f"* {process}"]


class SinkBench:
    """Answers each sink run with a sound operating point, changed where its condition key is listed."""

    def __init__(self, check, changes):
        self.kit = StubKit()
        self.base = sound_result(check)
        self.changes = changes

    def run(self, jobs):
        results = []
        for job in jobs:
            result = dict(self.base)
            for key, change in self.changes.items():
                if job.name.endswith(f"_{key}"):
                    result.update(change)
            results.append(result)
        return results


def sink_trial(spec, numbers, sigmas, headrooms):
    # the sigma of each sizing corner goes in through the sink sensitivity
    switch_w, sink_l, sink_w = TRIAL
    cell = sp.make_cell((sink_w, sink_l), (switch_w, sp.HV_L_MIN_UM), sp.SIZING_CASCODE_UM)
    check = sp.check_plan(spec, numbers)[0]
    unit = sp.sigma_total(sp.sigma_shares(MISMATCH, cell, dict(sound_result(check), sens_sink=1.0)))
    headroom, corners = sp.sink_conditions(spec)
    changes = {}
    for condition, sigma in zip(corners, sigmas):
        changes.setdefault(condition.key, {})["sens_sink"] = sigma / unit
    for condition, volts in zip(headroom, headrooms):
        changes.setdefault(condition.key, {})["headroom_v"] = volts
    bench = SinkBench(check, changes)
    return sp.evaluate_sinks(bench, [TRIAL], spec, numbers, MISMATCH, 0.76)[TRIAL]


@pytest.mark.parametrize("sigmas", [(0.041, 0.01, 0.012), (0.01, 0.012, 0.041), (0.012, 0.041, 0.01)])
def test_sink_trial_over_its_sigma_target_is_refused(spec, numbers, sigmas):
    trial = sink_trial(spec, numbers, sigmas, (0.07, 0.08))
    assert trial["sigma"] == pytest.approx(0.041)
    assert trial["ok"] is False


@pytest.mark.parametrize("factor, ok", [(1.001, False), (0.999, True)])
def test_sink_trial_at_its_sigma_target(spec, numbers, factor, ok):
    target = numbers["sigma_target_pct"] / 100
    trial = sink_trial(spec, numbers, (factor * target, 0.01, 0.012), (0.07, 0.08))
    assert trial["sigma"] == pytest.approx(factor * target)
    assert trial["ok"] is ok


@pytest.mark.parametrize("headrooms, least, ok", [
    ((0.0499, 0.08), 0.0499, False), ((0.08, 0.0499), 0.0499, False),
    ((0.0501, 0.08), 0.0501, True), ((0.08, 0.0501), 0.0501, True),
])
def test_sink_trial_at_its_headroom_limit(spec, numbers, headrooms, least, ok):
    trial = sink_trial(spec, numbers, (0.02, 0.01, 0.012), headrooms)
    assert trial["headroom_v"] == pytest.approx(least)
    assert trial["ok"] is ok


def test_sink_trial_with_a_lost_servo_fails(spec, numbers):
    check = sp.check_plan(spec, numbers)[0]
    bench = SinkBench(check, {"tt_27c_1p2v": {"icell": 7.92e-6}})
    with pytest.raises(sp.StartpointError, match="servo missed"):
        sp.evaluate_sinks(bench, [TRIAL], spec, numbers, MISMATCH, 0.76)


@pytest.mark.parametrize("change", [{"kick_on_min": -0.0101}, {"kick_off_max": 0.0101}])
def test_kick_just_over_the_limit_fails(spec, numbers, change):
    point = assembled(spec, numbers, kick=change)
    assert point["status"]["r1_kick_peak"] == "fails"
    assert point["status"]["r1_kick_late"] == "holds"


def test_lost_current_servo_is_an_error(numbers):
    job = ngspice.Job("servo", "")
    with pytest.raises(sp.StartpointError, match="servo missed"):
        sp.checked([{"icell": 7.92e-6, "vbias_v": 0.8}], [job], 7.843e-6)


# ONE KIT RUN
def test_square_law_fit_on_the_kit(tmp_path):
    bench = sp.Bench(kits.open_kit(), tmp_path, 1)
    fit = sp.fit_square_law(bench)
    assert 0.5 < fit["vt_v"] < 0.7
    assert fit["kprime_ua_per_v2"] > 0
    assert 60 < fit["slope_mv_per_decade"] < 120
    assert bench.count == 1
