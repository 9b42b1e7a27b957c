#!/usr/bin/env python3
# ==============================================================================
# flow_report.py  -  worst slack and violations of the routed register
# ==============================================================================
"""Reads the reports of the register's flow and prints worst_slack_ns and violations.

    flow_report.py --timing REPORT --route-drc RPT --klayout-drc LYRDB

REPORT is the output of flow/report.tcl, with one setup and one hold slack at each of the
slow and fast corners, antenna_nets and unrouted_nets. RPT is the detailed router's final
violation report (empty when clean) and LYRDB the KLayout DRC database.
"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing, antenna and routing
# ------------------------------------------------------------------------------

def read_slacks(text):
    """Map of (check, corner) to slack in ns; every check at every corner must be present."""
    missing = re.findall(r"^no (\w+) path at (\w+)", text, re.M)
    if missing:
        raise ReportError("no constrained path: " + ", ".join(f"{check} at {corner}" for check, corner in missing))
    slacks = {}
    for check, corner, value in re.findall(r"^slack (\w+) (\w+) = (\S+)", text, re.M):
        key = (check, corner)
        if key in slacks:
            raise ReportError(f"{check} slack at {corner} is reported twice")
        try:
            slack = float(value)
        except ValueError as error:
            raise ReportError(f"{check} slack at {corner} is not a number: {value}") from error
        if not math.isfinite(slack):
            raise ReportError(f"{check} slack at {corner} is {value}")
        slacks[key] = slack
    expected = {(check, corner) for check in CHECKS for corner in CORNERS}
    absent = sorted(expected - set(slacks))
    if absent:
        raise ReportError("slack missing: " + ", ".join(f"{check} at {corner}" for check, corner in absent))
    return slacks


def read_count(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ReportError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise ReportError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


# ------------------------------------------------------------------------------
# DRC
# ------------------------------------------------------------------------------

def count_route_drc(text):
    """Violations in the detailed router's report; an empty report is a clean route."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise ReportError("the router's DRC report holds text but no violation entries")
    return count


def count_klayout_drc(text):
    """Items of a KLayout report database, by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the KLayout DRC database is not readable: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"the KLayout DRC database starts with <{root.tag}>")
    items = root.find("items")
    if items is None:
        raise ReportError("the KLayout DRC database has no items section")
    rules = Counter()
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        rules[category or "unnamed"] += 1
    return rules


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(timing_text, route_text, klayout_text):
    slacks = read_slacks(timing_text)
    antenna = read_count(timing_text, "antenna_nets")
    unrouted = read_count(timing_text, "unrouted_nets")
    route_drc = count_route_drc(route_text)
    klayout_rules = count_klayout_drc(klayout_text)
    worst_key = min(slacks, key=slacks.get)
    return {
        "slacks": slacks,
        "worst_key": worst_key,
        "worst_slack_ns": slacks[worst_key],
        "antenna": antenna,
        "unrouted": unrouted,
        "route_drc": route_drc,
        "klayout_rules": klayout_rules,
        "violations": antenna + unrouted + route_drc + sum(klayout_rules.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--timing", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--klayout-drc", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.timing) as handle:
            timing_text = handle.read()
        with open(args.route_drc) as handle:
            route_text = handle.read()
        with open(args.klayout_drc) as handle:
            klayout_text = handle.read()
        result = figures(timing_text, route_text, klayout_text)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for (check, corner), slack in sorted(result["slacks"].items()):
        print(f"{check} slack at {corner}: {slack:.3f} ns")
    print(f"router DRC: {result['route_drc']}, antenna nets: {result['antenna']}, "
          f"unrouted nets: {result['unrouted']}")
    rules = ", ".join(f"{rule} {count}" for rule, count in sorted(result["klayout_rules"].items())) or "none"
    print(f"KLayout DRC: {sum(result['klayout_rules'].values())} ({rules})")
    print(f"worst_slack_ns = {result['worst_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
