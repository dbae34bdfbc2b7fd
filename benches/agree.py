import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import model  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

try:
    from sandbar import modelrun as run  # noqa: E402

    # EXTRACTED MASTER ON TRANSISTORS
    balance = model.figures(run.run_deck("balance", "benches/balance.sp", [], {"code": run.MID_CODE}), ["duty"])

    # MODEL'S OWN LOOP
    parameters, _ = run.block_parameters("corner", [])
    _, duty = run.run_model("lock", parameters, run.MID_CODE, run.TONE, 0.0, run.LOCK_SETTLE, run.LOCK_WINDOW)
except MeasureError as error:
    sys.exit(f"agree: {error}")

print(f"duty_model = {duty:.5f}")
print(f"duty_master = {balance['duty']:.5f}")
print(f"duty_error_pct = {100 * abs(duty - balance['duty']) / balance['duty']:.3f}")
