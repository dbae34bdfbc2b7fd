import os
import re
import subprocess
from pathlib import Path

from sandbar.waveform import MeasureError

ERRORS = re.compile(r"(?m)^(Error|.*Timestep too small|.*aborted)")


class Corner:
    """What the sign-off tool tells a command bench about its run."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the bench's environment is incomplete: {error}") from None


def ngspice(folder, name, text):
    """Write and run one deck in folder; its log sits beside it. Any ngspice error fails."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        raise MeasureError(f"ngspice failed in {name}; see {folder / name}.log")
    return done.stdout


def run_logged(command, log, cwd=None, env=None):
    """Run one program with its output in log and return that output; a non-zero status fails."""
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd, env=env)
    if done.returncode:
        raise MeasureError(f"{Path(command[0]).name} stopped with status {done.returncode}; see {log}")
    return Path(log).read_text()


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def netlist_text(path, root, seen=None):
    """A netlist file with its .include files pulled in, relative paths tried from the file and from root."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasureError(f"cannot read the netlist {path}")
    lines = []
    for line in logical_lines(path.read_text()):
        match = re.match(r"(?i)\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line)
        if match:
            candidates = [Path(match[1]), path.parent / match[1], Path(root) / match[1]]
            found = next((candidate for candidate in candidates if candidate.is_file()), None)
            if found is None:
                raise MeasureError(f"{path}: cannot find the included {match[1]}")
            lines.append(netlist_text(found, root, seen))
        else:
            lines.append(line)
    return "\n".join(lines)
