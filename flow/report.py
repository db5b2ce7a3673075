#!/usr/bin/env python3
"""Figures of the controller's flow, read from its reports."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def sections(text, source):
    """Bodies of the '## name' sections of a report, by name."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"{source}: section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(found, name, source):
    if name not in found:
        raise ReportError(f"{source}: no section '{name}'")
    return found[name]


def worst_slack(body, source):
    """Smallest slack of a slack_only table, one row for each path group."""
    slacks = []
    rows = False
    for line in body.splitlines():
        if line.startswith("---"):
            rows = True
            continue
        if not rows or not line.strip():
            continue
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"{source}: cannot read the slack row '{line.strip()}'")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"{source}: no slack rows")
    return min(slacks)


def counted(body, label, source):
    """N of the one line 'label N'."""
    matches = re.findall(rf"^{re.escape(label)} (\d+)\s*$", body, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{source}: expected one line '{label} N', found {len(matches)}")
    return int(matches[0])


def route_violations(text, source):
    """Violations left by the detailed router's last pass."""
    matches = re.findall(r"Number of violations = (\d+)\.", text)
    if not matches:
        raise ReportError(f"{source}: no count of routing violations")
    return int(matches[-1])


def drc_count(text, source):
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise ReportError(f"{source}: not a DRC count")
    return int(text)


def endpoint_delay(body, source):
    """Actual delay of the one endpoint of a '-format end' table."""
    rows = []
    for line in body.splitlines():
        match = re.fullmatch(rf"(\S+) \((?:output|input)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)", line.strip())
        if match:
            rows.append(float(match.group(3)))
    if len(rows) != 1:
        raise ReportError(f"{source}: expected one endpoint row, found {len(rows)}")
    return rows[0]


def total_power_uw(body, source):
    """Total power of a report_power table, in uW."""
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                return float(fields[4]) * 1e6
            except (IndexError, ValueError):
                raise ReportError(f"{source}: cannot read the total power row '{line.strip()}'") from None
    raise ReportError(f"{source}: no total power row")


def figures(checks, analysis, route_log, drc):
    """Figures of the flow from the text of its reports."""
    found = sections(checks, "checks report")
    result = {}

    timing = section(found, "timing checks", "checks report").strip()
    if timing:
        raise ReportError(f"checks report: the timing checks are not clean: {timing.splitlines()[0]}")
    result["violations"] = (route_violations(route_log, "routing log") + drc_count(drc, "DRC count")
                            + counted(section(found, "antennas", "checks report"), "violating nets", "checks report")
                            + counted(section(found, "routing", "checks report"), "unrouted nets", "checks report"))
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(section(found, f"setup {corner}", "checks report"), f"setup {corner}")
        result[f"hold_slack_{corner}_ns"] = worst_slack(section(found, f"hold {corner}", "checks report"), f"hold {corner}")

    found = sections(analysis, "analysis report")
    result["controller_power_uw"] = total_power_uw(section(found, "power, typical", "analysis report"), "power")
    delays = {}
    for name in ("input to decision, slow, max", "clock to decision, slow, max", "input to decision, slow, min",
                 "input to decision, typical, max", "clock to decision, typical, max",
                 "input to decision, fast, max", "clock to decision, fast, max",
                 "input to decision, fast, min", "clock to decision, fast, min"):
        delays[name] = endpoint_delay(section(found, name, "analysis report"), name)
    return result, delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's work folder")
    parser.add_argument("--analysis", type=Path, required=True, help="report of flow/analysis.tcl")
    arguments = parser.parse_args()

    base = "sky130hd/noaburst_ctrl/base"
    reports = arguments.work / "reports" / base
    logs = arguments.work / "logs" / base
    try:
        texts = []
        for path in (reports / "6_noaburst.rpt", arguments.analysis, logs / "5_2_route.log", reports / "6_drc_count.rpt"):
            if not path.is_file():
                raise ReportError(f"{path} is missing")
            texts.append(path.read_text())
        result, delays = figures(*texts)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for name, delay in delays.items():
        print(f"flow: {name} delay {delay:.4f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
