#!/usr/bin/env python3
"""Violations and worst slack of the sequencer from the stock flow's reports.

Violations are the router's DRC errors, antenna-violating nets and the markers of the flow's
KLayout DRC run on the final GDS.
"""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(setup|hold)\s+(\S+)\s+(\S+)$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.I)

# Beyond this the timer found no constrained path, and reports its infinity.
SLACK_LIMIT_NS = 1e3


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}")


def route_metrics(path):
    """Routed DRC errors and antenna-violating nets from the routing step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    figures = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{path}: {key} missing or not a count")
        figures[name] = value
    return figures


def drc_entries(path):
    """Violations listed in the router's DRC report, which is empty when it found none."""
    return sum(1 for line in read_text(path).splitlines() if DRC_ENTRY.match(line))


def gds_markers(path):
    """Markers of the flow's KLayout DRC run on the final GDS."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a marker database ({error})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: not a marker database")
    return len(items.findall("item"))


def slacks(path):
    """Worst setup and hold slack in ns, by check and corner."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: unparsed line: {line.strip()}")
        check, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: not a number: {text}")
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FlowReportError(f"{path}:{number}: no constrained path ({text})")
        if (check, corner) in found:
            raise FlowReportError(f"{path}:{number}: {check} at {corner} given twice")
        found[(check, corner)] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (check, corner) not in found:
                raise FlowReportError(f"{path}: no {check} slack at {corner}")
    extra = sorted(set(found) - {(check, corner) for check in CHECKS for corner in CORNERS})
    if extra:
        raise FlowReportError(f"{path}: unexpected corner {extra[0][1]}")
    return found


def report(reports, logs):
    """The figures, from the flow's report and log folders."""
    reports, logs = Path(reports), Path(logs)
    metrics = route_metrics(logs / "5_2_route.json")
    listed = drc_entries(reports / "5_route_drc.rpt")
    if listed != metrics["drc"]:
        raise FlowReportError(f"the DRC report lists {listed} violations, "
                              f"the routing metrics {metrics['drc']}")
    read_text(reports / "drt_antennas.log")
    gds = gds_markers(reports / "6_drc.lyrdb")
    found = slacks(reports / "caber_slack.txt")
    worst = min(found, key=found.get)
    return {
        "violations": metrics["drc"] + metrics["antenna"] + gds,
        "drc": metrics["drc"],
        "antenna": metrics["antenna"],
        "gds": gds,
        "slack": found,
        "worst": worst,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    arguments = parser.parse_args(argv)
    try:
        figures = report(arguments.reports, arguments.logs)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    slack = figures["slack"]
    check, corner = figures["worst"]
    print(f"violations = {figures['violations']}")
    print(f"slack_ns = {slack[figures['worst']]:.4f}")
    print(f"worst: {check} at {corner}")
    print(f"route_drc = {figures['drc']}")
    print(f"antenna_nets = {figures['antenna']}")
    print(f"gds_drc = {figures['gds']}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_{corner}_ns = {slack[(check, corner)]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
