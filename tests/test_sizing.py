import json
import math
import os

import pytest

from pacsink import design, ngspice, size, sizing, startpoint, worst

WORKERS = min(8, len(os.sched_getaffinity(0)))


@pytest.fixture(scope="module")
def spec():
    return startpoint.read_specification()


@pytest.fixture(scope="module")
def evaluator(spec, kit, point, tmp_path_factory):
    return sizing.Evaluator(spec, kit, point, tmp_path_factory.mktemp("sizing"), WORKERS, log=lambda line: None)


@pytest.fixture(scope="module")
def start(point):
    """The start point as drawn, with the vbias line at 400 Ohm."""
    return {"icell": point["icell"], "bias": {"vcasc_offset_v": point["bias"]["vcasc_offset_v"]},
            "vbias_line": {"r_out_ohm": 400.0}}


@pytest.fixture(scope="module")
def evaluated(evaluator, start):
    return evaluator.evaluate([start])[0]


def at(evaluated, row, condition, **where):
    for sample in evaluated.samples[row]:
        if sample.where.get("condition") == condition and all(sample.where.get(k) == v for k, v in where.items()):
            return sample.value
    raise AssertionError(f"no {row} sample at {condition} {where}")


# AGAINST THE START POINT'S OWN DECKS
def test_headroom_matches_the_start_point(evaluated, point):
    assert at(evaluated, "headroom", "ss_hot_125c") == pytest.approx(point["checks"]["r3_hot"]["headroom_mv"], rel=0.02)


def test_sigma_matches_the_start_point(evaluated, point):
    assert at(evaluated, "sigma", "tt_27c") == pytest.approx(point["estimate"]["tt"]["sigma_pct"], rel=0.02)


def test_low_output_impedance_matches_the_start_point(evaluated, point):
    expected = point["checks"]["r4_ff_hot"]["rout_at_vout_min_mohm"]
    assert at(evaluated, "zout_0v77", "ff_cold_125c") == pytest.approx(expected, rel=0.1)


def test_load_bow_matches_the_start_point(evaluated, point):
    expected = point["checks"]["r4_ff_hot"]["load_bow_lsb"]
    assert at(evaluated, "load_bow", "ff_cold_125c") == pytest.approx(expected, rel=0.05)


# AGAINST HAND CALCULATIONS
def test_settling_is_near_the_single_pole_figure(evaluated, spec):
    numbers = startpoint.budget(spec)
    for corner in spec.corners:
        # The cell's own capacitance is taken at 1.3 V, above its mean over the swing, so it bounds from above.
        cout = evaluated.dc[sizing.condition_name(corner.name, corner.temp)]["cout_ff"] * 1e-15
        c_share = (startpoint.LOAD_C + (sizing.EDGE_BUS_FF + sizing.CELLS_ON_IOUT * sizing.IOUT_WIRING_FF) * 1e-15) \
            / startpoint.CELLS
        rule = math.log(2 * 255) * startpoint.LOAD_R * startpoint.CELLS * 1e9
        measured = at(evaluated, "settling", corner.name, direction="up")
        assert rule * c_share < measured < 1.15 * rule * (c_share + cout), (corner.name, measured)
    assert numbers["lsb_mv"] == pytest.approx(7.843, rel=1e-3)


def test_c_dac_by_hand(evaluated):
    cout = evaluated.dc["ss_hot_125c"]["cout_ff"]
    assert at(evaluated, "c_dac", "ss_hot_125c") == pytest.approx((256 * (cout + 1.94) + 52.8) / 1e3, rel=1e-6)


def test_quiescent_by_hand(evaluated):
    assert evaluated.samples["quiescent"][0].value == pytest.approx(30.3 + 1.25 * 0.038 / 400 * 1e6, rel=1e-9)


def test_area_estimate_equals_the_site_at_the_start_point(evaluated):
    assert evaluated.samples["area"][0].value == pytest.approx(400.0, abs=1e-9)


def test_residual_is_referred_to_the_output(evaluated):
    sample = max(evaluated.samples["vbias_residual"], key=lambda item: item.value)
    gm_over_i = evaluated.dc[sizing.condition_name(sample.where["condition"], sample.where["temp_c"])]["gm_over_i"]
    assert sample.value > 0
    assert gm_over_i == pytest.approx(evaluated.dc["tt_27c"]["gm_over_i"], rel=0.5)


def test_worst_cases_name_their_condition(evaluator, evaluated):
    worsts = evaluator.worst_cases(evaluated)
    assert worsts["headroom"].where["process"] == "ss"
    assert "zout_0v77" not in worsts
    assert min(evaluated.samples["zout_0v77"], key=lambda sample: sample.value).where["condition"] == "ff_cold_125c"
    assert worsts["settling"].where["bench"] == "settle"


# With the start point's 6.8/1.5 um sink the turn-off kick of the sizing deck comes out 7.6% above the start
# point's bench (68.6 against 63.8 mV), where the 8.8/1.5 um sink gave 0.2%; it stays a listed miss.
TURN_OFF_MISS = pytest.mark.xfail(strict=True, reason="turn-off kick 7.6% above the start point's kick bench")


@pytest.mark.parametrize("direction, entry", [("up", "kick_on_mv"), pytest.param("down", "kick_off_mv",
                                                                                   marks=TURN_OFF_MISS)])
def test_raw_kick_matches_the_start_point(evaluator, evaluated, start, point, direction, entry):
    """Without the cancelling device and with a 1 kOhm driver, the kick of the sizing deck against the start point's
    own kick bench, which drives the enables from ideal sources instead of the cell's logic."""
    corner = next(c for c in evaluator.spec.corners if c.name == "tt")
    line = dict(start, vbias_line={"r_out_ohm": 1000.0})
    vbias = evaluated.dc["tt_27c"]["vbias_v"]
    job = sizing.settle_job(evaluator.kit, line, corner, direction, False, vbias, evaluator.numbers)
    result = evaluator.run([job], "kick")[0].result
    expected = abs(point["checks"]["r1_tt_without_cancel"][entry])
    assert result["kick_peak_mv"] == pytest.approx(expected, rel=0.05)


# FAILURES
def test_settle_figures_need_the_waveform(tmp_path):
    with pytest.raises(Exception, match="no such file|missing|not found|cannot"):
        sizing.settle_figures(tmp_path / "wave.txt", {"vout_dc": 1.3, "vbias_dc": 0.76}, 3.9e-3, 0.6)


def test_missing_dc_figure_fails(evaluator, evaluated, point):
    run = dict(evaluated.dc["tt_27c"])
    del run["sens_switch"]
    with pytest.raises(KeyError):
        sizing.dc_samples(run, {"icell": point["icell"]}, evaluator.mismatch)


# RE-SIMULATION
def test_resimulation_agrees(evaluator, evaluated, tmp_path):
    worsts = evaluator.worst_cases(evaluated)
    entries = size.resimulate(evaluator, evaluated, worsts, tmp_path / "fresh")
    assert set(entries) == set(worsts)
    assert all(entry["agrees"] for entry in entries.values())


@pytest.mark.parametrize("factor, fails", [(1.01, True), (1.0011, True), (1.0009, False), (0.9989, True)])
def test_planted_disagreement_fails_the_report(evaluator, start, tmp_path, factor, fails):
    """A cached run whose headroom is off stands for a search figure that a fresh run cannot find again."""
    evaluated = evaluator.evaluate([start])[0]
    worsts = evaluator.worst_cases(evaluated)
    condition = next(c for c in sizing.dc_conditions(evaluator.spec) if c.name == worsts["headroom"].where["condition"])
    job = sizing.dc_job(evaluator.kit, start, condition, evaluator.numbers)
    path = evaluator.cache.folder / f"{evaluator.cache.key(job, evaluator.kit)}.json"
    clean = path.read_text()
    stored = json.loads(clean)
    stored["figures"]["headroom_mv"] *= factor
    path.write_text(json.dumps(stored))
    try:
        tampered = evaluator.evaluate([start])[0]
        headroom = {"headroom": evaluator.worst_cases(tampered)["headroom"]}
        if fails:
            with pytest.raises(size.SizeError, match="re-simulation disagrees: headroom"):
                size.resimulate(evaluator, tampered, headroom, tmp_path / "fresh")
        else:
            assert size.resimulate(evaluator, tampered, headroom, tmp_path / "fresh")["headroom"]["agrees"]
    finally:
        path.write_text(clean)


# SIGN-OFF FORM
def test_decks_render_without_models_or_cells(kit, spec, start):
    """The form signoff runs: it supplies models, temperature and cells itself."""
    numbers = startpoint.budget(spec)
    condition = sizing.dc_conditions(spec)[0]
    deck = sizing.dc_job(kit, start, condition, numbers, models=False).deck
    full = sizing.dc_job(kit, start, condition, numbers).deck
    assert ".lib" not in deck and ".temp" not in deck and ".subckt" not in deck
    assert ".lib" in full and ".temp" in full and ".subckt icell" in full
    assert "xdut iout_i vbias vcasc" in deck
    assert deck.splitlines()[0].startswith("* sizing:")


# COMMAND
def test_size_exits_non_zero_naming_the_violated_rows(evaluator, tmp_path, capsys):
    """Two evaluations cannot meet every row: the least infeasible point is written with its violated rows."""
    out = tmp_path / "csdac8.toml"
    infeasible = tmp_path / "least_infeasible.toml"
    status = size.main(["--evaluations", "2", "--population", "2", "--jobs", str(WORKERS), "--build",
                        str(evaluator.root), "--out", str(out), "--infeasible-out", str(infeasible)])
    captured = capsys.readouterr()
    assert status == size.INFEASIBLE
    assert not out.exists() and infeasible.exists()
    assert "no point meets every row" in captured.err
    violated = captured.err.split("violates ")[1].split(";")[0].split(", ")
    written = design.load(infeasible)
    assert set(violated) == {name for name, row in written["worst"].items() if not row["met"]}
    assert all(row["agrees"] for row in written["resimulated"].values())
    assert "least infeasible" in infeasible.read_text().splitlines()[2]


def test_size_refuses_a_garbled_values_file(tmp_path, capsys):
    garbled = tmp_path / "values.toml"
    garbled.write_text("[icell\n")
    assert size.main(["--values", str(garbled), "--build", str(tmp_path / "build")]) == size.FAILED
    assert "not TOML" in capsys.readouterr().err


def test_one_design_point_twice_in_a_batch_runs_once(evaluator, start, evaluated):
    again = evaluator.evaluate([start, dict(start)])
    assert [item.figures for item in again] == [evaluated.figures, evaluated.figures]


# REPORTED FIGURES
def fake_evaluated(order, numbers):
    def samples(values):
        return [worst.Sample(value, {"bench": "dc", "condition": f"c{index}", "direction": "up"})
                for index, value in enumerate(values[::order])]

    table = {row.bound.row: samples([1.0, 2.0]) for row in sizing.reported(numbers)}
    table["zout_0v77"] = samples([20.0, 300.0])
    table["kick_peak"] = samples([5.0, 45.0])
    table["unit_avdd"] = samples([7.84, 7.91])
    for name in ("settling", "settling_without_cancel", "kick_peak_without_cancel"):
        table[name] = samples([30.0, 39.0])
    table["settling"] += [worst.Sample(37.0, {"bench": "settle", "condition": "x", "direction": "down"})]
    return sizing.Evaluated({}, table, {}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_reported_figures_take_their_own_worst(evaluator, order):
    figures = size.reported(fake_evaluated(order, evaluator.numbers), evaluator)
    assert figures["zout_0v77"]["value"] == 20.0 and not figures["zout_0v77"]["met"]
    assert figures["kick_peak"]["value"] == 45.0
    assert figures["unit_avdd"]["value"] == 7.91
    assert figures["settling_up"]["value"] == 39.0 and figures["settling_down"]["value"] == 37.0


def test_reported_figure_without_samples_fails(evaluator):
    evaluated = fake_evaluated(1, evaluator.numbers)
    del evaluated.samples["kick_peak_without_cancel"]
    with pytest.raises(size.SizeError, match="no samples of kick_peak_without_cancel"):
        size.reported(evaluated, evaluator)
