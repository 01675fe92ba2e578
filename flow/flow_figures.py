#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.M)

# OpenSTA prints INF, or a huge number, where no path is constrained
LARGEST_SLACK_NS = 1e6

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def worst_slacks(text, name):
    """(setup, hold) worst slack in ns from one corner's OpenSTA report."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{name}: worst slack {kind} is given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst slack {kind} is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
            raise ReportError(f"{name}: worst slack {kind} is {value}, so no path is constrained")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{name}: no 'worst slack {kind}' line")
    if "unconstrained endpoints" in text:
        raise ReportError(f"{name}: the report lists unconstrained endpoints")
    return found["max"], found["min"]


def route_violations(text, name):
    """Detailed-routing DRC violations plus nets that still break the antenna rule, from the route metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{name}: not a table of metrics")
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ReportError(f"{name}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{name}: {key} is {value!r}, not a count")
        total += value
    return total


def figures(timing_paths, route_path):
    if not timing_paths:
        raise ReportError("no timing report")
    setups, holds = [], []
    for path in timing_paths:
        setup, hold = worst_slacks(read(path), path)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds), route_violations(read(route_path), route_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst slacks over the corners and the routing violations")
    parser.add_argument("--timing", nargs="+", required=True, help="one OpenSTA report a corner")
    parser.add_argument("--route", required=True, help="the detailed router's metrics (5_2_route.json)")
    args = parser.parse_args(argv)
    try:
        setup, hold, violations = figures(args.timing, args.route)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
