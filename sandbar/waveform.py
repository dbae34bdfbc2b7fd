import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_rows(path, width, what):
    """The rows of an ngspice wrdata file, each of width numbers, all finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {what} file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return np.array(rows)


def read(path, names):
    """Columns of an ngspice wrdata file, which repeats the time column before each vector."""
    data = read_rows(path, 2 * len(names), "waveform")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which values cross level, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    t0, t1, v0, v1 = time[edges], time[edges + 1], values[edges], values[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_means(time, values, start, count, period):
    """Means of values over count whole periods from start, exact for the linear interpolation of the run."""
    if count < 1 or start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"{count} periods of {period:.4g} s from {start:.4g} s do not fit in the run to {time[-1]:.4g} s")
    steps = np.diff(time)
    integral = np.concatenate([[0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)])
    edges = start + period * np.arange(count + 1)
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    into = edges - time[index]
    slope = (values[index + 1] - values[index]) / steps[index]
    at_edges = integral[index] + values[index] * into + slope * into * into / 2
    return np.diff(at_edges) / period
