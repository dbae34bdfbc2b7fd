import math
import re
from dataclasses import dataclass

from sandbar.waveform import MeasureError

VIEWS = ("rtl", "gate")
OUTPUTS = 3  # bias_on, run and ready at every check
SUMMARY = re.compile(r"RESET SUMMARY (\S+) checks (\d+) unknown (\d+) registers (\d+) known_at_start (\d+)")


@dataclass(frozen=True)
class ResetSummary:
    view: str
    checks: int
    unknown: int
    registers: int
    known_at_start: int


def reset_summary(text):
    """The summary line of one run of the reset testbench."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("RESET SUMMARY")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} reset summary lines in the log, expected exactly one")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"cannot read the reset summary {lines[0]!r}")
    view, *counts = match.groups()
    return ResetSummary(view, *(int(count) for count in counts))


def unknown_outputs(logs, views=VIEWS):
    """Unknown outputs summed over the views, from each view's testbench log."""
    if set(logs) != set(views):
        raise MeasureError(f"reset logs of {sorted(logs)}, expected {sorted(views)}")
    summaries = []
    for view in views:
        summary = reset_summary(logs[view])
        if summary.view != view:
            raise MeasureError(f"the {view} log holds the summary of the {summary.view} view")
        if summary.checks == 0 or summary.registers == 0:
            raise MeasureError(f"{view}: the reset test made no checks")
        if summary.unknown > OUTPUTS * summary.checks:
            raise MeasureError(f"{view}: {summary.unknown} unknown outputs in {summary.checks} checks")
        # A register known before any reset means the view did not start from x, so its checks prove nothing.
        if summary.known_at_start:
            raise MeasureError(f"{view}: {summary.known_at_start} of {summary.registers} registers known at start")
        summaries.append(summary)
    if len({(summary.checks, summary.registers) for summary in summaries}) != 1:
        raise MeasureError("the views made different numbers of checks or hold different numbers of registers")
    return sum(summary.unknown for summary in summaries)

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
