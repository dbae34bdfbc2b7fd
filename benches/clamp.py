import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, terminals  # noqa: E402
from sandbar.waveform import MeasureError, period_means  # noqa: E402

# The first clock edges from the preset states are not a state the circuit can reach, so the
# margins start at SKIP. The inputs stay at their common mode: a tone keeps the input branches'
# nodes moving while disabled, which would read as drift, and adds under 0.2 V to pairs far from the
# supply.
SKIP = 0.2e-6
EN_FALL = 3e-6
EN_RISE = 13e-6
STOP = 17e-6
CLOCK = 125e-9
SETTLED = 0.5e-6  # s, before en rises, over which the disabled circuit must be still
HELD = 1e-9  # s, a pair voltage must last this long to count in the held margin
SHOWN = 5


def fail(message):
    sys.exit(f"clamp: {message}")


def levels_before(time, waves, nodes, end):
    """Each node's mean over the clock period before end, so nodes that follow the clock compare too."""
    return np.array([period_means(time, waves[node], end - CLOCK, 1, CLOCK)[0] for node in nodes])


def circuit(corner, control):
    return f"""* whole circuit near lock, en low from {EN_FALL * 1e6:g} us to {EN_RISE * 1e6:g} us
.include {corner.netlist}
.include {ROOT}/benches/top_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["{ROOT}/build/logic/sb_ctrl_cosim.vvp" "+running"]
.param en_fall={EN_FALL} en_rise={EN_RISE}
.param amplitude=0
.include {corner.header}
.options klu
.control
{control}
.endc
.end
"""


try:
    corner = command.Corner()

    # MOS LIST
    # The expanded listing names every device with its nodes after the levels are flattened, the
    # kit's cells at the logic's ports included.
    command.ngspice(corner.folder, "clamp_listing", circuit(corner, "listing e > clamp_listing.txt\nquit"))
    listing = corner.folder / "clamp_listing.txt"
    if not listing.is_file():
        raise MeasureError(f"no listing in {listing}")
    parts = terminals.devices(listing.read_text(), "xdut.")
    listing.unlink()

    # DISABLE AND RESTART
    nodes = sorted({getattr(part, terminal) for part in parts for terminal in terminals.TERMINALS} - set(terminals.GROUND))
    saves = "\n".join("save " + " ".join(nodes[k:k + 40]) for k in range(0, len(nodes), 40))
    command.ngspice(corner.folder, "clamp", circuit(corner, f"""{saves}
tran 1n {STOP}
set filetype=binary
write clamp.raw"""))
    time, waves = terminals.read_raw(corner.folder / "clamp.raw")
    if time[-1] < STOP * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {STOP:g} s")

    # MARGINS
    windows = {"": (SKIP, STOP), "running_": (SKIP, EN_FALL), "disabled_": (EN_FALL, EN_RISE), "restart_": (EN_RISE, STOP)}
    stresses = {}
    for window, (start, end) in windows.items():
        inside = (time >= start) & (time <= end)
        stresses[window] = terminals.worst(parts, time[inside], {node: waves[node][inside] for node in nodes})
    inside = time >= SKIP
    lasting = terminals.held_worst(parts, time[inside], {node: waves[node][inside] for node in nodes}, HELD)

    # SETTLED WHILE DISABLED
    drifts = np.abs(levels_before(time, waves, nodes, EN_RISE) - levels_before(time, waves, nodes, EN_RISE - SETTLED))
    drifting = nodes[int(np.argmax(drifts))]
except MeasureError as error:
    fail(str(error))


def describe(stress):
    return f"{stress.device}: {stress.volts:.4f} V {'-'.join(stress.pair)} at {stress.time * 1e6:.4f} us"


print(f"{len(parts)} MOS devices, {len(nodes)} terminal nodes; en falls at {EN_FALL * 1e6:g} us and rises at {EN_RISE * 1e6:g} us")
print("Largest terminal pair voltages from", f"{SKIP * 1e6:g} us:")
for stress in stresses[""][:SHOWN]:
    print("  " + describe(stress))
for window, (start, end) in windows.items():
    if window:
        print(f"Largest from {start * 1e6:g} to {end * 1e6:g} us: {describe(stresses[window][0])}")
print(f"Largest held for {HELD * 1e9:g} ns: {describe(lasting)}")
print(f"Largest drift over the last {SETTLED * 1e6:g} us with en low: {drifting}")
for window in windows:
    print(f"{window}terminal_margin_mv = {(corner.vdd - stresses[window][0].volts) * 1e3:.2f}")
print(f"held_margin_mv = {(corner.vdd - lasting.volts) * 1e3:.2f}")
print(f"disabled_drift_mv = {float(np.max(drifts)) * 1e3:.2f}")
