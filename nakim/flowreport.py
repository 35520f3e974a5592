# ------------------------------------------------------------------------------
# flowreport.py  slack and routing figures of the sequencer flow
# ------------------------------------------------------------------------------
"""Run after the flow as `python3 -m nakim.flowreport REPORTS LOGS`.

REPORTS and LOGS are the flow's report and log folders of the sequencer.  The
worst slack of each corner comes from 6_corner_slack.rpt, which flow/corners.tcl
writes after the final extraction, and the routing violations from the detailed
router's metrics.  A missing file, section or figure ends the run with an
error, and then no figure is printed.
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^corner (\S+) (\S+)$")
HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


class ReportError(Exception):
    pass


# --- slack --------------------------------------------------------------------

def corner_slacks(text):
    """Worst slack in ns of every path group, for each (corner, check).

    Setup takes in the recovery checks and hold the removal checks, because
    OpenSTA reports them as the group `asynchronous` of the same delay.
    """
    groups = {}
    key = None
    state = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        section = SECTION.match(line)
        if section:
            corner, check = section.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"line {number}: unknown section '{line}'")
            key = (corner, check)
            if key in groups:
                raise ReportError(f"line {number}: section '{line}' repeats")
            groups[key] = []
            state = "header"
        elif key is None:
            raise ReportError(f"line {number}: '{line}' ahead of any section")
        elif state == "header" and HEADER.match(line):
            state = "rule"
        elif state == "rule" and RULE.match(line):
            state = "rows"
        elif state == "rows" and ROW.match(line):
            value = float(ROW.match(line).group(2))
            if not math.isfinite(value):
                raise ReportError(f"line {number}: slack '{line}' is not finite")
            groups[key].append(value)
        else:
            raise ReportError(f"line {number}: cannot read '{line}'")

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = groups.get((corner, check))
            if not values:
                raise ReportError(f"no {check} slack for corner {corner}")
            worst[(corner, check)] = min(values)
    return worst


# --- routing ------------------------------------------------------------------

def route_violations(text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"router metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"router metrics lack {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{ROUTE_KEY} is not a count: {value!r}")
    return value


# --- figures ------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(reports, logs):
    slacks = corner_slacks(read(os.path.join(reports, SLACK_REPORT)))
    lines = []
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    violations = route_violations(read(os.path.join(logs, ROUTE_METRICS)))
    lines.append(f"route_violations = {violations}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m nakim.flowreport REPORTS LOGS")
    try:
        lines = figures(*argv)
    except ReportError as error:
        sys.exit(f"flowreport: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
