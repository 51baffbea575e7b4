#!/usr/bin/env python3
# ============================================================================
# ctrl_flow_report.py  Figures of the controller's flow run
# ============================================================================
import argparse
import json
import math
import re
import sys

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
TIMING_LINE = re.compile(r"^(setup_endpoints|setup_slack_ns|hold_slack_ns) = (\S+)\s*$", re.M)

# Slack of a design with no timed path comes back as a huge number
NO_PATH_NS = 1.0e6


class ReportError(Exception):
    pass


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its DRC report."""
    if not ROUTE_DONE.search(log_text):
        raise ReportError("route log: detailed routing did not complete")
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("route log: no violation count")
    from_log = int(counts[-1])
    from_report = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if from_report != from_log:
        raise ReportError(f"route log gives {from_log} violations, DRC report {from_report}")
    return from_log


def corner_timing(text, corner):
    """Setup and hold slack of one corner's timing log."""
    found = {}
    for name, value in TIMING_LINE.findall(text):
        if name in found:
            raise ReportError(f"{corner}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{corner}: {name} is not a number: {value}") from None
    for name in ("setup_endpoints", "setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise ReportError(f"{corner}: {name} missing")
    if found["setup_endpoints"] < 1:
        raise ReportError(f"{corner}: no timed endpoint")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(found[name]) or abs(found[name]) >= NO_PATH_NS:
            raise ReportError(f"{corner}: {name} has no path ({found[name]})")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst_slacks(timings):
    """Smallest setup and hold slack over the corners, with their corners."""
    if not timings:
        raise ReportError("no corner timed")
    setup = min(timings.items(), key=lambda item: item[1][0])
    hold = min(timings.items(), key=lambda item: item[1][1])
    return (setup[1][0], setup[0]), (hold[1][1], hold[0])


def cell_usage(report_json):
    """Standard-cell count and area of the final database; fill cells are not counted there."""
    try:
        metrics = json.loads(report_json)
        count = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final report: {error}") from None
    if count < 1 or area <= 0:
        raise ReportError(f"final report: {count} cells, {area} um2")
    return count, area


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--final-report", required=True)
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=LOG")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read(args.route_log), read(args.drc_report))
        timings = {}
        for entry in args.timing:
            corner, separator, path = entry.partition("=")
            if not separator or not corner:
                raise ReportError(f"timing log not given as CORNER=LOG: {entry}")
            timings[corner] = corner_timing(read(path), corner)
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(timings)
        cells, area = cell_usage(read(args.final_report))
    except ReportError as error:
        print(f"ctrl_flow_report: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in timings.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
