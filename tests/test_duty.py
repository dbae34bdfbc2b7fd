import numpy as np
import pytest

from sandbar import duty
from sandbar.waveform import MeasureError

PERIOD = 125e-9


def phi_wave(duties, vdd=1.2, edge=1e-9, points=200):
    """A clock-like phi with the given duty cycle in each period, 1 ns edges."""
    time, values = [], []
    for k, d in enumerate(duties):
        start = k * PERIOD
        corners = [(start, 0), (start + edge, vdd), (start + d * PERIOD, vdd), (start + d * PERIOD + edge, 0)]
        for t, v in corners:
            time.append(t)
            values.append(v)
    time.append(len(duties) * PERIOD)
    values.append(0)
    time.append(len(duties) * PERIOD + edge)
    values.append(vdd)
    return np.array(time), np.array(values, dtype=float)


def test_duty_of_known_periods():
    time, values = phi_wave([0.3, 0.51, 0.8])
    starts, duties = duty.periods(time, values, 1.2)
    assert duties == pytest.approx([0.3, 0.51, 0.8], abs=1e-9)
    assert starts == pytest.approx([0.5e-9, PERIOD + 0.5e-9, 2 * PERIOD + 0.5e-9])


def test_inverted_phi_reads_the_complement():
    time, values = phi_wave([0.3, 0.3, 0.3])
    _, duties = duty.periods(time, 1.2 - values, 1.2)
    assert duties == pytest.approx([0.7, 0.7], abs=2e-2)


def test_settling_time_of_a_step():
    duties = [0.40] * 20 + [0.51] * 40
    time, values = phi_wave(duties)
    starts, measured = duty.periods(time, values, 1.2)
    settle = duty.settling_time(starts, measured, 0.0)
    assert settle == pytest.approx(20 * PERIOD, abs=2e-9)


def test_settling_from_above_and_below_are_alike():
    high = [0.60] * 12 + [0.51] * 40
    low = [0.42] * 12 + [0.51] * 40
    results = []
    for duties in (high, low):
        starts, measured = duty.periods(*phi_wave(duties), 1.2)
        results.append(duty.settling_time(starts, measured, 0.0))
    assert results[0] == pytest.approx(results[1], abs=1e-12)
    assert results[0] == pytest.approx(12 * PERIOD, abs=2e-9)


def test_unsettled_run_fails():
    duties = list(np.linspace(0.3, 0.6, 40))
    starts, measured = duty.periods(*phi_wave(duties), 1.2)
    with pytest.raises(MeasureError):
        duty.settling_time(starts, measured, 0.0)


def test_stuck_phi_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        duty.periods(time, np.full_like(time, 1.2), 1.2)


def test_level_settling():
    time = np.linspace(0, 10e-6, 1001)
    values = 0.45 - 0.2 * np.exp(-time / 1e-6)
    settle = duty.settle_of_level(time, values, 0.0, 0.02, 2e-6)
    assert settle == pytest.approx(-1e-6 * np.log(0.02 * 0.45 / 0.2), rel=0.02)


def trapezoid(periods, rise, fall, vdd=1.2, high=64e-9):
    """phi with linear edges of the given 0 to vdd durations."""
    time, values = [], []
    for k in range(periods):
        start = k * PERIOD
        for t, v in [(start, 0), (start + rise, vdd), (start + high, vdd), (start + high + fall, 0)]:
            time.append(t)
            values.append(v)
    return np.array(time), np.array(values, dtype=float)


def test_edge_times_of_known_edges():
    time, values = trapezoid(20, 0.5e-9, 0.25e-9)
    rise, fall = duty.edge_times(time, values, 1.2)
    assert rise == pytest.approx(0.4e-9, rel=1e-6)
    assert fall == pytest.approx(0.2e-9, rel=1e-6)


def test_edge_times_keep_rise_and_fall_apart():
    time, values = trapezoid(20, 0.25e-9, 0.5e-9)
    rise, fall = duty.edge_times(time, values, 1.2)
    assert rise == pytest.approx(0.2e-9, rel=1e-6)
    assert fall == pytest.approx(0.4e-9, rel=1e-6)


def test_edge_times_need_enough_edges():
    time, values = trapezoid(5, 0.5e-9, 0.25e-9)
    with pytest.raises(MeasureError):
        duty.edge_times(time, values, 1.2)


def test_edge_times_of_a_flat_phi_fail():
    time = np.linspace(0, 3e-6, 1000)
    with pytest.raises(MeasureError):
        duty.edge_times(time, np.full_like(time, 0.6), 1.2)


def test_inside_high_keeps_clear_of_the_edges():
    time = np.linspace(0, 20 * PERIOD, 200001)
    values = np.interp(time, *trapezoid(21, 0.5e-9, 0.5e-9))
    mask = duty.inside_high(time, values, 1.2, 2e-9)
    inside = time[mask] % PERIOD
    assert inside.min() == pytest.approx(2.25e-9, abs=2e-11)
    assert inside.max() == pytest.approx(64.25e-9 - 2e-9, abs=2e-11)


def test_inside_high_of_a_flat_phi_fails():
    time = np.linspace(0, 3e-6, 1000)
    with pytest.raises(MeasureError):
        duty.inside_high(time, np.zeros_like(time), 1.2, 2e-9)
