from pathlib import Path

import pytest

from sandbar import flow
from sandbar.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(case("flow_route.json")) == 4


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_garbled.json"])
def test_route_metrics_missing_or_garbled_fail(name):
    with pytest.raises(MeasureError):
        flow.route_violations(case(name))


@pytest.mark.parametrize("text", [
    "",
    "[]",
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
])
def test_route_metrics_without_counts_fail(text):
    with pytest.raises(MeasureError):
        flow.route_violations(text)


def test_final_slacks_read_setup_then_hold():
    assert flow.final_slacks(case("flow_final.json")) == (123.658, 0.125827)


@pytest.mark.parametrize("name", ["flow_final_no_hold.json", "flow_final_garbled.json"])
def test_final_metrics_missing_or_garbled_fail(name):
    with pytest.raises(MeasureError):
        flow.final_slacks(case(name))


@pytest.mark.parametrize("text", [
    "",
    "[]",
    '{"finish__timing__setup__ws": 123.658, "finish__timing__hold__ws": "0.125827"}',
    '{"finish__timing__setup__ws": 123.658, "finish__timing__hold__ws": NaN}',
    '{"finish__timing__setup__ws": true, "finish__timing__hold__ws": 0.125827}',
    '{"finish__timing__setup__ws": 123.658, "finish__timing__hold__ws": null}',
])
def test_final_metrics_without_slacks_fail(text):
    with pytest.raises(MeasureError):
        flow.final_slacks(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_report_with_both_corners_passes(order):
    flow.timed_corners(case("flow_report.rpt"), order)


def test_report_of_typical_alone_fails():
    with pytest.raises(MeasureError, match="corners"):
        flow.timed_corners(case("flow_report_typical.rpt"), ("slow", "fast"))


def test_report_of_one_corner_fails():
    with pytest.raises(MeasureError, match="corners"):
        flow.timed_corners(case("flow_report.rpt"), ("slow", "fast", "typical"))
    text = case("flow_report.rpt").replace("Corner: fast", "Corner: slow")
    with pytest.raises(MeasureError, match="corners"):
        flow.timed_corners(text, ("slow", "fast"))


def test_report_without_power_section_fails():
    text = case("flow_report.rpt").replace("finish report_power", "finish report_design_area")
    with pytest.raises(MeasureError, match="no section"):
        flow.timed_corners(text, ("slow", "fast"))


def test_garbled_report_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        flow.timed_corners(case("flow_report_garbled.rpt"), ("slow", "fast"))


def test_report_with_a_section_twice_fails():
    text = case("flow_report.rpt")
    with pytest.raises(MeasureError, match="twice"):
        flow.timed_corners(text + text, ("slow", "fast"))
