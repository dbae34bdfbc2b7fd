import numpy as np

from sandbar import duty
from sandbar.waveform import MeasureError, period_means

CLOCK = 125e-9  # s, the bench's clock period
TOLERANCE = 0.02
WINDOW = 2e-6  # s, over which the final values are taken
PAIRS = (("out_p", "out_n"), ("lp_p", "lp_n"), ("master_p", "master_n"))


def undefined(time, waves, names, vdd, tail=100e-9):
    """The logic outputs that sit near vdd/2 over the run's last tail, where the bridge puts an unknown."""
    end = time >= time[-1] - tail
    if np.count_nonzero(end) < 2:
        raise MeasureError("the run's end holds fewer than two samples")
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    return [name for name in names if abs(float(np.mean(waves[name][end])) - vdd / 2) < 0.4 * vdd]


def settle(time, waves, start, vdd):
    """Latest time after start at which an op-amp output common mode or the duty cycle is still 2% off.

    Each common mode is averaged over whole clock periods first, so its switching ripple does not read as
    settling.
    """
    count = int(time[-1] / CLOCK)
    centres = CLOCK * (np.arange(count) + 0.5)
    times = []
    for plus, minus in PAIRS:
        common = period_means(time, (waves[plus] + waves[minus]) / 2, 0.0, count, CLOCK)
        times.append(duty.settle_of_level(centres, common, start, TOLERANCE, WINDOW))
    starts, duties = duty.periods(time, waves["phi"], vdd)
    times.append(duty.settling_time(starts, duties, start, TOLERANCE))
    return max(times)
