import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*arguments, environment=None):
    """make -n in the project with its own variables only, since make test runs these tests inside make."""
    base = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    base.pop("PDK", None)
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**base, **(environment or {})})


def kit_root(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    return tmp_path


def test_missing_kit_names_the_path_tried(tmp_path):
    done = dry_run("quick", f"PDK_ROOT={tmp_path}")
    assert done.returncode != 0
    assert f"PDK_ROOT={tmp_path} : no ihp-sg13g2 kit at {tmp_path}/ihp-sg13g2" in done.stderr
    assert done.stdout == ""


def test_missing_kit_stops_the_default_goal(tmp_path):
    done = dry_run(f"PDK_ROOT={tmp_path}")
    assert done.returncode != 0
    assert "no ihp-sg13g2 kit" in done.stderr


def test_other_kit_on_the_command_line_stops(tmp_path):
    root = kit_root(tmp_path)
    done = dry_run("test", f"PDK_ROOT={root}", "PDK=nokit")
    assert done.returncode != 0
    assert "PDK=nokit: this design is drawn in ihp-sg13g2 only" in done.stderr
    assert done.stdout == ""


def test_other_kit_kept_by_make_e_stops(tmp_path):
    root = kit_root(tmp_path)
    done = dry_run("-e", "flow", f"PDK_ROOT={root}", environment={"PDK": "nokit"})
    assert done.returncode != 0
    assert "PDK=nokit: this design is drawn in ihp-sg13g2 only" in done.stderr


def test_environment_kit_gives_way(tmp_path):
    root = kit_root(tmp_path)
    done = dry_run("flow", f"PDK_ROOT={root}", environment={"PDK": "nokit"})
    assert done.returncode == 0, done.stderr
    assert "benches/flow.py" in done.stdout


def test_kit_named_on_the_command_line_runs(tmp_path):
    root = kit_root(tmp_path)
    done = dry_run("flow", f"PDK_ROOT={root}", "PDK=ihp-sg13g2")
    assert done.returncode == 0, done.stderr


def test_clean_needs_no_kit(tmp_path):
    done = dry_run("clean", f"PDK_ROOT={tmp_path}", "PDK=nokit")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "rm -rf build"


def test_clean_with_a_goal_that_needs_the_kit_stops(tmp_path):
    done = dry_run("clean", "quick", f"PDK_ROOT={tmp_path}")
    assert done.returncode != 0
    assert "no ihp-sg13g2 kit" in done.stderr


def test_quick_runs_its_benches_at_tt_without_samples(tmp_path):
    done = dry_run("quick", f"PDK_ROOT={kit_root(tmp_path)}")
    assert done.returncode == 0, done.stderr
    assert "-m pytest -q tests" in done.stdout
    assert "for bench in opamp comp cref track branch latch bias;" in done.stdout
    assert "--corner tt --samples 0" in done.stdout
