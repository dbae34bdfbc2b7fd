import math

import numpy as np
import pytest

from sandbar import stability
from sandbar.waveform import MeasureError

FREQUENCY = np.geomspace(10.0, 1e9, 401)


def probes(gain, frequency=FREQUENCY):
    """Probe quantities of both runs for a loop of known gain, with a finite driver and load impedance.

    The driver is a controlled source of gain A and output impedance Zo, the load Zl, and the loop gain
    A Zl / (Zl + Zo) is set to the given one. Unit voltage in the first run, unit current in the second.
    """
    s = 2j * math.pi * frequency
    driver = 2e3 * (1 + s / (2 * math.pi * 300e6))
    load = 1 / (1 / 50e3 + s * 2e-12)
    amplifier = gain * (load + driver) / load
    current = 1 / (load + driver + amplifier * load)
    load_voltage = current * load
    drive_voltage = load_voltage - 1
    node = 1 / (1 / load + (1 + amplifier) / driver)
    series = (1 + amplifier) * node / driver
    return drive_voltage, load_voltage, series, 1.0


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_double_injection_recovers_the_loop_gain():
    gain = two_pole(1000, 1e3, 1e6)
    assert stability.loop_gain(FREQUENCY, *probes(gain)) == pytest.approx(gain, rel=1e-9)


def test_known_phase_margin_of_a_two_pole_loop():
    # |T| = 1 where (1 + f^2/f1^2)(1 + f^2/f2^2) = A0^2, a quadratic in f^2:
    # A0 = 1000, f1 = 1 kHz, f2 = 1 MHz gives fc = 786.2 kHz and PM = 180 - 89.93 - 38.17 = 51.90 deg.
    gain = two_pole(1000, 1e3, 1e6)
    margin, crossover = stability.phase_margin(FREQUENCY, stability.loop_gain(FREQUENCY, *probes(gain)))
    a, b, c = 1 / (1e3 * 1e6) ** 2, 1 / 1e3 ** 2 + 1 / 1e6 ** 2, 1 - 1000 ** 2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert exact == pytest.approx(786.2e3, rel=1e-3)
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / 1e3) + math.atan(exact / 1e6)), abs=0.1)
    assert margin == pytest.approx(51.90, abs=0.1)


def test_two_integrator_loop_reads_its_lag_past_180_deg():
    # (fa / jf)^2 / (1 + jf/fp) starts just past -180 deg, so its margin is about -atan(0.1) = -5.7 deg.
    gain = (1e6 / (1j * FREQUENCY)) ** 2 / (1 + 1j * FREQUENCY / 10e6)
    margin, crossover = stability.phase_margin(FREQUENCY, gain)
    assert crossover == pytest.approx(0.995e6, rel=1e-2)
    assert margin == pytest.approx(-5.7, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_loops_in_either_order(order):
    loops = [two_pole(1000, 1e3, 10e6), two_pole(1000, 1e3, 1e6)]
    margins = [stability.phase_margin(FREQUENCY, stability.loop_gain(FREQUENCY, *probes(gain)))
               for gain in loops[::order]]
    margin, crossover = stability.worst(margins)
    assert margin == pytest.approx(51.90, abs=0.1)
    assert crossover == pytest.approx(786.2e3, rel=2e-3)


@pytest.mark.parametrize("gain", [two_pole(0.5, 1e3, 1e6), two_pole(1e4, 1e12, 1e13)])
def test_loop_that_never_crosses_unity_fails(gain):
    with pytest.raises(MeasureError):
        stability.phase_margin(FREQUENCY, gain)


def bad_inputs():
    drive, load, series, injected = probes(two_pole(1000, 1e3, 1e6))
    nan = load.copy()
    nan[7] = np.nan
    backwards = FREQUENCY.copy()
    backwards[[3, 4]] = backwards[[4, 3]]
    return {
        "short vector": (FREQUENCY, drive[:-1], load, series, injected),
        "not finite": (FREQUENCY, drive, nan, series, injected),
        "frequency backwards": (backwards, drive, load, series, injected),
        "negative frequency": (-FREQUENCY, drive, load, series, injected),
        "one point": (FREQUENCY[:1], drive[:1], load[:1], series[:1], injected),
        "zero load voltage": (FREQUENCY, drive, np.zeros_like(load), series, injected),
        "all current into the op-amp": (FREQUENCY, drive, load, np.ones_like(series), injected),
    }


@pytest.mark.parametrize("case", sorted(bad_inputs()))
def test_bad_probe_data_fails(case):
    with pytest.raises(MeasureError):
        stability.loop_gain(*bad_inputs()[case])


def test_bad_margins_fail():
    with pytest.raises(MeasureError):
        stability.worst([])
    with pytest.raises(MeasureError):
        stability.worst([(45.0, 1e6), (float("nan"), 1e6)])
    with pytest.raises(MeasureError):
        stability.phase_margin(FREQUENCY, np.zeros_like(FREQUENCY))


# AC DATA FILES
def test_reads_complex_vectors(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 1e3 0.5 -0.25 1e3 1 0\n 2e3 0.4 -0.3 2e3 0.9 0.1\n")
    frequency, vectors = stability.read_ac(path, ["a", "b"])
    assert list(frequency) == [1e3, 2e3]
    assert list(vectors["a"]) == [0.5 - 0.25j, 0.4 - 0.3j]
    assert list(vectors["b"]) == [1 + 0j, 0.9 + 0.1j]


@pytest.mark.parametrize("text", [
    "",
    " 1e3 0.5 -0.25 1e3 1 0\n",
    " 1e3 0.5 -0.25 1e3 1\n 2e3 0.4 -0.3 2e3 0.9 0.1\n",
    " 1e3 0.5 -0.25 1e3 1 0\n 2e3 0.4 x 2e3 0.9 0.1\n",
    " 1e3 0.5 -0.25 1e3 1 0\n 2e3 0.4 nan 2e3 0.9 0.1\n",
    " 1e3 0.5 -0.25 1e3 1 0\n 2e3 0.4 -0.3 3e3 0.9 0.1\n",
])
def test_bad_ac_files_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        stability.read_ac(path, ["a", "b"])


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        stability.read_ac(tmp_path / "absent.dat", ["a"])
