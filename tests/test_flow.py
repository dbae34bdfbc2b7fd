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


def test_corner_slacks_read_setup_then_hold():
    assert flow.corner_slacks(case("flow_timing_slow.rpt")) == (123.6166, 0.3014)
    assert flow.corner_slacks(case("flow_timing_fast.rpt")) == (124.4284, -0.0512)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_take_the_worst_corner_of_each(order):
    reports = {corner: case(f"flow_timing_{corner}.rpt") for corner in order}
    assert flow.worst_slacks(reports) == (123.6166, -0.0512)


@pytest.mark.parametrize("name", ["flow_timing_no_hold.rpt", "flow_timing_garbled.rpt"])
def test_timing_report_missing_or_garbled_fails(name):
    with pytest.raises(MeasureError, match="fast"):
        flow.worst_slacks({"slow": case("flow_timing_slow.rpt"), "fast": case(name)})


def test_timing_report_with_a_slack_twice_fails():
    with pytest.raises(MeasureError):
        flow.corner_slacks(case("flow_timing_slow.rpt") + "worst slack min 0.2000\n")


def test_no_corner_fails():
    with pytest.raises(MeasureError):
        flow.worst_slacks({})
