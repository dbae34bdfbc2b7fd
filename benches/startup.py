import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, startup  # noqa: E402
from sandbar.waveform import MeasureError, read  # noqa: E402

RAMP = 2e-6
EN_AT = 2.5e-6
STOP = 10.5e-6
SIGNALS = {
    "out_p": "v(outp)", "out_n": "v(outn)",
    "lp_p": "v(xdut.xfilter.lp_p)", "lp_n": "v(xdut.xfilter.lp_n)",
    "master_p": "v(xdut.xloop.xmaster.mo_p)", "master_n": "v(xdut.vctrl)",
    "phi": "v(xdut.phi)",
    "bias_on": "v(xdut.xctrl.bias_on_a)", "run": "v(xdut.xctrl.run_a)", "ready": "v(xdut.xctrl.ready_a)",
}
LOGIC = ("bias_on", "run", "ready")
SKEWED = ("sf", "fs")


def fail(message):
    sys.exit(f"startup: {message}")


def run(corner, name, en_tied):
    vectors = " ".join(SIGNALS.values())
    command.ngspice(corner.folder, name, f"""* start-up from every node at zero, en {'tied high' if en_tied else 'low during the ramp'}
.include {corner.netlist}
.include {ROOT}/benches/startup_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["{ROOT}/build/logic/sb_ctrl_cosim.vvp"]
.param en_tied={en_tied}
.include {corner.header}
.options klu
.control
save {vectors}
tran 1n {STOP}
wrdata {name}.dat {vectors}
.endc
.end
""")
    time, waves = read(corner.folder / f"{name}.dat", list(SIGNALS))
    unknown = startup.undefined(time, waves, LOGIC, corner.vdd)
    if unknown:
        raise MeasureError(f"{', '.join(unknown)} undefined after the supply ramp in {name}: no reset reached the registers")
    return startup.settle(time, waves, RAMP if en_tied else EN_AT, corner.vdd)


# At the skewed corners only the power-on reset's release is new, and with en tied high it alone
# clears the logic, so the deck with en low through the ramp runs at the other corners only.
try:
    corner = command.Corner()
    settled = {"en_high": run(corner, "startup_en_high", 1)}
    if os.environ.get("SIGNOFF_PROCESS") not in SKEWED:
        settled["en_low"] = run(corner, "startup_en_low", 0)
except MeasureError as error:
    fail(str(error))

for case, value in settled.items():
    print(f"settle_{case}_us = {value * 1e6:.3f}")
print(f"settle_us = {max(settled.values()) * 1e6:.3f}")
