import math
from pathlib import Path

import numpy as np


class SettlingError(Exception):
    pass


class NotSettled(SettlingError):
    def __init__(self, outside_at, error, band):
        super().__init__(
            f"still outside the band at the last sample: t = {outside_at:.6g} s, "
            f"error = {error:.6g} against a band of {band:.6g}"
        )
        self.outside_at = outside_at
        self.error = error
        self.band = band


# INPUT CHECKS

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SettlingError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SettlingError(f"{name} = {value!r} is not finite")
    return number


def _series(times, values):
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettlingError(f"times and values must be numbers: {error}") from None
    if times.ndim != 1 or values.ndim != 1:
        raise SettlingError("times and values must be one-dimensional")
    if len(times) != len(values):
        raise SettlingError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise SettlingError(f"{len(times)} samples; at least 2 are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SettlingError("times and values must be finite")
    if np.any(np.diff(times) <= 0):
        index = int(np.argmax(np.diff(times) <= 0)) + 1
        raise SettlingError(f"time is not strictly increasing at sample {index} (t = {times[index]:.6g} s)")
    return times, values


def _instant(times, value, name):
    instant = _number(value, name)
    if not times[0] <= instant <= times[-1]:
        raise SettlingError(f"{name} = {instant:.6g} s lies outside the waveform ({times[0]:.6g} s to {times[-1]:.6g} s)")
    return instant


def _from(times, values, start):
    """The waveform from start on, with the value at start interpolated."""
    later = times > start
    return (
        np.concatenate(([start], times[later])),
        np.concatenate(([np.interp(start, times, values)], values[later])),
    )


# MEASUREMENTS

def edge_time(times, values, level, after=None):
    """Time of the first crossing of level, either direction, at or after `after`."""
    times, values = _series(times, values)
    level = _number(level, "level")
    after = times[0] if after is None else _instant(times, after, "after")
    times, values = _from(times, values, after)

    offset = values - level
    if offset[0] == 0:
        return float(times[0])
    hits = np.flatnonzero((offset[1:] == 0) | (offset[:-1] * offset[1:] < 0)) + 1
    if len(hits) == 0:
        raise SettlingError(f"the waveform never crosses {level:.6g} at or after {after:.6g} s")

    index = hits[0]
    if offset[index] == 0:
        return float(times[index])
    fraction = offset[index - 1] / (offset[index - 1] - offset[index])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def last_exit(times, values, final, band, start):
    """Seconds from start to the last instant the waveform is outside final +/- band."""
    times, values = _series(times, values)
    final = _number(final, "final")
    band = _number(band, "band")
    if band <= 0:
        raise SettlingError(f"band = {band:.6g} must be positive")
    start = _instant(times, start, "start")
    times, values = _from(times, values, start)

    error = values - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise NotSettled(float(times[-1]), float(abs(error[-1])), band)
    if not outside.any():
        return 0.0

    # the segment after the last outside sample crosses the band edge on the side it left from
    index = int(np.flatnonzero(outside)[-1])
    edge = math.copysign(band, error[index])
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    return float(crossing - start)


# NGSPICE WRDATA FILES

def read_wrdata(path, names):
    """Read `wrdata FILE v(a) v(b) ...`, which holds a time column ahead of every vector."""
    names = list(names)
    if not names:
        raise SettlingError("no vector names given")
    if len(set(names)) != len(names):
        raise SettlingError(f"vector names repeat: {names}")
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path}: no such file")

    try:
        text = path.read_text().rstrip()
    except (OSError, UnicodeDecodeError) as error:
        raise SettlingError(f"{path}: cannot be read: {error}") from None
    if not text.strip():
        raise SettlingError(f"{path}: file is empty")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            raise SettlingError(f"{path}:{number}: blank line inside the data")
        if rows and len(fields) != len(rows[0]):
            raise SettlingError(f"{path}:{number}: {len(fields)} fields where line 1 has {len(rows[0])}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise SettlingError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise SettlingError(f"{path}:{number}: {field!r} is not finite")
            row.append(value)
        rows.append(row)

    table = np.array(rows)
    if table.shape[1] != 2 * len(names):
        raise SettlingError(
            f"{path}: {table.shape[1]} columns; {2 * len(names)} expected for {len(names)} vectors with their time columns"
        )

    times = table[:, 0]
    vectors = {}
    for position, name in enumerate(names):
        if not np.array_equal(table[:, 2 * position], times):
            raise SettlingError(f"{path}: time column of {name} differs from the first time column")
        try:
            times, vectors[name] = _series(times, table[:, 2 * position + 1])
        except SettlingError as error:
            raise SettlingError(f"{path}: {error}") from None
    return times, vectors
