import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sandbar import tone  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

FREQUENCY = 100e3
QUALITY = 4.0


def centre_frequency(phase):
    """f0 of a band-pass of the design's Q from its phase at the tone: tan(phase) = Q (f0/f - f/f0)."""
    slope = math.tan(phase) / QUALITY
    return FREQUENCY * (slope + math.sqrt(slope * slope + 4)) / 2
WINDOW = (10e-6, 20e-6)

try:
    time, waves = read(Path(os.environ["SIGNOFF_DIR"]) / "whole.dat", ["source", "output"])
    source, source_phase = tone.tone(time, waves["source"], FREQUENCY, *WINDOW)
    output, output_phase, natural, quality = tone.tone_with_ringing(time, waves["output"], FREQUENCY, *WINDOW)
except MeasureError as error:
    sys.exit(f"whole: {error}")

print(f"gain_db = {tone.gain_db(output, source):.4f}")
phase = tone.wrapped(output_phase - source_phase)
if abs(phase) >= math.pi / 2:
    sys.exit(f"whole: the output is {math.degrees(phase):.1f} deg from the source, not a band-pass near its centre")
print(f"phase_deg = {math.degrees(phase):.3f}")
print(f"f0_khz = {centre_frequency(phase) / 1e3:.3f}")
print(f"ringing_khz = {natural / 1e3:.3f}")
print(f"ringing_q = {quality:.3f}")
