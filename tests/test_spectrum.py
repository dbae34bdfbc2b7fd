import math
from pathlib import Path

import numpy as np
import pytest

from sandbar import spectrum
from sandbar.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 100e3
CLOCK = 125e-9
W = 2 * math.pi * FREQUENCY
START = 41.3e-6  # s, after the model's settling, not a whole number of periods
SAMPLES = 6 * 80 + 37  # six whole periods and part of a seventh


def sampled(count=SAMPLES, start=START):
    return start + CLOCK * np.arange(count)


def sine(time, amplitude, phase_deg, order=1):
    return amplitude * np.sin(order * W * time + math.radians(phase_deg))


def distorted(time, second, third, offset=0.0):
    return offset + sine(time, 0.3, 20) + sine(time, 0.3 * second, -70, 2) + sine(time, 0.3 * third, 135, 3)


# READING
def test_reads_three_columns():
    time, vin, vout = spectrum.read_samples(CASES / "spectrum_samples.txt")
    assert time == pytest.approx([10e-6, 10.125e-6, 10.25e-6, 10.375e-6], rel=1e-12)
    assert list(vin) == [0.10, 0.11, 0.12, 0.13]
    assert list(vout) == [0.20, 0.21, 0.22, 0.23]


@pytest.mark.parametrize("name", ["absent.txt", "spectrum_garbled.txt", "spectrum_two_columns.txt",
                                  "spectrum_infinite.txt", "spectrum_backwards.txt", "spectrum_uneven.txt",
                                  "spectrum_two_samples.txt"])
def test_bad_sample_files_fail(name):
    with pytest.raises(MeasureError):
        spectrum.read_samples(CASES / name)


# TONE
def test_tone_reads_amplitude_and_leading_phase():
    amplitude, phase = spectrum.tone(sampled(), sine(sampled(), 0.25, 30), FREQUENCY)
    assert amplitude == pytest.approx(0.25, rel=1e-9)
    assert phase == pytest.approx(30, abs=1e-6)


def test_tone_over_whole_periods_ignores_harmonics():
    # The run ends part way through a period, so only a whole-period window keeps the third harmonic
    # and the offset out of the fundamental.
    signal = 0.4 + sine(sampled(), 0.25, -50) + sine(sampled(), 0.1, 10, 3)
    amplitude, phase = spectrum.tone(sampled(), signal, FREQUENCY)
    assert amplitude == pytest.approx(0.25, rel=1e-9)
    assert phase == pytest.approx(-50, abs=1e-6)


def test_phase_is_wrapped_to_a_half_open_range():
    assert spectrum.wrapped(180.0) == 180.0
    assert spectrum.wrapped(-180.0) == 180.0
    assert spectrum.wrapped(200.0) == pytest.approx(-160.0)
    assert spectrum.wrapped(-200.0) == pytest.approx(160.0)


@pytest.mark.parametrize("count", [79, 2])
def test_less_than_one_period_fails(count):
    with pytest.raises(MeasureError):
        spectrum.tone(sampled(count), sine(sampled(count), 0.25, 0), FREQUENCY)


def test_one_period_is_enough():
    amplitude, _ = spectrum.tone(sampled(80), sine(sampled(80), 0.25, 0), FREQUENCY)
    assert amplitude == pytest.approx(0.25, rel=1e-9)


def test_uneven_or_unequal_arrays_fail():
    time = sampled()
    uneven = time.copy()
    uneven[100:] += 0.01 * CLOCK
    with pytest.raises(MeasureError):
        spectrum.tone(uneven, sine(uneven, 0.25, 0), FREQUENCY)
    with pytest.raises(MeasureError):
        spectrum.tone(time, sine(time, 0.25, 0)[:-1], FREQUENCY)
    signal = sine(time, 0.25, 0)
    signal[7] = math.nan
    with pytest.raises(MeasureError):
        spectrum.tone(time, signal, FREQUENCY)


# RESPONSE
@pytest.mark.parametrize("gain, decibels", [(0.5, -6.0206), (2.0, 6.0206)])
def test_gain_reads_output_over_input(gain, decibels):
    time = sampled()
    gain_db, phase = spectrum.response(time, sine(time, 0.25, 10), sine(time, 0.25 * gain, 10), FREQUENCY)
    assert gain_db == pytest.approx(decibels, abs=0.01)
    assert phase == pytest.approx(0, abs=1e-6)


def test_leading_output_reads_positive_phase():
    time = sampled()
    _, phase = spectrum.response(time, sine(time, 0.25, -15), sine(time, 0.1, 15), FREQUENCY)
    assert phase == pytest.approx(30, abs=1e-6)


def test_delayed_output_reads_negative_phase():
    time = sampled()
    _, phase = spectrum.response(time, sine(time, 0.25, 0), 0.5 * sine(time - 1e-6, 0.25, 0), FREQUENCY)
    assert phase == pytest.approx(-36, abs=1e-6)


def test_response_phase_is_wrapped():
    time = sampled()
    _, phase = spectrum.response(time, sine(time, 0.25, -30), sine(time, 0.25, 170), FREQUENCY)
    assert phase == pytest.approx(-160, abs=1e-6)


def test_offset_leaves_the_response():
    time = sampled()
    plain = spectrum.response(time, sine(time, 0.25, 5), sine(time, 0.2, 40), FREQUENCY)
    offset = spectrum.response(time, 0.6 + sine(time, 0.25, 5), -0.3 + sine(time, 0.2, 40), FREQUENCY)
    assert offset == pytest.approx(plain, abs=1e-9)


@pytest.mark.parametrize("silent", ["vin", "vout"])
def test_response_without_a_tone_fails(silent):
    time = sampled()
    waves = {"vin": sine(time, 0.25, 0), "vout": sine(time, 0.25, 0)}
    waves[silent] = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        spectrum.response(time, waves["vin"], waves["vout"], FREQUENCY)


# DISTORTION
EXPECTED_THD = 20 * math.log10(math.sqrt(0.01 ** 2 + 0.005 ** 2))


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01)])
def test_thd_of_second_and_third_harmonics(second, third):
    time = sampled()
    assert spectrum.thd_db(time, distorted(time, second, third), FREQUENCY) == pytest.approx(EXPECTED_THD, abs=0.1)


def test_thd_tells_one_percent_from_two():
    time = sampled()
    assert spectrum.thd_db(time, distorted(time, 0.02, 0.0), FREQUENCY) == pytest.approx(-33.98, abs=0.01)
    assert spectrum.thd_db(time, distorted(time, 0.01, 0.0), FREQUENCY) == pytest.approx(-40.0, abs=0.01)


def test_offset_leaves_the_thd():
    time = sampled()
    plain = spectrum.thd_db(time, distorted(time, 0.01, 0.005), FREQUENCY)
    assert spectrum.thd_db(time, distorted(time, 0.01, 0.005, offset=0.6), FREQUENCY) == pytest.approx(plain, abs=1e-6)


def test_thd_counts_only_the_harmonics_asked_for():
    time = sampled()
    signal = distorted(time, 0.01, 0.0) + sine(time, 0.3 * 0.01, 0, 4)
    assert spectrum.thd_db(time, signal, FREQUENCY, harmonics=3) == pytest.approx(-40.0, abs=0.01)
    assert spectrum.thd_db(time, signal, FREQUENCY, harmonics=4) == pytest.approx(20 * math.log10(math.sqrt(2) * 0.01),
                                                                                   abs=0.01)


def test_harmonic_at_nyquist_fails():
    time = sampled()
    spectrum.thd_db(time, distorted(time, 0.01, 0.005), FREQUENCY, harmonics=39)
    with pytest.raises(MeasureError):
        spectrum.thd_db(time, distorted(time, 0.01, 0.005), FREQUENCY, harmonics=40)


@pytest.mark.parametrize("harmonics", [1, 0, 2.5])
def test_thd_needs_a_harmonic(harmonics):
    time = sampled()
    with pytest.raises(MeasureError):
        spectrum.thd_db(time, distorted(time, 0.01, 0.005), FREQUENCY, harmonics=harmonics)


@pytest.mark.parametrize("level", [0.0, 0.6])
def test_thd_without_a_fundamental_fails(level):
    time = sampled()
    with pytest.raises(MeasureError):
        spectrum.thd_db(time, np.full_like(time, level), FREQUENCY)


def test_thd_of_a_short_run_fails():
    time = sampled(79)
    with pytest.raises(MeasureError):
        spectrum.thd_db(time, distorted(time, 0.01, 0.005), FREQUENCY)
