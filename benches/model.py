import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import spectrum, trim  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

try:
    from sandbar import modelrun as run  # noqa: E402

    # PARAMETERS AT THE CORNER AND AT THE TRIM CONDITIONS
    # The comparator's delay and ramp place vctrl, not the locked duty cycle, so the trim
    # conditions take them from the corner.
    corner_parameters, comparator = run.block_parameters("corner", [])
    if run.at_trim_conditions():
        trim_parameters = corner_parameters
    else:
        trim_parameters, _ = run.block_parameters("trim", run.TRIM_SETTINGS, comparator)

    # BEFORE TRIM
    before, quality_before = run.centre("before", corner_parameters, run.MID_CODE, run.TONE)
    print(f"f0_before_trim_khz = {before / 1e3:.4f}")
    print(f"q_before_trim = {quality_before:.4f}")

    # TRIM
    # The tester's one measurement: the phase at 100 kHz, mid code, 27 C and 1.2 V. A part that the
    # procedure refuses prints its figures before trim and none after, so the rows after trim fail.
    _, trim_phase, _ = run.response("trim_phase", trim_parameters, run.MID_CODE, run.TONE)
    measurement = run.FOLDER / "trim_measurement.txt"
    measurement.write_text(f"phase_deg = {trim_phase:.6f}\nfrequency_hz = {run.TONE:.0f}\ntemp_c = 27\nvdd_v = 1.2\n")
    try:
        code = trim.code_for(trim.read_measurement(measurement))
    except MeasureError as refusal:
        print(f"trim refused the part: {refusal}")
        sys.exit(0)

    # AFTER TRIM
    after, _ = run.centre("after", corner_parameters, code, before * trim.read_table()[code])
    gain_db, _, duty = run.response("gain", corner_parameters, code, run.TONE)
    (time, vin, vout), _ = run.run_model("thd", corner_parameters, code, run.TONE,
                                         run.OUTPUT_SWING / 10 ** (gain_db / 20), run.THD_SETTLE, run.THD_WINDOW)
    amplitude, _ = spectrum.tone(time, vout, run.TONE)
    thd_db = spectrum.thd_db(time, vout, run.TONE)
    if not math.isfinite(thd_db):
        raise MeasureError(f"the THD came out as {thd_db}")
except MeasureError as error:
    sys.exit(f"model: {error}")

print(f"trim_code = {code}")
print(f"f0_after_trim_khz = {after / 1e3:.4f}")
print(f"gain_db = {gain_db:.4f}")
print(f"thd_db = {thd_db:.2f}")
print(f"thd_output_vppd = {2 * amplitude:.4f}")
print(f"duty = {duty:.5f}")
