#!/usr/bin/env python3
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree

SUPPLY_V = 1.8  # tt_025C_1v80
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
TOLERANCE_NS = 2e-4

HEADER = re.compile(r"^(max|min)_delay/(\w+) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(path):
    """Routing DRC errors plus antenna nets, from the detailed router's metrics."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics record")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def drc_violations(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no items section")
    return len(items.findall("item"))


def worst_slack(path, delay):
    """Worst slack of an endpoint report (report_checks -format end), delay max or min.

    Each endpoint's slack must equal its required and actual delays, taken in
    the order of its check, so a garbled or swapped column fails.
    """
    endpoints = []
    table = False
    for number, line in enumerate(read(path).splitlines(), 1):
        line = line.rstrip()
        header = HEADER.match(line)
        if header:
            if header.group(1) != delay:
                raise ReportError(f"{path}:{number}: a {header.group(1)} delay group in a {delay} delay report")
            table = False
            continue
        if line.startswith("----"):
            table = True
            continue
        if not table:
            continue
        if not line:
            table = False
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unreadable endpoint line: {line}")
        name, required, actual, slack, state = match.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        expected = required - actual if delay == "max" else actual - required
        if abs(slack - expected) > TOLERANCE_NS:
            raise ReportError(f"{path}:{number}: slack {slack} of {name} does not match its delays")
        if abs(slack) > TOLERANCE_NS and (slack > 0) != (state == "MET"):
            raise ReportError(f"{path}:{number}: slack {slack} of {name} marked {state}")
        endpoints.append(slack)
    if not endpoints:
        raise ReportError(f"{path}: no timed endpoint")
    return min(endpoints)


def supply_ua(path):
    """Total power of an OpenSTA power report, as current from the typical supply."""
    text = read(path)
    if "Power (Watts)" not in text:
        raise ReportError(f"{path}: no power table in watts")
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{path}: {len(totals)} total lines, expected one")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"{path}: total {total} W is not the sum of its parts")
    return total / SUPPLY_V * 1e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="detailed router's metrics (JSON)")
    parser.add_argument("--drc", required=True, help="KLayout DRC report database")
    parser.add_argument("--setup", required=True, help="endpoint report, max delay, slow corner")
    parser.add_argument("--hold", required=True, help="endpoint report, min delay, fast corner")
    parser.add_argument("--power", required=True, help="power report, typical corner")
    arguments = parser.parse_args()
    try:
        figures = [
            ("violations", str(route_violations(arguments.route) + drc_violations(arguments.drc))),
            ("setup_slack_ns", f"{worst_slack(arguments.setup, 'max'):.4f}"),
            ("hold_slack_ns", f"{worst_slack(arguments.hold, 'min'):.4f}"),
            ("logic_ua", f"{supply_ua(arguments.power):.2f}"),
        ]
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
