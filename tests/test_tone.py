import math

import numpy as np
import pytest

from sandbar import tone
from sandbar.waveform import MeasureError

W = 2 * math.pi * 100e3


def signal(amplitude, phase, ringing=0.1, natural=97e3, quality=4.0):
    time = np.linspace(0, 20e-6, 20001)
    decay = np.exp(-2 * math.pi * natural / (2 * quality) * time)
    ring = ringing * decay * np.cos(2 * math.pi * natural * time + 0.7)
    return time, 0.45 + amplitude * np.cos(W * time + phase) + ring


def test_known_tone_through_ringing():
    time, values = signal(0.23, -0.3)
    amplitude, phase, natural, quality = tone.tone_with_ringing(time, values, 100e3, 10e-6, 20e-6)
    assert amplitude == pytest.approx(0.23, rel=2e-3)
    assert phase == pytest.approx(-0.3, abs=2e-3)
    assert natural == pytest.approx(97e3, rel=5e-3)


def test_plain_fit_is_fooled_by_ringing():
    time, values = signal(0.23, -0.3)
    amplitude, _ = tone.tone(time, values, 100e3, 10e-6, 20e-6)
    assert abs(amplitude / 0.23 - 1) > 0.05


def test_gain_sees_a_factor_of_two_and_its_sign():
    assert tone.gain_db(0.25, 0.25) == pytest.approx(0, abs=1e-12)
    assert tone.gain_db(0.5, 0.25) == pytest.approx(6.0206, abs=1e-3)
    assert tone.gain_db(0.25, 0.5) == pytest.approx(-6.0206, abs=1e-3)


def test_inverted_tone_reads_half_a_turn():
    time, values = signal(0.23, math.pi - 0.3, ringing=0)
    _, phase = tone.tone(time, values, 100e3, 10e-6, 20e-6)
    assert abs(tone.wrapped(phase + 0.3)) == pytest.approx(math.pi, abs=1e-3)


def test_window_outside_the_run_fails():
    time, values = signal(0.23, 0.0)
    with pytest.raises(MeasureError):
        tone.tone(time, values, 100e3, 10e-6, 30e-6)


def test_zero_amplitude_fails():
    with pytest.raises(MeasureError):
        tone.gain_db(0.0, 0.25)
