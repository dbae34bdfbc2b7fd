import os
import shutil
import subprocess
from pathlib import Path

import pytest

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
