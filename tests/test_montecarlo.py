import copy
import math

import pytest

from pacsink import kit as kits
from pacsink import montecarlo

# Agreement band of the Monte Carlo sigma over the estimate. 200 samples give sigma to
# 1/sqrt(2 * 199) = 5% at one standard deviation, so 0.8 and 1.25 lie 4 to 5 standard
# deviations from 1 and a correct estimate does not fall outside by chance, while an
# estimate off by a factor of 2 (ratio 0.5 or 2) or even of 1.4 falls well outside.
BAND = (0.8, 1.25)


@pytest.fixture(scope="module")
def result(kit, point, tmp_path_factory):
    # the defaults, so that the run checks the 200 seeds that the records quote
    return montecarlo.cell_sigma(kit, point, root=tmp_path_factory.mktemp("montecarlo"))


# AGREEMENT WITH THE ESTIMATE
def test_sigma_agrees_with_the_estimate(result, point):
    estimate = point["estimate"]["tt"]["sigma_pct"]
    ratio = result["sigma_pct"] / estimate
    assert BAND[0] <= ratio <= BAND[1], f"Monte Carlo {result['sigma_pct']:.3f}% against estimate {estimate}%"


def test_run_is_at_the_estimate_conditions(result, point):
    estimate = point["estimate"]["tt"]
    assert result["samples"] == 200
    assert result["seeds"] == (1, 200)
    assert (result["process"], result["temp_c"], result["dvdd_v"], result["vout_v"]) == (
        estimate["process"], estimate["temp_c"], estimate["dvdd_v"], estimate["vout_v"])
    assert result["vbias_v"] == pytest.approx(point["bias"]["vbias_v"], abs=1e-3)
    assert result["vcasc_v"] == pytest.approx(result["vbias_v"] + point["bias"]["vcasc_offset_v"], abs=1e-9)
    assert result["nominal_ua"] == pytest.approx(point["bias"]["unit_current_ua"], rel=montecarlo.SERVO_TOLERANCE)
    assert result["sigma_low_pct"] < result["sigma_pct"] < result["sigma_high_pct"]


def test_mean_is_the_unit_current(result, point):
    error = result["sigma_ua"] / math.sqrt(result["samples"])
    assert abs(result["mean_ua"] - point["bias"]["unit_current_ua"]) < 4 * error


def test_sink_threshold_draws_follow_the_kit(result, kit, point):
    sink = point["icell"]["sink"]
    expected = kits.hv_nmos_mismatch(kit).avt_mv_um / math.sqrt(sink["w_um"] * sink["l_um"])
    assert BAND[0] <= result["sink_delvto_sigma_mv"] / expected <= BAND[1]


# SEEDS
def test_seed_sets_the_draws(kit, point, tmp_path):
    condition = montecarlo.conditions(point)
    vbias = point["bias"]["vbias_v"]
    first = montecarlo.sample(kit, point, condition, vbias, [1, 2], tmp_path / "first", workers=2)
    again = montecarlo.sample(kit, point, condition, vbias, [1], tmp_path / "again", workers=1)
    assert again[0]["icell_a"] == first[0]["icell_a"]
    assert first[1]["icell_a"] != first[0]["icell_a"]


def test_repeated_seed_fails(kit, point, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="repeat"):
        montecarlo.sample(kit, point, montecarlo.conditions(point), 0.76, [3, 3], tmp_path)
    assert not any(tmp_path.iterdir())


def test_decks_load_the_right_sections(kit, point):
    condition = montecarlo.conditions(point)
    servo = montecarlo.deck(kit, point, condition, "servo")
    draw = montecarlo.deck(kit, point, condition, "seed 7", vbias=0.76, seed=7)
    for text in (servo, draw):
        assert text.startswith("* ")
        assert "\nxdut iout vbias vcasc row_n prev_n col_n dvdd 0 icell\n" in text
    assert ".lib cornerMOShv.lib mos_tt\n" in servo and "_mismatch" not in servo and ".option seed" not in servo
    assert ".lib cornerMOShv.lib mos_tt_mismatch\n" in draw and ".lib cornerMOSlv.lib mos_tt_mismatch\n" in draw
    assert ".option seed=7\n" in draw
    assert "vc vcasc 0 1.46\n" in draw


# SPREAD
def test_spread_of_known_values():
    for values in ([1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]):
        mean, deviation, low, high = montecarlo.spread(values)
        assert mean == pytest.approx(2.5)
        assert deviation == pytest.approx(math.sqrt(5 / 3))
        assert low < deviation < high


@pytest.mark.parametrize("values, deviation, low, high", [
    # 1, 2, 3, 4: s = sqrt(5 / 3) = 1.2910; chi-square, 3 degrees of freedom, 2.5% 0.2158 and 97.5% 9.348
    # low = 1.2910 * sqrt(3 / 9.348) = 1.2910 * 0.56650 = 0.7314
    # high = 1.2910 * sqrt(3 / 0.2158) = 1.2910 * 3.7285 = 4.813
    ([1.0, 2.0, 3.0, 4.0], 1.2910, 0.7314, 4.813),
    # 2, 4, 4, 4, 5, 5, 7, 9: s = sqrt(32 / 7) = 2.1381; 7 degrees of freedom, 1.690 and 16.013
    # low = 2.1381 * sqrt(7 / 16.013) = 2.1381 * 0.66117 = 1.4136
    # high = 2.1381 * sqrt(7 / 1.690) = 2.1381 * 2.0352 = 4.3515
    ([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0], 2.1381, 1.4136, 4.3515),
])
def test_spread_interval_by_hand(values, deviation, low, high):
    for order in (values, values[::-1]):
        found = montecarlo.spread(order)
        assert found[1:] == pytest.approx((deviation, low, high), rel=1e-3)


def test_spread_at_ninety_percent_by_hand():
    # 3 degrees of freedom, 5% 0.3518 and 95% 7.815
    # low = 1.2910 * sqrt(3 / 7.815) = 1.2910 * 0.61958 = 0.7999
    # high = 1.2910 * sqrt(3 / 0.3518) = 1.2910 * 2.9202 = 3.770
    assert montecarlo.spread([1.0, 2.0, 3.0, 4.0], confidence=0.90)[2:] == pytest.approx((0.7999, 3.770), rel=1e-3)


def test_spread_of_one_value_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="no standard deviation"):
        montecarlo.spread([1.0])


# LIMITS AND GARBLED INPUT
@pytest.mark.parametrize("samples", [0, 1])
def test_too_few_samples_fail(kit, point, samples, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="at least 2"):
        montecarlo.cell_sigma(kit, point, samples=samples, root=tmp_path)


def test_two_samples_run(kit, point, tmp_path):
    result = montecarlo.cell_sigma(kit, point, samples=2, seed=1, root=tmp_path)
    assert result["samples"] == 2 and result["sigma_pct"] > 0


@pytest.mark.parametrize("seed", [0, -1, 1.5])
def test_bad_seed_fails(kit, point, seed, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="positive integer"):
        montecarlo.cell_sigma(kit, point, samples=2, seed=seed, root=tmp_path)


@pytest.mark.parametrize("workers", [0, -1, True])
def test_workers_past_the_limit_fail(kit, point, workers, tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="1 or more"):
        montecarlo.cell_sigma(kit, point, samples=2, workers=workers, root=tmp_path)


def test_unreachable_current_fails(kit, point, tmp_path):
    garbled = copy.deepcopy(point)
    garbled["bias"]["unit_current_ua"] = 1e6
    with pytest.raises(montecarlo.MonteCarloError, match="servo missed"):
        montecarlo.cell_sigma(kit, garbled, samples=2, root=tmp_path)


def test_missing_icell_fails(kit, point, tmp_path):
    garbled = copy.deepcopy(point)
    del garbled["icell"]
    with pytest.raises(montecarlo.MonteCarloError, match=r"no \[icell\] table"):
        montecarlo.cell_sigma(kit, garbled, samples=2, root=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("table, key, value, message", [
    ("bias", "unit_current_ua", "7.8 uA", "not a number"),
    ("bias", "vcasc_offset_v", -0.7, "not positive"),
    ("estimate.tt", "process", "typical", "known"),
    ("estimate.tt", "dvdd_v", True, "not a number"),
])
def test_garbled_conditions_fail(point, table, key, value, message):
    garbled = copy.deepcopy(point)
    target = garbled
    for name in table.split("."):
        target = target[name]
    target[key] = value
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.conditions(garbled)


def test_bias_that_is_no_table_fails(point):
    garbled = copy.deepcopy(point)
    garbled["bias"] = 0.76
    with pytest.raises(montecarlo.MonteCarloError, match="not a table"):
        montecarlo.conditions(garbled)


def test_conditions_default_without_tables(point):
    bare = {"icell": point["icell"]}
    assert montecarlo.conditions(bare) == {
        "process": montecarlo.PROCESS, "temp_c": montecarlo.TEMP_C, "dvdd_v": montecarlo.DVDD_V,
        "vout_v": montecarlo.VOUT_V, "unit_current_ua": montecarlo.UNIT_CURRENT_UA,
        "vcasc_offset_v": montecarlo.VCASC_OFFSET_V,
    }
