"""Readers of the sequencer flow's reports."""

import json
import math
import re

CORNERS = ("slow", "fast")

# Counts of the routed design that are violations
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")

# OpenSTA gives an unconstrained corner a slack of about 1e30 s
LARGEST_SLACK_NS = 1e6

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowReportError(ValueError):
    """A flow report is missing or can't be read."""


def _read(path):
    try:
        with open(path, encoding="utf-8") as report:
            return report.read()
    except OSError as error:
        raise FlowReportError("can't read %s: %s" % (path, error.strerror)) from None
    except UnicodeDecodeError:
        raise FlowReportError("%s is not text" % path) from None


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError("%s: %r is not a number" % (path, text)) from None
    if not math.isfinite(value):
        raise FlowReportError("%s: %r is not finite" % (path, text))
    return value


def worst_slacks(path):
    """Worst of setup and hold slack at each corner, in ns, from timing.rpt."""
    slacks = {}
    corner = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = re.fullmatch(r"Corner: (\w+)", line)
        if found:
            corner = found.group(1)
            if corner in slacks:
                raise FlowReportError("%s:%d: corner %s given twice" % (path, number, corner))
            slacks[corner] = {}
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not found or corner is None:
            raise FlowReportError("%s:%d: unexpected line %r" % (path, number, line))
        check, value = found.group(1), _number(found.group(2), path)
        if check in slacks[corner]:
            raise FlowReportError("%s:%d: %s slack given twice at %s" % (path, number, check, corner))
        if abs(value) > LARGEST_SLACK_NS:
            raise FlowReportError("%s:%d: %s at %s has no constrained path" % (path, number, check, corner))
        slacks[corner][check] = value

    worst = {}
    for corner in CORNERS:
        checks = slacks.get(corner, {})
        if set(checks) != {"max", "min"}:
            raise FlowReportError("%s: corner %s lacks its setup or hold slack" % (path, corner))
        worst[corner] = min(checks.values())
    return worst


def _counts(path, keys):
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError("%s is not JSON: %s" % (path, error)) from None
    if not isinstance(metrics, dict):
        raise FlowReportError("%s holds no metrics" % path)
    total = 0
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowReportError("%s: %s is missing or not a number" % (path, key))
        if value < 0 or value != int(value):
            raise FlowReportError("%s: %s = %r is not a count" % (path, key, value))
        total += int(value)
    return total


def violations(route_path, finish_path):
    """Routing DRC errors, antenna nets and slew, load and fanout violations."""
    return _counts(route_path, ROUTE_COUNTS) + _counts(finish_path, FINISH_COUNTS)


def total_power(path, corner="typ"):
    """Total power in watts from power.rpt, with the corner it was reported at."""
    lines = [line.strip() for line in _read(path).splitlines() if line.strip()]
    if not lines or lines[0] != "Corner: %s" % corner:
        raise FlowReportError("%s: the first line must name the corner %s" % (path, corner))
    if not any(line.endswith("Power (Watts)") for line in lines):
        raise FlowReportError("%s: no power table in watts" % path)

    rows = {}
    for line in lines:
        fields = line.split()
        if fields[0] in POWER_GROUPS:
            if len(fields) != 6 or not re.fullmatch(NUMBER + "%", fields[5]):
                raise FlowReportError("%s: garbled %s row %r" % (path, fields[0], line))
            if fields[0] in rows:
                raise FlowReportError("%s: %s row given twice" % (path, fields[0]))
            rows[fields[0]] = [_number(field, path) for field in fields[1:5]]
    if set(rows) != set(POWER_GROUPS):
        raise FlowReportError("%s: power groups missing: %s"
                              % (path, ", ".join(sorted(set(POWER_GROUPS) - set(rows)))))

    internal, switching, leakage, total = rows["Total"]
    if min(rows["Total"]) < 0 or not math.isclose(internal + switching + leakage, total,
                                                   rel_tol=1e-3):
        raise FlowReportError("%s: the total row does not add up" % path)
    groups = sum(rows[group][3] for group in POWER_GROUPS[:-1])
    if not math.isclose(groups, total, rel_tol=1e-3):
        raise FlowReportError("%s: the groups do not add up to the total" % path)
    return total
