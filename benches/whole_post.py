import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sandbar import duty, tone  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

FREQUENCY = 100e3
TONE_AT = 7e-6  # s, the deck's tone_at
LOCKED = 0.002
EARLIER = 4e-6
QUIET = 1e-6  # V, the most the source may move before the tone

try:
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read(Path(os.environ["SIGNOFF_DIR"]) / "whole.dat", ["source", "output", "phi"])

    # The fit takes the filter at rest when the tone starts, and f0 follows D, so the loop must have
    # locked by then, with the duty cycle of phi within 0.2% of its final value.
    if np.max(np.abs(waves["source"][time < TONE_AT])) > QUIET:
        raise MeasureError(f"the source moves before the tone's start at {TONE_AT * 1e6:g} us")
    starts, duties = duty.periods(time, waves["phi"], vdd)
    locked = time[0] + duty.settling_time(starts, duties, time[0], LOCKED)
    if locked > TONE_AT:
        raise MeasureError(f"the loop locks at {locked * 1e6:.2f} us, after the tone's start")

    # The fit averages over whole clock periods, measured on phi, which removes the switching ripple.
    period = (starts[-1] - starts[0]) / (len(starts) - 1)

    rise, fall = duty.edge_times(time, waves["phi"], vdd)

    fit = tone.biquad(time, waves["source"], waves["output"], FREQUENCY, period, TONE_AT)
    early = tone.biquad(time, waves["source"], waves["output"], FREQUENCY, period, TONE_AT, time[-1] - EARLIER)
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"whole: {error}")

print(f"gain_db = {fit.gain_db:.4f}")
print(f"f0_khz = {fit.f0 / 1e3:.3f}")
print(f"q = {fit.q:.3f}")
print(f"residual_mv = {fit.residual * 1e3:.3f}")
print(f"q_early = {early.q:.3f}")
print(f"delay_ns = {fit.delay * 1e9:.2f}")
print(f"locked_us = {locked * 1e6:.3f}")
print(f"phi_width_ns = {duty.final_duty(duties) * period * 1e9:.3f}")
print(f"phi_rise_ns = {rise * 1e9:.3f}")
print(f"phi_fall_ns = {fall * 1e9:.3f}")
