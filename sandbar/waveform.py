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
