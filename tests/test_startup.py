import numpy as np
import pytest

from sandbar import startup
from sandbar.waveform import MeasureError

VDD = 1.2
PERIOD = 125e-9


def run(level_settles, duty_settles, stop=12e-6, ripple=0.03):
    """Common modes that step to 0.45 V at level_settles, with 8 MHz ripple, and phi whose duty cycle
    steps from 0.60 to 0.51 at duty_settles."""
    time = np.arange(0, stop, 0.5e-9)
    level = np.where(time < level_settles, 0.30, 0.45) + ripple * np.sin(2 * np.pi * time / PERIOD)
    phase = (time % PERIOD) / PERIOD
    start = np.floor(time / PERIOD) * PERIOD
    share = np.where(start < duty_settles, 0.60, 0.51)
    phi = np.where(phase < share, VDD, 0.0)
    waves = {name: level for pair in startup.PAIRS for name in pair} | {"phi": phi}
    return time, waves


def test_settling_is_the_later_of_level_and_duty():
    time, waves = run(level_settles=4e-6, duty_settles=7e-6)
    assert startup.settle(time, waves, 2.5e-6, VDD) == pytest.approx(4.5e-6, abs=PERIOD)
    time, waves = run(level_settles=7e-6, duty_settles=4e-6)
    assert startup.settle(time, waves, 2.5e-6, VDD) == pytest.approx(4.5e-6, abs=PERIOD)


def test_switching_ripple_is_not_settling():
    time, waves = run(level_settles=3e-6, duty_settles=3e-6, ripple=0.05)
    assert startup.settle(time, waves, 2.5e-6, VDD) < 1e-6


def test_unsettled_run_fails():
    time, waves = run(level_settles=11e-6, duty_settles=3e-6)
    with pytest.raises(MeasureError):
        startup.settle(time, waves, 2.5e-6, VDD)


def test_undefined_outputs_are_named_in_order():
    time = np.linspace(0, 1e-6, 1001)
    waves = {"bias_on": np.full_like(time, VDD), "run": np.full_like(time, VDD / 2), "ready": np.zeros_like(time)}
    assert startup.undefined(time, waves, ["bias_on", "run", "ready"], VDD) == ["run"]
    waves["ready"] = np.full_like(time, 0.55)
    assert startup.undefined(time, waves, ["ready", "run"], VDD) == ["ready", "run"]
    assert startup.undefined(time, waves, ["bias_on"], VDD) == []


def test_missing_output_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        startup.undefined(time, {"run": np.zeros_like(time)}, ["run", "ready"], VDD)
