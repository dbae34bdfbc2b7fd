import math
from dataclasses import dataclass

import numpy as np

from sandbar.waveform import MeasureError, period_means

CENTRE = (70e3, 130e3)  # Hz, search range of f0
QUALITY = (1.0, 20.0)  # search range of Q
F0_STEP = 1e-3  # step of the coarse grid in log f0
SMALLEST_SOURCE = 1e-6  # V, a source with less than this at the tone has no tone


@dataclass
class Biquad:
    f0: float  # Hz
    q: float
    gain_db: float  # at the tone, against the source
    phase: float  # rad, output against source at the tone
    residual: float  # V rms


def band_pass(frequency, f0, q):
    """H(j 2 pi f) of the band-pass of unit peak gain, (w0/Q) s / (s^2 + (w0/Q) s + w0^2)."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def _checked(name, values, length):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) != length:
        raise MeasureError(f"{name} has {values.size} samples, the time has {length}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} has a value that is not finite")
    return values


def biquad(time, source, output, frequency, period, start, stop=None, centre=CENTRE, quality=QUALITY, iterations=50):
    """Band-pass biquad fitted to its output for a source tone, from start to stop (default the end of the run).

    Both waveforms are averaged over whole clock periods, which removes the clock ripple and gives a
    uniform grid, and every model term is averaged over the same periods. For each (f0, Q) the peak gain,
    both coefficients of the natural response and an offset are linear, so only f0 and Q are searched.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("the run has fewer than two samples")
    time = _checked("the time", time, len(time))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not increase")
    source = _checked("the source", source, len(time))
    output = _checked("the output", output, len(time))
    stop = time[-1] if stop is None else stop
    if not period > 0 or not math.isfinite(period):
        raise MeasureError(f"the clock period {period} s is not positive")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int((stop - start) / period * (1 + 1e-9))
    if count < 16:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds only {count} clock periods")

    # PERIOD MEANS
    drive = period_means(time, source, start, count, period)
    samples = period_means(time, output, start, count, period)
    local = period * (np.arange(count) + 0.5)

    def averaged(exponent):
        """Means of exp(exponent t) over each period, t from start."""
        half = exponent * period / 2
        return np.exp(exponent * local) * np.sinh(half) / half

    # SOURCE TONE
    w = 2 * math.pi * frequency
    carrier = averaged(1j * w) * np.exp(1j * w * start)
    columns = np.column_stack([np.ones(count), carrier.real, carrier.imag])
    (_, a, b), *_ = np.linalg.lstsq(columns, drive, rcond=None)
    source_phasor = complex(a, -b)
    if not abs(source_phasor) > SMALLEST_SOURCE:
        raise MeasureError(f"the source has {abs(source_phasor):.3g} V at {frequency:.4g} Hz")
    forced = source_phasor * carrier

    # MODEL COLUMNS
    offset = np.ones(count)

    def fit(point):
        f0, q = np.exp(point)
        h = band_pass(frequency, f0, q)
        w0 = 2 * math.pi * f0
        natural = averaged(complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q))))
        columns = np.column_stack([(h * forced).real, natural.real, natural.imag, offset])
        coefficients, *_ = np.linalg.lstsq(columns, samples, rcond=None)
        return samples - columns @ coefficients, coefficients[0] * h

    def on_edge(point):
        return np.any(np.abs(point - lower) < 1e-6) or np.any(np.abs(point - upper) < 1e-6)

    # COARSE GRID
    # The phase at the tone pins f0 to about 0.1% for a given Q, and along that ridge a coarser grid in f0
    # found its least error at the edge of Q on a whole-circuit run, so f0 steps by 0.1%.
    lower, upper = np.log([centre[0], quality[0]]), np.log([centre[1], quality[1]])
    f0_grid = np.arange(lower[0], upper[0] + F0_STEP / 2, F0_STEP)
    q_grid = np.linspace(lower[1], upper[1], 16)
    errors = np.array([[np.sum(fit((f0, q))[0] ** 2) for q in q_grid] for f0 in f0_grid])
    row, column = np.unravel_index(np.argmin(errors), errors.shape)
    point = np.array([f0_grid[row], q_grid[column]])
    if on_edge(point):
        raise MeasureError(f"the fit lands on the edge of its search: f0 {math.exp(point[0]):.4g} Hz, Q {math.exp(point[1]):.3g}")

    # LEVENBERG-MARQUARDT ON LOG F0 AND LOG Q
    residual, _ = fit(point)
    error, damping, delta = residual @ residual, 1e-3, 1e-7
    for _ in range(iterations):
        jacobian = np.column_stack([(fit(point + delta * unit)[0] - residual) / delta for unit in np.eye(2)])
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ residual)
        trial = np.clip(point + move, lower, upper)
        trial_residual, _ = fit(trial)
        trial_error = trial_residual @ trial_residual
        if trial_error < error:
            point, residual, error, damping = trial, trial_residual, trial_error, max(damping / 10, 1e-9)
            if np.all(np.abs(move) < 1e-7):
                break
        else:
            damping *= 10
            if damping > 1e9:
                break
    else:
        raise MeasureError(f"the fit did not converge in {iterations} steps")
    if on_edge(point):
        raise MeasureError(f"the fit lands on the edge of its search: f0 {math.exp(point[0]):.4g} Hz, Q {math.exp(point[1]):.3g}")

    residual, response = fit(point)
    if response == 0:
        raise MeasureError(f"the output has no response at {frequency:.4g} Hz")
    f0, q = np.exp(point)
    return Biquad(f0=float(f0), q=float(q), gain_db=20 * math.log10(abs(response)),
                  phase=math.atan2(response.imag, response.real), residual=math.sqrt(residual @ residual / count))


def wrapped(phase):
    return (phase + math.pi) % (2 * math.pi) - math.pi
