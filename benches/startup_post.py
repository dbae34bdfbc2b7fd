import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sandbar import duty  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

NAMES = ["out_p", "out_n", "lp_p", "lp_n", "master_p", "master_n", "phi"]
RAMP = 2e-6
EN_AT = 3e-6
TOLERANCE = 0.02
WINDOW = 2e-6


def settle(path, start, vdd):
    """Latest time after start at which an op-amp output common mode or the duty cycle is still 2% off."""
    time, waves = read(path, NAMES)
    times = []
    for plus, minus in (("out_p", "out_n"), ("lp_p", "lp_n"), ("master_p", "master_n")):
        common = (waves[plus] + waves[minus]) / 2
        times.append(duty.settle_of_level(time, common, start, TOLERANCE, WINDOW))
    starts, duties = duty.periods(time, waves["phi"], vdd)
    times.append(duty.settling_time(starts, duties, start, TOLERANCE))
    return max(times)


try:
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    en_low = settle(folder / "startup_en_low.dat", EN_AT, vdd)
    en_high = settle(folder / "startup_en_high.dat", RAMP, vdd)
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"startup: {error}")

print(f"settle_en_low_us = {en_low * 1e6:.3f}")
print(f"settle_en_high_us = {en_high * 1e6:.3f}")
print(f"settle_us = {max(en_low, en_high) * 1e6:.3f}")
