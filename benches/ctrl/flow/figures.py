#!/usr/bin/env python3
"""Control logic flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
ROUTE_DRC = "detailedroute__route__drc_errors"
ROUTE_ANTENNA = "detailedroute__antenna__violating__nets"


class FigureError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FigureError(f"missing {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"cannot read {path}: {error}") from error


def corner_slacks(text, corner):
    """Return the setup and hold slack (ns) that one corner's timing log ends with."""
    if re.search(r"^Warning: There (is|are) \d+ ", text, re.M):
        raise FigureError(f"check_setup is not clean at the {corner} corner")

    slacks = {}
    for kind in KINDS:
        found = re.findall(rf"^ctrl_sta {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FigureError(f"no {kind} slack at the {corner} corner")
        try:
            slack = float(found[0])
        except ValueError:
            raise FigureError(f"unreadable {kind} slack '{found[0]}' at the {corner} corner") from None

        # Refuse an infinite or huge slack, because OpenSTA reports one when no path is timed
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FigureError(f"{kind} slack at the {corner} corner is {found[0]}, so no path is timed")
        slacks[kind] = slack
    return slacks


def worst_slacks(corners):
    return {kind: min(slacks[kind] for slacks in corners.values()) for kind in KINDS}


def route_count(metrics, key):
    if key not in metrics:
        raise FigureError(f"the route metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise FigureError(f"route metric {key} is {value!r}, not a count")
    return value


def violations(drc_report, route_metrics):
    """Return the routing DRC and antenna violation counts, checked against the router's own count."""
    drc = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    try:
        metrics = json.loads(route_metrics)
    except ValueError as error:
        raise FigureError(f"unreadable route metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError("the route metrics are not a JSON object")

    drc_metric = route_count(metrics, ROUTE_DRC)
    antenna = route_count(metrics, ROUTE_ANTENNA)
    if drc != drc_metric:
        raise FigureError(f"the DRC report lists {drc} violations but the router counted {drc_metric}")
    if antenna < 0:
        raise FigureError("the router did not check antennas")
    return drc, antenna


def report(work, design_path):
    # Take the worst slack of each kind over both corners
    corners = {}
    for corner in CORNERS:
        corners[corner] = corner_slacks(read(work / f"sta_{corner}.log"), corner)
        for kind, slack in corners[corner].items():
            print(f"ctrl_flow: {corner} corner {kind} slack {slack:.3f} ns", flush=True)
    worst = worst_slacks(corners)

    # Count routing DRC and antenna violations
    drc, antenna = violations(read(work / "reports" / design_path / "5_route_drc.rpt"),
                              read(work / "logs" / design_path / "5_2_route.json"))
    print(f"ctrl_flow: {drc} routing DRC and {antenna} antenna violations")

    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"violations = {drc + antenna}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the slack and violation figures of a finished ctrl_flow run.")
    parser.add_argument("work", type=Path, help="work folder of the run (WORK_HOME of the flow)")
    parser.add_argument("design_path", help="platform/design/variant below results, logs and reports")
    args = parser.parse_args(argv)

    try:
        report(args.work, args.design_path)
    except FigureError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
