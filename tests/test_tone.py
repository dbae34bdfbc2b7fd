import cmath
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
REST = 7e-6  # s, when the tone starts, as in the whole-circuit bench


def peak_for(f0, q, gain=GAIN):
    """Peak gain, negative as the filter inverts, that gives the wanted gain at 100 kHz."""
    return -10 ** (gain / 20) / abs(tone.band_pass(100e3, f0, q))


@functools.lru_cache
def biquad_run(f0, q, peak, stop=20e-6, seed=1, rest=REST, steady=False, delay=0.0):
    """Band-pass biquad at rest, driven by a 100 kHz tone from rest, by RK4 on uneven steps of 0.5 to 2 ns.

    With steady, the filter starts in the steady state of a tone that runs from time zero instead. With
    delay, the tone reaches the biquad that much later than the source shows it.
    Returns time, source and output (with the 8 MHz ripple), read-only.
    """
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5e-9, 2e-9, int(stop / 0.5e-9)))])
    time = np.append(time[time < stop], stop)
    w0 = 2 * math.pi * f0
    bandwidth = w0 / q
    start = 0.0 if steady else rest

    def drive(t):
        return SOURCE * math.cos(W * (t - start) + 0.4) if t >= start else 0.0

    def slope(t, x, v):
        return v, -w0 * w0 * x - bandwidth * v + drive(t - delay)

    x = v = 0.0
    if steady:
        state = SOURCE * cmath.exp(0.4j) / (w0 * w0 - W * W + 1j * W * bandwidth)
        x, v = state.real, (1j * W * state).real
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
    source = np.array([drive(t) for t in time])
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
    fit = tone.biquad(*biquad_run(f0, q, peak), 100e3, CLOCK, REST)
    response = peak * tone.band_pass(100e3, f0, q)
    assert fit.f0 == pytest.approx(f0, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=5e-3)
    assert fit.gain_db == pytest.approx(GAIN, abs=0.01)
    assert tone.wrapped(fit.phase - math.atan2(response.imag, response.real)) == pytest.approx(0, abs=0.005)
    assert fit.residual < 0.02 * RIPPLE


def test_biquad_fit_pins_q_from_rest_where_the_steady_state_could_not():
    """From its steady state this filter leaves no natural response but the ripple, and a fit with a free
    initial state read Q = 3.32 on such a run. From rest the same filter is pinned, and the run from the
    steady state, which is not from rest, fails."""
    peak = peak_for(102e3, 3.92)
    with pytest.raises(MeasureError):
        tone.biquad(*biquad_run(102e3, 3.92, peak, steady=True), 100e3, CLOCK, REST)
    fit = tone.biquad(*biquad_run(102e3, 3.92, peak), 100e3, CLOCK, REST)
    early = tone.biquad(*biquad_run(102e3, 3.92, peak), 100e3, CLOCK, REST, 16e-6)
    assert fit.q == pytest.approx(3.92, rel=2e-3)
    assert early.q == pytest.approx(fit.q, rel=0.01)


@pytest.mark.parametrize("delay", [-20e-9, 40e-9])
def test_biquad_fit_finds_the_delay_of_the_tone(delay):
    peak = peak_for(102e3, 4.0)
    fit = tone.biquad(*biquad_run(102e3, 4.0, peak, delay=delay), 100e3, CLOCK, REST)
    assert fit.delay == pytest.approx(delay, abs=3e-9)
    assert fit.q == pytest.approx(4.0, rel=5e-3)
    assert fit.f0 == pytest.approx(102e3, rel=1e-3)
    assert fit.gain_db == pytest.approx(GAIN, abs=0.02)


def test_biquad_fit_takes_out_a_slow_drift():
    time, source, output = standard_run()
    fit = tone.biquad(time, source, output + 1e-3 * time / time[-1], 100e3, CLOCK, REST)
    assert fit.q == pytest.approx(4.75, rel=5e-3)
    assert fit.gain_db == pytest.approx(GAIN, abs=0.01)


def test_residual_reads_what_the_biquad_cannot_give():
    time, source, output = standard_run()
    fit = tone.biquad(time, source, output + 0.02 * np.cos(2 * math.pi * 500e3 * time), 100e3, CLOCK, REST)
    assert fit.residual == pytest.approx(0.02 / math.sqrt(2), rel=0.05)


def test_biquad_fit_stops_where_told():
    time, source, output = standard_run()
    spoilt = output + np.where(time > 16e-6, 0.02, 0.0)
    assert abs(tone.biquad(time, source, spoilt, 100e3, CLOCK, REST).gain_db - GAIN) > 1
    fit = tone.biquad(time, source, spoilt, 100e3, CLOCK, REST, 16e-6)
    assert fit.f0 == pytest.approx(102e3, rel=3e-3)
    assert fit.gain_db == pytest.approx(GAIN, abs=0.05)


def test_biquad_gain_sees_a_factor_of_two_both_ways():
    time, source, output = standard_run()
    plain = tone.biquad(time, source, output, 100e3, CLOCK, REST).gain_db
    assert tone.biquad(time, source, 2 * output, 100e3, CLOCK, REST).gain_db - plain == pytest.approx(6.0206, abs=0.01)
    assert tone.biquad(time, 2 * source, output, 100e3, CLOCK, REST).gain_db - plain == pytest.approx(-6.0206, abs=0.01)


def test_inverted_output_reads_half_a_turn():
    time, source, output = standard_run()
    plain = tone.biquad(time, source, output, 100e3, CLOCK, REST)
    inverted = tone.biquad(time, source, -output, 100e3, CLOCK, REST)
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
            tone.biquad(*arguments, 100e3, CLOCK, REST)


def test_biquad_without_a_clock_period_fails():
    for period in (0.0, -125e-9, math.nan):
        with pytest.raises(MeasureError, match="period"):
            tone.biquad(*standard_run(), 100e3, period, 1e-6)


def test_biquad_on_the_edge_of_its_search_fails():
    with pytest.raises(MeasureError, match="edge"):
        tone.biquad(*biquad_run(60e3, 4.75, -1.0), 100e3, CLOCK, REST)


# WHOLE-CIRCUIT POST SCRIPT
def phi_wave(time, settled_at, vdd=1.2, period=125e-9, edge=5e-9):
    """8 MHz phi, duty cycle 0.40 before settled_at and 0.50 after, on linear 5 ns edges."""
    duty = np.where(time < settled_at, 0.40, 0.50)
    phase = np.mod(time, period)
    return vdd * np.clip(np.minimum(phase, duty * period + edge - phase) / edge, 0, 1)


def post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(ROOT / "benches/whole_post.py")], env=environment, capture_output=True, text=True)


def post_figures(folder, output, settled_at=2.5e-6, source=None):
    time, plain_source, _ = standard_run()
    source = plain_source if source is None else source
    columns = [time, source, time, output, time, phi_wave(time, settled_at)]
    np.savetxt(folder / "whole.dat", np.column_stack(columns), fmt="%.12e")
    done = post(folder)
    if done.returncode:
        return done
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(figures) == ["gain_db", "f0_khz", "q", "residual_mv", "q_early", "delay_ns", "locked_us",
                             "phi_width_ns", "phi_rise_ns", "phi_fall_ns"]
    return figures


def test_post_fits_from_the_tone_start(tmp_path):
    time, _, output = standard_run()
    # The output is spoilt until 6.9 us, before the tone starts at 7 us, which the fit must not read.
    figures = post_figures(tmp_path, output + np.where(time < 6.9e-6, 0.3, 0.0))
    assert figures["gain_db"] == pytest.approx(GAIN, abs=0.01)
    assert figures["f0_khz"] == pytest.approx(102, rel=1e-3)
    assert figures["q"] == pytest.approx(4.75, rel=5e-3)
    assert figures["q_early"] == pytest.approx(4.75, rel=5e-3)
    assert figures["locked_us"] == pytest.approx(2.5, abs=0.13)
    assert figures["residual_mv"] < 0.02 * RIPPLE * 1e3
    assert figures["phi_width_ns"] == pytest.approx(62.5, abs=0.01)
    assert figures["phi_rise_ns"] == pytest.approx(4.0, abs=0.3)
    assert figures["phi_fall_ns"] == pytest.approx(4.0, abs=0.3)


def test_post_early_window_ends_four_us_before_the_run(tmp_path):
    time, _, output = standard_run()
    figures = post_figures(tmp_path, output + np.where(time > 16.5e-6, 0.02, 0.0))
    assert figures["q_early"] == pytest.approx(4.75, rel=5e-3)
    assert abs(figures["f0_khz"] / 102 - 1) > 0.03


def test_post_fails_when_the_loop_locks_after_the_tone(tmp_path):
    time, _, output = standard_run()
    done = post_figures(tmp_path, output, settled_at=7.5e-6)
    assert done.returncode != 0
    assert "after the tone's start" in done.stderr


def test_post_fails_when_the_source_moves_before_the_tone(tmp_path):
    time, source, output = standard_run()
    done = post_figures(tmp_path, output, source=source + np.where(time < REST, 1e-3, 0.0))
    assert done.returncode != 0
    assert "before the tone's start" in done.stderr


@pytest.mark.parametrize("case", [None, "garbled.dat", "short_row.dat"])
def test_post_fails_on_a_missing_or_bad_file(tmp_path, case):
    if case:
        (tmp_path / "whole.dat").write_text((ROOT / "tests/cases" / case).read_text())
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("whole:")
    assert "=" not in done.stdout
