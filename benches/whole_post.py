import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sandbar import duty, tone  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

FREQUENCY = 100e3
EARLIEST = 1e-6
LOCKED = 0.002
EARLIER = 4e-6

try:
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read(Path(os.environ["SIGNOFF_DIR"]) / "whole.dat", ["source", "output", "phi"])

    # The fit holds f0 fixed, and f0 follows D, so it starts at 1 us or later, once the duty cycle of
    # phi stays within 0.2% of its final value. From the 1% point the last of the loop's settling read
    # as Q (4.31 against 4.02 on one slow-corner run).
    starts, duties = duty.periods(time, waves["phi"], vdd)
    start = max(EARLIEST, time[0] + duty.settling_time(starts, duties, time[0], LOCKED))

    # The fit averages over whole clock periods, measured on phi, which removes the switching ripple.
    period = (starts[-1] - starts[0]) / (len(starts) - 1)

    rise, fall = duty.edge_times(time, waves["phi"], vdd)

    fit = tone.biquad(time, waves["source"], waves["output"], FREQUENCY, period, start)
    early = tone.biquad(time, waves["source"], waves["output"], FREQUENCY, period, start, time[-1] - EARLIER)
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"whole: {error}")

print(f"gain_db = {fit.gain_db:.4f}")
print(f"f0_khz = {fit.f0 / 1e3:.3f}")
print(f"q = {fit.q:.3f}")
print(f"residual_mv = {fit.residual * 1e3:.3f}")
print(f"q_early = {early.q:.3f}")
print(f"phi_width_ns = {duty.final_duty(duties) * period * 1e9:.3f}")
print(f"phi_rise_ns = {rise * 1e9:.3f}")
print(f"phi_fall_ns = {fall * 1e9:.3f}")
