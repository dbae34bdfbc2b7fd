import numpy as np

from sandbar.waveform import MeasureError, crossings


def periods(time, phi, vdd):
    """Start time and duty cycle of every whole period of phi, from its rising edges at vdd/2."""
    rises = crossings(time, phi, vdd / 2, True)
    falls = crossings(time, phi, vdd / 2, False)
    starts, duties = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"phi has {len(inside)} falling edges in the period from {start:.4g} s")
        starts.append(start)
        duties.append((inside[0] - start) / (end - start))
    if len(starts) < 2:
        raise MeasureError("phi has fewer than two whole periods")
    return np.array(starts), np.array(duties)


def final_duty(duties, count=16):
    """Mean of the last count periods: whole periods, so the reference ripple averages out."""
    if len(duties) < count:
        raise MeasureError(f"only {len(duties)} periods, {count} needed for the final duty cycle")
    return float(np.mean(duties[-count:]))


def settling_time(starts, duties, start, tolerance=0.01, count=16):
    """Time from start after which every period's duty cycle stays within tolerance of the final one."""
    final = final_duty(duties, count)
    outside = np.flatnonzero(np.abs(duties - final) > tolerance * final)
    if len(outside) and outside[-1] >= len(duties) - count:
        raise MeasureError("the duty cycle has not settled within the run")
    if not len(outside):
        return 0.0
    return max(0.0, float(starts[outside[-1] + 1] - start))


def settle_of_level(time, values, start, tolerance, window):
    """Time from start after which values stay within tolerance (relative) of their mean over the last window."""
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2 or time[-1] - window <= start:
        raise MeasureError("the run is too short for a final value")
    final = float(np.mean(values[tail]))
    outside = np.flatnonzero((np.abs(values - final) > tolerance * abs(final)) & (time >= start))
    if len(outside) and time[outside[-1]] >= time[-1] - window:
        raise MeasureError("the level has not settled within the run")
    return 0.0 if not len(outside) else max(0.0, float(time[outside[-1] + 1] - start))


def edge_times(time, phi, vdd, count=16):
    """Mean 10% to 90% rise and fall times of phi over its last count whole edges."""
    low, high = 0.1 * vdd, 0.9 * vdd
    result = []
    for rising in (True, False):
        first, second = (low, high) if rising else (high, low)
        starts = crossings(time, phi, first, rising)
        ends = crossings(time, phi, second, rising)
        spans = []
        for start in starts:
            after = ends[ends > start]
            if len(after):
                spans.append(after[0] - start)
        if len(spans) < count:
            raise MeasureError(f"phi has only {len(spans)} whole {'rising' if rising else 'falling'} edges")
        spans = np.array(spans[-count:])
        if np.any(spans > 0.25 * np.median(np.diff(starts))):
            raise MeasureError("an edge of phi takes longer than a quarter period")
        result.append(float(np.mean(spans)))
    return tuple(result)


def inside_high(time, phi, vdd, guard):
    """Mask of the samples while phi is high, guard seconds clear of both of its edges."""
    rises = crossings(time, phi, vdd / 2, True)
    falls = crossings(time, phi, vdd / 2, False)
    mask = np.zeros(len(time), dtype=bool)
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            mask |= (time > rise + guard) & (time < after[0] - guard)
    if not mask.any():
        raise MeasureError("phi is never high for longer than twice the guard time")
    return mask
