import math
from types import SimpleNamespace

import pytest

from pacsink import design, startpoint, worst
from pacsink import vbias_size as vs
from pacsink.cells import vbias

SETTINGS = vs.LOOP_SETTINGS
BOUNDS = {bound.row: bound for bound in vs.ROWS}
VALUES = {"stage_ua": 62.0, "drain_l": 150.0, "follower_w": 23.5, "shunt_w": 37.0, "casc_ua": 36.0,
          "casc_drain_l": 45.0, "trim_l": 27.3}


@pytest.fixture(scope="module")
def spec():
    return startpoint.read_specification()


@pytest.fixture(scope="module")
def start():
    return vbias.start_sizes()


def loop_run():
    run = {f"pm_s{setting}_{name}_deg": 60.0 for setting in SETTINGS for name in vbias.LOOPS}
    run.update({f"iavdd_s{setting}_ua": 150.0 for setting in SETTINGS})
    run[f"ifs_s{vs.NOMINAL_SETTING}_ma"] = 2.0
    return run


def kick_run():
    return {"kick_up_mv": 0.2, "kick_down_mv": 0.2, "kick_up_lsb": 0.05, "kick_down_lsb": 0.05}


def runs(spec):
    return {corner.name: (loop_run(), kick_run()) for corner in spec.corners}


def names(spec):
    return [corner.name for corner in spec.corners]


def flat(sizes):
    return {(device, key): value for device, table in sizes.items() for key, value in table.items()}


# FINGERS
def test_fingers_of_22_um():
    assert vs.fingers(22.0) == (3, 21.99)


def test_fingers_at_and_past_the_limit():
    assert vs.fingers(10.0) == (1, 10.0)
    count, total = vs.fingers(10.01)
    assert count == 2
    assert total == pytest.approx(10.0, abs=0.01)


def test_fingers_on_grid_and_short():
    for width in (0.5 * step for step in range(1, 241)):
        count, total = vs.fingers(width)
        finger = total / count
        assert finger <= vs.FINGER_MAX_UM + 1e-9, width
        assert finger / vs.GRID_UM == pytest.approx(round(finger / vs.GRID_UM), abs=1e-6), width
        assert count == 1 or width / (count - 1) > vs.FINGER_MAX_UM, width
        assert total == pytest.approx(width, abs=count * vs.GRID_UM / 2 + 1e-9), width


# DESIGN POINT
def test_each_variable_lands_on_its_device(start):
    sizes = vs.make_sizes(VALUES, start)
    for device, name in (("Msink", "stage_ua"), ("Mfollower", "follower_w"), ("Mshunt", "shunt_w"),
                         ("Mcasc_sink", "casc_ua")):
        count, total = vs.fingers(VALUES[name])
        assert (sizes[device]["w_um"], sizes[device]["ng"]) == (total, count)
    assert sizes["Rdrain"]["l_um"] == 150.0
    assert sizes["Rcasc_drain"]["l_um"] == 45.0
    assert sizes["Rconvert_trim"]["l_um"] == 27.3


def test_nothing_else_changes(start):
    before = flat(start)
    after = flat(vs.make_sizes(VALUES, start))
    changed = {key for key in before if before[key] != after[key]}
    expected = {(device, key) for device in ("Msink", "Mfollower", "Mshunt", "Mcasc_sink") for key in ("w_um", "ng")}
    expected |= {("Rdrain", "l_um"), ("Rcasc_drain", "l_um"), ("Rconvert_trim", "l_um")}
    assert after.keys() == before.keys()
    assert changed == expected
    assert flat(start) == before


def test_values_round_trip(start):
    assert vs.start_values(vs.make_sizes(VALUES, start)) == VALUES


def test_start_widths_and_lengths_round_trip(start):
    sizes = vs.make_sizes(vs.start_values(start), start)
    assert {key: value for key, value in flat(sizes).items() if key[1] != "ng"} == \
        {key: value for key, value in flat(start).items() if key[1] != "ng"}


def test_start_round_trips(start):
    assert vs.make_sizes(vs.start_values(start), start) == start


# WORST OF EACH ROW
@pytest.mark.parametrize("loop", list(vbias.LOOPS))
@pytest.mark.parametrize("order", [(50.0, 48.0), (48.0, 50.0)])
def test_least_phase_margin(spec, loop, order):
    first, last = names(spec)[0], names(spec)[-1]
    table = runs(spec)
    table[first][0][f"pm_s0_{loop}_deg"] = order[0]
    table[last][0][f"pm_s7_{loop}_deg"] = order[1]
    found = worst.reduce(BOUNDS[f"pm_{loop}"], vs.samples(spec, table)["rows"][f"pm_{loop}"])
    expected = (first, 0) if order[0] < order[1] else (last, 7)
    assert found.value == min(order)
    assert (found.where["condition"], found.where["setting"]) == expected
    assert vs.figures(vs.samples(spec, table))[f"pm_{loop}"] == min(order)


@pytest.mark.parametrize("row", ["kick_mv", "kick_lsb"])
@pytest.mark.parametrize("order", [(0.3, 0.35), (0.35, 0.3)])
def test_greatest_kick(spec, row, order):
    unit = row.removeprefix("kick_")
    first, last = names(spec)[0], names(spec)[-1]
    table = runs(spec)
    table[first][1][f"kick_up_{unit}"] = order[0]
    table[last][1][f"kick_down_{unit}"] = order[1]
    found = worst.reduce(BOUNDS[row], vs.samples(spec, table)["rows"][row])
    expected = (first, "up") if order[0] > order[1] else (last, "down")
    assert found.value == max(order)
    assert (found.where["condition"], found.where["direction"]) == expected


@pytest.mark.parametrize("order", [(180.0, 190.0), (190.0, 180.0)])
def test_greatest_quiescent(spec, order):
    first, last = names(spec)[0], names(spec)[-1]
    table = runs(spec)
    table[last][0]["iavdd_s0_ua"] = order[0]
    table[first][0]["iavdd_s7_ua"] = order[1]
    found = worst.reduce(BOUNDS["quiescent"], vs.samples(spec, table)["rows"]["quiescent"])
    expected = (last, 0) if order[0] > order[1] else (first, 7)
    assert found.value == max(order)
    assert (found.where["condition"], found.where["setting"]) == expected


@pytest.mark.parametrize("currents", [(2.0, 1.97, 2.02), (2.0, 2.03, 1.98), (1.98, 2.0, 2.03)])
def test_full_scale_error_is_largest_magnitude(spec, currents):
    table = runs(spec)
    for name, current in zip(names(spec), currents):
        table[name][0][f"ifs_s{vs.NOMINAL_SETTING}_ma"] = current
    assert vs.figures(vs.samples(spec, table))["full_scale_err"] == pytest.approx(1.5)


@pytest.mark.parametrize("kind, figure", [(0, "pm_s7_replica_deg"), (0, "iavdd_s4_ua"), (0, "ifs_s4_ma"),
                                          (1, "kick_down_lsb")])
def test_missing_figure_fails(spec, kind, figure):
    table = runs(spec)
    del table[names(spec)[-1]][kind][figure]
    with pytest.raises(vs.SizeError, match=figure):
        vs.samples(spec, table)


def test_missing_corner_fails(spec):
    table = runs(spec)
    del table[names(spec)[1]]
    with pytest.raises(vs.SizeError):
        vs.samples(spec, table)


@pytest.mark.parametrize("value", [math.nan, "60"])
def test_garbled_figure_fails(spec, value):
    table = runs(spec)
    table[names(spec)[-1]][0]["pm_s4_bandgap_deg"] = value
    with pytest.raises(worst.WorstError, match="pm_bandgap"):
        vs.figures(vs.samples(spec, table))


def test_garbled_full_scale_fails(spec):
    table = runs(spec)
    table[names(spec)[-1]][0][f"ifs_s{vs.NOMINAL_SETTING}_ma"] = math.nan
    with pytest.raises(vs.SizeError, match="not numbers"):
        vs.figures(vs.samples(spec, table))


def test_failed_point_violates_every_row(spec):
    failed = vs.figures(None)
    assert failed.keys() == vs.figures(vs.samples(spec, runs(spec))).keys()
    for bound in vs.ROWS:
        assert worst.margin(bound, failed[bound.row]) < 0, bound.row
    failed["quiescent"] = 0.0
    assert vs.figures(None)["quiescent"] == vs.FAILED_FIGURES["quiescent"]


# LIMITS
@pytest.mark.parametrize("row, meets, violates", [
    *((f"pm_{name}", 45.0, 44.99) for name in vbias.LOOPS),
    ("kick_lsb", 0.1, 0.1001),
    ("kick_mv", 0.4, 0.4001),
    ("quiescent", 200.0, 200.01),
])
def test_row_limits(row, meets, violates):
    bound = BOUNDS[row]
    assert worst.reduce(bound, [worst.Sample(meets, {})]).met
    assert not worst.reduce(bound, [worst.Sample(violates, {})]).met


# WRITING
def test_cell_part_keeps_the_unit_cell_tables():
    cell = {"icell": {"sink": {"w_um": 6.95}}, "bias": {"vbias_v": 0.789},
            "vbias_line": {"r_out_ohm": 440.0, "line_pf": 13.0}, "search": {"variables": {"r_out": 440.0}}}
    generator = {"vbias": {"Msink": {"w_um": 44.0}}, "vbias_search": {}, "vbias_worst": {},
                 "vbias_resimulated": {}, "vbias_full_scale": {}}
    assert vs.cell_part({**cell, **generator}) == cell


def test_design_point_survives_write_and_read(spec, start, point, tmp_path):
    table = runs(spec)
    table[names(spec)[1]][0]["pm_s7_replica_deg"] = 47.25
    table[names(spec)[1]][0][f"ifs_s{vs.NOMINAL_SETTING}_ma"] = 1.9871
    evaluated = vs.samples(spec, table)
    worsts = {bound.row: worst.reduce(bound, evaluated["rows"][bound.row]) for bound in vs.ROWS}
    resimulated = {row: {"search": item.value, "resimulated": item.value * 1.0001, "difference": 1e-4,
                         "agrees": True} for row, item in worsts.items()}
    sizes = vs.make_sizes(VALUES, start)
    written = vs.with_sizes(vs.cell_part(point), sizes)
    written.update(vs.vbias_tables(sizes, VALUES, worsts, resimulated, evaluated))

    path = design.save(written, vs.HEADER, tmp_path / "csdac8.toml")
    again = design.load(path)
    assert again == written
    assert again["vbias"] == sizes
    assert again["vbias_search"]["variables"] == VALUES
    assert again["vbias_worst"]["pm_replica"]["value"] == 47.25
    assert again["vbias_worst"]["pm_replica"]["condition"] == names(spec)[1]
    assert again["vbias_worst"]["pm_replica"]["setting"] == 7
    assert again["vbias_full_scale"][names(spec)[1]]["error_pct"] == pytest.approx(-0.645)
    assert set(again["vbias_full_scale"]) == set(names(spec))


# RECORD
def record_of(failed_runs):
    evaluator = SimpleNamespace(workers=2, count=4, failed_runs=failed_runs)
    point = {"vbias_search": {"variables": {"stage_ua": 48.0}}, "vbias_resimulated": {},
             "vbias_full_scale": {"tt": {"ifs_ma": 1.96, "error_pct": -1.9}}}
    return vs.record("python -m pacsink.vbias_size", None, point, {}, evaluator, 10.0, "design/csdac8.toml")


def test_record_names_the_failed_runs():
    text = record_of(["p3_kick_ff_cold", "p7_loop_tt"])
    assert "2 runs failed, and each counted as violating every row of its point: p3_kick_ff_cold, p7_loop_tt." in text
    assert "failed" not in record_of([])


# LOOP REPORT
def report_run(margin_of, full_scale=2.0):
    run = {f"pm_s{setting}_{loop}_deg": margin_of(setting, loop) for setting in range(8) for loop in vbias.LOOPS}
    run[f"ifs_s{vs.NOMINAL_SETTING}_ma"] = full_scale
    return run


@pytest.mark.parametrize("low_setting", [0, 7])
def test_loop_report_takes_the_least_margin_over_the_settings(low_setting):
    run = report_run(lambda setting, loop: 44.0 if setting == low_setting and loop == "replica" else 60.0 + setting)
    margins, full_scale = vs.least_margins({"tt_27c": run})["tt_27c"]
    assert margins["replica"] == 44.0 and full_scale == 2.0
    assert margins["bandgap"] == 60.0


def test_loop_report_keeps_each_condition_apart():
    rows = vs.least_margins({"a": report_run(lambda s, l: 50.0), "b": report_run(lambda s, l: 47.0, 1.8)})
    assert rows["a"][0]["vbias_stage"] == 50.0 and rows["b"][0]["vbias_stage"] == 47.0 and rows["b"][1] == 1.8


def test_loop_report_missing_or_garbled_figure_fails():
    run = report_run(lambda setting, loop: 60.0)
    del run["pm_s3_bandgap_deg"]
    with pytest.raises(ValueError, match="pm_s3_bandgap_deg"):
        vs.least_margins({"tt_27c": run})
    with pytest.raises(ValueError, match="not a number"):
        vs.least_margins({"tt_27c": report_run(lambda setting, loop: float("nan"))})


# SETTING STEPS
def step_run(overshoot_of):
    return {vs.overshoot_name(low, high): overshoot_of(low, high) for low, high in vs.SETTING_STEPS}


def test_setting_steps_reach_every_setting():
    assert {high for _, high in vs.SETTING_STEPS} == set(range(8))
    assert all(abs(high - low) == 1 for low, high in vs.SETTING_STEPS)
    assert (1, 0) in vs.SETTING_STEPS


@pytest.mark.parametrize("order", [(21.0, 23.5), (23.5, 21.0)])
def test_worst_overshoot_is_the_largest_step(order):
    run = step_run(lambda low, high: 10.0)
    run[vs.overshoot_name(3, 4)] = order[0]
    run[vs.overshoot_name(1, 0)] = order[1]
    value, step = vs.worst_overshoots({"tt_27c": run})["tt_27c"]
    assert value == max(order)
    assert step == ((3, 4) if order[0] > order[1] else (1, 0))


def test_worst_overshoot_keeps_each_condition_apart():
    rows = vs.worst_overshoots({"a": step_run(lambda low, high: 12.0), "b": step_run(lambda low, high: 0.0)})
    assert rows["a"][0] == 12.0 and rows["b"][0] == 0.0


@pytest.mark.parametrize("value", [math.nan, math.inf, "20", -1.0])
def test_garbled_overshoot_fails(value):
    run = step_run(lambda low, high: 10.0)
    run[vs.overshoot_name(5, 6)] = value
    with pytest.raises(ValueError, match="tt_27c"):
        vs.worst_overshoots({"tt_27c": run})


def test_missing_overshoot_fails():
    run = step_run(lambda low, high: 10.0)
    del run[vs.overshoot_name(1, 0)]
    with pytest.raises(ValueError, match=vs.overshoot_name(1, 0)):
        vs.worst_overshoots({"tt_27c": run})


def test_report_limits_just_past_and_at():
    margins = {"tt_27c": ({loop: vs.PHASE_MARGIN_MIN_DEG for loop in vbias.LOOPS}, 2.0)}
    overshoots = {"tt_27c": (vs.OVERSHOOT_MAX_PCT, (3, 4))}
    assert vs.report_failures(margins, overshoots) == []
    margins["tt_27c"][0]["vbias_stage"] = vs.PHASE_MARGIN_MIN_DEG - 0.01
    overshoots["tt_27c"] = (vs.OVERSHOOT_MAX_PCT + 0.01, (3, 4))
    failures = vs.report_failures(margins, overshoots)
    assert len(failures) == 2
    assert "vbias_stage" in failures[0] and "3 to 4" in failures[1]


# OVERSHOOT DECK AND ITS FILES
class FakeKit:
    def block_lines(self, process, extreme):
        return [f".lib models.lib {process}_{extreme}"]


def test_overshoot_deck_steps_every_bit(point, spec):
    job = vs.overshoot_job(FakeKit(), point, spec.corners[0], "* cells")
    assert job.deck.count("\ntran ") == len(vs.SETTING_STEPS)
    assert job.deck.count("\nop\n") == 8
    edge = vs.vbias_benches.STEP["at"] + vs.vbias_benches.STEP["edge"]
    dvdd = spec.corners[0].dvdd
    assert f"alter @vb2[pwl] = [ 0 0 1e-06 0 {vs._number(edge)} {dvdd} 1 {dvdd} ]" in job.deck
    assert f"alter @vb0[pwl] = [ 0 {dvdd} 1e-06 {dvdd} {vs._number(edge)} 0 1 0 ]" in job.deck


def write_step(folder, low, high, before, after, peak):
    times = [index * 1e-8 for index in range(1101)]
    values = [before if time < 1e-6 else (after + (after - before) * peak if time < 2e-6 else after) for time in times]
    lines = [" time vline"] + [f" {time:.8e} {value:.8e}" for time, value in zip(times, values)]
    (folder / vs.overshoot_file(low, high)).write_text("\n".join(lines) + "\n")


def test_overshoot_figures_from_the_files(tmp_path):
    volts = {setting: 0.78 + 0.005 * setting for setting in range(8)}
    (tmp_path / vs.OVERSHOOT_TABLE).write_text("".join(f"dc {setting} {value}\n" for setting, value in volts.items()))
    for low, high in vs.SETTING_STEPS:
        write_step(tmp_path, low, high, volts[low], volts[high], 0.2 if (low, high) == (3, 4) else 0.0)
    figures = vs.overshoot_figures(tmp_path)
    assert figures[vs.overshoot_name(3, 4)] == pytest.approx(20.0, rel=1e-6)
    assert figures[vs.overshoot_name(1, 0)] == 0.0

    (tmp_path / vs.overshoot_file(6, 7)).unlink()
    with pytest.raises(vs.vbias_benches.FigureError, match=vs.overshoot_file(6, 7)):
        vs.overshoot_figures(tmp_path)
    (tmp_path / vs.OVERSHOOT_TABLE).write_text("dc 0 0.78\ndc 1 0.785\n")
    with pytest.raises(vs.vbias_benches.FigureError, match="setting"):
        vs.overshoot_figures(tmp_path)
