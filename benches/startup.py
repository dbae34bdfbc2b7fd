import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sandbar import command, duty  # noqa: E402
from sandbar.waveform import MeasureError, period_means, read  # noqa: E402

RAMP = 2e-6
EN_AT = 2.5e-6
STOP = 12e-6
CLOCK = 125e-9
TOLERANCE = 0.02
WINDOW = 2e-6
SIGNALS = {
    "out_p": "v(outp)", "out_n": "v(outn)",
    "lp_p": "v(xdut.xfilter.lp_p)", "lp_n": "v(xdut.xfilter.lp_n)",
    "master_p": "v(xdut.xloop.xmaster.mo_p)", "master_n": "v(xdut.vctrl)",
    "phi": "v(xdut.phi)",
    "bias_on": "v(xdut.xctrl.bias_on_a)", "run": "v(xdut.xctrl.run_a)", "ready": "v(xdut.xctrl.ready_a)",
}
LOGIC = ("bias_on", "run", "ready")


def fail(message):
    sys.exit(f"startup: {message}")


def logic_levels(time, waves, vdd):
    """Each logic output at the end of the run must be at a rail: the bridge puts an unknown at vdd/2."""
    end = time >= time[-1] - 100e-9
    for name in LOGIC:
        level = float(np.mean(waves[name][end]))
        if abs(level - vdd / 2) < 0.4 * vdd:
            fail(f"the logic's {name} is undefined ({level:.3f} V) after the supply ramp: no reset reached the registers")


def settle(time, waves, start, vdd):
    """Latest time after start at which an op-amp output common mode or the duty cycle is still 2% off.

    Each common mode is averaged over whole clock periods first, so its switching ripple does not read as
    settling.
    """
    count = int(time[-1] / CLOCK)
    centres = CLOCK * (np.arange(count) + 0.5)
    times = []
    for plus, minus in (("out_p", "out_n"), ("lp_p", "lp_n"), ("master_p", "master_n")):
        common = period_means(time, (waves[plus] + waves[minus]) / 2, 0.0, count, CLOCK)
        times.append(duty.settle_of_level(centres, common, start, TOLERANCE, WINDOW))
    starts, duties = duty.periods(time, waves["phi"], vdd)
    times.append(duty.settling_time(starts, duties, start, TOLERANCE))
    return max(times)


def run(corner, name, en_tied):
    vectors = " ".join(SIGNALS.values())
    command.ngspice(corner.folder, name, f"""* start-up from every node at zero, en {'tied high' if en_tied else 'low during the ramp'}
.include {corner.netlist}
.include {ROOT}/benches/startup_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["{ROOT}/build/logic/sb_ctrl_cosim.vvp"]
.param en_tied={en_tied}
.include {corner.header}
.control
save {vectors}
tran 1n {STOP} 0 2n
wrdata {name}.dat {vectors}
.endc
.end
""")
    time, waves = read(corner.folder / f"{name}.dat", list(SIGNALS))
    logic_levels(time, waves, corner.vdd)
    return settle(time, waves, RAMP if en_tied else EN_AT, corner.vdd)


try:
    corner = command.Corner()
    en_low = run(corner, "startup_en_low", 0)
    en_high = run(corner, "startup_en_high", 1)
except MeasureError as error:
    fail(str(error))

print(f"settle_en_low_us = {en_low * 1e6:.3f}")
print(f"settle_en_high_us = {en_high * 1e6:.3f}")
print(f"settle_us = {max(en_low, en_high) * 1e6:.3f}")
