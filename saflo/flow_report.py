# ============================================================================
# flow_report.py    Slacks and routing violations of the logic flow
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^worst slack (max|min) +(\S+)$")
ROUTE_COUNT_LINE = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\S+?)\.?$")
DRC_FIELDS = ("violation type:", "srcs:", "bbox =")


class FlowReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def worst_slack(text, check):
    """Worst slack of one check ("max" for setup, "min" for hold) in ns."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowReportError(f"line {number} is not 'worst slack max|min VALUE': {line!r}")
        if match.group(1) != check:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowReportError(f"line {number}: slack '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise FlowReportError(f"line {number}: slack {match.group(2)} is not finite, so no path was timed")
        values.append(value)
    if not values:
        raise FlowReportError(f"no 'worst slack {check}' line")
    if len(values) > 1:
        raise FlowReportError(f"{len(values)} 'worst slack {check}' lines, expected one")
    return values[0]


def corner_slacks(text):
    # A warning from OpenSTA, such as an SDC name that matches nothing, is
    # treated as a failure, since the slacks then miss part of the design.
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("Warning", "Error")):
            raise FlowReportError(f"line {number}: {line.strip()}")
    return worst_slack(text, "max"), worst_slack(text, "min")


def worst_over_corners(texts):
    """Worst setup and hold slack over {corner: report text}, with the corner of each."""
    if not texts:
        raise FlowReportError("no corner report given")
    setup = {}
    hold = {}
    for corner, text in texts.items():
        try:
            setup[corner], hold[corner] = corner_slacks(text)
        except FlowReportError as error:
            raise FlowReportError(f"corner {corner}: {error}") from None
    setup_corner = min(setup, key=setup.get)
    hold_corner = min(hold, key=hold.get)
    return {
        "setup_ns": setup[setup_corner],
        "setup_corner": setup_corner,
        "hold_ns": hold[hold_corner],
        "hold_corner": hold_corner,
        "setup_by_corner": setup,
        "hold_by_corner": hold,
    }


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def drc_violations(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        if not field.startswith(DRC_FIELDS):
            raise FlowReportError(f"DRC report line {number} is not a violation record: {field!r}")
        if field.startswith("violation type:"):
            count += 1
    return count


def logged_violations(text):
    """Violations after the last detailed-routing iteration, from the route log."""
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        if "DRT-0199" not in line:
            continue
        match = ROUTE_COUNT_LINE.search(line.strip())
        if not match or not match.group(1).isdigit():
            raise FlowReportError(f"route log line {number} has no violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError("route log holds no 'Number of violations' line")
    return counts[-1]


def route_violations(drc_text, log_text):
    listed = drc_violations(drc_text)
    logged = logged_violations(log_text)
    if listed != logged:
        raise FlowReportError(f"DRC report lists {listed} violations, the route log counts {logged}")
    return listed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def corner_argument(value):
    corner, separator, path = value.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{value}' is not CORNER=PATH")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_report")
    parser.add_argument("--sta", type=corner_argument, action="append", required=True,
                        metavar="CORNER=LOG", help="OpenSTA log of one corner")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed routing log")
    arguments = parser.parse_args(argv)

    try:
        texts = {corner: read_report(path) for corner, path in arguments.sta}
        if len(texts) != len(arguments.sta):
            raise FlowReportError("a corner is given twice")
        timing = worst_over_corners(texts)
        violations = route_violations(read_report(arguments.drc), read_report(arguments.route_log))
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner in texts:
        print(f"corner {corner}: setup slack {timing['setup_by_corner'][corner]:.4f} ns, "
              f"hold slack {timing['hold_by_corner'][corner]:.4f} ns")
    print(f"setup_slack_ns = {timing['setup_ns']:.4f}")
    print(f"hold_slack_ns = {timing['hold_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
