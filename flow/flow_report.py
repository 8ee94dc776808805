#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py  figures from the routed flow's reports
# ----------------------------------------------------------------------------
"""Read the detailed router's reports and the two corner timing logs of
report.tcl, and print the flow's figures. A report that is missing, garbled
or from the wrong corner is an error, and no figure is printed then.
"""

import argparse
import json
import math
import pathlib
import re
import sys

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DRC_METRIC = "detailedroute__route__drc_errors"

# OpenSTA prints a huge number or INF where no path is constrained.
LARGEST_SLACK_NS = 1e3

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)"


class ReportError(Exception):
    pass


def read(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing {what} {path}")
    return path.read_text(errors="replace")


def single(pattern, text, what):
    """The one match of pattern in text, as a tuple of groups."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {what}, expected one")
    return found[0]


def number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------

def parse_violations(drc_text, metrics_text):
    """Violations left by the detailed router, counted in its DRC report and
    checked against its own metric."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled route metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise ReportError(f"no {DRC_METRIC} in the route metrics")
    expected = metrics[DRC_METRIC]
    if not isinstance(expected, int) or expected < 0:
        raise ReportError(f"{DRC_METRIC} is {expected!r}")

    counted = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if counted != expected:
        raise ReportError(
            f"DRC report lists {counted} violations, route metrics say {expected}")
    return counted


# ----------------------------------------------------------------------------
# timing
# ----------------------------------------------------------------------------

def parse_timing(text, corner):
    """Worst setup and hold slack in ns of one corner's log."""
    liberty = single(r"^Liberty: (\S+)\s*$", text, "Liberty")
    if liberty != LIBERTY[corner]:
        raise ReportError(f"{corner} corner log was timed with {liberty}")

    slack = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        value = number(single(rf"^worst slack {side} {NUMBER}\s*$", text,
                              f"worst {side} slack"), f"{corner} {name} slack")
        if abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{corner} {name} slack {value:g} ns: nothing constrained")
        slack[name] = value
    return slack


def parse_design(text):
    """Cells other than fill and tap, and the core area in um^2."""
    area = number(single(rf"^Core area {NUMBER} um\^2\s*$", text, "core area"),
                  "core area")
    if area <= 0:
        raise ReportError(f"core area is {area:g} um^2")

    usage = {}
    block = text.split("Cell type report:", 1)
    if len(block) != 2:
        raise ReportError("no cell type report")
    for line in block[1].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d*)?\s*$", line)
        if not match:
            break
        usage[match.group(1)] = int(match.group(2))
    if "Total" not in usage:
        raise ReportError("no total in the cell type report")
    cells = usage["Total"] - usage.get("Fill cell", 0) - usage.get("Tap cell", 0)
    if cells <= 0:
        raise ReportError(f"{cells} cells besides fill and tap")
    return cells, area


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def figures(drc, metrics, slow, fast):
    """Figures in printing order from the four report files."""
    violations = parse_violations(read(drc, "DRC report"), read(metrics, "route metrics"))
    slow_text = read(slow, "slow corner log")
    corners = {"slow": parse_timing(slow_text, "slow"),
               "fast": parse_timing(read(fast, "fast corner log"), "fast")}
    cells, area = parse_design(slow_text)
    return [
        ("route_violations", f"{violations}"),
        ("slack_slow_ns", f"{min(corners['slow'].values()):.3f}"),
        ("slack_fast_ns", f"{min(corners['fast'].values()):.3f}"),
        ("setup_slow_ns", f"{corners['slow']['setup']:.3f}"),
        ("hold_slow_ns", f"{corners['slow']['hold']:.3f}"),
        ("setup_fast_ns", f"{corners['fast']['setup']:.3f}"),
        ("hold_fast_ns", f"{corners['fast']['hold']:.3f}"),
        ("cells", f"{cells}"),
        ("core_area_um2", f"{area:.1f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--metrics", required=True, help="detailed router's metrics JSON")
    parser.add_argument("--slow", required=True, help="slow corner log of report.tcl")
    parser.add_argument("--fast", required=True, help="fast corner log of report.tcl")
    args = parser.parse_args(argv)

    try:
        values = figures(args.drc, args.metrics, args.slow, args.fast)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
