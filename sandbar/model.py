import fcntl
import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

import numpy

from sandbar import command, spectrum
from sandbar.waveform import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Branches of sb_filter as the units deck names them: integrator A's input, damping, low-pass
# feedback and bleeders, then integrator B's input and bleeders, each leg p and n.
BRANCHES = ["in_p", "in_n", "q_p", "q_n", "2_p", "2_n", "ba_p", "ba_n", "3_p", "3_n", "bb_p", "bb_n"]
REFERENCE_BRANCHES = ["2_p", "2_n", "3_p", "3_n"]


def number(text, what):
    if not NUMBER.match(text):
        raise MeasureError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{what}: '{text}' is not finite")
    return value


# DECKS
def deck(source, root, header, netlist, settings=(), overrides=None, append=""):
    """A bench deck run on the corner's header and netlist in place of its own models and cells.

    The corner's .temp and .param lines come again ahead of the control block, because the deck
    sets vdd itself and the last definition wins; settings follow them (the trim conditions), then
    the parameter overrides. append goes in just before .endc."""
    source, root = Path(source), Path(root)
    if not source.is_file():
        raise MeasureError(f"cannot read the deck {source}")
    lines = source.read_text().splitlines()
    header_lines = Path(header).read_text().splitlines() if Path(header).is_file() else None
    if header_lines is None:
        raise MeasureError(f"cannot read the corner's header {header}")
    corner = [line for line in header_lines if re.match(r"(?i)\s*\.(temp|param)\b", line)]
    body = [lines[0], f".include {header}", f".include {netlist}"]
    control = False
    for line in lines[1:]:
        if re.match(r"(?i)\s*\.lib\b", line):
            continue
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include:
            if include[1].endswith("leaves.spice"):
                continue
            path = Path(include[1])
            line = f".include {path if path.is_absolute() else root / path}"
        if re.match(r"(?i)\s*\.control\b", line) and not control:
            control = True
            body += corner + list(settings)
            body += [f".param {name}={value:.9g}" for name, value in (overrides or {}).items()]
        if re.match(r"(?i)\s*\.endc\b", line) and append:
            body.append(append)
        body.append(line)
    if not control:
        raise MeasureError(f"{source} has no control block")
    return "\n".join(body) + "\n"


def run_deck(folder, name, source, root, header, netlist, settings=(), overrides=None, append=""):
    """Run a bench deck on the corner's header and netlist in folder, and return its output.

    A failed operating point silently becomes a transient op, whose state can be wrong, so that
    fails. Batch ngspice runs one more operating point once the control block has ended, which no
    figure uses."""
    output = command.ngspice(folder, name, deck(source, root, header, netlist, settings, overrides, append))
    log = (Path(folder) / f"{name}.log").read_text().split("Note: Simulation executed from .control section")[0]
    if "Transient op started" in log:
        raise MeasureError(f"an operating point failed in {name}; see {Path(folder) / name}.log")
    return output


def nominal_header(text):
    """A corner's header without its mismatch: each library's nominal section, no seed and no comments."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        line = re.sub(r"_mismatch\b", "", line)
        lines.append(re.sub(r"(?i)\bseed=\S+\s*", "", line))
    return "\n".join(lines) + "\n"


def run_shared_deck(folder, name, source, root, header, netlist, store, settings=(), overrides=None, append="",
                    wait=True):
    """run_deck without mismatch, once for every sample of a corner.

    The output is kept in store under a hash of the deck as it runs, with every file it includes
    pulled in and comments left out, so the corner's other samples take it from there. A sample
    holds a lock on the key while it runs the deck, and the others wait for its output; without
    wait, a deck that another sample is running returns None at once."""
    header_path, netlist_path = Path(header), Path(netlist)
    if not header_path.is_file():
        raise MeasureError(f"cannot read the corner's header {header}")
    if not netlist_path.is_file():
        raise MeasureError(f"cannot read the netlist {netlist}")
    nominal_path = Path(folder) / f"{name}_header.spice"
    nominal_path.write_text(nominal_header(header_path.read_text()))
    resolved = Path(folder) / f"{name}_resolved.sp"
    resolved.write_text(deck(source, root, nominal_path, netlist, settings, overrides, append))
    text = command.netlist_text(resolved, root).replace(str(folder), "")
    text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    key = hashlib.sha256(text.encode()).hexdigest()
    resolved.unlink()
    kept = Path(store) / f"{key}.out"
    (Path(folder) / f"{name}.shared").write_text(f"{kept}\n")
    kept.parent.mkdir(parents=True, exist_ok=True)
    with open(kept.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        if kept.is_file():
            return kept.read_text()
        output = run_deck(folder, name, source, root, nominal_path, netlist, settings, overrides, append)
        partial = kept.with_suffix(f".{os.getpid()}")
        partial.write_text(output)
        os.replace(partial, kept)
    return output


def integrator_geometry(netlist_text, cell="sb_master", nodes=("vgm_p", "vctrl")):
    """Width and length (um) of the MIM capacitor between two nets of a cell's netlist."""
    inside = False
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "cap_cmim" in words and set(words[1:3]) == set(nodes):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                found.append((float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))))
            except (KeyError, ValueError):
                raise MeasureError(f"cannot read the size of: {line.strip()}") from None
    if len(found) != 1:
        raise MeasureError(f"{cell} has {len(found)} capacitors between {nodes[0]} and {nodes[1]}")
    return found[0]


# READING DECK OUTPUT
def figures(text, names):
    """The named 'name = number' lines of a deck's output; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} is printed twice")
            found[match[1]] = number(match[2], match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing from the deck's output: {', '.join(missing)}")
    return found


def tagged(text, tag, fields):
    """Rows of the lines that start with tag, each with exactly fields words after it."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != fields + 1:
                raise MeasureError(f"garbled line: {line.strip()}")
            rows.append(words[1:])
    if not rows:
        raise MeasureError(f"no {tag} lines in the deck's output")
    return rows


def named_values(text, tag):
    values = {}
    for name, value in tagged(text, tag, 2):
        if name in values:
            raise MeasureError(f"{tag} {name} is printed twice")
        values[name] = number(value, name)
    return values


# PARAMETERS FROM THE BLOCK BENCHES
def branch_conductances(text, far_level, ground_a, ground_b):
    """On-conductance of every branch and the on-time its phi edges take, from the mean
    currents at two fixed duty cycles: I = G dV (D - t_edge/T), with dV from far end to ground."""
    currents = {}
    for duty, branch, value in tagged(text, "model_current", 3):
        key = (number(duty, "duty"), branch)
        if key in currents:
            raise MeasureError(f"branch {branch} at duty {duty} is printed twice")
        currents[key] = number(value, branch)
    duties = sorted({duty for duty, _ in currents})
    if len(duties) != 2:
        raise MeasureError(f"the branches need two duty cycles, found {len(duties)}")
    low, high = duties
    result = {}
    edges = []
    for branch in BRANCHES:
        if (low, branch) not in currents or (high, branch) not in currents:
            raise MeasureError(f"branch {branch} is missing at a duty cycle")
        ground = ground_b if branch.startswith(("3_", "bb_")) else ground_a
        far = 0.0 if branch.startswith(("ba_", "bb_")) else far_level
        swing = far - ground
        slope = (currents[(high, branch)] - currents[(low, branch)]) / (high - low)
        conductance = slope / swing
        if conductance <= 0:
            raise MeasureError(f"branch {branch} conducts {conductance:g} S")
        result[f"g_{branch}"] = conductance
        if branch in REFERENCE_BRANCHES:
            edges.append(low - currents[(low, branch)] / slope)
    result["edge_share"] = sum(edges) / len(edges)
    return result


def branch_curvature(text, far_level):
    """Slope and curvature of the unit's and the four-unit branch's conductance against their far
    end, relative to its value there: G(v) = G(far) (1 + lin x + curve x^2) with x = v - far,
    fitted over the five levels of the units deck."""
    rows = tagged(text, "model_curve", 3)
    if len(rows) != 5:
        raise MeasureError(f"the branch curvature needs five far-end levels, found {len(rows)}")
    levels = [number(row[0], "level") - far_level for row in rows]
    result = {}
    for column, kind in ((1, "unit"), (2, "four")):
        values = [number(row[column], f"conductance of the {kind}") for row in rows]
        if min(values) <= 0:
            raise MeasureError(f"the {kind} branch conducts {min(values):g} S")
        curve, lin, base = numpy.polyfit(levels, values, 2)
        result[f"lin_{kind}"] = lin / base
        result[f"curve_{kind}"] = curve / base
    return result


def transfer_curve(error_pos_uv, error_neg_uv, swing=0.25):
    """Square and cube terms of the op-amp's held input against its output difference, from the
    input-referred errors at +swing and -swing (uV): e(+s) = k2 s^2 + k3 s^3, e(-s) = k2 s^2 - k3 s^3."""
    positive, negative = error_pos_uv * 1e-6, error_neg_uv * 1e-6
    square = (positive + negative) / (2 * swing**2)
    cube = (positive - negative) / (2 * swing**3)
    return square, cube


def interpolate(points, at):
    """Linear interpolation in a list of (x, y) pairs, held at the ends."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("interpolation needs two points")
    if at <= points[0][0]:
        return points[0][1]
    if at >= points[-1][0]:
        return points[-1][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= at <= x1:
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise MeasureError("interpolation failed")


def write_parameters(path, values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value!r}")
    Path(path).write_text("".join(f"{name} {value:.12e}\n" for name, value in values.items()))


# RUNNING THE MODEL
def run_model(binary, folder, label, parameters, code, frequency, amplitude, settle, window):
    """One run of the built model in folder: its samples (time, vin, vout) once a clock period
    after settle, and the duty cycle of its last period. Its output goes to label.log."""
    folder = Path(folder).resolve()
    samples = folder / f"{label}.dat"
    done = subprocess.run(
        [str(binary), f"+params={Path(parameters).resolve()}", f"+code={code}", f"+frequency={frequency:.9g}",
         f"+amplitude={amplitude:.9g}", f"+settle={settle:.9g}", f"+window={window:.9g}", f"+samples={samples}"],
        cwd=folder, capture_output=True, text=True)
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"the model stopped in {label}; see {folder / label}.log")
    duty = number(tagged(done.stdout, "model_duty", 1)[-1][0], "duty")
    return spectrum.read_samples(samples), duty


def tone_response(binary, folder, label, parameters, code, frequency, amplitude, settle, window):
    """Gain and phase of the model's output against its input at frequency, and its duty cycle."""
    (time, vin, vout), duty = run_model(binary, folder, label, parameters, code, frequency, amplitude, settle, window)
    gain_db, phase = spectrum.response(time, vin, vout, frequency)
    return gain_db, phase, duty


# CENTRE FREQUENCY AND Q
def centre_frequency(phase_at, start, tolerance=1e-5, attempts=8):
    """The frequency at which the band-pass phase crosses zero, by the secant method from start
    and 1% above it. phase_at(f) returns the phase in degrees, positive below f0."""
    f0, f1 = start, start * 1.01
    p0, p1 = phase_at(f0), phase_at(f1)
    for _ in range(attempts):
        if p1 == p0:
            raise MeasureError("the phase does not move with frequency")
        f2 = f1 - p1 * (f1 - f0) / (p1 - p0)
        if not math.isfinite(f2) or f2 <= 0:
            raise MeasureError("the centre-frequency search diverged")
        if abs(f2 - f1) < tolerance * f1:
            return f2
        f0, p0 = f1, p1
        f1, p1 = f2, phase_at(f2)
    raise MeasureError(f"the centre-frequency search did not settle in {attempts} steps")


def quality(phase_at, centre, offset=0.02):
    """Q from the phase either side of the centre frequency: tan(phase) = Q (f0/f - f/f0)."""
    estimates = []
    for ratio in (1 - offset, 1 + offset):
        detuning = 1 / ratio - ratio
        estimates.append(math.tan(math.radians(phase_at(centre * ratio))) / detuning)
    if min(estimates) <= 0:
        raise MeasureError(f"the phase around {centre:g} Hz is not a band-pass's")
    return sum(estimates) / 2
