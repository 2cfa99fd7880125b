"""Figures of the logic's OpenROAD flow, read from its reports and from our own timing logs."""

import json
import math
import re


class ReportError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.\s*$")
TOOL_ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\]|^Error:|^ERROR:")
UNTIMED = re.compile(r"^Warning: There (?:is|are) \d+ ")

DERATE_KINDS = ("cell_delay", "net_delay")
DERATE_FLAGS = {"-cell_delay", "-net_delay", "-cell_check", "-early", "-late", "-clock", "-data", "-rise", "-fall"}


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError("%s reads %r, not a number" % (what, text))
    value = float(text)
    if not math.isfinite(value):
        raise ReportError("%s reads %r" % (what, text))
    return value


def check_tool_errors(text, what):
    for line in text.splitlines():
        if TOOL_ERROR.match(line.strip()):
            raise ReportError("%s holds an error: %s" % (what, line.strip()))


def worst_slacks(text, what="timing log"):
    """Setup and hold worst slack (ns) from one corner's report_worst_slack lines.

    A check_setup warning (unclocked registers, ports without delays, unconstrained
    endpoints) fails the report, because the worst slack then leaves paths out.
    """
    check_tool_errors(text, what)
    found = {}
    for line in text.splitlines():
        if UNTIMED.match(line.strip()):
            raise ReportError("%s leaves paths untimed: %s" % (what, line.strip()))
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise ReportError("%s gives the %s slack twice" % (what, side))
        found[side] = number(value, "%s, %s slack" % (what, side))
    for side in ("max", "min"):
        if side not in found:
            raise ReportError("%s gives no worst %s slack" % (what, side))
    return found["max"], found["min"]


def worst(values):
    """The smallest of the corners' figures; an empty list is an error, not a pass."""
    values = list(values)
    if not values:
        raise ReportError("no corner was timed")
    return min(values)


def derate_factors(sdc_text):
    """Global derate factors as written back by write_sdc, keyed by (kind, early or late, path, edge).

    A line without -cell_delay or -net_delay holds for both kinds, and one without -clock or
    -data, or -rise or -fall, for both of those. Anything left unset is 1.
    """
    factors = {(kind, side, path, edge): 1.0 for kind in DERATE_KINDS for side in ("early", "late")
               for path in ("clock", "data") for edge in ("rise", "fall")}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = words[1:-1]
        if len(words) < 3 or any(flag not in DERATE_FLAGS for flag in flags):
            raise ReportError("derate line not understood: %s" % line.strip())
        value = number(words[-1], "derate line %r" % line.strip())
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        if len(sides) != 1:
            raise ReportError("derate line names neither or both of -early and -late: %s" % line.strip())
        if "-cell_check" in flags:
            continue
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")] or list(DERATE_KINDS)
        paths = [flag[1:] for flag in flags if flag in ("-clock", "-data")] or ["clock", "data"]
        edges = [flag[1:] for flag in flags if flag in ("-rise", "-fall")] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(kind, sides[0], path, edge)] = value
    return factors


def derate_pct(sdc_text):
    """The derate in percent that holds on every cell and net delay: the least of early and late."""
    factors = derate_factors(sdc_text)
    spans = []
    for (kind, side, path, edge), value in factors.items():
        spans.append((1.0 - value) if side == "early" else (value - 1.0))
    return round(100.0 * min(spans), 6)


def antenna_violations(text, what="antenna check"):
    """Pin violations that check_antennas printed, with its net count as a cross-check."""
    check_tool_errors(text, what)
    found = {}
    for line in text.splitlines():
        match = ANTENNA.match(line.strip())
        if not match:
            continue
        code, count, kind = match.groups()
        if (code == "1") != (kind == "pin"):
            raise ReportError("%s mixes up its antenna lines: %s" % (what, line.strip()))
        if kind in found:
            raise ReportError("%s gives the %s violations twice" % (what, kind))
        found[kind] = int(count)
    for kind in ("pin", "net"):
        if kind not in found:
            raise ReportError("%s gives no antenna %s count" % (what, kind))
    if (found["net"] == 0) != (found["pin"] == 0):
        raise ReportError("%s finds %d nets but %d pins in violation" % (what, found["net"], found["pin"]))
    return found["pin"]


DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^srcs:.*$")
DRC_BOX = re.compile(r"^bbox = \((%s), (%s)\) - \((%s), (%s)\) on Layer \S+$" % ((NUMBER,) * 4))


def drc_violations(text):
    """Violations in the detailed router's DRC report. An empty report holds none."""
    count = 0
    expected = ("type",)
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if DRC_TYPE.match(line) and "type" in expected:
            count += 1
            expected = ("srcs", "bbox")
        elif DRC_SOURCES.match(line) and "srcs" in expected:
            expected = ("bbox",)
        elif DRC_BOX.match(line) and "bbox" in expected:
            expected = ("type",)
        else:
            raise ReportError("DRC report line not understood: %s" % line)
    if expected != ("type",):
        raise ReportError("DRC report ends inside a violation")
    return count


def route_metric_drc(text):
    """The router's own count of DRC violations after its last iteration, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError("route metrics are not JSON: %s" % error)
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError("route metrics have no %s" % key)
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError("route metrics give %s = %r" % (key, value))
    return value


def route_violations(drc_report, route_metrics, antenna_logs):
    """DRC violations of the final route plus the worst antenna count of the final checks.

    The DRC report and the router's metrics must agree, so a report cut short is caught.
    """
    drc = drc_violations(drc_report)
    metric = route_metric_drc(route_metrics)
    if drc != metric:
        raise ReportError("the DRC report lists %d violations but the router counted %d" % (drc, metric))
    antennas = [antenna_violations(text) for text in antenna_logs]
    if not antennas:
        raise ReportError("no antenna check was read")
    return drc + max(antennas)
