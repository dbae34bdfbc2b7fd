import math

import numpy as np

from sandbar.waveform import MeasureError, read_rows


def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file from an AC run: frequency, real and imaginary part per vector."""
    data = read_rows(path, 3 * len(names), "AC data")
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one frequency column")
    return frequency, {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(names)}


def _checked(frequency, *vectors):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("the frequency vector needs at least two points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be finite, positive and increasing")
    checked = []
    for vector in vectors:
        vector = np.broadcast_to(np.asarray(vector, dtype=complex), frequency.shape) if np.ndim(vector) == 0 \
            else np.asarray(vector, dtype=complex)
        if vector.shape != frequency.shape:
            raise MeasureError(f"a probe vector has {vector.size} points against {frequency.size} frequencies")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("a probe vector is not finite")
        checked.append(vector)
    return frequency, checked


def loop_gain(frequency, drive, load, series, injected):
    """Loop gain at a break by double injection (Middlebrook, Tian).

    Voltage run: drive and load are the voltages either side of the series source, the op-amp side first.
    Current run: series is the current through the series source from the load side into the op-amp side,
    injected the test current pushed into the load side.
    """
    frequency, (drive, load, series, injected) = _checked(frequency, drive, load, series, injected)
    if np.any(load == 0) or np.any(injected == series):
        raise MeasureError("a probe quantity is zero where the loop gain divides by it")
    voltage_ratio = -drive / load
    current_ratio = series / (injected - series)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the double-injection formula divides by zero")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequency, gain):
    """Worst phase margin (deg) over every unity-gain crossing, and the frequency of that crossing (Hz).

    The phase is unwrapped from the lowest frequency, where it is taken between -270 and 90 deg, so a
    negative-feedback loop starts near 0 deg and a two-integrator loop near -180 deg.
    """
    frequency, (gain,) = _checked(frequency, gain)
    if np.any(gain == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90:
        phase -= 360
    log_frequency = np.log(frequency)
    above = magnitude >= 0
    edges = np.flatnonzero(above[1:] != above[:-1])
    if not len(edges):
        side = "above" if above[0] else "below"
        raise MeasureError(f"the loop gain stays {side} unity from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    results = []
    for k in edges:
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossover = math.exp(log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        results.append((180.0 + angle, crossover))
    return min(results)


def worst(margins):
    """The (margin, crossover) pair with the smallest margin."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no phase margins to compare")
    for margin, crossover in margins:
        if not (math.isfinite(margin) and math.isfinite(crossover) and crossover > 0):
            raise MeasureError(f"not a valid margin: {margin} deg at {crossover} Hz")
    return min(margins, key=lambda pair: pair[0])
