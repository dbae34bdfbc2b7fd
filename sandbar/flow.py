import json
import re

from sandbar.waveform import MeasureError

DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
WORST_SLACK = re.compile(r"(?m)^worst slack (max|min)\b(.*)$")


def route_violations(text):
    """DRC violations left by the detailed router plus nets that break the antenna rule, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError("the route metrics are not a table of figures")
    total = 0
    for key in (DRC_ERRORS, ANTENNA_NETS):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise MeasureError(f"the route metrics give no count {key}")
        total += value
    return total


def corner_slacks(text):
    """Setup and hold slack in ns from one corner's timing report, each given exactly once."""
    found = {}
    for kind, rest in WORST_SLACK.findall(text):
        value = rest.strip()
        if kind in found:
            raise MeasureError(f"the timing report gives the worst {kind} slack twice")
        if not NUMBER.fullmatch(value):
            raise MeasureError(f"cannot read the worst {kind} slack '{value}'")
        found[kind] = float(value)
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise MeasureError(f"the timing report gives no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports, given as {corner: text}."""
    if not reports:
        raise MeasureError("no corner was timed")
    slacks = []
    for corner, text in reports.items():
        try:
            slacks.append(corner_slacks(text))
        except MeasureError as error:
            raise MeasureError(f"{corner}: {error}") from None
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)
