import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.08, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.32, temp=105, res="bcs", cap="bcs", hbt="bcs"),
}
BENCHES = {
    "whole": dict(deck="benches/whole.sp", post="benches/whole_post.py"),
    "master": dict(deck="benches/master.sp", post="benches/master_post.py"),
    "supply": dict(deck="benches/supply.sp"),
    "latch": dict(deck="benches/latch.sp"),
    "opamp": dict(deck="benches/opamp.sp"),
    "bias": dict(deck="benches/bias.sp"),
    "startup": dict(deck="benches/startup.sp", post="benches/startup_post.py"),
    "noise": dict(command="python3 benches/noise.py"),
    "stability": dict(command="python3 benches/stability.py"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def header(corner):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    c = CORNERS[corner]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{c['process']}", f".lib {models}/cornerMOShv.lib mos_{c['process']}",
             f".lib {models}/cornerRES.lib res_{c['res']}", f".lib {models}/cornerCAP.lib cap_{c['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{c['process'] if c['process'] != 'tt' else 'tt'}",
             ".option seed=1 method=gear reltol=1e-4 rshunt=1e12", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi),
             f"setcs sourcepath = ( $sourcepath '{ROOT}' '{stdcells}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_body(path, values):
    """The deck without its title and model lines. The last .param wins, so the corner's values go at the end."""
    lines = Path(path).read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*\.lib\s", line)]
    return "\n".join(kept + [f".param {name}={value}" for name, value in values.items()]) + "\n"


def run(bench, corner, out, values):
    out.mkdir(parents=True, exist_ok=True)
    spiceinit(out)
    (out / "header.spice").write_text(header(corner))
    environment = os.environ | {"SIGNOFF_DIR": str(out), "SIGNOFF_HEADER": str(out / "header.spice"),
                                "SIGNOFF_NETLIST": str(ROOT / "build/netlist/leaves.spice"), "SIGNOFF_CORNER": corner,
                                "SPICE_USERINIT_DIR": str(out), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    environment |= {f"SIGNOFF_{key.upper()}": str(value) for key, value in CORNERS[corner].items()}
    environment |= {f"SIGNOFF_{key.upper()}": str(value) for key, value in values.items()}
    settings = BENCHES[bench]
    figures = []
    if "deck" in settings:
        deck = out / f"{bench}.sp"
        deck.write_text(f"* {bench} at {corner}\n.include header.spice\n" + deck_body(ROOT / settings["deck"], {"vdd": CORNERS[corner]["vdd"]} | values) + ".end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=out, env=environment, capture_output=True, text=True)
        (out / f"{bench}.log").write_text(done.stdout + done.stderr)
        if done.returncode or re.search(r"(?m)^(Error|.*Timestep too small|.*simulation\(s\) aborted)", done.stdout + done.stderr):
            sys.exit(f"{bench}: ngspice failed at {corner}; see {out / (bench + '.log')}")
        figures += [line for line in done.stdout.splitlines() if FIGURE.match(line) and "failed" not in line]
    if "post" in settings or "command" in settings:
        command = settings.get("command") or f"{sys.executable} {settings['post']}"
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment, capture_output=True, text=True)
        (out / f"{bench}.post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            sys.exit(f"{bench}: {done.stderr.strip() or 'post script failed'}")
        figures += [line for line in done.stdout.splitlines() if FIGURE.match(line)]
    for line in figures:
        print(f"{bench}.{line.strip()}")


def main():
    parser = argparse.ArgumentParser(description="Run one bench at one corner, outside sign-off.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a .param of the deck")
    arguments = parser.parse_args()
    values = dict(item.split("=", 1) for item in arguments.set)
    run(arguments.bench, arguments.corner, arguments.out or ROOT / "build/sim" / arguments.corner, values)


if __name__ == "__main__":
    main()
