import re
from pathlib import Path

import pytest

from sandbar import units
from sandbar.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def lengths(text, cell):
    body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)[0]
    return {line.split()[0]: re.search(r"\bl=(\S+)", line)[1] for line in body.splitlines() if " l=" in line}


def test_every_resistor_and_phi_switch_is_scaled():
    text = units.for_noise((CASES / "units.spice").read_text(), 0.5)
    four = lengths(text, "sb_sru4")
    assert [four[f"XR{k}"] for k in range(1, 5)] == ["{43.5u/0.500000}"] * 4
    assert [four[f"XM{k}"] for k in range(1, 5)] == ["{1.6u/0.500000}"] * 4
    assert lengths(text, "sb_sru") == {"XR1": "{43.5u/0.500000}", "XM1": "{1.6u/0.500000}", "XM2": "1.6u"}


def test_phib_switch_keeps_its_length():
    text = units.for_noise((CASES / "units.spice").read_text(), 0.51)
    assert lengths(text, "sb_sru4")["XM5"] == "1.6u"
    assert "{43.5u/0.510000}" in text


def test_missing_switch_fails():
    with pytest.raises(MeasureError, match="sb_sru4 has 4 rhigh and 3 phi switches"):
        units.for_noise((CASES / "units_short_switch.spice").read_text(), 0.5)


def test_missing_cell_fails():
    text = (CASES / "units.spice").read_text()
    with pytest.raises(MeasureError, match="no sb_sru4"):
        units.for_noise(text.split(".subckt sb_sru4")[0], 0.5)
    with pytest.raises(MeasureError, match="no sb_sru$"):
        units.for_noise(text.replace(".subckt sb_sru ", ".subckt sb_unit "), 0.5)


def test_duty_cycle_outside_the_period_fails():
    with pytest.raises(MeasureError):
        units.for_noise((CASES / "units.spice").read_text(), 0)
    with pytest.raises(MeasureError):
        units.for_noise((CASES / "units.spice").read_text(), 1.2)
