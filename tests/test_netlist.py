import pytest

from sandbar import netlist
from sandbar.waveform import MeasureError

AMPLIFIER_PORTS = "inp inn outp outn vcm ibias vdd vss".split()
AMPLIFIER = [
    "XM1 o1p inp tail tail sg13_lv_pmos w=45u l=1.5u",
    "XM2 o1n inn tail tail sg13_lv_pmos w=45u l=1.5u",
    "XM7P outp ibias vdd vdd sg13_lv_pmos w=64u l=1u",
    "XM7N outn ibias vdd vdd sg13_lv_pmos w=64u l=1u",
    "XM6P outp o1p vss vss sg13_lv_nmos w=36u l=1.5u",
    "XM6N outn o1n vss vss sg13_lv_nmos w=36u l=1.5u",
    "XCCP zp outp cap_cmim w=31u l=35u",
    "XRSP outp cms vss rhigh w=0.5u l=120u",
    "XRSN outn cms vss rhigh w=0.5u l=120u",
]
LEVEL = [
    "*.PININFO vctrl:O",
    "XA vgm_p vgm_n mo_p vctrl vcm ibias vdd vss sb_opamp",
    "XCI1 vgm_p vctrl cap_cmim w=54.1u l=54.1u",
    "XCI2 vgm_n mo_p cap_cmim w=54.1u l=54.1u",
    "XMR1 mo_p runb vctrl vss sg13_lv_nmos w=1u l=0.13u",
    "C7 mo_p vss 1.5f",
]
FIXED = ["vdd", "vss", "ibias", "vcm"]
SENSE = ["xa_cms"]


def flat():
    return netlist.flatten(LEVEL, "XA", AMPLIFIER_PORTS, AMPLIFIER)


def line_of(lines, name):
    return next(line for line in lines if line.split()[0].lower() == name.lower())


def test_flatten_names_inner_nets_as_the_extraction_does():
    lines = flat()
    assert line_of(lines, "Xxa_M1").split()[1:5] == ["xa_o1p", "vgm_p", "xa_tail", "xa_tail"]
    assert line_of(lines, "Xxa_M7P").split()[1:5] == ["mo_p", "ibias", "vdd", "vdd"]
    assert not any(line.split()[0] == "XA" for line in lines)


def test_driving_elements_move_and_the_load_stays():
    lines, moved = netlist.split_outputs(flat(), ["mo_p", "vctrl"], "xa", FIXED, SENSE)
    assert line_of(lines, "Xxa_M6P").split()[1] == "mo_p_drive"
    assert line_of(lines, "Xxa_M7P").split()[1] == "mo_p_drive"
    assert line_of(lines, "Xxa_CCP").split()[2] == "mo_p_drive"
    assert line_of(lines, "Xxa_M6N").split()[1] == "vctrl_drive"
    assert line_of(lines, "XCI2").split()[1:3] == ["vgm_n", "mo_p"]
    assert line_of(lines, "XMR1").split()[1:4] == ["mo_p", "runb", "vctrl"]
    assert moved == {"mo_p": 4, "vctrl": 2}


def test_sense_network_stays_with_the_load():
    lines, _ = netlist.split_outputs(flat(), ["mo_p", "vctrl"], "xa", FIXED, SENSE)
    assert line_of(lines, "Xxa_RSP").split()[1] == "mo_p"
    assert line_of(lines, "Xxa_RSN").split()[1] == "vctrl"


def test_coupling_to_the_other_side_does_not_hide_the_driver():
    coupled = flat() + ["C9 mo_p xa_o1n 0.2f", "C10 vctrl xa_o1p 0.2f", "C11 vctrl xa_zp 0.1f"]
    lines, moved = netlist.split_outputs(coupled, ["mo_p", "vctrl"], "xa", FIXED, SENSE)
    assert line_of(lines, "Xxa_M6P").split()[1] == "mo_p_drive"
    assert line_of(lines, "Xxa_CCP").split()[2] == "mo_p_drive"
    assert line_of(lines, "C9").split()[1] == "mo_p_drive"
    assert moved == {"mo_p": 5, "vctrl": 4}


def test_a_missing_sense_net_fails():
    with pytest.raises(MeasureError):
        netlist.split_outputs(flat(), ["mo_p", "vctrl"], "xa", FIXED, ["xa_cmsense"])


def test_output_order_does_not_change_the_split():
    first, _ = netlist.split_outputs(flat(), ["mo_p", "vctrl"], "xa", FIXED, SENSE)
    second, _ = netlist.split_outputs(flat(), ["vctrl", "mo_p"], "xa", FIXED, SENSE)
    assert first == second


def test_a_missing_output_net_fails():
    with pytest.raises(MeasureError):
        netlist.split_outputs(flat(), ["mo_p", "vout"], "xa", FIXED, SENSE)


def test_an_instance_with_the_wrong_node_count_fails():
    garbled = [line.replace("vdd vss sb_opamp", "vdd sb_opamp") for line in LEVEL]
    with pytest.raises(MeasureError):
        netlist.flatten(garbled, "XA", AMPLIFIER_PORTS, AMPLIFIER)


def test_a_missing_instance_fails():
    with pytest.raises(MeasureError):
        netlist.flatten(LEVEL, "XB", AMPLIFIER_PORTS, AMPLIFIER)
