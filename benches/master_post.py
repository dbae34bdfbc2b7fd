import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sandbar import duty  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

EN_RISES = 200e-9
GUARD = 2e-9

try:
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read(Path(os.environ["SIGNOFF_DIR"]) / "master.dat", ["phi", "vctrl", "level_high", "level_low", "ground_p", "ground_n"])
    starts, duties = duty.periods(time, waves["phi"], vdd)
    final = duty.final_duty(duties)
    settle = duty.settling_time(starts, duties, EN_RISES)
    probe_time, probe = read(Path(os.environ["SIGNOFF_DIR"]) / "tail.dat", ["amplifier_tail"])
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"master: {error}")

tail = time >= starts[-16]
ripple = max(np.ptp(waves["level_high"][tail]), np.ptp(waves["level_low"][tail]))
print(f"duty = {final:.5f}")
print(f"settle_us = {settle * 1e6:.3f}")
print(f"vctrl_v = {np.mean(waves['vctrl'][tail]):.4f}")
print(f"vctrl_ripple_mv = {np.ptp(waves['vctrl'][tail]) * 1e3:.2f}")
ground = (waves["ground_p"][tail] + waves["ground_n"][tail]) / 2
print(f"level_ripple_mv = {ripple * 1e3:.3f}")
print(f"ground_mean_v = {np.mean(ground):.4f}")
print(f"master_tail_v = {np.mean(probe['amplifier_tail'][probe_time >= starts[-16]]):.4f}")
print(f"ground_ripple_mv = {np.ptp(ground) * 1e3:.3f}")

# While phi is high the units conduct, and only then does the virtual grounds' level matter; the
# spikes at the edges come while no unit conducts.
conducting = duty.inside_high(time, waves["phi"], vdd, GUARD) & tail
print(f"ground_conducting_ripple_mv = {np.ptp(ground[conducting[tail]]) * 1e3:.3f}")
