"""Figures of the stock flow's final reports: violations and the worst slack over the corners."""
import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def last_count(log, pattern, what):
    counts = re.findall(pattern, log, re.M)
    if not counts:
        raise ReportError(f"route log has no {what} summary")
    return int(counts[-1])


# VIOLATIONS
# Each report has one entry for each violation (a DRC marker, an antenna net) and is empty when
# clean, so its count is checked against the last summary in the route log.
def counted_violations(report, route_log, entry, summary, what):
    entries = len(re.findall(entry, report, re.M))
    if report.strip() and entries == 0:
        raise ReportError(f"{what} report has text but no violation entries")
    logged = last_count(route_log, summary, what)
    if entries != logged:
        raise ReportError(f"{what} report lists {entries} violations, route log {logged}")
    return entries


def drc_violations(report, route_log):
    return counted_violations(report, route_log, r"^\s*violation type:",
                              r"Number of violations = (\d+)\.", "DRC")


def antenna_violations(report, route_log):
    return counted_violations(report, route_log, r"^Net\b", r"Found (\d+) net violations",
                              "antenna")


# SLACK
# One line for each corner, as slack.tcl prints it: "slack CORNER setup_ns X hold_ns Y".
def corner_slacks(log):
    slacks = {}
    for line in log.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) setup_ns (\S+) hold_ns (\S+)", line.strip())
        if not match:
            raise ReportError(f"slack line not understood: {line!r}")
        corner = match.group(1)
        if corner in slacks:
            raise ReportError(f"corner {corner} timed twice")
        try:
            values = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise ReportError(f"slack line not understood: {line!r}")
        # An unconstrained corner reports a slack of 1e30 or so.
        if not all(math.isfinite(v) and abs(v) < 1e6 for v in values):
            raise ReportError(f"corner {corner} has no constrained path: {line!r}")
        slacks[corner] = values
    missing = [c for c in CORNERS if c not in slacks]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[c][0] for c in CORNERS)
    hold = min(slacks[c][1] for c in CORNERS)
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed routing DRC report")
    parser.add_argument("--antenna", required=True, help="antenna report after routing")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--slack", required=True, help="log of slack.tcl")
    args = parser.parse_args(argv)

    try:
        route_log = read(args.route_log)
        violations = (drc_violations(read(args.drc), route_log)
                      + antenna_violations(read(args.antenna), route_log))
        slacks = corner_slacks(read(args.slack))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns",
              file=sys.stderr)
    setup, hold = worst_slacks(slacks)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
