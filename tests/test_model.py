import math
from pathlib import Path

import pytest

from sandbar import model
from sandbar.waveform import MeasureError

UNIT = 12e-6
EDGE_SHARE = 0.004


def branch_lines(duties=(0.4, 0.6), unit=UNIT, edge=EDGE_SHARE, drop=None):
    sizes = {"in": 0.25, "q": 0.25, "2": 1, "3": 1, "ba": 1.25, "bb": 0.75}
    lines = []
    for duty in duties:
        for branch in model.BRANCHES:
            if branch == drop:
                continue
            kind = branch.split("_")[0]
            ground = 0.26 if kind in ("3", "bb") else 0.24
            far = 0.0 if kind in ("ba", "bb") else 0.45
            current = sizes[kind] * unit * (far - ground) * (duty - edge)
            lines.append(f"model_current {duty} {branch} {current:.9e}")
    return "\n".join(lines)


# BRANCH CONDUCTANCES
def test_branch_conductances_known_answer():
    result = model.branch_conductances(branch_lines(), 0.45, 0.24, 0.26)
    assert result["g_2_p"] == pytest.approx(UNIT, rel=1e-6)
    assert result["g_in_n"] == pytest.approx(UNIT / 4, rel=1e-6)
    assert result["g_bb_p"] == pytest.approx(0.75 * UNIT, rel=1e-6)
    assert result["g_ba_n"] == pytest.approx(1.25 * UNIT, rel=1e-6)
    assert result["edge_share"] == pytest.approx(EDGE_SHARE, rel=1e-6)


def test_branch_conductances_follow_the_grounds():
    # integrator B's branches are taken against its own ground, so a swapped ground moves them
    result = model.branch_conductances(branch_lines(), 0.45, 0.26, 0.24)
    assert result["g_3_p"] != pytest.approx(UNIT, rel=1e-3)


def test_branch_conductances_need_two_duties():
    with pytest.raises(MeasureError):
        model.branch_conductances(branch_lines(duties=(0.4,)), 0.45, 0.24, 0.26)


def test_branch_conductances_missing_branch_fails():
    with pytest.raises(MeasureError):
        model.branch_conductances(branch_lines(drop="q_n"), 0.45, 0.24, 0.26)


def test_branch_conductances_garbled_fails():
    with pytest.raises(MeasureError):
        model.branch_conductances(branch_lines() + "\nmodel_current 0.4 2_p", 0.45, 0.24, 0.26)
    with pytest.raises(MeasureError):
        model.branch_conductances(branch_lines().replace("e-", "x-", 1), 0.45, 0.24, 0.26)


def test_branch_conductances_duplicate_fails():
    text = branch_lines()
    with pytest.raises(MeasureError):
        model.branch_conductances(text + "\n" + text.splitlines()[0], 0.45, 0.24, 0.26)


def test_branch_conductances_reversed_current_fails():
    with pytest.raises(MeasureError):
        model.branch_conductances(branch_lines(unit=-UNIT), 0.45, 0.24, 0.26)


# OP-AMP CURVE
def test_transfer_curve_known_answer():
    square, cube = model.transfer_curve(2.0, -1.0)
    assert square == pytest.approx(8e-6)
    assert cube == pytest.approx(3e-6 / (2 * 0.015625))


def test_transfer_curve_swapped_errors_flip_the_cube():
    _, cube = model.transfer_curve(-1.0, 2.0)
    assert cube == pytest.approx(-3e-6 / (2 * 0.015625))


# INTERPOLATION
def test_interpolate_known_answer_in_both_orders():
    points = [(0.1, 3.0), (0.3, 5.0)]
    assert model.interpolate(points, 0.15) == pytest.approx(3.5)
    assert model.interpolate(list(reversed(points)), 0.15) == pytest.approx(3.5)


def test_interpolate_holds_at_the_ends():
    points = [(0.1, 3.0), (0.3, 5.0)]
    assert model.interpolate(points, 0.0) == 3.0
    assert model.interpolate(points, 1.0) == 5.0


def test_interpolate_needs_two_points():
    with pytest.raises(MeasureError):
        model.interpolate([(0.1, 3.0)], 0.1)


# FIGURES AND TAGGED LINES
def test_figures_reads_named_lines():
    text = "noise\nunit_us = 12.77\nmaster_us = 25.774\nother = 3\n"
    assert model.figures(text, ["unit_us", "master_us"]) == {"unit_us": 12.77, "master_us": 25.774}


def test_figures_missing_garbled_and_twice_fail():
    with pytest.raises(MeasureError):
        model.figures("unit_us = 12.77\n", ["unit_us", "master_us"])
    with pytest.raises(MeasureError):
        model.figures("unit_us = 12.7.7\n", ["unit_us"])
    with pytest.raises(MeasureError):
        model.figures("unit_us = nan\n", ["unit_us"])
    with pytest.raises(MeasureError):
        model.figures("unit_us = 1\nunit_us = 2\n", ["unit_us"])


def test_named_values_fail_without_lines():
    with pytest.raises(MeasureError):
        model.named_values("nothing here\n", "model_param")
    with pytest.raises(MeasureError):
        model.named_values("model_param r_lead\n", "model_param")


# CENTRE FREQUENCY AND Q
def biquad_phase(f0, q):
    return lambda f: math.degrees(math.atan(q * (f0 / f - f / f0)))


@pytest.mark.parametrize("start", [95e3, 100e3, 106e3])
def test_centre_frequency_known_answer(start):
    phase = biquad_phase(101.3e3, 3.7)
    assert model.centre_frequency(phase, start) == pytest.approx(101.3e3, rel=1e-5)


def test_quality_known_answer():
    phase = biquad_phase(98.2e3, 4.6)
    assert model.quality(phase, 98.2e3) == pytest.approx(4.6, rel=1e-3)


def test_quality_of_a_reversed_phase_fails():
    phase = biquad_phase(98.2e3, 4.6)
    with pytest.raises(MeasureError):
        model.quality(lambda f: -phase(f), 98.2e3)


def test_centre_frequency_flat_phase_fails():
    with pytest.raises(MeasureError):
        model.centre_frequency(lambda f: 5.0, 100e3)


# MASTER'S INTEGRATING CAPACITOR
NETLIST = """.subckt sb_opamp a b
X1 vgm_p vctrl cap_cmim l=3u w=3u
.ends
.subckt sb_master phi vctrl
X2 ca vss cap_cmim l=2.24u w=2.24u
X3 vgm_p vctrl cap_cmim l=54.1u w=50u
.ends
"""


def test_integrator_geometry_known_answer():
    assert model.integrator_geometry(NETLIST) == (50.0, 54.1)


def test_integrator_geometry_missing_or_doubled_fails():
    with pytest.raises(MeasureError):
        model.integrator_geometry(NETLIST.replace("X3 vgm_p", "X3 vgm_n"))
    with pytest.raises(MeasureError):
        model.integrator_geometry(NETLIST.replace("sb_master", "sb_other"))
    doubled = NETLIST.replace("X3 vgm_p vctrl cap_cmim l=54.1u w=50u", "X3 vgm_p vctrl cap_cmim l=54.1u w=50u\nX4 vctrl vgm_p cap_cmim l=1u w=1u")
    with pytest.raises(MeasureError):
        model.integrator_geometry(doubled)


# DECKS
def test_deck_takes_the_corner(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* title\n.lib cornerMOSlv.lib mos_tt\n.include build/netlist/leaves.spice\n"
                      ".include spice/sb_filter.spice\n.param vdd=1.2\n.control\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
    text = model.deck(source, "/root", header, "/cells.spice", [".temp 27"], {"vg_a": 0.25}, "echo appended")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert "mos_tt" not in text and "leaves.spice" not in text
    assert ".include /root/spice/sb_filter.spice" in lines
    control = lines.index(".control")
    assert lines[control - 4:control] == [".temp -40", ".param vdd=1.08", ".temp 27", ".param vg_a=0.25"]
    assert lines.index("echo appended") == lines.index(".endc") - 1


def test_deck_without_control_or_header_fails(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* title\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(MeasureError):
        model.deck(source, "/root", header, "/cells.spice")
    source.write_text("* title\n.control\n.endc\n")
    with pytest.raises(MeasureError):
        model.deck(source, "/root", tmp_path / "none.spice", "/cells.spice")


def test_write_parameters_refuses_non_finite(tmp_path):
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "p.txt", {"gbw": float("nan")})
    model.write_parameters(tmp_path / "p.txt", {"gbw": 2.67e7})
    assert (tmp_path / "p.txt").read_text() == "gbw 2.670000000000e+07\n"


SAMPLE_HEADER = """* fast sample 3
.lib /kit/cornerMOSlv.lib mos_ff_mismatch
.lib /kit/cornerRES.lib res_bcs_mismatch
.option seed=3 method=gear reltol=1e-4
.temp 105
.param vdd=1.32
"""


def test_nominal_header_drops_mismatch_and_seed():
    nominal = model.nominal_header(SAMPLE_HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_ff\n" in nominal
    assert ".lib /kit/cornerRES.lib res_bcs\n" in nominal
    assert ".option method=gear reltol=1e-4\n" in nominal
    assert "mismatch" not in nominal and "seed" not in nominal and "sample" not in nominal
    assert ".temp 105\n" in nominal and ".param vdd=1.32\n" in nominal


def test_nominal_header_same_for_every_sample_of_a_corner():
    other = SAMPLE_HEADER.replace("sample 3", "sample 4").replace("seed=3", "seed=4")
    assert model.nominal_header(other) == model.nominal_header(SAMPLE_HEADER)
    hot = SAMPLE_HEADER.replace(".temp 105", ".temp 27")
    assert model.nominal_header(hot) != model.nominal_header(SAMPLE_HEADER)


def test_shared_deck_missing_header_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(MeasureError):
        model.run_shared_deck(tmp_path, "track", deck, tmp_path, tmp_path / "none.spice", netlist, tmp_path / "store")


def shared_setup(tmp_path, deck_text="title\n.op\n.control\nop\necho done\n.endc\n.end\n",
                 header_text="* tt\n.temp 27\n.param vdd=1.2\n"):
    """A deck, netlist, header, store and two sample folders for the shared-deck cases."""
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("r1 a 0 1k\nv1 a 0 1\n")
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    return deck, netlist, header, tmp_path / "store", first, second


def test_shared_deck_takes_a_kept_output(tmp_path):
    plain = "* tt sample 3\n.option seed=3 reltol=1e-4\n.temp 27\n.param vdd=1.2\n"
    deck, netlist, header, store, first, second = shared_setup(tmp_path, header_text=plain)
    assert "done" in model.run_shared_deck(first, "track", deck, tmp_path, header, netlist, store)
    kept = Path((first / "track.shared").read_text().strip())
    kept.write_text("master_us = 1.5\n")
    other = tmp_path / "other.spice"
    other.write_text(plain.replace("seed=3", "seed=7"))
    assert model.run_shared_deck(second, "track", deck, tmp_path, other, netlist, store) == "master_us = 1.5\n"
    assert not (second / "track.sp").exists()


def test_shared_deck_reruns_when_an_included_file_changes(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text("r2 a 0 2k\n")
    deck, netlist, header, store, first, second = shared_setup(
        tmp_path, f"title\n.include {source}\n.control\nop\necho done\n.endc\n.end\n")
    model.run_shared_deck(first, "track", deck, tmp_path, header, netlist, store)
    source.write_text("r2 a 0 3k\n")
    model.run_shared_deck(second, "track", deck, tmp_path, header, netlist, store)
    assert (first / "track.shared").read_text() != (second / "track.shared").read_text()
    assert (second / "track.sp").exists()


def curve_lines(far=0.45, lin=-0.03, curve=0.2, base=1e-5, count=5):
    lines = []
    for k in range(count):
        x = 0.075 * (k - 2)
        lines.append(f"model_curve {far + x:.4f} {base * (1 + lin * x + curve * x * x):.9e} "
                     f"{base / 4 * (1 + 2 * lin * x - curve * x * x):.9e}")
    return "\n".join(lines)


def test_branch_curvature_known_answer():
    result = model.branch_curvature(curve_lines(), 0.45)
    assert result["lin_unit"] == pytest.approx(-0.03, rel=1e-4)
    assert result["curve_unit"] == pytest.approx(0.2, rel=1e-4)
    assert result["lin_four"] == pytest.approx(-0.06, rel=1e-4)
    assert result["curve_four"] == pytest.approx(-0.2, rel=1e-4)


def test_branch_curvature_is_taken_about_the_far_level():
    result = model.branch_curvature(curve_lines(far=0.50), 0.45)
    assert result["lin_unit"] != pytest.approx(-0.03, rel=1e-2)


def test_branch_curvature_needs_five_levels_and_numbers():
    with pytest.raises(MeasureError):
        model.branch_curvature(curve_lines(count=4), 0.45)
    with pytest.raises(MeasureError):
        model.branch_curvature(curve_lines() + "\nmodel_curve 0.5 x 1e-6", 0.45)
    with pytest.raises(MeasureError):
        model.branch_curvature("", 0.45)


def test_shared_deck_held_by_another_sample(tmp_path):
    import fcntl

    deck, netlist, header, store, first, second = shared_setup(tmp_path)
    assert "done" in model.run_shared_deck(first, "track", deck, tmp_path, header, netlist, store)
    kept = Path((first / "track.shared").read_text().strip())
    kept.unlink()
    with open(kept.with_suffix(".lock"), "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX)
        assert model.run_shared_deck(second, "track", deck, tmp_path, header, netlist, store, wait=False) is None
    assert "done" in model.run_shared_deck(second, "track", deck, tmp_path, header, netlist, store, wait=False)
