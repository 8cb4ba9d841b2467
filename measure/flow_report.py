# ============================================================================
# flow_report.py   slack and routing figures from the OpenROAD flow
# ============================================================================
import json
import math
import re

SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"
ROUTE = "detailedroute__route__drc_errors"
ELECTRICAL = {
    "max_slew_violations": "finish__timing__drv__max_slew",
    "max_cap_violations": "finish__timing__drv__max_cap",
    "max_fanout_violations": "finish__timing__drv__max_fanout",
}


class FlowReportError(Exception):
    """A flow report that is missing or gives no figure."""


def metrics(text, source):
    try:
        table = json.loads(text)
    except json.JSONDecodeError as failure:
        raise FlowReportError(f"{source} is not JSON: {failure}") from None
    if not isinstance(table, dict):
        raise FlowReportError(f"{source} holds no metrics")
    return table


def number(table, key, source):
    if key not in table:
        raise FlowReportError(f"{source} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: {key} = {value!r} is not a number")
    return float(value)


def slacks(finish_text, source="6_report.json"):
    """Worst setup and hold slack in ns over every corner of the finished layout."""
    table = metrics(finish_text, source)
    return number(table, SETUP, source), number(table, HOLD, source)


def electrical(finish_text, source="6_report.json"):
    """Pins over Liberty's slew, capacitance and fanout limits in the finished layout."""
    table = metrics(finish_text, source)
    counts = {}
    for name, key in ELECTRICAL.items():
        value = number(table, key, source)
        if value != int(value) or value < 0:
            raise FlowReportError(f"{source}: {key} = {value} is not a count")
        counts[name] = int(value)
    return counts


def route_violations(route_text, drc_text, source="5_2_route.json"):
    """Violations left by the detailed router; its metric and its DRC report must agree."""
    count = number(metrics(route_text, source), ROUTE, source)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{source}: {ROUTE} = {count} is not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != count:
        raise FlowReportError(f"{source} counts {int(count)} violations, the DRC report lists {listed}")
    return int(count)
