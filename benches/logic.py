import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, logic  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
SOURCES = [
    ROOT / "benches/logic/kit_cells.vlt",
    ROOT / "benches/logic/sb_ctrl_model_tb.sv",
    ROOT / "rtl/sb_ctrl.sv",
    ROOT / "model/sb_filter_model.sv",
    CELLS / "sg13g2_udp.v",
    CELLS / "sg13g2_stdcell.v",
]
PARAMETERS = ROOT / "model/typical.params"
BENCH = "sb_ctrl_model_tb"

# The model's own flags, with a timescale for rtl/sb_ctrl.sv, which sets none.
FLAGS = ["--binary", "-O3", "--timing", "-Wall", "-Wno-BLKSEQ", "-Wno-DECLFILENAME", "-Wno-PINCONNECTEMPTY",
         "--timescale", "1ps/1ps", "--build-jobs", "2"]


def fail(message):
    sys.exit(f"logic: {message}")


try:
    if not shutil.which("verilator"):
        raise MeasureError("verilator is not installed")
    missing = [str(path) for path in SOURCES + [PARAMETERS] if not path.is_file()]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench")
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # BUILD
    command.run_logged(["verilator", *FLAGS, "--top-module", BENCH, "-Mdir", str(objects), "-o", BENCH, *map(str, SOURCES)],
        folder / "build.log", ROOT)

    # RUN
    text = command.run_logged([str(objects / BENCH), f"+params={PARAMETERS}"], folder / "run.log", folder)
    summary = logic.model_bench_summary(text)
except (MeasureError, OSError) as error:
    fail(error)

for line in text.splitlines():
    if line.startswith("FAIL "):
        print(line, file=sys.stderr)
print(f"failures = {summary.failures}")
