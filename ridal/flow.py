"""Figures of the logic's run through the stock flow."""

import json
import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    """A report that is missing, garbled or inconsistent."""


def report_values(text):
    """The 'ridal_flow: SCOPE NAME = VALUE' lines of the report script, keyed by (scope, name)."""
    values = {}
    for scope, name, value in re.findall(r"^ridal_flow: (\w+) (\w+) = (\S+)\s*$", text, re.M):
        if (scope, name) in values:
            raise FlowError(f"the report gives {scope} {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"the report gives {scope} {name} as {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"the report gives {scope} {name} as {value}")
        values[(scope, name)] = number
    return values


def timing_and_power(text):
    """Worst setup and hold slack over the slow and fast corners in ns, and the typical power in mW."""
    values = report_values(text)
    figures = {}
    for check in CHECKS:
        name = f"{check}_slack_ns"
        missing = [corner for corner in CORNERS if (corner, name) not in values]
        if missing:
            raise FlowError(f"the report gives no {check} slack at {', '.join(missing)}")
        figures[name] = min(values[(corner, name)] for corner in CORNERS)
        for corner in CORNERS:
            figures[f"{corner}_{name}"] = values[(corner, name)]
    if ("typical", "power_mw") not in values:
        raise FlowError("the report gives no typical power")
    power = values[("typical", "power_mw")]
    if power <= 0:
        raise FlowError(f"the report gives a typical power of {power} mW")
    figures["logic_power_mw"] = power
    return figures


def route_violations(drc_text, metrics_text):
    """Violations left by detailed routing, counted in its DRC report and read from its metrics, which must agree."""
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed == 0 and drc_text.strip():
        raise FlowError("the DRC report holds text but no violation entries")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON ({error})") from None
    counted = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise FlowError(f"the routing metrics give no count {DRC_METRIC} ({counted!r})")
    if counted != listed:
        raise FlowError(f"the routing metrics count {counted} violations and the DRC report lists {listed}")
    return listed
