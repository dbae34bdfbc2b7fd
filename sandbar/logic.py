import math
import re
from dataclasses import dataclass

from sandbar.waveform import MeasureError

MODEL_BENCH_TAG = "MODEL BENCH SUMMARY"
DECIMAL = r"[-+]?\d+\.\d+"
MODEL_BENCH_SUMMARY = re.compile(
    rf"{MODEL_BENCH_TAG} checks (\d+) failures (\d+) duty ({DECIMAL}) lock_us ({DECIMAL})")


@dataclass(frozen=True)
class ModelBenchSummary:
    checks: int
    failures: int
    duty: float
    lock_us: float


def model_bench_summary(text):
    """The summary of one run of the sequencer's bench around the model, held against its FAIL lines."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(MODEL_BENCH_TAG)]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} model bench summary lines in the log, expected exactly one")
    match = MODEL_BENCH_SUMMARY.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"cannot read the model bench summary {lines[0]!r}")
    checks, failures = int(match[1]), int(match[2])
    duty, lock_us = float(match[3]), float(match[4])
    if checks == 0:
        raise MeasureError("the model bench made no checks")
    if failures > checks:
        raise MeasureError(f"the model bench gives {failures} failures in {checks} checks")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise MeasureError(f"the model bench counts {failures} failures but lists {listed}")
    if not (math.isfinite(duty) and math.isfinite(lock_us)):
        raise MeasureError("the model bench's duty cycle or lock time is not finite")
    return ModelBenchSummary(checks, failures, duty, lock_us)
