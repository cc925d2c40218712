#!/usr/bin/env python3
"""keeprail flow figures"""
import argparse
import json
import math
import re
import sys


class ReportError(Exception):
    """A report that is missing or cannot be read; the flow must fail."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err}") from None


# routing

def route_violations(path):
    """Detailed-routing DRC errors plus antenna-violating nets, from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError:
        raise ReportError(f"{path} is not JSON") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} missing or not a count")
        total += value
    return total


# slack

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def worst_slack(path):
    """Worst of setup and hold slack in ns, from a report_worst_slack log of one corner."""
    text = read_text(path)
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{path}: worst {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ReportError(f"{path}: worst {kind} slack {value!r} is not a number") from None
        if not math.isfinite(found[kind]):
            raise ReportError(f"{path}: worst {kind} slack is {value}, so no path was timed")
    if set(found) != {"max", "min"}:
        raise ReportError(f"{path}: worst setup or hold slack missing")

    # an untimed register or endpoint leaves the figure incomplete
    for warning in ("unclocked register", "unconstrained endpoint", "combinational loop",
                    "no clock", "multiple clocks"):
        if warning in text:
            raise ReportError(f"{path}: check_setup reports {warning}s")
    return found["max"], found["min"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed-routing step")
    parser.add_argument("--slow", required=True, help="slack log at the slow corner")
    parser.add_argument("--fast", required=True, help="slack log at the fast corner")
    args = parser.parse_args()
    try:
        violations = route_violations(args.route)
        slacks = {corner: worst_slack(path) for corner, path in (("slow", args.slow), ("fast", args.fast))}
    except ReportError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
    for corner, (setup, hold) in slacks.items():
        print(f"flow: {corner} corner setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    main()
