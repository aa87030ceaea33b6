"""Slack and violations of ratio_ctrl from the reports of its OpenROAD flow."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path


class ReportError(ValueError):
    """A report that is missing, garbled or lacks a figure."""


SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text}, so no path was timed")
    return value


def timing(text, where="timing report"):
    """(corner, worst setup slack, worst hold slack) in ns from one corner's session."""
    if re.search(r"unconstrained endpoint", text):
        raise ReportError(f"{where}: the constraints leave endpoints unconstrained")
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise ReportError(f"{where}: expected one corner line, found {len(corners)}")
    found = {"max": [], "min": []}
    for kind, value in SLACK.findall(text):
        found[kind].append(number(value, where))
    if len(found["max"]) != 1 or len(found["min"]) != 1:
        raise ReportError(f"{where}: expected one worst slack each for setup and hold")
    return corners[0], found["max"][0], found["min"][0]


def route_violations(log, report):
    """Violations left by the detailed router, from its log and its violation report."""
    counts = ROUTE.findall(log)
    if not counts:
        raise ReportError("the routing log gives no final count of violations")
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    return max(int(counts[-1]), listed)


def antenna_violations(text, where="antenna report"):
    """Nets and pins that break the antenna rule, from check_antennas."""
    found = {"net": [], "pin": []}
    for _, count, kind in ANTENNA.findall(text):
        found[kind].append(int(count))
    if len(found["net"]) != 1 or len(found["pin"]) != 1:
        raise ReportError(f"{where}: expected one count each of net and pin violations")
    return found["net"][0] + found["pin"][0]


def layout_violations(text, where="layout DRC report"):
    """Violations by rule from a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{where}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{where}: not a KLayout report database")
    return Counter(item.findtext("category", "?").strip("'") for item in items.findall("item"))


def worst(corners):
    """Worst setup and hold slack over (corner, setup, hold) triples."""
    if not corners:
        raise ReportError("no corner was timed")
    return min(setup for _, setup, _ in corners), min(hold for _, _, hold in corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="one log of report.tcl for each corner")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--antenna", required=True, help="the log that holds check_antennas")
    parser.add_argument("--layout-drc", required=True, help="KLayout's report on the GDS")
    args = parser.parse_args(argv)
    try:
        corners = [timing(read(path), path) for path in args.timing]
        names = [corner for corner, _, _ in corners]
        if len(set(names)) != len(names):
            raise ReportError(f"a corner was timed twice: {' '.join(names)}")
        routing = route_violations(read(args.route_log), read(args.drc))
        antennas = antenna_violations(read(args.antenna), args.antenna)
        layout = layout_violations(read(args.layout_drc), args.layout_drc)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, setup, hold in corners:
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = worst(corners)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {routing}")
    print(f"antenna_violations = {antennas}")
    print(f"route_violations = {routing + antennas}")
    for rule, count in sorted(layout.items()):
        print(f"layout rule {rule}: {count}")
    print(f"layout_drc_violations = {sum(layout.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
