"""Worst case of each specification row over the run conditions."""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

RESERVED = ("row", "value", "limit", "margin", "kind", "met", "count")


class WorstError(Exception):
    pass


def _finite(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return False
    try:
        return math.isfinite(value)
    except (TypeError, ValueError):
        return False


@dataclass(frozen=True)
class Bound:
    row: str
    min: float | None = None
    max: float | None = None
    unit: str = ""

    def __post_init__(self):
        if not isinstance(self.row, str) or not self.row:
            raise WorstError(f"bound row {self.row!r} is not a name")
        if self.min is None and self.max is None:
            raise WorstError(f"{self.row}: bound has neither min nor max")
        for name in ("min", "max"):
            limit = getattr(self, name)
            if limit is not None and not _finite(limit):
                raise WorstError(f"{self.row}: {name} = {limit!r} is not a finite number")
        if self.kind == "range" and self.min > self.max:
            raise WorstError(f"{self.row}: min {self.min} is above max {self.max}")

    @property
    def kind(self):
        if self.max is None:
            return "min"
        if self.min is None:
            return "max"
        return "range"


@dataclass(frozen=True)
class Sample:
    value: float
    where: dict


@dataclass(frozen=True)
class Worst:
    row: str
    value: float
    where: dict
    limit: float
    margin: float
    kind: str
    count: int

    @property
    def met(self):
        return self.margin >= 0


def _limit_and_margin(bound, value):
    kind = bound.kind
    if kind == "min":
        return bound.min, value - bound.min
    if kind == "max":
        return bound.max, bound.max - value
    low, high = value - bound.min, bound.max - value
    if low <= high:
        return bound.min, low
    return bound.max, high


def margin(bound, value):
    if not _finite(value):
        raise WorstError(f"{bound.row}: value {value!r} is not a finite number")
    return _limit_and_margin(bound, value)[1]


def _sample(row, index, item):
    if isinstance(item, Sample):
        value, where = item.value, item.where
    elif isinstance(item, Mapping):
        if "value" not in item:
            raise WorstError(f"{row}: sample {index} has no value")
        value, where = item["value"], item.get("where")
    else:
        raise WorstError(f"{row}: sample {index} is {item!r}, not a sample")
    if not _finite(value):
        raise WorstError(f"{row}: sample {index} value {value!r} is not a finite number")
    if not isinstance(where, Mapping):
        raise WorstError(f"{row}: sample {index} condition {where!r} is not a table")
    return float(value), where


def reduce(bound, samples):
    """Worst sample of one row; ties keep the first in order."""
    samples = list(samples)
    if not samples:
        raise WorstError(f"{bound.row}: no samples")
    checked = [_sample(bound.row, index, item) for index, item in enumerate(samples)]
    values = [value for value, _ in checked]

    # pick
    kind = bound.kind
    if kind == "min":
        index = values.index(min(values))
    elif kind == "max":
        index = values.index(max(values))
    else:
        margins = [_limit_and_margin(bound, value)[1] for value in values]
        index = margins.index(min(margins))

    value, where = checked[index]
    limit, worst_margin = _limit_and_margin(bound, value)
    return Worst(bound.row, value, dict(where), float(limit), float(worst_margin), kind, len(values))


def reduce_all(bounds, samples_by_row):
    rows = {}
    for bound in bounds:
        if bound.row in rows:
            raise WorstError(f"{bound.row}: bound given twice")
        rows[bound.row] = bound

    missing = [row for row in rows if row not in samples_by_row]
    if missing:
        raise WorstError(f"no samples for row {', '.join(missing)}")
    unbound = [str(row) for row in samples_by_row if row not in rows]
    if unbound:
        raise WorstError(f"samples for row {', '.join(unbound)} with no bound")

    return {row: reduce(bound, samples_by_row[row]) for row, bound in rows.items()}


def _plain(row, key, value):
    if isinstance(value, (bool, str)):
        return value
    if isinstance(value, numbers.Integral):
        return int(value)
    if _finite(value):
        return float(value)
    raise WorstError(f"{row}: condition {key} = {value!r} cannot be written to TOML")


def table(worsts):
    if isinstance(worsts, Mapping):
        worsts = worsts.values()
    rows = []
    for worst in worsts:
        entry = {
            "row": worst.row,
            "value": float(worst.value),
            "limit": float(worst.limit),
            "margin": float(worst.margin),
            "kind": worst.kind,
            "met": bool(worst.met),
            "count": int(worst.count),
        }
        for key, value in worst.where.items():
            if key in RESERVED:
                raise WorstError(f"{worst.row}: condition key {key!r} clashes with a result column")
            entry[str(key)] = _plain(worst.row, key, value)
        rows.append(entry)
    return rows
