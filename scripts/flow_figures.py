#!/usr/bin/env python3
"""Figures of the sequencer's run through the stock OpenROAD flow (flow/run.sh), read from the flow's reports.

    python3 scripts/flow_figures.py WORK        (WORK: the flow's WORK_HOME; sky130hd, guash_seq, base)

Prints
  violations = N       the sum of the violations the flow reports on the finished layout:
                         detailed routing DRC (the larger of the metric and the markers in 5_route_drc.rpt),
                         antenna (violating pins after the last check, 5_2_route.json),
                         the flow's KLayout DRC of the final GDS (the larger of 6_drc_count.rpt and the items
                         in 6_drc.lyrdb),
                         max slew, max capacitance and max fanout violations, and setup and hold violating
                         endpoints (6_report.json, the final report);
  worst_slack_ns = X   the worst setup or hold slack at every corner the flow timed (6_corner_slack.rpt,
                         written by flow/corner_slack.tcl on the routed design with extracted parasitics),
and the parts of both, and the die's size, under their own names.

Any missing, empty or garbled report, a corner missing from the slack report, or a slack report that
disagrees with the flow's own worst-slack metrics raises FlowReportError; main() then exits non-zero and
prints no figure.
"""
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

CORNERS = ("slow", "fast")
# The slack report is written with 4 decimals, the metrics with 6 significant digits.
SLACK_AGREE_NS = 0.002


class FlowReportError(Exception):
    """A report of the flow is missing, empty, garbled or inconsistent."""


def _read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report: {path}")
    with open(path, encoding="utf-8", errors="strict") as f:
        return f.read()


def read_metrics(path, keys):
    """The named metrics of one of the flow's JSON files, each a finite number."""
    try:
        data = json.loads(_read(path))
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise FlowReportError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    out = {}
    for key in keys:
        if key not in data:
            raise FlowReportError(f"{path}: no metric {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"{path}: metric {key} is not a finite number: {value!r}")
        out[key] = value
    return out


def _count(value, what):
    """A count of violations: a non-negative whole number."""
    if value < 0 or value != int(value):
        raise FlowReportError(f"{what}: not a count: {value!r}")
    return int(value)


def route_drc_markers(path):
    """Number of violations listed in detailed routing's DRC report (empty when there are none)."""
    text = _read(path)
    markers = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    if text.strip() and markers == 0:
        raise FlowReportError(f"{path}: text but no 'violation type:' entries")
    return markers


def gds_drc(count_path, lyrdb_path):
    """The flow's KLayout DRC of the final GDS: (count file, items in the report database)."""
    text = _read(count_path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{count_path}: not a single count: {text[:40]!r}")
    try:
        root = ET.fromstring(_read(lyrdb_path))
    except ET.ParseError as e:
        raise FlowReportError(f"{lyrdb_path}: not a report database ({e})") from e
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowReportError(f"{lyrdb_path}: not a KLayout report database with an item list")
    return int(text), len(root.findall("./items/item"))


def corner_slacks(path, corners=CORNERS):
    """{(check, corner): slack_ns} from flow/corner_slack.tcl's report, with setup and hold at each corner."""
    slacks = {}
    for n, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(setup|hold)\s+(\S+)\s+(\S+)\s*", line)
        if not m:
            raise FlowReportError(f"{path}:{n}: unreadable line {line!r}")
        check, corner, text = m.groups()
        try:
            value = float(text)
        except ValueError as e:
            raise FlowReportError(f"{path}:{n}: slack is not a number: {text!r}") from e
        # OpenSTA reports 1e30 (INF) where no path is constrained: no slack to judge, never a pass.
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise FlowReportError(f"{path}:{n}: no constrained path ({text})")
        if (check, corner) in slacks:
            raise FlowReportError(f"{path}:{n}: {check} at {corner} given twice")
        slacks[(check, corner)] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if (check, corner) not in slacks:
                raise FlowReportError(f"{path}: no {check} slack at corner {corner}")
    extra = sorted({c for _, c in slacks} - set(corners))
    if extra:
        raise FlowReportError(f"{path}: corners not expected: {', '.join(extra)}")
    return slacks


def worst_slack(slacks):
    """The worst (least) slack and where it is: (value, check, corner)."""
    (check, corner), value = min(slacks.items(), key=lambda kv: kv[1])
    return value, check, corner


def die_size_um(def_path):
    """Die width and height in um from the final DEF's DIEAREA and UNITS."""
    text = _read(def_path)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, flags=re.M)
    area = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text,
                     flags=re.M)
    if not units or not area:
        raise FlowReportError(f"{def_path}: no UNITS or rectangular DIEAREA")
    dbu = int(units.group(1))
    x0, y0, x1, y1 = (int(v) for v in area.groups())
    width, height = (x1 - x0) / dbu, (y1 - y0) / dbu
    if width <= 0 or height <= 0:
        raise FlowReportError(f"{def_path}: empty die")
    return width, height


def figures(work, platform="sky130hd", design="guash_seq", variant="base", corners=CORNERS):
    """Every figure, as an ordered list of (name, value) pairs; raises FlowReportError."""
    reports = os.path.join(work, "reports", platform, design, variant)
    logs = os.path.join(work, "logs", platform, design, variant)
    results = os.path.join(work, "results", platform, design, variant)

    route = read_metrics(os.path.join(logs, "5_2_route.json"), [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"])
    drc_metric = _count(route["detailedroute__route__drc_errors"], "routing DRC metric")
    drc_route = max(drc_metric, route_drc_markers(os.path.join(reports, "5_route_drc.rpt")))
    antenna_nets = _count(route["detailedroute__antenna__violating__nets"], "antenna nets")
    antenna = _count(route["detailedroute__antenna__violating__pins"], "antenna pins")
    if antenna < antenna_nets:
        raise FlowReportError("antenna: fewer violating pins than violating nets")

    drc_count, drc_items = gds_drc(os.path.join(reports, "6_drc_count.rpt"), os.path.join(reports, "6_drc.lyrdb"))
    drc_gds = max(drc_count, drc_items)

    fin = read_metrics(os.path.join(logs, "6_report.json"), [
        "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count",
        "finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__instance__count__stdcell"])
    drv = sum(_count(fin[k], k) for k in (
        "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"))
    timing = sum(_count(fin[k], k) for k in (
        "finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count"))

    slacks = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"), corners)
    worst, _, _ = worst_slack(slacks)
    for check in ("setup", "hold"):
        mine = min(v for (c, _), v in slacks.items() if c == check)
        flows = fin[f"finish__timing__{check}__ws"]
        if abs(mine - flows) > SLACK_AGREE_NS:
            raise FlowReportError(f"worst {check} slack {mine} ns from the corner report, {flows} ns from the "
                                  "flow's metrics: they disagree")

    width, height = die_size_um(os.path.join(results, "6_final.def"))

    out = [("violations", drc_route + antenna + drc_gds + drv + timing),
           ("worst_slack_ns", worst),
           ("violations_route_drc", drc_route),
           ("violations_antenna", antenna),
           ("violations_gds_drc", drc_gds),
           ("violations_drv", drv),
           ("violations_timing", timing)]
    for corner in corners:
        for check in ("setup", "hold"):
            out.append((f"{check}_slack_{corner}_ns", slacks[(check, corner)]))
    out += [("die_width_um", width), ("die_height_um", height),
            ("std_cells", _count(fin["finish__design__instance__count__stdcell"], "cell count"))]
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        rows = figures(argv[1])
    except FlowReportError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
