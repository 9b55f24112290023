import math
import numbers
from dataclasses import dataclass

import numpy as np
import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.evaluator import Evaluator
from pymoo.core.problem import Problem as Space
from pymoo.core.repair import Repair
from pymoo.core.sampling import Sampling
from pymoo.core.termination import NoTermination
from pymoo.operators.sampling.rnd import FloatRandomSampling
from pymoo.problems.static import StaticProblem

# rounds in a row (generations or batches) that bring no new point before a search gives up
STALL_ROUNDS = 20


class SearchError(Exception):
    pass


# ROWS OF THE PROBLEM

def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float | None = None
    unit: str = ""
    reason: str = ""

    def __post_init__(self):
        if not (_finite(self.low) and _finite(self.high) and self.low < self.high):
            raise SearchError(f"variable {self.name}: bounds {self.low!r} to {self.high!r} are not an interval")
        if self.step is not None and not (_finite(self.step) and self.step > 0):
            raise SearchError(f"variable {self.name}: step {self.step!r} is not a positive number")

    @property
    def steps(self):
        """Index of the highest grid value that stays within high."""
        return math.floor((self.high - self.low) / self.step + 1e-9)


@dataclass(frozen=True)
class Constraint:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    scale: float = 1.0
    unit: str = ""

    def __post_init__(self):
        if self.min is None and self.max is None:
            raise SearchError(f"constraint {self.name}: neither min nor max is given")
        for limit in (self.min, self.max):
            if limit is not None and not _finite(limit):
                raise SearchError(f"constraint {self.name}: limit {limit!r} is not a number")
        if self.min is not None and self.max is not None and self.min > self.max:
            raise SearchError(f"constraint {self.name}: min {self.min} is above max {self.max}")
        if not (_finite(self.scale) and self.scale > 0):
            raise SearchError(f"constraint {self.name}: scale {self.scale!r} is not a positive number")


@dataclass(frozen=True)
class Objective:
    name: str
    figure: str
    scale: float
    unit: str = ""

    def __post_init__(self):
        if not (_finite(self.scale) and self.scale > 0):
            raise SearchError(f"objective {self.name}: scale {self.scale!r} is not a positive number")


@dataclass
class Evaluation:
    index: int
    values: dict
    figures: dict
    margins: dict
    violation: float
    feasible: bool


@dataclass
class Result:
    method: str
    seed: int
    evaluations: list
    front: list
    chosen: Evaluation
    feasible: bool
    violated: list
    first_feasible: int | None
    front_complete: int | None


def snap(variable, value):
    if not _finite(value):
        raise SearchError(f"variable {variable.name}: value {value!r} is not a number")
    value = min(max(float(value), variable.low), variable.high)
    if variable.step is None:
        return value
    k = min(max(round((value - variable.low) / variable.step), 0), variable.steps)

    # grid values such as 0.3 + 3 * 0.05 come out as 0.45000000000000007, so round at a billionth of a step
    digits = 9 - math.floor(math.log10(variable.step))
    return min(max(round(variable.low + k * variable.step, digits), variable.low), variable.high)


def _describe(values):
    return ", ".join(f"{name}={value:.6g}" for name, value in values.items())


class Problem:
    def __init__(self, variables, objectives, constraints, evaluate):
        self.variables = tuple(variables)
        self.objectives = tuple(objectives)
        self.constraints = tuple(constraints)
        self.evaluate = evaluate

        if not self.variables:
            raise SearchError("a search needs at least one variable")
        if not self.objectives:
            raise SearchError("a search needs at least one objective")
        for kind, rows in (("variable", self.variables), ("objective", self.objectives),
                           ("constraint", self.constraints)):
            names = [row.name for row in rows]
            for name in names:
                if names.count(name) > 1:
                    raise SearchError(f"{kind} {name} is given twice")

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    @property
    def figures(self):
        names = [row.figure for row in self.objectives + self.constraints]
        return list(dict.fromkeys(names))

    def start(self, values):
        """Snap a start point, refusing one that lies outside the bounds or misses a variable."""
        missing = [name for name in self.names if name not in values]
        extra = [name for name in values if name not in self.names]
        if missing or extra:
            raise SearchError(f"start point {values}: missing {missing}, unknown {extra}")
        point = {}
        for variable in self.variables:
            value = values[variable.name]
            if not _finite(value):
                raise SearchError(f"start point: {variable.name} = {value!r} is not a number")
            slack = 1e-9 * (variable.high - variable.low)
            if not variable.low - slack <= value <= variable.high + slack:
                raise SearchError(
                    f"start point: {variable.name} = {value} {variable.unit} is outside "
                    f"{variable.low} to {variable.high}"
                )
            point[variable.name] = snap(variable, value)
        return point


# MARGINS AND CHOICES

def margin(constraint, value):
    margins = []
    if constraint.min is not None:
        margins.append(value - constraint.min)
    if constraint.max is not None:
        margins.append(constraint.max - value)
    return min(margins)


def _limit(constraint, value):
    if constraint.min is None:
        return constraint.max
    if constraint.max is None:
        return constraint.min
    return constraint.min if value - constraint.min <= constraint.max - value else constraint.max


def assess(problem, values, figures, index):
    where = f"point {index} ({_describe(values)})"
    if not isinstance(figures, dict):
        raise SearchError(f"{where}: the evaluator returned {type(figures).__name__}, not figures")
    for name in problem.figures:
        if name not in figures:
            raise SearchError(f"{where}: figure {name} is missing")
        if not _finite(figures[name]):
            raise SearchError(f"{where}: figure {name} = {figures[name]!r} is not a number")

    margins = {row.name: margin(row, figures[row.figure]) for row in problem.constraints}
    violation = sum(max(0.0, -margins[row.name]) / row.scale for row in problem.constraints)
    return Evaluation(
        index=index,
        values=dict(values),
        figures=dict(figures),
        margins=margins,
        violation=violation,
        feasible=all(value >= 0 for value in margins.values()),
    )


def choose(front, objectives):
    if not front:
        raise SearchError("no feasible point to choose from")

    def cost(point):
        return sum(point.figures[row.figure] / row.scale for row in objectives), point.index

    return min(front, key=cost)


def least_infeasible(evaluations):
    if not evaluations:
        raise SearchError("no evaluated point")
    return min(evaluations, key=lambda point: (point.violation, point.index))


def pareto_front(evaluations, objectives):
    """Feasible evaluations that no other feasible evaluation dominates, in evaluation order."""
    feasible = [point for point in evaluations if point.feasible]
    if not feasible:
        return []
    figures = np.array([[point.figures[row.figure] for row in objectives] for point in feasible], dtype=float)
    front = []
    for point, own in zip(feasible, figures):
        dominated = np.any(np.all(figures <= own, axis=1) & np.any(figures < own, axis=1))
        if not dominated:
            front.append(point)
    return front


def violations(problem, point):
    rows = []
    for row in problem.constraints:
        value = point.figures[row.figure]
        if point.margins[row.name] < 0:
            rows.append((row.name, value, _limit(row, value), point.margins[row.name]))
    return rows


def _result(problem, method, seed, evaluations):
    if not evaluations:
        raise SearchError(f"{method}: no point was evaluated")
    front = pareto_front(evaluations, problem.objectives)
    chosen = choose(front, problem.objectives) if front else least_infeasible(evaluations)
    first = next((point.index for point in evaluations if point.feasible), None)
    return Result(
        method=method,
        seed=seed,
        evaluations=evaluations,
        front=front,
        chosen=chosen,
        feasible=bool(front),
        violated=violations(problem, chosen),
        first_feasible=first,
        front_complete=max(point.index for point in front) if front else None,
    )


# EVALUATION LEDGER

class _Ledger:
    """Every real evaluation of one search, with a cache of snapped points."""

    def __init__(self, problem, budget):
        if not (isinstance(budget, numbers.Integral) and budget >= 1):
            raise SearchError(f"the evaluation budget {budget!r} is not a positive count")
        self.problem = problem
        self.budget = int(budget)
        self.evaluations = []
        self.seen = {}

    @property
    def remaining(self):
        return self.budget - len(self.evaluations)

    def key(self, point):
        return tuple(point[name] for name in self.problem.names)

    def evaluate(self, points):
        """Evaluations of the points in order, None where the budget ran out before them."""
        keys = [self.key(point) for point in points]
        new = {}
        for key, point in zip(keys, points):
            if key not in self.seen and key not in new and len(new) < self.remaining:
                new[key] = point

        if new:
            batch = list(new.values())
            figures = self.problem.evaluate([dict(point) for point in batch])
            figures = list(figures) if figures is not None else []
            if len(figures) != len(batch):
                raise SearchError(f"the evaluator returned {len(figures)} results for {len(batch)} points")
            for key, point, found in zip(new, batch, figures):
                evaluation = assess(self.problem, point, found, len(self.evaluations))
                self.evaluations.append(evaluation)
                self.seen[key] = evaluation

        return [self.seen.get(key) for key in keys]

    def progress(self, label):
        feasible = [point for point in self.evaluations if point.feasible]
        least = min(point.violation for point in self.evaluations) if self.evaluations else math.nan
        best = []
        for row in self.problem.objectives:
            if feasible:
                value = min(point.figures[row.figure] for point in feasible)
                best.append(f"{row.name} {value:.4g}{' ' + row.unit if row.unit else ''}")
            else:
                best.append(f"{row.name} -")
        return (
            f"{label}  evaluations {len(self.evaluations)}  feasible {len(feasible)}  "
            f"least violation {least:.3g}  best {', '.join(best)}"
        )


# NSGA-II

class _StartSampling(Sampling):
    """Start points first, the rest of the population drawn at random within the bounds."""

    def __init__(self, rows):
        super().__init__()
        self.rows = rows

    def _do(self, space, n_samples, *args, random_state=None, **kwargs):
        rest = FloatRandomSampling()._do(space, n_samples - len(self.rows), random_state=random_state)
        return np.vstack([self.rows, rest])


class _GridRepair(Repair):
    def __init__(self, variables):
        super().__init__()
        self.variables = variables

    def _do(self, space, X, **kwargs):
        return np.array([[snap(variable, x) for variable, x in zip(self.variables, row)] for row in X])


def search(problem, seed, evaluations, population, initial=(), log=print):
    ledger = _Ledger(problem, evaluations)
    starts = [problem.start(values) for values in initial]
    if not (isinstance(population, numbers.Integral) and population >= 2):
        raise SearchError(f"population {population!r} is not a count of two or more")
    if len(starts) > population:
        raise SearchError(f"{len(starts)} start points do not fit into a population of {population}")
    rows = np.array([[point[name] for name in problem.names] for point in starts], dtype=float)

    space = Space(
        n_var=len(problem.variables),
        n_obj=len(problem.objectives),
        n_ieq_constr=len(problem.constraints),
        xl=np.array([variable.low for variable in problem.variables]),
        xu=np.array([variable.high for variable in problem.variables]),
    )
    algorithm = NSGA2(
        pop_size=population,
        sampling=_StartSampling(rows.reshape(-1, len(problem.variables))),
        repair=_GridRepair(problem.variables),
        eliminate_duplicates=True,
    )
    algorithm.setup(space, termination=NoTermination(), seed=seed, verbose=False)

    generation = 0
    stalled = 0
    while ledger.remaining > 0 and stalled < STALL_ROUNDS:
        offspring = algorithm.ask()
        if offspring is None or len(offspring) == 0:
            log(f"nsga2: generation {generation + 1} brought no new candidate, search stops")
            break
        points = [dict(zip(problem.names, map(float, row))) for row in offspring.get("X")]
        before = len(ledger.evaluations)
        found = ledger.evaluate(points)
        stalled = stalled + 1 if len(ledger.evaluations) == before else 0
        generation += 1
        log(ledger.progress(f"nsga2 generation {generation}"))
        if any(point is None for point in found):
            break

        # constraints in normalised form, G <= 0 where a row is met
        F = np.array([[point.figures[row.figure] for row in problem.objectives] for point in found], dtype=float)
        outputs = {"F": F}
        if problem.constraints:
            outputs["G"] = np.array(
                [[-point.margins[row.name] / row.scale for row in problem.constraints] for point in found], dtype=float
            )
        Evaluator().eval(StaticProblem(space, **outputs), offspring)
        algorithm.tell(infills=offspring)

    if stalled >= STALL_ROUNDS:
        log(f"nsga2: {STALL_ROUNDS} generations brought no new point, search stops")
    return _result(problem, "nsga2", seed, ledger.evaluations)


# OPTUNA TPE

def search_tpe(problem, seed, evaluations, initial=(), batch=8, log=print):
    ledger = _Ledger(problem, evaluations)
    starts = [problem.start(values) for values in initial]
    if not (isinstance(batch, numbers.Integral) and batch >= 1):
        raise SearchError(f"batch {batch!r} is not a positive count")

    # stepped variables are searched by their grid index, so optuna never sees a rounded step
    distributions = {}
    for variable in problem.variables:
        if variable.step is None:
            distributions[variable.name] = FloatDistribution(variable.low, variable.high)
        else:
            distributions[variable.name] = IntDistribution(0, variable.steps)

    def value(variable, parameter):
        if variable.step is None:
            return snap(variable, parameter)
        return snap(variable, variable.low + parameter * variable.step)

    def parameters(point):
        return {
            variable.name: point[variable.name] if variable.step is None
            else round((point[variable.name] - variable.low) / variable.step)
            for variable in problem.variables
        }

    verbosity = optuna.logging.get_verbosity()
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        sampler = optuna.samplers.TPESampler(seed=seed)
        study = optuna.create_study(directions=["minimize"] * len(problem.objectives), sampler=sampler)
        for point in starts:
            study.enqueue_trial(parameters(point))

        batches = 0
        stalled = 0
        while ledger.remaining > 0 and stalled < STALL_ROUNDS:
            trials = [study.ask(distributions) for _ in range(min(batch, ledger.remaining))]
            points = [
                {variable.name: value(variable, trial.params[variable.name]) for variable in problem.variables}
                for trial in trials
            ]
            before = len(ledger.evaluations)
            found = ledger.evaluate(points)
            stalled = stalled + 1 if len(ledger.evaluations) == before else 0

            for trial, point in zip(trials, found):
                for row in problem.constraints:
                    trial.set_constraint(row.name, -point.margins[row.name] / row.scale)
                study.tell(trial, [point.figures[row.figure] for row in problem.objectives])
            batches += 1
            log(ledger.progress(f"tpe batch {batches}"))
    finally:
        optuna.logging.set_verbosity(verbosity)

    if stalled >= STALL_ROUNDS:
        log(f"tpe: {STALL_ROUNDS} batches brought no new point, search stops")
    return _result(problem, "tpe", seed, ledger.evaluations)
