import functools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sandbar import tone
from sandbar.waveform import MeasureError

W = 2 * math.pi * 100e3
ROOT = Path(__file__).resolve().parents[1]
SOURCE = 0.25  # V, half of 0.5 Vppd
RIPPLE = 2.5e-3  # V rms at 8 MHz, as on the whole-circuit output
GAIN = 0.5  # dB at 100 kHz
CLOCK = 125e-9


def peak_for(f0, q, gain=GAIN):
    """Peak gain, negative as the filter inverts, that gives the wanted gain at 100 kHz."""
    return -10 ** (gain / 20) / abs(tone.band_pass(100e3, f0, q))


@functools.lru_cache
def biquad_run(f0, q, peak, stop=20e-6, seed=1):
    """Band-pass biquad driven by a 100 kHz tone from a nonzero state, by RK4 on uneven steps of 0.5 to 2 ns.

    Returns time, source and output (with the 8 MHz ripple), read-only.
    """
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5e-9, 2e-9, int(stop / 0.5e-9)))])
    time = np.append(time[time < stop], stop)
    w0 = 2 * math.pi * f0
    bandwidth = w0 / q

    def slope(t, x, v):
        return v, -w0 * w0 * x - bandwidth * v + SOURCE * math.cos(W * t + 0.4)

    # Nonzero start: 80 mV at the output, and the other state of the same size
    v = 0.08 / (peak * bandwidth)
    x = -v / w0
    velocity = [v]
    for t0, t1 in zip(time[:-1], time[1:]):
        h = t1 - t0
        k1 = slope(t0, x, v)
        k2 = slope(t0 + h / 2, x + h / 2 * k1[0], v + h / 2 * k1[1])
        k3 = slope(t0 + h / 2, x + h / 2 * k2[0], v + h / 2 * k2[1])
        k4 = slope(t1, x + h * k3[0], v + h * k3[1])
        x += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        velocity.append(v)
    output = peak * bandwidth * np.array(velocity) + RIPPLE * math.sqrt(2) * np.sin(2 * math.pi * 8e6 * time + 0.3)
    source = SOURCE * np.cos(W * time + 0.4)
    for wave in (time, source, output):
        wave.flags.writeable = False
    return time, source, output


def standard_run():
    return biquad_run(102e3, 4.75, peak_for(102e3, 4.75))


# BIQUAD FIT
@pytest.mark.parametrize("f0", [98e3, 102e3])
@pytest.mark.parametrize("q", [4.0, 4.75])
def test_biquad_fit_recovers_a_known_filter(f0, q):
    peak = peak_for(f0, q)
    fit = tone.biquad(*biquad_run(f0, q, peak), 100e3, CLOCK, 1e-6)
    response = peak * tone.band_pass(100e3, f0, q)
    assert fit.f0 == pytest.approx(f0, rel=3e-3)
    assert fit.q == pytest.approx(q, rel=0.05)
    assert fit.gain_db == pytest.approx(GAIN, abs=0.05)
    assert tone.wrapped(fit.phase - math.atan2(response.imag, response.real)) == pytest.approx(0, abs=0.01)
    assert fit.residual < 0.02 * RIPPLE


def test_residual_reads_what_the_biquad_cannot_give():
    time, source, output = standard_run()
    fit = tone.biquad(time, source, output + 0.02 * np.cos(2 * math.pi * 500e3 * time), 100e3, CLOCK, 1e-6)
    assert fit.residual == pytest.approx(0.02 / math.sqrt(2), rel=0.05)


def test_biquad_fit_stops_where_told():
    time, source, output = standard_run()
    spoilt = output + np.where(time > 16e-6, 0.05, 0.0)
    assert abs(tone.biquad(time, source, spoilt, 100e3, CLOCK, 1e-6).gain_db - GAIN) > 1
    fit = tone.biquad(time, source, spoilt, 100e3, CLOCK, 1e-6, 16e-6)
    assert fit.f0 == pytest.approx(102e3, rel=3e-3)
    assert fit.gain_db == pytest.approx(GAIN, abs=0.05)


def test_biquad_gain_sees_a_factor_of_two_both_ways():
    time, source, output = standard_run()
    plain = tone.biquad(time, source, output, 100e3, CLOCK, 1e-6).gain_db
    assert tone.biquad(time, source, 2 * output, 100e3, CLOCK, 1e-6).gain_db - plain == pytest.approx(6.0206, abs=0.01)
    assert tone.biquad(time, 2 * source, output, 100e3, CLOCK, 1e-6).gain_db - plain == pytest.approx(-6.0206, abs=0.01)


def test_inverted_output_reads_half_a_turn():
    time, source, output = standard_run()
    plain = tone.biquad(time, source, output, 100e3, CLOCK, 1e-6)
    inverted = tone.biquad(time, source, -output, 100e3, CLOCK, 1e-6)
    assert abs(tone.wrapped(inverted.phase - plain.phase)) == pytest.approx(math.pi, abs=1e-3)
    assert inverted.gain_db == pytest.approx(plain.gain_db, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-6, None), (25e-6, None), (1e-6, 30e-6), (12e-6, 8e-6)])
def test_biquad_window_outside_the_run_fails(start, stop):
    with pytest.raises(MeasureError):
        tone.biquad(*standard_run(), 100e3, CLOCK, start, stop)


def test_biquad_bad_input_fails():
    time, source, output = standard_run()
    broken = output.copy()
    broken[5000] = math.nan
    backwards = time.copy()
    backwards[[5000, 5001]] = backwards[[5001, 5000]]
    for arguments, message in [((time, source, broken), "finite"), ((time, source, output[:-10]), "samples"),
                               ((time, source, []), "samples"), ((backwards, source, output), "increase"),
                               ((time, np.zeros_like(source), output), "source")]:
        with pytest.raises(MeasureError, match=message):
            tone.biquad(*arguments, 100e3, CLOCK, 1e-6)


def test_biquad_without_a_clock_period_fails():
    for period in (0.0, -125e-9, math.nan):
        with pytest.raises(MeasureError, match="period"):
            tone.biquad(*standard_run(), 100e3, period, 1e-6)


def test_biquad_on_the_edge_of_its_search_fails():
    with pytest.raises(MeasureError, match="edge"):
        tone.biquad(*biquad_run(60e3, 4.75, -1.0), 100e3, CLOCK, 1e-6)


# WHOLE-CIRCUIT POST SCRIPT
def phi_wave(time, settled_at, vdd=1.2, period=125e-9, edge=5e-9):
    """8 MHz phi, duty cycle 0.40 before settled_at and 0.50 after, on linear 5 ns edges."""
    duty = np.where(time < settled_at, 0.40, 0.50)
    phase = np.mod(time, period)
    return vdd * np.clip(np.minimum(phase, duty * period + edge - phase) / edge, 0, 1)


def post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(ROOT / "benches/whole_post.py")], env=environment, capture_output=True, text=True)


def post_figures(folder, output):
    time, source, _ = standard_run()
    columns = [time, source, time, output, time, phi_wave(time, 2.5e-6)]
    np.savetxt(folder / "whole.dat", np.column_stack(columns), fmt="%.12e")
    done = post(folder)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(figures) == ["gain_db", "f0_khz", "q", "residual_mv", "q_early", "phi_width_ns", "phi_rise_ns",
                             "phi_fall_ns"]
    return figures


def test_post_starts_after_lock(tmp_path):
    time, _, output = standard_run()
    # The output is spoilt until 2.4 us, so only a start after the lock at 2.5 us reads the filter.
    figures = post_figures(tmp_path, output + np.where(time < 2.4e-6, 0.3, 0.0))
    assert figures["gain_db"] == pytest.approx(GAIN, abs=0.05)
    assert figures["f0_khz"] == pytest.approx(102, rel=3e-3)
    assert figures["q"] == pytest.approx(4.75, rel=0.05)
    assert figures["q_early"] == pytest.approx(4.75, rel=0.05)
    assert figures["residual_mv"] < 0.02 * RIPPLE * 1e3
    assert figures["phi_width_ns"] == pytest.approx(62.5, abs=0.01)
    assert figures["phi_rise_ns"] == pytest.approx(4.0, abs=0.3)
    assert figures["phi_fall_ns"] == pytest.approx(4.0, abs=0.3)


def test_post_early_window_ends_four_us_before_the_run(tmp_path):
    time, _, output = standard_run()
    figures = post_figures(tmp_path, output + np.where(time > 16.5e-6, 0.05, 0.0))
    assert figures["q_early"] == pytest.approx(4.75, rel=0.05)
    assert abs(figures["q"] / 4.75 - 1) > 0.1


@pytest.mark.parametrize("case", [None, "garbled.dat", "short_row.dat"])
def test_post_fails_on_a_missing_or_bad_file(tmp_path, case):
    if case:
        (tmp_path / "whole.dat").write_text((ROOT / "tests/cases" / case).read_text())
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("whole:")
    assert "=" not in done.stdout
