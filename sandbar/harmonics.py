import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from sandbar.waveform import MeasureError, period_means

HARMONICS = 5
SHORTEST = 2  # tone periods, the least window that tells the decay from the fundamental
NO_TONE = 1e-12  # a fundamental below this fraction of the largest period mean is no tone
DECAY_SPAN = (0.8, 1.25)  # search range of the decay's frequency and time, about the starting values


@dataclass
class Harmonics:
    amplitudes: np.ndarray  # V peak of harmonics 1 to n of the tone
    offset: float  # V
    decay_frequency: float  # Hz
    decay_time: float  # s
    decay_amplitude: float  # V peak of the decaying response at the window's start
    residual: float  # V rms over the period means
    start: float  # s
    stop: float  # s

    @property
    def thd_db(self):
        """Total harmonic distortion (dB) from harmonics 2 to n, against the fundamental."""
        distortion = math.sqrt(np.sum(self.amplitudes[1:] ** 2))
        if distortion == 0:
            return -math.inf
        return 20 * math.log10(distortion / self.amplitudes[0])

    def level_db(self, order):
        """Harmonic order (2 to n) in dB against the fundamental."""
        if not 2 <= order <= len(self.amplitudes):
            raise MeasureError(f"no harmonic {order} in a fit of {len(self.amplitudes)}")
        if self.amplitudes[order - 1] == 0:
            return -math.inf
        return 20 * math.log10(self.amplitudes[order - 1] / self.amplitudes[0])


def decay_of(f0, q):
    """Frequency (Hz) and time constant (s) of the natural response of a biquad's pole pair."""
    if not (math.isfinite(f0) and f0 > 0 and math.isfinite(q) and q > 0.5):
        raise MeasureError(f"f0 {f0} Hz and Q {q} give no damped pair")
    return f0 * math.sqrt(1 - 1 / (4 * q * q)), 2 * q / (2 * math.pi * f0)


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("the run has fewer than two samples")
    if signal.shape != time.shape:
        raise MeasureError(f"the signal has {signal.size} samples, the time has {len(time)}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not increase strictly")
    return time, signal


def fit(time, signal, frequency, period, start, stop, f0, q, harmonics=HARMONICS):
    """Harmonics of a tone fitted together with a biquad's decaying natural response and an offset.

    The signal is averaged over whole clock periods from start, which removes the clock ripple, and
    every term of the fit is averaged over the same periods. Harmonics 1 to n at k frequency, an
    offset and a damped pair exp(-t/tau) cos and sin(2 pi fd t) are linear for a given (fd, tau),
    which start from the f0 and Q given and are then searched to the least residual.
    """
    time, signal = _checked(time, signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"the frequency {frequency} Hz is not positive")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"the clock period {period} s is not positive")
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasureError(f"the distortion needs harmonics 2 or more, not {harmonics}")
    if harmonics * frequency * period >= 0.5:
        raise MeasureError(f"harmonic {harmonics} of {frequency:.4g} Hz is not below half the clock of {1 / period:.4g} Hz")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int((stop - start) / period * (1 + 1e-9))
    if count * period * frequency < SHORTEST * (1 - 1e-9):
        raise MeasureError(f"the window of {count * period:.4g} s holds fewer than {SHORTEST} periods of {frequency:.4g} Hz")
    frequency_start, time_start = decay_of(f0, q)

    # PERIOD MEANS
    samples = period_means(time, signal, start, count, period)
    edges = period * np.arange(count)

    def averaged(exponent):
        """Means over each period of exp(exponent t), t from the window's start."""
        if exponent == 0:
            return np.ones(count, dtype=complex)
        return np.exp(exponent * edges) * np.expm1(exponent * period) / (exponent * period)

    orders = np.arange(1, int(harmonics) + 1)
    tones = np.column_stack([averaged(2j * math.pi * frequency * order) for order in orders])
    fixed = np.column_stack([tones.real, tones.imag, np.ones(count)])

    def solved(point):
        decay_frequency, decay_time = np.exp(point)
        decay = averaged(complex(-1 / decay_time, 2 * math.pi * decay_frequency))
        columns = np.column_stack([fixed, decay.real, decay.imag])
        coefficients, _, rank, _ = np.linalg.lstsq(columns, samples, rcond=None)
        return coefficients, samples - columns @ coefficients, rank, columns.shape[1]

    def cost(point):
        return float(np.sum(solved(point)[1] ** 2))

    # DECAY SEARCH
    # The decay's frequency and time are searched on a log scale from the biquad's values.
    origin = np.log([frequency_start, time_start])
    bounds = [(value + math.log(DECAY_SPAN[0]), value + math.log(DECAY_SPAN[1])) for value in origin]
    result = optimize.minimize(cost, origin, method="Nelder-Mead", bounds=bounds,
                               options={"xatol": 1e-7, "fatol": 0.0, "maxiter": 2000})
    coefficients, residual, rank, width = solved(result.x)
    if rank < width:
        raise MeasureError(f"{count} clock periods cannot resolve {harmonics} harmonics and the decay")

    # HARMONICS
    n = int(harmonics)
    amplitudes = np.hypot(coefficients[:n], coefficients[n:2 * n])
    if not amplitudes[0] > NO_TONE * np.max(np.abs(samples)):
        raise MeasureError(f"the signal has no fundamental at {frequency:.4g} Hz")
    decay_frequency, decay_time = np.exp(result.x)
    return Harmonics(amplitudes=amplitudes, offset=float(coefficients[2 * n]), decay_frequency=float(decay_frequency),
                     decay_time=float(decay_time), decay_amplitude=float(np.hypot(*coefficients[2 * n + 1:])),
                     residual=float(np.sqrt(np.mean(residual ** 2))), start=start, stop=start + count * period)
