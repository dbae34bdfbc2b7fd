import json
import math
import re

from sandbar.waveform import MeasureError

DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"
RULE = "=" * 74
POWER_SECTION = "finish report_power"


def metrics(text, name):
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the {name} metrics are not JSON: {error}") from None
    if not isinstance(table, dict):
        raise MeasureError(f"the {name} metrics are not a table of figures")
    return table


def route_violations(text):
    """DRC violations left by the detailed router plus nets that break the antenna rule, from its metrics."""
    table = metrics(text, "route")
    total = 0
    for key in (DRC_ERRORS, ANTENNA_NETS):
        value = table.get(key)
        if type(value) is not int or value < 0:
            raise MeasureError(f"the route metrics give no count {key}")
        total += value
    return total


def final_slacks(text):
    """Worst setup and hold slack in ns over the flow's corners, from the metrics of its final report."""
    table = metrics(text, "final report")
    slacks = []
    for key in (SETUP_SLACK, HOLD_SLACK):
        value = table.get(key)
        if type(value) not in (int, float) or not math.isfinite(value):
            raise MeasureError(f"the final report metrics give no slack {key}")
        slacks.append(float(value))
    return tuple(slacks)


def report_sections(text):
    """The flow's text report as {title: body}: each section is a rule of '=', its title, a rule of '-'."""
    sections = {}
    for block in text.split(RULE + "\n")[1:]:
        title, _, rest = block.partition("\n")
        rule, _, body = rest.partition("\n")
        title = title.strip()
        if not title or not re.fullmatch(r"-{10,}", rule.strip()):
            raise MeasureError(f"cannot read the report section after {title!r}")
        if title in sections:
            raise MeasureError(f"the flow's report holds the section {title!r} twice")
        sections[title] = body
    return sections


def timed_corners(text, expected):
    """Check that the flow's final report covers exactly the expected corners, each once."""
    sections = report_sections(text)
    if POWER_SECTION not in sections:
        raise MeasureError(f"the flow's report has no section {POWER_SECTION!r}")
    # The report names its corners only in its power section, one line for each.
    named = re.findall(r"(?m)^Corner: (.*)$", sections[POWER_SECTION])
    if sorted(name.strip() for name in named) != sorted(expected):
        raise MeasureError(f"the flow's report names the corners {named}, expected {list(expected)}")
