import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sandbar import logic
from sandbar.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH_FILES = ["benches/logic.py", "benches/logic/kit_cells.vlt", "benches/logic/sb_ctrl_model_tb.sv",
               "rtl/sb_ctrl.sv", "model/sb_filter_model.sv", "model/typical.params"]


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


# PLANTED BUG
def test_run_half_a_period_early_fails_the_bench(tmp_path):
    for name in BENCH_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "sandbar", tmp_path / "sandbar", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests/logic/run_on_falling_edge.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)

    run = tmp_path / "run"
    done = subprocess.run([sys.executable, "benches/logic.py"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(run)))
    assert done.returncode == 0, done.stderr
    text = (run / "run.log").read_text()
    summary = logic.model_bench_summary(text)
    failures = [line for line in text.splitlines() if line.startswith("FAIL ")]
    assert summary.failures == len(failures) == 5
    assert all("run rose 7.50 periods after bias_on, expected 8" in line for line in failures)
