import math
from pathlib import Path

import numpy as np

from sandbar.waveform import MeasureError, read_rows

STEP_SPREAD = 1e-3  # largest spread of the sampling step, relative to its mean
NO_TONE = 1e-12  # an amplitude below this fraction of the largest sample is no tone


def wrapped(phase_deg):
    """Phase in degrees, wrapped to (-180, 180]."""
    return -((180.0 - phase_deg) % 360.0 - 180.0)


def read_samples(path):
    """Time, input and output of a sampled run, three columns a line."""
    rows = read_rows(path, 3, "sample")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    time, vin, vout = rows.T
    try:
        sampling_step(time)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return time, vin, vout


def sampling_step(time):
    """The step of an evenly sampled, strictly increasing time."""
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError("the time does not increase strictly")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.ptp(steps) > STEP_SPREAD * step:
        raise MeasureError(f"the sampling step spreads by {np.ptp(steps) / step:.3%}, more than {STEP_SPREAD:.1%}")
    return step


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise MeasureError("the run has fewer than three samples")
    if signal.shape != time.shape:
        raise MeasureError(f"the signal has {signal.size} samples, the time has {len(time)}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasureError("a sample is not finite")
    return time, signal, sampling_step(time)


def _fit(time, signal, frequency, harmonics):
    """Amplitudes and phases (deg) of harmonics 1 to harmonics of frequency, fitted together with an offset
    over the longest run of whole periods from the start."""
    time, signal, step = _checked(time, signal)
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"the frequency {frequency} Hz is not positive")
    if harmonics * frequency * step >= 0.5 * (1 - 1e-9):
        raise MeasureError(f"{harmonics * frequency:.4g} Hz is at or above the Nyquist frequency {0.5 / step:.4g} Hz")

    # WHOLE PERIODS
    # Each sample stands for one step, so n samples span n steps.
    periods = math.floor(len(time) * step * frequency * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"the run of {len(time) * step:.4g} s is shorter than one period of {frequency:.4g} Hz")
    count = min(len(time), round(periods / (frequency * step)))
    start = time[0]
    local = time[:count] - start

    # LEAST SQUARES
    orders = np.arange(1, harmonics + 1)
    angles = 2 * math.pi * frequency * np.outer(local, orders)
    columns = np.column_stack([np.ones(count), np.cos(angles), np.sin(angles)])
    coefficients, _, rank, _ = np.linalg.lstsq(columns, signal[:count], rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError(f"{count} samples cannot resolve {harmonics} harmonics of {frequency:.4g} Hz")
    cosines, sines = coefficients[1:harmonics + 1], coefficients[harmonics + 1:]

    # The fit runs on time from the window's start, for conditioning, and the phase is then
    # referred to time zero by whole and fractional cycles to keep its precision.
    amplitudes = np.hypot(cosines, sines)
    cycles = (orders * frequency * start) % 1.0
    phases = [wrapped(math.degrees(math.atan2(c, s)) - 360.0 * cycle) for c, s, cycle in zip(cosines, sines, cycles)]
    return amplitudes, phases, np.max(np.abs(signal[:count]))


def tone(time, signal, frequency):
    """Amplitude and phase (deg) of signal = amplitude sin(2 pi f t + phase) + offset."""
    amplitudes, phases, _ = _fit(time, signal, frequency, 1)
    return float(amplitudes[0]), float(phases[0])


def response(time, vin, vout, frequency):
    """Gain (dB) and phase (deg) of the output against the input at frequency."""
    gains = []
    phases = []
    for name, signal in (("input", vin), ("output", vout)):
        amplitudes, phase, largest = _fit(time, signal, frequency, 1)
        if amplitudes[0] <= NO_TONE * largest:
            raise MeasureError(f"the {name} has no tone at {frequency:.4g} Hz")
        gains.append(amplitudes[0])
        phases.append(phase[0])
    return 20 * math.log10(gains[1] / gains[0]), wrapped(phases[1] - phases[0])


def thd_db(time, signal, frequency, harmonics=5):
    """Total harmonic distortion (dB) from harmonics 2 to harmonics, against the fundamental."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasureError(f"the distortion needs harmonics 2 or more, not {harmonics}")
    amplitudes, _, largest = _fit(time, signal, frequency, int(harmonics))
    if amplitudes[0] <= NO_TONE * largest:
        raise MeasureError(f"the signal has no fundamental at {frequency:.4g} Hz")
    distortion = math.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / amplitudes[0])
