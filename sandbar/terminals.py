import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sandbar.waveform import MeasureError

TERMINALS = ("drain", "gate", "source", "body")
PAIRS = tuple((first, second) for index, first in enumerate(TERMINALS) for second in TERMINALS[index + 1:])
GROUND = ("0", "gnd")
MOS_MODEL = re.compile(r"(?:^|:)sg13g?2?_\w*?[np]mos\w*$", re.IGNORECASE)
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")
CHUNK = 2000


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Stress:
    device: str
    pair: tuple
    volts: float
    time: float


def short_name(name):
    """ngspice's n.xdut.x1.xm1.nsg13_lv_nmos as xdut.x1.xm1, the instance in the netlist."""
    parts = name.split(".")
    if parts[0] == "n" and len(parts) > 1:
        parts = parts[1:]
    if len(parts) > 1 and MOS_MODEL.search(parts[-1][1:]):
        parts = parts[:-1]
    return ".".join(parts)


def devices(listing, scope=""):
    """Every MOS of an ngspice 'listing e' whose instance name starts with scope, with its four nodes."""
    found = []
    for number, line in enumerate(listing.splitlines(), 1):
        match = LISTING_LINE.match(line)
        text = (match[1] if match else line).strip()
        if not text or text[0] not in "nNmM" or text.startswith("."):
            continue
        words = text.split()
        models = [word for word in words[1:6] if MOS_MODEL.search(word)]
        if not models:
            continue
        if len(words) < 6 or not MOS_MODEL.search(words[5]):
            raise MeasureError(f"listing line {number}: a MOS without four nodes and a model: '{text[:120]}'")
        name = short_name(words[0].lower())
        if name.startswith(scope):
            found.append(Device(name, *(word.lower() for word in words[1:5])))
    if not found:
        raise MeasureError(f"no MOS under '{scope}' in the listing")
    return found


def read_raw(path):
    """Time and node voltages of an ngspice binary raw file of real vectors, by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line[:1] in ("\t", " "):
            words = line.split()
            if len(words) < 3:
                raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(words[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, a transient was expected")
    if count != len(names) or count < 2 or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, time first expected")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(data)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    time = values[0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    nodes = {}
    for name, row in zip(names[1:], values[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        nodes[match[1] if match else name] = row
    return time, nodes


def pair_peaks(parts, time, nodes, chunk=CHUNK):
    """Largest voltage across each terminal pair of each device, and the sample where it occurs.

    Both arrays have a row for each device and a column for each of PAIRS; the first sample wins a tie.
    """
    names = sorted({getattr(device, terminal) for device in parts for terminal in TERMINALS} - set(GROUND))
    missing = [name for name in names if name not in nodes]
    if missing:
        raise MeasureError(f"no waveform for {len(missing)} terminal nodes, first {', '.join(missing[:5])}")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    row = {name: index for index, name in enumerate(names)}
    ground = len(names)
    matrix = np.vstack([nodes[name] for name in names] + [np.zeros_like(time)])
    index = {terminal: np.array([row.get(getattr(device, terminal), ground) for device in parts]) for terminal in TERMINALS}

    peaks = np.full((len(parts), len(PAIRS)), -1.0)
    samples = np.zeros((len(parts), len(PAIRS)), dtype=int)
    for column, (first, second) in enumerate(PAIRS):
        for start in range(0, len(time), chunk):
            span = np.abs(matrix[index[first], start:start + chunk] - matrix[index[second], start:start + chunk])
            at = np.argmax(span, axis=1)
            peak = span[np.arange(len(parts)), at]
            better = peak > peaks[:, column]
            peaks[better, column] = peak[better]
            samples[better, column] = start + at[better]
    return peaks, samples, matrix, index


def worst(parts, time, nodes, chunk=CHUNK):
    """Each device's largest voltage across a terminal pair over the run, with the pair and time, worst first.

    Devices are taken in order, and a later one wins only with a strictly larger voltage.
    """
    peaks, samples, _, _ = pair_peaks(parts, time, nodes, chunk)
    column = np.argmax(peaks, axis=1)
    best = peaks[np.arange(len(parts)), column]
    order = np.argsort(-best, kind="stable")
    return [Stress(parts[k].name, PAIRS[column[k]], float(best[k]), float(time[samples[k, column[k]]])) for k in order]


def held(time, values, duration):
    """The highest level that values stay at or above for duration, and when that stretch starts.

    Values are taken as linear between samples; every window starts at a sample.
    """
    ends = time + duration
    if ends[0] > time[-1]:
        raise MeasureError(f"the run is shorter than {duration:.3g} s")
    starts = np.flatnonzero(ends <= time[-1])
    last = np.searchsorted(time, ends[starts], side="right") - 1
    at_end = np.interp(ends[starts], time, values)

    # Range minimum over samples starts..last through a sparse table.
    table = [values]
    width = 1
    while 2 * width <= len(values):
        previous = table[-1]
        table.append(np.minimum(previous[:-width], previous[width:]))
        width *= 2
    length = last - starts + 1
    level = np.floor(np.log2(length)).astype(int)
    lowest = np.empty(len(starts))
    for k in np.unique(level):
        chosen = level == k
        first, span = starts[chosen], 1 << k
        lowest[chosen] = np.minimum(table[k][first], table[k][last[chosen] - span + 1])
    lowest = np.minimum(lowest, at_end)
    best = int(np.argmax(lowest))
    return float(lowest[best]), float(time[starts[best]])


def held_worst(parts, time, nodes, duration, chunk=CHUNK):
    """As worst, for the voltage each terminal pair holds for at least duration; only the worst device is sought."""
    peaks, _, matrix, index = pair_peaks(parts, time, nodes, chunk)
    found = Stress("", PAIRS[0], -1.0, 0.0)
    for flat in np.argsort(-peaks, axis=None, kind="stable"):
        device, column = divmod(int(flat), len(PAIRS))
        if peaks[device, column] <= found.volts:
            break
        first, second = PAIRS[column]
        span = np.abs(matrix[index[first][device]] - matrix[index[second][device]])
        volts, start = held(time, span, duration)
        if volts > found.volts:
            found = Stress(parts[device].name, PAIRS[column], volts, start)
    return found
