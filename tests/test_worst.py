import math
import tomllib
from fractions import Fraction

import pytest

from pacsink import design, worst
from pacsink.worst import Bound, Sample, WorstError

LOWER = Bound("swing", min=0.8, unit="V")
UPPER = Bound("settling", max=40e-9, unit="s")
RANGE = Bound("full_scale", min=1.9e-3, max=2.1e-3, unit="A")


def where(corner):
    return {"corner": corner, "process": corner[:2], "avdd": 3.3, "dvdd": 1.2, "temp": 27.0}


def samples(*pairs):
    return [Sample(value, where(corner)) for value, corner in pairs]


# LOWER AND UPPER BOUNDS
@pytest.mark.parametrize("order", [1, -1])
def test_lower_bound_takes_least(order):
    result = worst.reduce(LOWER, samples((0.95, "tt_cold"), (0.85, "ss_hot"), (1.1, "ff_cold"))[::order])
    assert (result.value, result.where["corner"]) == (0.85, "ss_hot")
    assert result.margin == pytest.approx(0.05)
    assert (result.limit, result.kind, result.count) == (0.8, "min", 3)


@pytest.mark.parametrize("order", [1, -1])
def test_upper_bound_takes_greatest(order):
    result = worst.reduce(UPPER, samples((30e-9, "ss_hot"), (20e-9, "ff_cold"), (10e-9, "tt_cold"))[::order])
    assert (result.value, result.where["corner"]) == (30e-9, "ss_hot")
    assert result.margin == pytest.approx(10e-9)
    assert (result.limit, result.kind) == (40e-9, "max")


def test_worst_first_and_last_agree():
    pairs = ((0.81, "ss_hot"), (0.9, "tt_cold"), (0.95, "ff_cold"))
    first = worst.reduce(LOWER, samples(*pairs))
    last = worst.reduce(LOWER, samples(*pairs[::-1]))
    assert first == last


# TWO-SIDED ROWS
@pytest.mark.parametrize("order", [1, -1])
def test_range_nearer_low_limit(order):
    result = worst.reduce(RANGE, samples((2.0e-3, "tt_cold"), (1.92e-3, "ss_hot"), (2.07e-3, "ff_cold"))[::order])
    assert (result.value, result.where["corner"], result.limit) == (1.92e-3, "ss_hot", 1.9e-3)
    assert result.margin == pytest.approx(0.02e-3)
    assert result.kind == "range"


@pytest.mark.parametrize("order", [1, -1])
def test_range_nearer_high_limit(order):
    result = worst.reduce(RANGE, samples((2.0e-3, "tt_cold"), (1.95e-3, "ss_hot"), (2.09e-3, "ff_cold"))[::order])
    assert (result.value, result.where["corner"], result.limit) == (2.09e-3, "ff_cold", 2.1e-3)
    assert result.margin == pytest.approx(0.01e-3)


def test_range_outside_is_worst():
    result = worst.reduce(RANGE, samples((2.09e-3, "ff_cold"), (1.85e-3, "ss_hot")))
    assert result.where["corner"] == "ss_hot"
    assert not result.met


# LIMITS
@pytest.mark.parametrize(
    "bound, value, met",
    [
        (LOWER, 0.8 * (1 - 1e-9), False),
        (LOWER, 0.8 * (1 + 1e-9), True),
        (UPPER, 40e-9 * (1 + 1e-9), False),
        (UPPER, 40e-9 * (1 - 1e-9), True),
        (RANGE, 1.9e-3 * (1 - 1e-9), False),
        (RANGE, 1.9e-3 * (1 + 1e-9), True),
        (RANGE, 2.1e-3 * (1 + 1e-9), False),
        (RANGE, 2.1e-3 * (1 - 1e-9), True),
    ],
)
def test_just_past_and_just_inside(bound, value, met):
    assert worst.reduce(bound, samples((value, "ss_hot"))).met is met
    assert (worst.margin(bound, value) >= 0) is met


def test_value_on_limit_is_met():
    assert worst.reduce(LOWER, samples((0.8, "ss_hot"))).met


def test_margin_of_each_kind():
    assert worst.margin(LOWER, 1.0) == pytest.approx(0.2)
    assert worst.margin(UPPER, 50e-9) == pytest.approx(-10e-9)
    assert worst.margin(RANGE, 2.05e-3) == pytest.approx(0.05e-3)


# TIES
@pytest.mark.parametrize("bound, value", [(LOWER, 0.9), (UPPER, 30e-9), (RANGE, 1.95e-3)])
def test_tie_keeps_first(bound, value):
    result = worst.reduce(bound, samples((value, "ss_hot"), (value, "ff_cold")))
    assert result.where["corner"] == "ss_hot"


# 2.05 mA and 1.95 mA do not tie in binary (their margins differ in the last bits), so the tie
# is taken at a power-of-two margin, which both subtractions give exactly.
TIE_MARGIN = 2.0**-15
NEAR_LOW = RANGE.min + TIE_MARGIN
NEAR_HIGH = RANGE.max - TIE_MARGIN


def test_range_tie_margins_are_equal_in_binary():
    exact = Fraction(TIE_MARGIN)
    assert Fraction(NEAR_LOW) - Fraction(RANGE.min) == exact
    assert Fraction(RANGE.max) - Fraction(NEAR_HIGH) == exact
    assert worst.margin(RANGE, NEAR_LOW) == worst.margin(RANGE, NEAR_HIGH) == TIE_MARGIN


@pytest.mark.parametrize("first, second", [(NEAR_HIGH, NEAR_LOW), (NEAR_LOW, NEAR_HIGH)])
def test_range_tie_across_limits_keeps_first(first, second):
    result = worst.reduce(RANGE, samples((first, "ff_cold"), (second, "ss_hot")))
    assert (result.value, result.where["corner"]) == (first, "ff_cold")
    assert result.margin == TIE_MARGIN


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("toward, expected", [(RANGE.max, "ff_cold"), (0.0, "ss_hot")])
def test_range_one_step_off_the_tie(order, toward, expected):
    # one float step toward the high limit makes the high-side sample the worse, one step away the better
    off = math.nextafter(NEAR_HIGH, toward)
    assert (worst.margin(RANGE, off) < TIE_MARGIN) is (expected == "ff_cold")
    result = worst.reduce(RANGE, samples((off, "ff_cold"), (NEAR_LOW, "ss_hot"))[::order])
    assert result.where["corner"] == expected


# GARBLED SAMPLES
@pytest.mark.parametrize("value", [None, "abc", math.nan, math.inf, -math.inf, True, False])
def test_bad_value_fails(value):
    with pytest.raises(WorstError, match="not a finite number"):
        worst.reduce(LOWER, samples((0.9, "tt_cold"), (value, "ss_hot")))


def test_missing_value_fails():
    with pytest.raises(WorstError, match="has no value"):
        worst.reduce(LOWER, [{"where": where("ss_hot")}])


def test_missing_sample_fails():
    with pytest.raises(WorstError, match="not a sample"):
        worst.reduce(LOWER, [None])


def test_missing_condition_fails():
    with pytest.raises(WorstError, match="not a table"):
        worst.reduce(LOWER, [Sample(0.9, None)])


def test_no_samples_fails():
    with pytest.raises(WorstError, match="no samples"):
        worst.reduce(LOWER, [])


def test_margin_of_bad_value_fails():
    with pytest.raises(WorstError, match="not a finite number"):
        worst.margin(UPPER, math.nan)


# BOUNDS
def test_bound_kinds():
    assert (LOWER.kind, UPPER.kind, RANGE.kind) == ("min", "max", "range")


def test_bound_without_limits_fails():
    with pytest.raises(WorstError, match="neither"):
        Bound("swing")


def test_bound_min_above_max_fails():
    with pytest.raises(WorstError, match="above max"):
        Bound("full_scale", min=2.1e-3, max=1.9e-3)


@pytest.mark.parametrize("limit", [math.nan, math.inf, "1.0", True])
def test_bound_bad_limit_fails(limit):
    with pytest.raises(WorstError, match="not a finite number"):
        Bound("swing", min=limit)


# ALL ROWS
def test_reduce_all():
    result = worst.reduce_all(
        [LOWER, UPPER],
        {"swing": samples((0.9, "tt_cold"), (0.85, "ss_hot")), "settling": samples((30e-9, "ss_hot"))},
    )
    assert list(result) == ["swing", "settling"]
    assert result["swing"].value == 0.85


def test_reduce_all_row_without_samples_fails():
    with pytest.raises(WorstError, match="no samples for row settling"):
        worst.reduce_all([LOWER, UPPER], {"swing": samples((0.9, "tt_cold"))})


def test_reduce_all_samples_without_bound_fails():
    with pytest.raises(WorstError, match="row glitch with no bound"):
        worst.reduce_all([LOWER], {"swing": samples((0.9, "tt_cold")), "glitch": samples((1.0, "tt_cold"))})


def test_reduce_all_duplicate_bound_fails():
    with pytest.raises(WorstError, match="twice"):
        worst.reduce_all([LOWER, LOWER], {"swing": samples((0.9, "tt_cold"))})


# TABLE
def test_table_is_plain():
    result = worst.reduce_all([LOWER], {"swing": samples((0.75, "ss_hot"))})
    (row,) = worst.table(result)
    assert row == {
        "row": "swing",
        "value": 0.75,
        "limit": 0.8,
        "margin": pytest.approx(-0.05),
        "kind": "min",
        "met": False,
        "count": 1,
        "corner": "ss_hot",
        "process": "ss",
        "avdd": 3.3,
        "dvdd": 1.2,
        "temp": 27.0,
    }


def test_table_keeps_where_copy():
    condition = where("ss_hot")
    result = worst.reduce(LOWER, [Sample(0.9, condition)])
    condition["corner"] = "changed"
    assert result.where["corner"] == "ss_hot"


def test_table_clashing_condition_fails():
    result = worst.reduce(LOWER, [Sample(0.9, {"margin": 1.0})])
    with pytest.raises(WorstError, match="clashes"):
        worst.table([result])


def test_table_unwritable_condition_fails():
    result = worst.reduce(LOWER, [Sample(0.9, {"corner": None})])
    with pytest.raises(WorstError, match="cannot be written"):
        worst.table([result])


def test_table_survives_toml():
    result = worst.reduce_all(
        [LOWER, RANGE], {"swing": samples((0.9, "tt_cold")), "full_scale": samples((2e-3, "ss_hot"))}
    )
    tables = {row["row"]: row for row in worst.table(result)}
    assert tomllib.loads(design.dumps({"worst": tables}, "worst cases")) == {"worst": tables}
