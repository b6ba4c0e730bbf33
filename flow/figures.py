"""Sequencer flow figures from the per-corner timing reports and the router's metrics."""

import argparse
import json
import math
import re
import sys

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FigureError(Exception):
    """A report that does not give its figure."""


def only_match(pattern, text, what):
    """The one match of a pattern in a report, or an error naming what is missing."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"expected one {what} line, found {len(found)}")
    return found[0]


def read_corner(text, corner):
    """Setup and hold slack in ns from one corner's report."""
    if only_match(r"^corner (\S+)$", text, "corner") != corner:
        raise FigureError(f"the report is not of corner {corner}")

    # Require parasitics on every driver
    for kind in ("unannotated", "partially unannotated"):
        count = only_match(rf"^Found (\d+) {kind} drivers\.$", text, f"{kind} drivers")
        if int(count) != 0:
            raise FigureError(f"{count} {kind} drivers at corner {corner}: the SPEF does not cover the design")

    # Read the worst slacks
    slacks = []
    for check in ("max", "min"):
        value = float(only_match(rf"^worst slack {check} {NUMBER}$", text, f"worst slack {check}"))
        if not math.isfinite(value):
            raise FigureError(f"worst slack {check} at corner {corner} is not a number")
        slacks.append(value)
    return tuple(slacks)


def read_route(text):
    """Routing DRC errors plus antenna violations from the router's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError("the route metrics are not a JSON object")

    # Add the two counts
    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"the route metrics have no count {key}")
        total += value
    return total


def worst(slacks):
    """The smallest slack over the corners."""
    if not slacks:
        raise FigureError("no corner was timed")
    return min(slacks)


def read_file(path):
    """A report's text, or an error naming the file."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="5_2_route.json of the flow")
    parser.add_argument("--corner", nargs=2, action="append", required=True, metavar=("NAME", "REPORT"),
                        help="a corner and its timing report")
    args = parser.parse_args(argv)

    try:
        # Read each corner
        setup, hold = [], []
        for corner, path in args.corner:
            corner_setup, corner_hold = read_corner(read_file(path), corner)
            print(f"figures.py: corner {corner}, setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
            setup.append(corner_setup)
            hold.append(corner_hold)

        # Read the routing counts
        violations = read_route(read_file(args.route))
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
