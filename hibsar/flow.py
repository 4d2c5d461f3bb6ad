"""Figures of the controller's OpenROAD flow: violations left in the layout and the worst slack over its corners."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .measure import NUMBER, MeasurementError

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
DESIGN = Path("ihp-sg13g2") / "hibsar_ctrl" / "base"
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SUMMARY = {"cells": "finish__design__instance__count__stdcell", "core_area_um2": "finish__design__core__area",
           "utilisation": "finish__design__instance__utilization"}


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from 'report_checks -format slack_only', one table under each '== CORNER max|min'."""
    found, key = {}, None
    for line in text.splitlines():
        line = line.strip()
        header = re.fullmatch(r"== (\S+) (max|min)", line)
        if header:
            key = (header[1], CHECKS[header[2]])
            if key in found:
                raise MeasurementError(f"the slack report has two tables for {key[0]} {key[1]}")
            found[key] = []
            continue
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        row = re.fullmatch(rf"(.+?)\s+({NUMBER})", line)
        if key is None or not row:
            raise MeasurementError(f"unread line in the slack report: {line!r}")
        found[key].append(float(row[2]))
    for (corner, check), slacks in found.items():
        if not slacks:
            raise MeasurementError(f"no {check} paths at the {corner} corner")
    return {key: min(slacks) for key, slacks in found.items()}


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the given corners. Every corner must have both tables."""
    slacks = corner_slacks(text)
    figures = {}
    for check in CHECKS.values():
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise MeasurementError(f"the slack report has no {check} table for {', '.join(missing)}")
        figures[f"{check}_slack_ns"] = min(slacks[corner, check] for corner in corners)
    return figures


def count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasurementError(f"the flow's metrics give no count for {key}")
    return value


def route_violations(metrics):
    """Detailed-routing DRC errors plus nets that break the antenna rule, from the routing step's metrics."""
    return sum(count(metrics, key) for key in ROUTE_COUNTS)


def drc_markers(text):
    """Markers in a KLayout report database, each counted as often as its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"the DRC report cannot be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or not root.findall("categories/category"):
        raise MeasurementError("the DRC report holds no rule categories or no item list")
    total = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise MeasurementError(f"a DRC marker has the multiplicity {multiplicity!r}")
        total += int(multiplicity)
    return total


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None


def figures(work, drc_report):
    """The three figures of a finished flow in the folder work, with the DRC report that the flow script wrote."""
    work = Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    found = {"violations": route_violations(read_json(logs / "5_2_route.json")) + drc_markers(read_text(drc_report))}
    found.update(worst_slacks(read_text(reports / "6_corner_slack.rpt")))
    return found


def summary(work):
    metrics = read_json(Path(work) / "logs" / DESIGN / "6_report.json")
    values = {}
    for name, key in SUMMARY.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"the flow's metrics give no value for {key}")
        values[name] = value
    return values


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m hibsar.flow WORK_HOME DRC_REPORT")
    work, drc_report = arguments
    try:
        found = figures(work, drc_report)
        design = summary(work)
    except MeasurementError as error:
        raise SystemExit(f"flow figures: {error}")
    print(f"{design['cells']} cells, core area {design['core_area_um2']:.0f} um2, utilisation {100 * design['utilisation']:.1f} %",
          file=sys.stderr)
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
