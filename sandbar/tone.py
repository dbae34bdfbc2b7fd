import cmath
import math
from dataclasses import dataclass

import numpy as np

from sandbar.waveform import MeasureError, period_means

CENTRE = (70e3, 130e3)  # Hz, search range of f0
QUALITY = (1.0, 20.0)  # search range of Q
F0_STEP = 1e-3  # step of the coarse grid in log f0
DELAY = (-200e-9, 400e-9)  # s, search range of the delay
DELAY_UNIT = 1e-7  # s, the delay's scale in the search, near that of log f0 and log Q
SMALLEST_SOURCE = 1e-6  # V, a source with less than this at the tone has no tone


@dataclass
class Biquad:
    f0: float  # Hz
    q: float
    delay: float  # s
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


def biquad(time, source, output, frequency, period, rest, stop=None, centre=CENTRE, quality=QUALITY, delays=DELAY,
           iterations=50):
    """Band-pass biquad with a delay, fitted to its output from rest, for a source tone that starts at rest.

    The filter's state is zero at rest, so its natural response follows from f0, Q, the delay and the
    peak gain, and the decay of that response pins Q. The delay takes up the excess phase of the
    switched filter, which a bare biquad reads as a Q that moves with the window. Both waveforms are
    averaged over whole clock periods, which removes the clock ripple and gives a uniform grid, and every
    model term is averaged over the same periods. For each (f0, Q, delay) the peak gain, an offset and a
    linear drift are linear, so only those three are searched.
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
    if rest < time[0] or stop > time[-1] or stop <= rest:
        raise MeasureError(f"the window {rest:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int((stop - rest) / period * (1 + 1e-9))
    if count < 16:
        raise MeasureError(f"the window {rest:.4g} to {stop:.4g} s holds only {count} clock periods")

    # PERIOD MEANS
    drive = period_means(time, source, rest, count, period)
    samples = period_means(time, output, rest, count, period)
    edges = period * np.arange(count)

    def averaged(exponent, origin=0.0):
        """Means over each period of exp(exponent (t - origin)) from origin on and zero before, t from rest."""
        start = np.maximum(edges, origin)
        end = edges + period
        inside = end > origin
        value = (np.exp(exponent * (end - origin)) - np.exp(exponent * (start - origin))) / (exponent * period)
        return np.where(inside, value, 0)

    # SOURCE TONE
    # The phasor is taken against the tone's start, so the source is Re(tone exp(j w t)) with t from rest.
    w = 2 * math.pi * frequency
    carrier = averaged(1j * w)
    columns = np.column_stack([np.ones(count), carrier.real, carrier.imag])
    (_, a, b), *_ = np.linalg.lstsq(columns, drive, rcond=None)
    tone = complex(a, -b)
    if not abs(tone) > SMALLEST_SOURCE:
        raise MeasureError(f"the source has {abs(tone):.3g} V at {frequency:.4g} Hz")

    # MODEL COLUMNS
    # From a zero state, the response to the tone that reaches the biquad a delay after rest is the
    # forced response plus, at each pole p, the residue of H(s) at p times the tone's transform at p.
    offset = np.ones(count)
    drift = (edges + period / 2) / (edges[-1] + period / 2)

    def fit(point):
        f0, q = np.exp(point[:2])
        delay = point[2] * DELAY_UNIT
        h = band_pass(frequency, f0, q)
        w0 = 2 * math.pi * f0
        pole = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
        residue = (w0 / q) * pole / (pole - pole.conjugate())
        natural = residue * (tone / (pole - 1j * w) + tone.conjugate() / (pole + 1j * w)) / 2
        response = (h * tone * averaged(1j * w, delay)).real + 2 * (natural * averaged(pole, delay)).real
        columns = np.column_stack([response, offset, drift])
        coefficients, *_ = np.linalg.lstsq(columns, samples, rcond=None)
        return samples - columns @ coefficients, coefficients[0] * h * cmath.exp(-1j * w * delay)

    def on_edge(point):
        return np.any(np.abs(point - lower) < 1e-6) or np.any(np.abs(point - upper) < 1e-6)

    # COARSE GRID
    # The phase at the tone pins f0 to about 0.1% for a given Q, so f0 steps by 0.1%. The delay is
    # a few nanoseconds, so the grid takes none and leaves it to the descent.
    lower = np.array([math.log(centre[0]), math.log(quality[0]), delays[0] / DELAY_UNIT])
    upper = np.array([math.log(centre[1]), math.log(quality[1]), delays[1] / DELAY_UNIT])
    f0_grid = np.arange(lower[0], upper[0] + F0_STEP / 2, F0_STEP)
    q_grid = np.linspace(lower[1], upper[1], 16)
    points = [np.array([f0, q, 0.0]) for f0 in f0_grid for q in q_grid]
    errors = [np.sum(fit(point)[0] ** 2) for point in points]
    point = points[int(np.argmin(errors))]
    if on_edge(point):
        raise MeasureError(f"the fit lands on the edge of its search: f0 {math.exp(point[0]):.4g} Hz, Q {math.exp(point[1]):.3g}")

    # LEVENBERG-MARQUARDT ON LOG F0, LOG Q AND THE DELAY
    residual, _ = fit(point)
    error, damping, step = residual @ residual, 1e-3, 1e-7
    for _ in range(iterations):
        jacobian = np.column_stack([(fit(point + step * unit)[0] - residual) / step for unit in np.eye(3)])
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
        raise MeasureError(f"the fit lands on the edge of its search: f0 {math.exp(point[0]):.4g} Hz, "
                           f"Q {math.exp(point[1]):.3g}, delay {point[2] * DELAY_UNIT * 1e9:.0f} ns")

    residual, response = fit(point)
    if response == 0:
        raise MeasureError(f"the output has no response at {frequency:.4g} Hz")
    f0, q = np.exp(point[:2])
    return Biquad(f0=float(f0), q=float(q), delay=float(point[2] * DELAY_UNIT), gain_db=20 * math.log10(abs(response)),
                  phase=math.atan2(response.imag, response.real), residual=math.sqrt(residual @ residual / count))


def wrapped(phase):
    return (phase + math.pi) % (2 * math.pi) - math.pi
