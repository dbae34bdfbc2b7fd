from pathlib import Path

import pytest

from sandbar import logic
from sandbar.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_run_reads_its_summary():
    summary = logic.model_bench_summary(case("logic_bench_pass.log"))
    assert summary == logic.ModelBenchSummary(checks=1438, failures=0, duty=0.50582, lock_us=2.837)


def test_failing_run_counts_its_failures():
    summary = logic.model_bench_summary(case("logic_bench_failures.log"))
    assert (summary.checks, summary.failures) == (1433, 5)
    assert summary.lock_us == 2.962


def test_run_that_ended_early_fails():
    with pytest.raises(MeasureError, match="0 model bench summary lines"):
        logic.model_bench_summary(case("logic_bench_ended_early.log"))


@pytest.mark.parametrize("line", [
    "MODEL BENCH SUMMARY checks 1438 failures x duty 0.50582 lock_us 2.837",
    "MODEL BENCH SUMMARY checks 1438 failures 0 duty nan lock_us 2.837",
    "MODEL BENCH SUMMARY checks 1438 failures 0 duty 0.50582",
    "MODEL BENCH SUMMARY checks 1438 failures 0 duty 0.50582 lock_us 2.837 extra",
    "MODEL BENCH SUMMARY failures 0 checks 1438 duty 0.50582 lock_us 2.837",
])
def test_garbled_summary_fails(line):
    with pytest.raises(MeasureError, match="cannot read"):
        logic.model_bench_summary(line + "\n")


def test_two_summaries_fail():
    text = case("logic_bench_pass.log")
    with pytest.raises(MeasureError, match="2 model bench summary lines"):
        logic.model_bench_summary(text + text)


def test_failures_that_disagree_with_the_listed_ones_fail():
    text = case("logic_bench_failures.log").replace("failures 5", "failures 4")
    with pytest.raises(MeasureError, match="lists 5"):
        logic.model_bench_summary(text)
    with pytest.raises(MeasureError, match="lists 1"):
        logic.model_bench_summary("FAIL at 1.0 ns: run fell\n" + case("logic_bench_pass.log"))


@pytest.mark.parametrize("line", [
    "MODEL BENCH SUMMARY checks 0 failures 0 duty 0.50582 lock_us 2.837",
    "MODEL BENCH SUMMARY checks 3 failures 4 duty 0.50582 lock_us 2.837",
])
def test_impossible_counts_fail(line):
    with pytest.raises(MeasureError):
        logic.model_bench_summary(line + "\n")
