import math

import numpy as np
import pytest

from sandbar import harmonics, spectrum
from sandbar.waveform import MeasureError

FREQUENCY = 100e3
CLOCK = 125e-9
STEP = 5e-9  # 25 samples a clock period
W = 2 * math.pi * FREQUENCY
F0 = 102.2e3  # Hz, the filter's own response, which the fit searches for from 100 kHz and Q 4
Q = 3.92
START = 30e-6
STOP = 70e-6
AMPLITUDE = 0.25  # V, 0.5 Vppd


def sampled(stop=STOP):
    return STEP * np.arange(round(stop / STEP) + 1)


def tone(time, levels_db, offset=0.45, decay=0.1):
    """A tone with harmonics at levels_db {order: dB} under the fundamental, from rest, with the
    filter's natural response of size decay at time zero."""
    decay_frequency, decay_time = harmonics.decay_of(F0, Q)
    signal = offset + AMPLITUDE * np.sin(W * time + 0.3)
    for order, level in levels_db.items():
        signal += AMPLITUDE * 10 ** (level / 20) * np.sin(order * W * time + 0.7 * order)
    return signal + decay * np.exp(-time / decay_time) * np.cos(2 * math.pi * decay_frequency * time + 1.1)


def fitted(time, signal, **keywords):
    arguments = dict(frequency=FREQUENCY, period=CLOCK, start=START, stop=STOP, f0=100e3, q=4.0)
    arguments.update(keywords)
    return harmonics.fit(time, signal, **arguments)


@pytest.fixture(scope="module")
def third():
    time = sampled()
    return time, tone(time, {3: -100.0})


# START-UP FITTED OUT
def test_third_harmonic_under_a_larger_decay(third):
    time, signal = third
    fit = fitted(time, signal)
    assert fit.decay_amplitude > 1000 * AMPLITUDE * 10 ** (-100 / 20)
    assert fit.level_db(3) == pytest.approx(-100.0, abs=1.0)
    assert fit.thd_db == pytest.approx(-100.0, abs=1.0)
    assert fit.level_db(2) < -130 and fit.level_db(4) < -130 and fit.level_db(5) < -130


def test_plain_dft_reads_the_decay_as_distortion(third):
    time, signal = third
    window = time >= START
    assert spectrum.thd_db(time[window], signal[window], FREQUENCY) > -90.0


def test_search_finds_the_natural_response(third):
    time, signal = third
    decay_frequency, decay_time = harmonics.decay_of(F0, Q)
    fit = fitted(time, signal)
    assert fit.decay_frequency == pytest.approx(decay_frequency, rel=1e-6)
    assert fit.decay_time == pytest.approx(decay_time, rel=1e-6)
    assert fit.decay_amplitude == pytest.approx(0.1 * math.exp(-START / decay_time), rel=1e-6)
    assert fit.amplitudes[0] == pytest.approx(AMPLITUDE, rel=1e-6)
    assert fit.offset == pytest.approx(0.45, abs=1e-9)
    assert (fit.start, fit.stop) == pytest.approx((START, STOP), abs=1e-12)


def test_decay_of_a_biquad():
    decay_frequency, decay_time = harmonics.decay_of(100e3, 4.0)
    assert decay_frequency == pytest.approx(99.216e3, abs=1)
    assert decay_time == pytest.approx(12.732e-6, rel=1e-4)


# KNOWN ANSWERS
@pytest.mark.parametrize("second, third", [(-40.0, -46.0206), (-46.0206, -40.0)])
def test_second_and_third_in_both_orders(second, third):
    time = sampled()
    fit = fitted(time, tone(time, {2: second, 3: third}))
    assert fit.level_db(2) == pytest.approx(second, abs=0.01)
    assert fit.level_db(3) == pytest.approx(third, abs=0.01)
    assert fit.thd_db == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.01)


def test_thd_tells_one_percent_from_two():
    time = sampled()
    assert fitted(time, tone(time, {5: -33.9794})).thd_db == pytest.approx(-33.98, abs=0.01)
    assert fitted(time, tone(time, {5: -40.0})).thd_db == pytest.approx(-40.0, abs=0.01)


def test_output_swing_and_offset():
    time = sampled()
    plain = fitted(time, tone(time, {3: -60.0}))
    shifted = fitted(time, tone(time, {3: -60.0}, offset=-0.2))
    assert 2 * plain.amplitudes[0] == pytest.approx(0.5, rel=1e-6)
    assert shifted.thd_db == pytest.approx(plain.thd_db, abs=1e-6)
    assert shifted.offset == pytest.approx(-0.2, abs=1e-9)


def test_clock_ripple_is_averaged_out():
    time = sampled()
    ripple = np.where(np.arange(len(time)) % 25 < 12, 1e-3, -1e-3)
    fit = fitted(time, tone(time, {3: -100.0}) + ripple)
    assert fit.level_db(3) == pytest.approx(-100.0, abs=0.1)


def test_no_distortion_is_minus_infinity():
    fit = harmonics.Harmonics(amplitudes=np.array([0.25, 0.0, 0.0]), offset=0.0, decay_frequency=1e5,
                              decay_time=1e-5, decay_amplitude=0.0, residual=0.0, start=0.0, stop=1e-5)
    assert fit.thd_db == -math.inf
    assert fit.level_db(3) == -math.inf
    with pytest.raises(MeasureError):
        fit.level_db(4)


# BAD INPUT
def test_window_shorter_than_two_periods_fails():
    time = sampled()
    fitted(time, tone(time, {3: -60.0}), start=STOP - 20e-6)
    with pytest.raises(MeasureError):
        fitted(time, tone(time, {3: -60.0}), start=STOP - 19.9e-6)


def test_run_shorter_than_the_window_fails():
    time = sampled(60e-6)
    with pytest.raises(MeasureError):
        fitted(time, tone(time, {3: -60.0}))


@pytest.mark.parametrize("count", [0, 1])
def test_run_of_one_sample_fails(count):
    with pytest.raises(MeasureError):
        fitted(np.zeros(count), np.zeros(count), start=0.0, stop=1e-6)


def test_time_that_goes_back_fails():
    time = sampled()
    signal = tone(time, {3: -60.0})
    time[5000], time[5001] = time[5001], time[5000]
    with pytest.raises(MeasureError):
        fitted(time, signal)


def test_repeated_time_fails():
    time = sampled()
    signal = tone(time, {3: -60.0})
    time[5001] = time[5000]
    with pytest.raises(MeasureError):
        fitted(time, signal)


@pytest.mark.parametrize("where", ["signal", "time"])
def test_not_a_number_fails(where):
    time = sampled()
    waves = {"time": time, "signal": tone(time, {3: -60.0})}
    waves[where][9000] = math.nan
    with pytest.raises(MeasureError):
        fitted(waves["time"], waves["signal"])


def test_unequal_lengths_fail():
    time = sampled()
    with pytest.raises(MeasureError):
        fitted(time, tone(time, {3: -60.0})[:-1])


def test_no_fundamental_fails():
    time = sampled()
    with pytest.raises(MeasureError):
        fitted(time, np.full_like(time, 0.45))


@pytest.mark.parametrize("keywords", [{"harmonics": 1}, {"harmonics": 2.5}, {"harmonics": 40}, {"period": 0.0},
                                      {"frequency": -1e5}, {"q": 0.5}, {"f0": math.nan}])
def test_bad_settings_fail(keywords):
    time = sampled()
    with pytest.raises(MeasureError):
        fitted(time, tone(time, {3: -60.0}), **keywords)
