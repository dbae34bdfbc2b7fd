import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sandbar import logic
from sandbar.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


def test_sequencer_bench_passes(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "sb_ctrl_tb.vvp"
    sources = [ROOT / "tests/logic/sb_ctrl_tb.sv", ROOT / "rtl/sb_ctrl.sv", CELLS / "sg13g2_udp.v", CELLS / "sg13g2_stdcell.v"]
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", binary, *sources], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "PASS sb_ctrl_tb" in done.stdout
    assert "FAIL" not in done.stdout


# RESET SUMMARY
def reset_log(name):
    return (ROOT / "tests/cases" / f"reset_{name}.log").read_text()


def test_reset_summary_of_known_logs():
    summary = logic.reset_summary(reset_log("rtl"))
    assert (summary.view, summary.checks, summary.unknown, summary.registers, summary.known_at_start) == ("rtl", 624, 3, 39, 0)
    assert logic.unknown_outputs({"rtl": reset_log("rtl"), "gate": reset_log("gate")}) == 8


@pytest.mark.parametrize("name", ["garbled", "stopped"])
def test_unreadable_or_missing_summary_fails(name):
    with pytest.raises(MeasureError):
        logic.reset_summary(reset_log(name))
    with pytest.raises(MeasureError):
        logic.unknown_outputs({"rtl": reset_log("rtl"), "gate": reset_log(name)})


def test_two_summaries_in_one_log_fail():
    with pytest.raises(MeasureError):
        logic.reset_summary(reset_log("rtl") + reset_log("rtl"))


def test_missing_view_fails():
    with pytest.raises(MeasureError):
        logic.unknown_outputs({"rtl": reset_log("rtl")})


def test_log_of_the_other_view_fails():
    with pytest.raises(MeasureError):
        logic.unknown_outputs({"rtl": reset_log("rtl"), "gate": reset_log("rtl")})


def test_registers_known_at_start_fail():
    with pytest.raises(MeasureError):
        logic.unknown_outputs({"rtl": reset_log("rtl"), "gate": reset_log("known_start")})


def test_views_with_different_checks_fail():
    gate = reset_log("gate").replace("checks 624", "checks 312")
    with pytest.raises(MeasureError):
        logic.unknown_outputs({"rtl": reset_log("rtl"), "gate": gate})
