#!/usr/bin/env python3
"""Code decoder flow figures"""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")


class ReportError(Exception):
    pass


# Detailed router

def router_violations(text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    return int(counts[-1])


def drc_report_entries(text):
    """Entries of the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"the route DRC report has {len(lines)} lines, not three for each entry")
    for start in range(0, len(lines), 3):
        kind, sources, box = (line.strip() for line in lines[start:start + 3])
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", box)):
            raise ReportError(f"the route DRC report has an unparsed entry at line {start + 1}: {kind}")
    return len(lines) // 3


# KLayout DRC

def klayout_items(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the KLayout DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"the KLayout DRC report starts with {root.tag}, not report-database")
    items = root.find("items")
    if items is None:
        raise ReportError("the KLayout DRC report has no items section")
    return len(items.findall("item"))


# Timing and antennas

def final_checks(text):
    """Outputs, slack for each corner and delay, and antenna nets from final_checks.tcl."""
    outputs = None
    antenna_nets = None
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "outputs" and len(fields) == 2:
                outputs = int(fields[1])
            elif fields[0] == "antenna_nets" and len(fields) == 2:
                antenna_nets = int(fields[1])
            elif fields[0] == "slack" and len(fields) == 6 and fields[4] == "endpoints":
                corner, delay = fields[1], fields[2]
                if (corner, delay) in slacks:
                    raise ReportError(f"line {number}: {corner} {delay} given twice")
                value = float(fields[3])
                if not math.isfinite(value) or abs(value) > 1e6:
                    raise ReportError(f"line {number}: slack {fields[3]} is not a timed path")
                slacks[(corner, delay)] = (value, int(fields[5]))
            else:
                raise ReportError(f"line {number}: unparsed: {line}")
        except ValueError:
            raise ReportError(f"line {number}: not a number: {line}") from None
    if outputs is None or outputs < 1:
        raise ReportError("the checks report gives no outputs")
    if antenna_nets is None:
        raise ReportError("the checks report gives no antenna count")
    for corner in CORNERS:
        for delay in DELAYS:
            if (corner, delay) not in slacks:
                raise ReportError(f"the checks report has no {delay} slack at the {corner} corner")
            endpoints = slacks[(corner, delay)][1]
            if endpoints != outputs:
                raise ReportError(f"{corner} {delay}: {endpoints} timed endpoints for {outputs} outputs")
    return {"outputs": outputs, "antenna_nets": antenna_nets,
            "slacks": {key: value for key, (value, _) in slacks.items()}}


def worst_slack(slacks, delay):
    """Smallest slack of one delay over the slow and fast corners."""
    return min(slacks[(corner, delay)] for corner in CORNERS)


# Figures

def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def figures(route_log, route_drc, klayout_drc, checks):
    routed = router_violations(read(route_log))
    entries = drc_report_entries(read(route_drc))
    if entries != routed:
        raise ReportError(f"the router counted {routed} violations and its report lists {entries}")
    markers = klayout_items(read(klayout_drc))
    final = final_checks(read(checks))
    print(f"router violations {routed}, KLayout DRC markers {markers}, "
          f"antenna nets {final['antenna_nets']}")
    return {
        "route_violations": routed + markers + final["antenna_nets"],
        "setup_slack_ns": worst_slack(final["slacks"], "max"),
        "hold_slack_ns": worst_slack(final["slacks"], "min"),
    }


def main(argv):
    if len(argv) != 5:
        print("usage: flow_report.py ROUTE_LOG ROUTE_DRC KLAYOUT_DRC CHECKS", file=sys.stderr)
        return 2
    try:
        values = figures(*argv[1:])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
