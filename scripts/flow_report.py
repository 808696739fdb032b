#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


# TIMING LOGS OF flow/sta.tcl

STA_LINES = {
    "corner": (re.compile(r"corner (\S+)"), str),
    "setup_ns": (re.compile(r"worst slack max (\S+)"), float),
    "hold_ns": (re.compile(r"worst slack min (\S+)"), float),
    "cells": (re.compile(r"cells (\S+)"), int),
    "cell_area_um2": (re.compile(r"cell area (\S+)"), float),
    "die_area_um2": (re.compile(r"die area (\S+)"), float),
}
# Any line that begins so must be one of STA_LINES in full
STA_PREFIXES = ("corner", "worst slack", "cells", "cell area", "die area")


def number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if kind is float and not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not a finite figure (no path timed?)")
    return value


def read_sta(text, source):
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        where = f"{source}:{line_number}"
        if line.startswith("Error"):
            raise ReportError(f"{where}: {line}")
        if not line.startswith(STA_PREFIXES):
            continue
        for key, (pattern, kind) in STA_LINES.items():
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise ReportError(f"{where}: can't read '{line}'")
        if key in found:
            raise ReportError(f"{where}: a second '{key}' line")
        found[key] = match.group(1) if kind is str else number(match.group(1), kind, where)
    missing = [key for key in STA_LINES if key not in found]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    return found


# ROUTER LOG AND REPORT

COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DONE_LINE = "[INFO DRT-0198] Complete detail routing."


def read_route_log(text, source):
    count = None
    done = False
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if "Number of violations" in line:
            match = COUNT_LINE.fullmatch(line)
            if not match:
                raise ReportError(f"{source}:{line_number}: can't read '{line}'")
            count = int(match.group(1))
            done = False
        elif line == DONE_LINE:
            done = True
    if count is None:
        raise ReportError(f"{source}: no violation count of the detailed router")
    if not done:
        raise ReportError(f"{source}: detailed routing did not complete after its last count")
    return count


DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:.*"),
    re.compile(r"bbox = \( ?-?[\d.]+, -?[\d.]+ ?\) - \( ?-?[\d.]+, -?[\d.]+ ?\) on Layer \S+"),
)


def read_route_drc(text, source):
    counts = [0, 0, 0]
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        for index, pattern in enumerate(DRC_LINES):
            if pattern.fullmatch(line):
                counts[index] += 1
                break
        else:
            raise ReportError(f"{source}:{line_number}: can't read '{line}'")
    if len(set(counts)) != 1:
        raise ReportError(f"{source}: {counts[0]} violations but {counts[1]} sources and {counts[2]} boxes")
    return counts[0]


# FIGURES

def figures(sta_reports, route_count, drc_count, corners=CORNERS):
    names = [report["corner"] for report in sta_reports]
    if sorted(names) != sorted(corners):
        raise ReportError(f"timing at corners {names}, expected {list(corners)}")
    for key in ("cells", "cell_area_um2", "die_area_um2"):
        values = {report[key] for report in sta_reports}
        if len(values) != 1:
            raise ReportError(f"{key} differs between corners: {sorted(values)}")
    if route_count != drc_count:
        raise ReportError(f"router's log counts {route_count} violations, its report {drc_count}")
    first = sta_reports[0]
    return {
        "setup_slack_ns": min(report["setup_ns"] for report in sta_reports),
        "hold_slack_ns": min(report["hold_ns"] for report in sta_reports),
        "route_violations": route_count,
        "cells": first["cells"],
        "cell_area_um2": first["cell_area_um2"],
        "die_area_um2": first["die_area_um2"],
    }


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed lna_ctrl")
    parser.add_argument("--sta", nargs="+", required=True, help="logs of flow/sta.tcl, one a corner")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--route-drc", required=True, help="the detailed router's report")
    arguments = parser.parse_args(argv)
    try:
        sta_reports = [read_sta(read(path), path) for path in arguments.sta]
        route_count = read_route_log(read(arguments.route_log), arguments.route_log)
        drc_count = read_route_drc(read(arguments.route_drc), arguments.route_drc)
        values = figures(sta_reports, route_count, drc_count)
    except ReportError as error:
        print(f"flow_report.py: error: {error}", file=sys.stderr)
        return 1
    for report in sta_reports:
        print(f"{report['corner']}: setup {report['setup_ns']} ns, hold {report['hold_ns']} ns", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
