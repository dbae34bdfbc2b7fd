import math

import numpy as np

from sandbar.waveform import MeasureError


def _uniform(time, values, start, stop, count):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, values)


def _solve(columns, values):
    coefficients, *_ = np.linalg.lstsq(columns, values, rcond=None)
    residual = values - columns @ coefficients
    return coefficients, float(residual @ residual)


def tone(time, values, frequency, start, stop, count=4000):
    """Amplitude and phase (rad, of a cosine) of a tone at a known frequency, plus an offset."""
    grid, samples = _uniform(time, values, start, stop, count)
    w = 2 * math.pi * frequency
    columns = np.column_stack([np.ones_like(grid), np.cos(w * grid), np.sin(w * grid)])
    (offset, a, b), _ = _solve(columns, samples)
    return math.hypot(a, b), math.atan2(-b, a)


def tone_with_ringing(time, values, frequency, start, stop, natural=(85e3, 115e3), q=(2.0, 8.0), count=4000, steps=41):
    """Amplitude and phase of a tone in the presence of the filter's own damped response.

    Fits offset + tone + exp(-sigma t) (c cos(wd t) + d sin(wd t)) over the window. The natural frequency
    and sigma are searched on a grid, then on a finer one around the best point; the rest is linear.
    """
    grid, samples = _uniform(time, values, start, stop, count)
    local = grid - start
    w = 2 * math.pi * frequency
    fixed = [np.ones_like(grid), np.cos(w * grid), np.sin(w * grid)]

    def residual(f_natural, quality):
        wd = 2 * math.pi * f_natural
        decay = np.exp(-wd / (2 * quality) * local)
        columns = np.column_stack(fixed + [decay * np.cos(wd * local), decay * np.sin(wd * local)])
        return _solve(columns, samples)

    f_low, f_high = natural
    q_low, q_high = q
    best = None
    for _ in range(3):
        for f_natural in np.linspace(f_low, f_high, steps):
            for quality in np.geomspace(q_low, q_high, steps // 2):
                coefficients, error = residual(f_natural, quality)
                if best is None or error < best[0]:
                    best = (error, f_natural, quality, coefficients)
        _, f_best, q_best, _ = best
        f_step, q_ratio = (f_high - f_low) / (steps - 1), (q_high / q_low) ** (1 / (steps // 2 - 1))
        f_low, f_high = f_best - 2 * f_step, f_best + 2 * f_step
        q_low, q_high = q_best / q_ratio ** 2, q_best * q_ratio ** 2
    _, f_best, q_best, (offset, a, b, *_) = best
    return math.hypot(a, b), math.atan2(-b, a), f_best, q_best


def gain_db(output_amplitude, input_amplitude):
    if not input_amplitude > 0 or not output_amplitude > 0:
        raise MeasureError(f"amplitudes must be positive: out {output_amplitude}, in {input_amplitude}")
    return 20 * math.log10(output_amplitude / input_amplitude)


def wrapped(phase):
    return (phase + math.pi) % (2 * math.pi) - math.pi
