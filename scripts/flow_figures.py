#!/usr/bin/env python3
"""Violations and worst slack of the sequencer's flow run, from its reports and the per-corner timing logs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


# Detailed route DRC report
DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_DETAIL = re.compile(r"\t(srcs:.*|congestion information:.*)")
NUMBER = r"-?\d+(?:\.\d+)?"
DRC_BOX = re.compile(rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+")

ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")

STA_LINE = re.compile(r"(slack setup|slack hold|cells|core_area_um2) (\S+)")
# OpenSTA's slack where no constrained path ends
UNCONSTRAINED = 1e29


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def drc_count(path):
    """Violations in a detailed route DRC report; every line must belong to one."""
    count = 0
    open_entry = False
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if DRC_TYPE.fullmatch(line):
            if open_entry:
                raise FigureError(f"{path}:{number}: violation without a bbox before it")
            count += 1
            open_entry = True
        elif DRC_DETAIL.fullmatch(line) and open_entry:
            pass
        elif DRC_BOX.fullmatch(line) and open_entry:
            open_entry = False
        else:
            raise FigureError(f"{path}:{number}: unreadable line: {line!r}")
    if open_entry:
        raise FigureError(f"{path}: last violation has no bbox")
    return count


def route_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool):
        raise FigureError(f"{path}: no integer {key}")
    return value


def antenna_count(log, report):
    """Antenna pin violations of the last check in the route log, which writes the report."""
    found = ANTENNA_PINS.findall(read_text(log))
    if not found:
        raise FigureError(f"{log}: no antenna check result")
    count = int(found[-1])
    listed = bool(read_text(report).strip())
    if listed != (count > 0):
        raise FigureError(f"{report}: does not agree with {count} antenna pin violations in {log}")
    return count


def corner_figures(path):
    """Worst setup and hold slack (ns), cell count and core area from one sta_corner.tcl log."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = STA_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise FigureError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: unreadable {name}: {text!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FigureError(f"{path}:{number}: {name} is {text}, so no path was timed")
        figures[name] = value
    missing = [name for name in ("slack setup", "slack hold", "cells", "core_area_um2") if name not in figures]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return figures


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=LOG, got {text!r}")
    return name, path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's REPORTS_DIR")
    parser.add_argument("--logs", required=True, help="the flow's LOG_DIR")
    parser.add_argument("--corner", type=corner_argument, action="append", required=True, help="NAME=LOG")
    args = parser.parse_args()

    reports = Path(args.reports)
    logs = Path(args.logs)
    try:
        drc = drc_count(reports / "5_route_drc.rpt")
        metric = route_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        if drc != metric:
            raise FigureError(f"{reports / '5_route_drc.rpt'} lists {drc} violations, the router counted {metric}")
        antenna = antenna_count(logs / "5_2_route.log", reports / "drt_antennas.log")
        corners = {name: corner_figures(path) for name, path in args.corner}
    except FigureError as error:
        sys.exit(f"flow_figures: {error}")

    for name, figures in corners.items():
        print(f"{name} corner: setup slack {figures['slack setup']:.3f} ns, hold slack {figures['slack hold']:.3f} ns")
    first = next(iter(corners.values()))
    print(f"cells: {int(first['cells'])}, core area {first['core_area_um2']:.1f} um2")
    print(f"after detailed routing: {drc} DRC violations, {antenna} antenna pin violations")
    worst = min(min(figures["slack setup"], figures["slack hold"]) for figures in corners.values())
    print(f"violations = {drc + antenna}")
    print(f"slack_ns = {worst:.3f}")


if __name__ == "__main__":
    main()
