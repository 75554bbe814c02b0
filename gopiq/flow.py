# ==============================================================================
# flow.py  Violations and derated slack of the routed logic
# ==============================================================================
"""Reads the flow's routing log and reports and the derated timing reports
written by flow/derated_timing.tcl, and prints violations, setup_slack_ns and
hold_slack_ns."""

import argparse
import math
import re
import sys

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type: ", re.MULTILINE)

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
PATH_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)

# The reports carry three decimals, so a path and the worst slack agree to
# within one rounding step of each.
AGREEMENT_NS = 0.002


class FlowReportError(ValueError):
    """Raised when a log or report cannot give its figure."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def route_violations(route_log, drc_report):
    """Return (drc, antenna) from the detailed-routing log and DRC report.

    The last count in the log is the one after the final iteration and any
    antenna repair. The DRC report is empty when clean, so it only raises the
    count, never stands in for the log.
    """
    if not ROUTE_DONE.search(route_log):
        raise FlowReportError("routing log: detailed routing did not complete")
    drc_counts = DRC_COUNT.findall(route_log)
    if not drc_counts:
        raise FlowReportError("routing log: no DRC count")
    antenna_counts = ANTENNA_NETS.findall(route_log)
    if not antenna_counts:
        raise FlowReportError("routing log: no antenna check")
    drc = max(int(drc_counts[-1]), len(DRC_ENTRY.findall(drc_report)))
    return drc, int(antenna_counts[-1])


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def worst_slacks(report, name="timing report"):
    """Return (setup, hold) worst slack in ns of one corner's report."""
    worst = {}
    for kind, value in WORST_SLACK.findall(report):
        if kind in worst:
            raise FlowReportError(f"{name}: two worst {kind} slacks")
        try:
            worst[kind] = float(value)
        except ValueError:
            raise FlowReportError(f"{name}: worst {kind} slack reads {value!r}") from None
        if not math.isfinite(worst[kind]):
            raise FlowReportError(f"{name}: no constrained {kind} path")
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowReportError(f"{name}: no worst {kind} slack")

    # Each reported path must close with its slack, and the worst of them
    # must match the summary line.
    paths = {"max": [], "min": []}
    blocks = report.split("Startpoint:")[1:]
    for block in blocks:
        kinds = PATH_TYPE.findall(block)
        slacks = PATH_SLACK.findall(block)
        if len(kinds) != 1 or len(slacks) != 1:
            raise FlowReportError(f"{name}: a path without its type or slack")
        paths[kinds[0]].append(float(slacks[0][0]))
    for kind in ("max", "min"):
        if not paths[kind]:
            raise FlowReportError(f"{name}: no {kind} path reported")
        if abs(min(paths[kind]) - worst[kind]) > AGREEMENT_NS:
            raise FlowReportError(f"{name}: {kind} paths disagree with the worst slack")
    return worst["max"], worst["min"]


def corner_slacks(paths):
    """Return the worst (setup, hold) over the reports of every corner."""
    if not paths:
        raise FlowReportError("no timing report given")
    slacks = [worst_slacks(read_text(path), path) for path in paths]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("timing", nargs="+", help="derated report of each corner")
    args = parser.parse_args(argv)

    try:
        drc, antenna = route_violations(read_text(args.route_log), read_text(args.drc_report))
        setup, hold = corner_slacks(args.timing)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
