from pathlib import Path

import numpy as np
import pytest

from sandbar import terminals
from sandbar.terminals import Device
from sandbar.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0.0, 9e-6, 10)


def listing(name):
    return (CASES / name).read_text()


def waves(dip=-0.2, at=6, phi_peak=1.2):
    """vg dips below vss at one sample while the tail sits at the supply; phi peaks at another."""
    vg = np.full_like(TIME, 0.25)
    vg[at] = dip
    phi = np.zeros_like(TIME)
    phi[2] = phi_peak
    return {
        "xdut.vg": vg,
        "xdut.xa.tail": np.full_like(TIME, 1.2),
        "xdut.xa.o1": np.full_like(TIME, 0.6),
        "xdut.x": np.full_like(TIME, 0.25),
        "xdut.phi": phi,
        "vss": np.zeros_like(TIME),
    }


def write_raw(path, names, rows, points=None):
    header = [
        "Title: test", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:",
    ]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_listing_gives_the_devices_in_scope_with_their_nodes():
    parts = terminals.devices(listing("terminals_listing.txt"), "xdut.")
    assert parts == [
        Device("xdut.xa.xm1", "xdut.xa.o1", "xdut.vg", "xdut.xa.tail", "xdut.xa.tail"),
        Device("xdut.xsw", "xdut.x", "xdut.phi", "xdut.vg", "vss"),
    ]


@pytest.mark.parametrize("name", ["terminals_garbled.txt", "terminals_none.txt"])
def test_bad_listing_fails(name):
    with pytest.raises(MeasureError):
        terminals.devices(listing(name), "xdut.")


def test_gate_below_vss_is_the_worst_pair():
    parts = terminals.devices(listing("terminals_listing.txt"), "xdut.")
    stresses = terminals.worst(parts, TIME, waves(), chunk=3)
    assert stresses[0].device == "xdut.xa.xm1"
    assert stresses[0].pair == ("gate", "source")
    assert stresses[0].volts == pytest.approx(1.4)
    assert stresses[0].time == pytest.approx(6e-6)
    assert stresses[1].device == "xdut.xsw"
    assert stresses[1].pair == ("gate", "body")
    assert stresses[1].volts == pytest.approx(1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_stress_wins_in_either_order(reverse):
    parts = terminals.devices(listing("terminals_listing.txt"), "xdut.")
    parts = parts[::-1] if reverse else parts
    switch_worse = terminals.worst(parts, TIME, waves(dip=0.1, phi_peak=1.5))
    assert switch_worse[0].device == "xdut.xsw"
    assert switch_worse[0].volts == pytest.approx(1.5)
    assert switch_worse[0].pair == ("gate", "body")
    amplifier_worse = terminals.worst(parts, TIME, waves(dip=-0.3, phi_peak=1.0))
    assert amplifier_worse[0].device == "xdut.xa.xm1"
    assert amplifier_worse[0].volts == pytest.approx(1.5)


def test_missing_terminal_waveform_fails():
    parts = terminals.devices(listing("terminals_listing.txt"), "xdut.")
    partial = waves()
    del partial["xdut.xa.tail"]
    with pytest.raises(MeasureError):
        terminals.worst(parts, TIME, partial)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(xdut.vg)", "v(vss)"], [[0.0, 0.25, 0.0], [1e-9, -0.1, 0.0], [2e-9, 0.3, 0.0]])
    time, nodes = terminals.read_raw(path)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(nodes["xdut.vg"]) == [0.25, -0.1, 0.3]
    assert set(nodes) == {"xdut.vg", "vss"}


def test_bad_raw_files_fail(tmp_path):
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nNo. Variables: 2\nNo. Points: 2\nValues:\n")
    backwards = tmp_path / "backwards.raw"
    write_raw(backwards, ["time", "v(a)"], [[1e-9, 1.0], [0.0, 2.0]])
    for path in (short, text, backwards, tmp_path / "absent.raw"):
        with pytest.raises(MeasureError):
            terminals.read_raw(path)


def plateau_and_spike(spike_first):
    """1.0 V with a 2 ns plateau at 1.5 V and a 0.1 ns spike to 2.0 V, on a 0.05 ns grid."""
    time = np.arange(0, 20e-9, 0.05e-9)
    values = np.ones_like(time)
    plateau, spike = (12e-9, 4e-9) if spike_first else (4e-9, 12e-9)
    values[(time >= plateau) & (time <= plateau + 2e-9)] = 1.5
    values[np.abs(time - spike) < 0.01e-9] = 2.0
    return time, values, plateau


@pytest.mark.parametrize("spike_first", [False, True])
def test_held_level_ignores_a_short_spike(spike_first):
    time, values, plateau = plateau_and_spike(spike_first)
    volts, start = terminals.held(time, values, 1e-9)
    assert volts == pytest.approx(1.5)
    assert plateau <= start <= plateau + 1e-9
    assert terminals.held(time, values, 3e-9)[0] == pytest.approx(1.0)
    assert terminals.held(time, values, 0.0)[0] == pytest.approx(2.0)


def test_held_longer_than_the_run_fails():
    time, values, _ = plateau_and_spike(False)
    with pytest.raises(MeasureError):
        terminals.held(time, values, 30e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_held_worst_takes_the_plateau_over_the_spike(reverse):
    parts = terminals.devices(listing("terminals_listing.txt"), "xdut.")
    parts = parts[::-1] if reverse else parts
    time, plateau, _ = plateau_and_spike(False)
    _, spike, _ = plateau_and_spike(True)
    spike = np.where(spike == 1.5, 1.0, spike) + 0.1  # 1.1 V with a 0.1 ns spike to 2.1 V
    nodes = {
        "xdut.vg": np.zeros_like(time), "xdut.xa.tail": plateau * 0.9, "xdut.xa.o1": np.zeros_like(time),
        "xdut.x": np.zeros_like(time), "xdut.phi": spike, "vss": np.zeros_like(time),
    }
    assert terminals.worst(parts, time, nodes)[0].device == "xdut.xsw"
    found = terminals.held_worst(parts, time, nodes, 1e-9)
    assert found.device == "xdut.xa.xm1"
    assert found.volts == pytest.approx(1.35)
