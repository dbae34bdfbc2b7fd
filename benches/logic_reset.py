import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import logic  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
BENCH = ROOT / "benches/logic/sb_ctrl_reset.sv"
RTL = ROOT / "rtl/sb_ctrl.sv"
NETLIST = ROOT / "build/logic/sb_ctrl.v"
SOURCES = {"rtl": RTL, "gate": NETLIST}


def fail(message):
    sys.exit(f"logic_reset: {message}")


def run(arguments, log):
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"{Path(arguments[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


# INPUTS
folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_reset"))
folder.mkdir(parents=True, exist_ok=True)
models = [CELLS / "sg13g2_udp.v", CELLS / "sg13g2_stdcell.v"]
for path in [BENCH, RTL, NETLIST, *models]:
    if not path.is_file():
        fail(f"missing {path} (make logic builds the netlist)")

# A netlist older than its sources would test a design that is no longer there.
sources = [RTL, ROOT / "synth/sb_ctrl.ys"]
if NETLIST.stat().st_mtime < max(source.stat().st_mtime for source in sources):
    fail(f"{NETLIST} is older than its sources; run make logic")

# BOTH VIEWS
logs = {}
for view, source in SOURCES.items():
    image = folder / f"sb_ctrl_reset_{view}.vvp"
    compile_log = folder / f"compile_{view}.log"
    run(["iverilog", "-g2012", "-gno-specify", "-s", "sb_ctrl_reset", "-o", str(image), str(BENCH), str(source),
         *map(str, models)], compile_log)

    # Icarus 12 leaves the delayed clock and data of the cells' timing checks undriven, so every kit flop
    # and the clock gate would hold x and the figure would blame the design for the simulator.
    if "will not be driven" in compile_log.read_text():
        fail(f"this iverilog leaves the cell models' delayed signals undriven; see {compile_log}")
    logs[view] = run(["vvp", "-n", str(image), f"+view={view}"], folder / f"run_{view}.log")

try:
    for view in SOURCES:
        summary = logic.reset_summary(logs[view])
        print(f"{view}: {summary.unknown} unknown outputs in {summary.checks} checks of three outputs")
    total = logic.unknown_outputs(logs)
except MeasureError as error:
    fail(str(error))
print(f"unknown_outputs = {total}")
