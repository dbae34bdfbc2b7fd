import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sandbar import harmonics  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

FREQUENCY = 100e3
CLOCK = 125e-9  # s, the fixture's clock period
WINDOW = 40e-6  # s, the last of the run
F0 = 100e3  # Hz, where the search for the filter's own response starts
Q = 4.0

try:
    time, waves = read(Path(os.environ["SIGNOFF_DIR"]) / "thd.dat", ["output"])
    fit = harmonics.fit(time, waves["output"], FREQUENCY, CLOCK, time[-1] - WINDOW, time[-1], F0, Q)
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"thd: {error}")

print(f"thd_db = {fit.thd_db:.2f}")
for order in range(2, len(fit.amplitudes) + 1):
    print(f"h{order}_db = {fit.level_db(order):.2f}")
print(f"output_vppd = {2 * fit.amplitudes[0]:.4f}")
print(f"window_start_us = {fit.start * 1e6:.3f}")
print(f"window_stop_us = {fit.stop * 1e6:.3f}")
print(f"decay_khz = {fit.decay_frequency / 1e3:.3f}")
print(f"decay_us = {fit.decay_time * 1e6:.3f}")
print(f"decay_mv = {fit.decay_amplitude * 1e3:.3f}")
print(f"residual_uv = {fit.residual * 1e6:.3f}")
