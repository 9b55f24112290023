import math

import pytest

from pacsink import search_cost
from pacsink.search import (
    STALL_ROUNDS,
    Constraint,
    Evaluation,
    Objective,
    Problem,
    SearchError,
    Variable,
    assess,
    choose,
    least_infeasible,
    margin,
    search,
    search_tpe,
    snap,
    violations,
)


def quiet(line):
    pass


class Counter:
    """Analytic evaluator that records every batch it is handed."""

    def __init__(self, figures):
        self.figures = figures
        self.batches = []

    def __call__(self, points):
        self.batches.append([dict(point) for point in points])
        return [self.figures(point) for point in points]

    @property
    def points(self):
        return sum(len(batch) for batch in self.batches)


# ANALYTIC PROBLEMS

def tradeoff(point):
    x, y = point["x"], point["y"]
    return {"f1": x, "f2": 1.0 - x + y, "sum": x + y, "y": y}


def feasible_problem(evaluate=None):
    # feasible where x + y >= 0.3 and 0.05 <= y <= 0.5
    return Problem(
        [Variable("x", 0.0, 1.0, step=0.01, unit="um"), Variable("y", 0.0, 1.0)],
        [Objective("f1", "f1", scale=1.0), Objective("f2", "f2", scale=0.5)],
        [Constraint("sum", "sum", min=0.3), Constraint("y_band", "y", min=0.05, max=0.5)],
        evaluate or Counter(tradeoff),
    )


def infeasible_problem(evaluate=None):
    # x >= 0.8 and x <= 0.2 cannot both hold; the least violation sits at x = 0.8 with y in its band
    return Problem(
        [Variable("x", 0.0, 1.0, step=0.05), Variable("y", 0.0, 1.0)],
        [Objective("f1", "x", scale=1.0), Objective("f2", "y", scale=1.0)],
        [
            Constraint("x_low", "x", min=0.8, scale=1.0),
            Constraint("x_high", "x", max=0.2, scale=2.0),
            Constraint("y_band", "y", min=0.3, max=0.6, scale=1.0),
        ],
        evaluate or Counter(lambda point: dict(point)),
    )


def dominates(a, b, objectives):
    first = [a.figures[row.figure] for row in objectives]
    second = [b.figures[row.figure] for row in objectives]
    return all(p <= q for p, q in zip(first, second)) and any(p < q for p, q in zip(first, second))


def check_front(result, problem):
    feasible = [point for point in result.evaluations if point.feasible]
    assert result.front
    assert all(point.feasible for point in result.front)
    for point in result.front:
        assert not any(dominates(other, point, problem.objectives) for other in feasible)
    for point in feasible:
        if point not in result.front:
            assert any(dominates(other, point, problem.objectives) for other in result.front)
    assert result.front_complete == max(point.index for point in result.front)


def listing(result):
    return [(point.index, point.values, point.figures) for point in result.evaluations]


def evaluation(index, violation=0.0, figures=None):
    return Evaluation(index, {}, figures or {}, {}, violation, violation == 0.0)


# GRID AND MARGINS

def test_snap_at_and_past_both_bounds():
    width = Variable("w", 0.3, 2.0, step=0.05, unit="um")
    assert snap(width, 0.3) == 0.3
    assert snap(width, 2.0) == 2.0
    assert snap(width, 0.3 - 1e-9) == 0.3
    assert snap(width, 2.0 + 1e-9) == 2.0
    assert snap(width, 0.1) == 0.3
    assert snap(width, 2.5) == 2.0
    assert snap(width, 0.324) == 0.3
    assert snap(width, 0.326) == 0.35
    assert snap(width, 0.45) == 0.45


def test_snap_keeps_the_grid_inside_high():
    coarse = Variable("w", 0.0, 1.0, step=0.3)
    assert snap(coarse, 1.0) == 0.9
    assert snap(coarse, 1.0 + 1e-9) == 0.9
    assert snap(coarse, 0.96) == 0.9


def test_snap_lands_on_round_values():
    signed = Variable("vgs", -1.0, 1.0, step=0.1, unit="V")
    assert snap(signed, 0.0) == 0.0
    assert snap(signed, 0.31) == 0.3
    fine = Variable("w", 3e-7, 2e-6, step=5e-8, unit="m")
    assert snap(fine, 4.4e-7) == 4.5e-7
    assert snap(fine, 2.1e-6) == 2e-6


def test_snap_without_step_only_clamps():
    length = Variable("l", 0.5, 4.0)
    assert snap(length, 0.5 - 1e-9) == 0.5
    assert snap(length, 4.0 + 1e-9) == 4.0
    assert snap(length, 1.234567) == 1.234567


def test_snap_refuses_nan():
    with pytest.raises(SearchError, match="w"):
        snap(Variable("w", 0.3, 2.0, step=0.05), math.nan)


def test_margin_past_each_limit():
    low = Constraint("gain", "gain", min=1.0)
    high = Constraint("inl", "inl", max=0.5)
    band = Constraint("vout", "vout", min=1.0, max=2.0)

    assert margin(low, 1.001) == pytest.approx(0.001)
    assert margin(low, 0.999) == pytest.approx(-0.001)
    assert margin(high, 0.499) == pytest.approx(0.001)
    assert margin(high, 0.501) == pytest.approx(-0.001)
    assert margin(band, 0.999) == pytest.approx(-0.001)
    assert margin(band, 1.001) == pytest.approx(0.001)
    assert margin(band, 1.999) == pytest.approx(0.001)
    assert margin(band, 2.001) == pytest.approx(-0.001)
    assert margin(band, 1.2) == pytest.approx(0.2)
    assert margin(band, 1.7) == pytest.approx(0.3)


def test_assess_in_own_units():
    problem = feasible_problem()
    at_limit = assess(problem, {"x": 0.3, "y": 0.0}, tradeoff({"x": 0.3, "y": 0.0}), 0)
    assert at_limit.margins == pytest.approx({"sum": 0.0, "y_band": -0.05})
    assert at_limit.violation == pytest.approx(0.05)
    assert not at_limit.feasible

    inside = assess(problem, {"x": 0.3, "y": 0.1}, tradeoff({"x": 0.3, "y": 0.1}), 1)
    assert inside.feasible
    assert inside.violation == 0.0

    on_both_limits = assess(problem, {"x": 0.25, "y": 0.05}, {"f1": 0.25, "f2": 0.8, "sum": 0.3, "y": 0.05}, 2)
    assert on_both_limits.margins == {"sum": 0.0, "y_band": 0.0}
    assert on_both_limits.feasible


def test_violations_name_the_limit_passed():
    problem = infeasible_problem()
    above = assess(problem, {"x": 0.8, "y": 0.7}, {"x": 0.8, "y": 0.7}, 0)
    assert violations(problem, above) == [
        ("x_high", 0.8, 0.2, pytest.approx(-0.6)),
        ("y_band", 0.7, 0.6, pytest.approx(-0.1)),
    ]
    below = assess(problem, {"x": 0.1, "y": 0.2}, {"x": 0.1, "y": 0.2}, 1)
    assert violations(problem, below) == [
        ("x_low", 0.1, 0.8, pytest.approx(-0.7)),
        ("y_band", 0.2, 0.3, pytest.approx(-0.1)),
    ]


def test_rows_without_sense_are_refused():
    with pytest.raises(SearchError):
        Constraint("gain", "gain")
    with pytest.raises(SearchError):
        Constraint("gain", "gain", min=2.0, max=1.0)
    with pytest.raises(SearchError):
        Constraint("gain", "gain", min=1.0, scale=0.0)
    with pytest.raises(SearchError):
        Objective("area", "area", scale=-1.0)
    with pytest.raises(SearchError):
        Variable("w", 2.0, 1.0)
    with pytest.raises(SearchError):
        Variable("w", 1.0, 2.0, step=0.0)


# CHOICES

def test_least_infeasible_in_both_orders():
    first, second = evaluation(0, 0.5), evaluation(1, 0.2)
    assert least_infeasible([first, second]) is second
    assert least_infeasible([second, first]) is second

    first, second = evaluation(0, 0.2), evaluation(1, 0.5)
    assert least_infeasible([first, second]) is first
    assert least_infeasible([second, first]) is first


def test_least_infeasible_tie_takes_lowest_index():
    early, late = evaluation(3, 0.4), evaluation(7, 0.4)
    assert least_infeasible([late, early]) is early
    assert least_infeasible([early, late]) is early


def test_choose_in_both_orders():
    objectives = [Objective("area", "area", scale=10.0), Objective("power", "power", scale=2.0)]
    small = evaluation(0, figures={"area": 10.0, "power": 1.0})  # 1.5
    large = evaluation(1, figures={"area": 5.0, "power": 3.0})  # 2.0
    assert choose([small, large], objectives) is small
    assert choose([large, small], objectives) is small

    small = evaluation(0, figures={"area": 5.0, "power": 3.0})  # 2.0
    large = evaluation(1, figures={"area": 1.0, "power": 2.0})  # 1.1
    assert choose([small, large], objectives) is large
    assert choose([large, small], objectives) is large


def test_choose_tie_takes_lowest_index():
    objectives = [Objective("area", "area", scale=1.0)]
    early, late = evaluation(2, figures={"area": 1.0}), evaluation(5, figures={"area": 1.0})
    assert choose([late, early], objectives) is early


def test_empty_choices_fail():
    with pytest.raises(SearchError):
        choose([], [Objective("area", "area", scale=1.0)])
    with pytest.raises(SearchError):
        least_infeasible([])


# GARBLED EVALUATOR OUTPUT

def test_missing_figure_fails():
    def evaluate(points):
        return [{key: value for key, value in tradeoff(point).items() if key != "f2"} for point in points]

    with pytest.raises(SearchError, match="figure f2 is missing"):
        search(feasible_problem(evaluate), 1, 20, 8, log=quiet)
    with pytest.raises(SearchError, match="figure f2 is missing"):
        search_tpe(feasible_problem(evaluate), 1, 20, log=quiet)


def test_nan_figure_fails():
    def evaluate(points):
        return [dict(tradeoff(point), sum=math.nan) for point in points]

    with pytest.raises(SearchError, match="figure sum = nan"):
        search(feasible_problem(evaluate), 1, 20, 8, log=quiet)
    with pytest.raises(SearchError, match="figure sum = nan"):
        search_tpe(feasible_problem(evaluate), 1, 20, log=quiet)


def test_text_and_infinite_figures_fail():
    problem = feasible_problem()
    values = {"x": 0.5, "y": 0.2}
    with pytest.raises(SearchError, match="x=0.5"):
        assess(problem, values, dict(tradeoff(values), f1="0.5"), 4)
    with pytest.raises(SearchError, match="f1"):
        assess(problem, values, dict(tradeoff(values), f1=math.inf), 4)


def test_short_answer_fails():
    def evaluate(points):
        return [tradeoff(point) for point in points[:-1]]

    with pytest.raises(SearchError, match="results for"):
        search(feasible_problem(evaluate), 1, 20, 8, log=quiet)


def test_bad_start_points_fail():
    with pytest.raises(SearchError, match="missing"):
        search(feasible_problem(), 1, 20, 8, initial=[{"x": 0.5}], log=quiet)
    with pytest.raises(SearchError, match="outside"):
        search(feasible_problem(), 1, 20, 8, initial=[{"x": 1.5, "y": 0.2}], log=quiet)


# NSGA-II

def test_feasible_problem():
    problem = feasible_problem()
    lines = []
    result = search(problem, 3, 120, 16, initial=[{"x": 0.5, "y": 0.2}], log=lines.append)

    assert result.method == "nsga2"
    assert result.feasible
    assert result.violated == []
    assert result.chosen.feasible
    assert result.chosen is choose(result.front, problem.objectives)
    check_front(result, problem)
    assert result.first_feasible == next(point.index for point in result.evaluations if point.feasible)
    assert result.evaluations[0].values == {"x": 0.5, "y": 0.2}
    assert len(lines) == len(problem.evaluate.batches)
    assert all(len(batch) <= 16 for batch in problem.evaluate.batches)


def test_infeasible_problem():
    problem = infeasible_problem()
    result = search(problem, 3, 160, 16, log=quiet)

    assert not result.feasible
    assert result.front == []
    assert result.first_feasible is None
    assert result.front_complete is None
    assert result.chosen is least_infeasible(result.evaluations)
    assert result.chosen.violation == min(point.violation for point in result.evaluations)

    failing = [name for name, value in result.chosen.margins.items() if value < 0]
    assert [row[0] for row in result.violated] == failing
    figures = {row.name: row.figure for row in problem.constraints}
    for name, value, limit, shortfall in result.violated:
        assert shortfall == result.chosen.margins[name]
        assert value == result.chosen.figures[figures[name]]

    assert result.chosen.values["x"] == 0.8
    assert result.violated == [("x_high", 0.8, 0.2, pytest.approx(-0.6))]


def bounded(point):
    return {"x": point["x"], "gap": 1.0 - point["x"], "y": point["y"]}


@pytest.mark.parametrize("objective, constraint, low, high", [
    (Objective("x", "x", scale=1.0), Constraint("floor", "x", min=0.9), 0.9, 0.92),
    (Objective("gap", "gap", scale=1.0), Constraint("ceiling", "x", max=0.1), 0.08, 0.1),
])
def test_constraints_steer_the_search(objective, constraint, low, high):
    # the objective pulls x across the limit, so only the constraint keeps the late points feasible
    problem = Problem([Variable("x", 0.0, 1.0), Variable("y", 0.0, 1.0)], [objective], [constraint],
                      Counter(bounded))
    result = search(problem, 1, 120, 12, log=quiet)
    late = result.evaluations[60:]
    assert sum(point.feasible for point in late) > len(late) / 2
    assert result.feasible
    assert low <= result.chosen.values["x"] <= high


def test_same_seed_same_evaluations():
    first = search(feasible_problem(), 5, 60, 12, log=quiet)
    second = search(feasible_problem(), 5, 60, 12, log=quiet)
    other = search(feasible_problem(), 6, 60, 12, log=quiet)
    assert listing(first) == listing(second)
    assert listing(first) != listing(other)


def test_budget_holds_with_a_partial_generation():
    problem = feasible_problem()
    result = search(problem, 2, 50, 12, log=quiet)
    assert len(result.evaluations) == 50
    assert problem.evaluate.points == 50
    assert [point.index for point in result.evaluations] == list(range(50))


def test_snapped_points_are_evaluated_once():
    # 5 x 5 grid points only, so the search runs dry long before its budget
    problem = Problem(
        [Variable("x", 0.0, 1.0, step=0.25), Variable("y", 0.0, 1.0, step=0.25)],
        [Objective("f1", "f1", scale=1.0), Objective("f2", "f2", scale=1.0)],
        [Constraint("sum", "sum", min=0.3)],
        Counter(tradeoff),
    )
    result = search(problem, 1, 200, 8, log=quiet)
    keys = [tuple(point.values.values()) for point in result.evaluations]
    assert len(keys) == len(set(keys)) <= 25
    assert problem.evaluate.points == len(result.evaluations)
    for point in result.evaluations:
        for name in ("x", "y"):
            assert point.values[name] in (0.0, 0.25, 0.5, 0.75, 1.0)


# OPTUNA TPE

def test_tpe_feasible_problem():
    problem = feasible_problem()
    result = search_tpe(problem, 3, 40, initial=[{"x": 0.5, "y": 0.2}], batch=8, log=quiet)

    assert result.method == "tpe"
    assert len(result.evaluations) == 40
    assert problem.evaluate.points == 40
    assert all(len(batch) <= 8 for batch in problem.evaluate.batches)
    assert result.evaluations[0].values == {"x": 0.5, "y": 0.2}
    assert result.feasible
    assert result.chosen.feasible
    assert result.violated == []
    check_front(result, problem)
    assert result.first_feasible == next(point.index for point in result.evaluations if point.feasible)
    for point in result.evaluations:
        assert point.values["x"] == snap(problem.variables[0], point.values["x"])


def test_tpe_same_seed_same_evaluations():
    first = search_tpe(feasible_problem(), 5, 24, log=quiet)
    second = search_tpe(feasible_problem(), 5, 24, log=quiet)
    assert listing(first) == listing(second)


def three_points():
    # three grid values only, so every batch after the first finds nothing new
    return Problem([Variable("x", 0.0, 1.0, step=0.5)], [Objective("x", "x", scale=1.0)], [],
                   Counter(lambda point: {"x": point["x"]}))


def test_tpe_stops_after_the_stated_idle_batches():
    lines = []
    result = search_tpe(three_points(), 1, 50, batch=4, log=lines.append)
    assert len(result.evaluations) == 3
    assert lines[-1] == f"tpe: {STALL_ROUNDS} batches brought no new point, search stops"
    progress = [line for line in lines if line.startswith("tpe batch")]
    counts = [int(line.split("evaluations ")[1].split()[0]) for line in progress]
    last_new = counts.index(counts[-1])
    assert len(progress) - 1 - last_new == STALL_ROUNDS


def test_tpe_budget_spent_before_a_stall_says_nothing_of_one():
    lines = []
    result = search_tpe(three_points(), 1, 2, batch=4, log=lines.append)
    assert len(result.evaluations) == 2
    assert not any("brought no new point" in line for line in lines)


def test_tpe_infeasible_problem():
    problem = infeasible_problem()
    result = search_tpe(problem, 3, 40, log=quiet)
    assert not result.feasible
    assert result.chosen is least_infeasible(result.evaluations)
    assert [row[0] for row in result.violated] == [
        name for name, value in result.chosen.margins.items() if value < 0
    ]


# SEARCH COST

def test_compare_counts():
    problem = feasible_problem()
    rows = search_cost.compare(problem, 1, 32, 8, 8, log=quiet)
    assert [row["method"] for row in rows] == ["nsga2", "tpe"]
    for row in rows:
        assert row["evaluations"] == 32
        assert row["front_size"] >= 1
        assert row["first_feasible"] is not None
        assert row["first_feasible"] <= row["front_complete"] < 32
        assert set(row["chosen"]) == {"f1", "f2"}
    assert problem.evaluate.points == 64

    text = search_cost.markdown(rows, "pacsink search-cost --seed 1")
    assert "`pacsink search-cost --seed 1`" in text
    assert sum(line.startswith("| nsga2 |") for line in text.splitlines()) == 1
    assert sum(line.startswith("| tpe |") for line in text.splitlines()) == 1
