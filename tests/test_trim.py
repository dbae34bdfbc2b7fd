import math
import subprocess
import sys
from pathlib import Path

import pytest

from sandbar import trim
from sandbar.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def phase_for(ratio, q):
    """Band-pass phase (deg) at the test frequency for f0 = ratio times it."""
    return math.degrees(math.atan(q * (ratio - 1 / ratio)))


def ratio_for(code, mid=8, step=0.01):
    """f0(mid) over the test frequency for which the exact code would be code."""
    return 1 / (1 + step * (code - mid))


# FREQUENCY RATIO
@pytest.mark.parametrize("ratio", [0.93, 0.99, 1.0, 1.02, 1.05])
@pytest.mark.parametrize("q", [3.924, 4.75])
def test_frequency_ratio_inverts_the_band_pass_phase(ratio, q):
    assert trim.frequency_ratio(phase_for(ratio, q), q) == pytest.approx(ratio, rel=1e-12)


def test_leading_phase_puts_f0_above_the_test_frequency():
    assert trim.frequency_ratio(5.0, 4.0) > 1
    assert trim.frequency_ratio(-5.0, 4.0) < 1


def test_small_phase_follows_the_slope_at_f0():
    assert trim.frequency_ratio(0.1, 4.0) - 1 == pytest.approx(math.tan(math.radians(0.1)) / 8, rel=1e-3)


@pytest.mark.parametrize("phase, q", [(90.0, 4.0), (-90.0, 4.0), (120.0, 4.0), (math.nan, 4.0), (math.inf, 4.0),
                                      (10.0, 0.0), (10.0, -4.0), (10.0, math.nan), ("ten", 4.0)])
def test_frequency_ratio_refuses_what_no_band_pass_gives(phase, q):
    with pytest.raises(MeasureError):
        trim.frequency_ratio(phase, q)


# TRIM CODE
def test_assumed_q_is_the_transistor_figure():
    assert trim.ASSUMED_Q == 3.924


def test_no_error_keeps_mid_code():
    assert trim.code_for(0.0) == 8


def test_five_percent_high_at_design_q():
    phase = math.degrees(math.atan(4 * (1.05 - 1 / 1.05)))
    assert trim.frequency_ratio(phase, 4.0) == pytest.approx(1.05, rel=1e-12)
    assert trim.code_for(phase, q=4.0) == 3


def test_code_tracks_the_assumed_q():
    # Exact code 3.55 at Q = 4. Q = 3.924 reads a larger error (3.47), Q = 8 about half of it (5.75),
    # and a flipped sign puts it above mid (12.66).
    phase = phase_for(ratio_for(3.55), 4.0)
    assert trim.code_for(phase, q=4.0) == 4
    assert trim.code_for(phase, q=3.924) == 3
    assert trim.code_for(phase) == 3
    assert trim.code_for(phase, q=8.0) == 6
    assert trim.code_for(-phase, q=4.0) == 13


@pytest.mark.parametrize("ratio, below", [(1.03, True), (0.97, False)])
def test_sign_of_the_error_sets_the_side_of_mid(ratio, below):
    code = trim.code_for(phase_for(ratio, trim.ASSUMED_Q))
    assert (code < 8) == below
    assert code != 8


@pytest.mark.parametrize("code", [0, 15])
def test_ends_of_the_range_are_reached(code):
    assert trim.code_for(phase_for(ratio_for(code), trim.ASSUMED_Q)) == code


@pytest.mark.parametrize("code, nearest", [(0.4, 0), (0.6, 1), (14.4, 14), (14.6, 15)])
def test_nearest_code_next_to_the_ends(code, nearest):
    assert trim.code_for(phase_for(ratio_for(code), trim.ASSUMED_Q)) == nearest


@pytest.mark.parametrize("ratio, clamped", [(1.2, 0), (1.09, 0), (0.93, 15), (0.8, 15)])
def test_errors_beyond_the_range_clamp(ratio, clamped):
    assert trim.code_for(phase_for(ratio, trim.ASSUMED_Q)) == clamped


def test_range_and_step_are_parameters():
    phase = phase_for(ratio_for(2, mid=4, step=0.02), 4.0)
    assert trim.code_for(phase, q=4.0, mid=4, step=0.02, codes=8) == 2
    assert trim.code_for(phase_for(0.5, 4.0), q=4.0, mid=4, step=0.02, codes=8) == 7


@pytest.mark.parametrize("arguments", [dict(step=0.0), dict(step=-0.01), dict(mid=16), dict(mid=-1), dict(codes=0)])
def test_impossible_code_range_fails(arguments):
    with pytest.raises(MeasureError):
        trim.code_for(1.0, **arguments)


# MEASUREMENT FILE
def test_reads_the_measured_phase():
    assert trim.read_measurement(CASES / "trim_measurement.txt") == 12.5


@pytest.mark.parametrize("name", ["absent.txt", "trim_no_temperature.txt", "trim_garbled.txt", "trim_duplicate.txt",
                                  "trim_wrong_frequency.txt", "trim_wrong_temperature.txt", "trim_wrong_supply.txt",
                                  "trim_unparsed_value.txt", "trim_unknown_name.txt", "trim_not_finite.txt"])
def test_bad_measurements_fail(name):
    with pytest.raises(MeasureError):
        trim.read_measurement(CASES / name)


# COMMAND
def run(name):
    return subprocess.run([sys.executable, "-m", "sandbar.trim", str(CASES / name)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_code():
    # 12.5 deg at Q = 3.924 reads f0 2.86% high, an exact code of 5.22
    done = run("trim_measurement.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "code = 5\n"


@pytest.mark.parametrize("name", ["absent.txt", "trim_garbled.txt", "trim_wrong_temperature.txt",
                                  "trim_phase_out_of_range.txt"])
def test_command_fails_on_a_bad_measurement(name):
    done = run(name)
    assert done.returncode != 0
    assert "code =" not in done.stdout
    assert done.stderr.startswith("trim: ")
