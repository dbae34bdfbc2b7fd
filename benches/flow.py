import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, flow  # noqa: E402
from sandbar.waveform import MeasureError  # noqa: E402

FLOW_HOME = Path("/opt/orfs/flow")
CONFIG = ROOT / "flow/sb_ctrl/config.mk"
STAGE = "ihp-sg13g2/sb_ctrl/base"
CORNERS = ("slow", "fast")


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        raise MeasureError(f"the flow wrote no {path}")
    return path.read_text()


try:
    if not (FLOW_HOME / "Makefile").is_file():
        raise MeasureError(f"no OpenROAD flow in {FLOW_HOME}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # A calling make's flags would reach the flow's own make, so they are dropped.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]

    # SYNTHESIS TO ROUTED LAYOUT
    command.run_logged(make + ["finish"], folder / "flow.log", env=env)
    violations = flow.route_violations(read(work / "logs" / STAGE / "5_2_route.json"))

    # TIMING
    # The flow's final report times the routed layout at both corners under the derate of its SDC. Its text
    # names the corners, and its metrics give the worst slacks, which the text rounds to 10 ps.
    flow.timed_corners(read(work / "reports" / STAGE / "6_finish.rpt"), CORNERS)
    setup, hold = flow.final_slacks(read(work / "logs" / STAGE / "6_report.json"))
except (MeasureError, OSError) as error:
    fail(error)

print(f"route_violations = {violations}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
