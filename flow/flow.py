#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on ASAP7, and its figures from the flow's own reports."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
DESIGN = "asap7/rx_digital/base"
WORK = "orfs"                  # the flow's own folder inside the run folder
BIT_RATE = 10e9

CORNER_LINE = re.compile(r"^corner (\w+) (max|min)$")
GROUP_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", re.M)
POWER_CORNER = re.compile(r"^Corner: (\w+)$")
AREA_LINE = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+)% utilization\.$", re.M)


class FlowError(RuntimeError):
    pass


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner in ps, from flow/corners.tcl's report.

    Each section is 'corner NAME max|min' and then report_checks -format slack_only: a header, a rule
    and one 'GROUP SLACK' line a path group. Every line must be read, and every corner and delay found."""
    found = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := CORNER_LINE.match(line):
            section = (match[1], match[2])
            if section in found:
                raise FlowError(f"corner report line {number}: {line!r} appears twice")
            found[section] = []
            continue
        if section is None:
            raise FlowError(f"corner report line {number}: {line!r} comes before any corner")
        if line.startswith("Group") and line.split()[-1] == "Slack" or set(line) == {"-"}:
            continue
        if match := GROUP_LINE.match(line):
            found[section].append(float(match[2]))
            continue
        raise FlowError(f"corner report line {number}: cannot read {line!r}")
    slacks = {}
    for corner in CORNERS:
        for delay, name in (("max", "setup"), ("min", "hold")):
            groups = found.get((corner, delay))
            if not groups:
                raise FlowError(f"corner report has no {delay} slack at {corner}")
            slacks[f"{name}_{corner}"] = min(groups)
    return slacks


def route_violations(log):
    """Violations left by the detailed router: its last 'Number of violations' line."""
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed route log has no count of violations")
    return int(counts[-1])


def design_area(log):
    """Cell area in um^2 and utilisation in % of the final report's 'Design area' line."""
    found = AREA_LINE.findall(log)
    if not found:
        raise FlowError("the final report log has no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_count(text):
    """Standard cells of the routed logic, from the final report's metrics (6_report.json)."""
    try:
        return int(json.loads(text)["finish__design__instance__count__stdcell"])
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from error
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"the final metrics lack the cell count ({error})") from error


def corner_power(text):
    """Total power in W at each corner, from the 'Corner:' tables of the final report's report_power."""
    found = {}
    corner = None
    for line in text.splitlines():
        if match := POWER_CORNER.match(line):
            corner = match[1]
        elif corner and line.startswith("Total"):
            fields = line.split()
            try:
                found[corner] = float(fields[4])
            except (IndexError, ValueError) as error:
                raise FlowError(f"cannot read the power of corner {corner}: {line!r}") from error
            corner = None
    if missing := [name for name in CORNERS if name not in found]:
        raise FlowError(f"the final report has no power at {', '.join(missing)}")
    return found


def run_flow(work, cores):
    """The stock flow from synthesis to the final report, with its work files in a new folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work.mkdir()
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
               "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with exit code {done.returncode} (flow.log)")


def read(path, what):
    if not path.exists():
        raise FlowError(f"the flow wrote no {what} ({path.name})")
    return path.read_text()


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    slacks = corner_slacks(read(reports / "6_corners.rpt", "corner report"))
    found = {f"{kind}_slack_{corner}_ns": slacks[f"{kind}_{corner}"] / 1e3
             for corner in CORNERS for kind in ("setup", "hold")}
    found["route_violations"] = route_violations(read(logs / "5_2_route.log", "detailed route log"))
    area, utilisation = design_area(read(logs / "6_report.log", "final report log"))
    cells = cell_count(read(logs / "6_report.json", "final metrics"))
    power = corner_power(read(reports / "6_finish.rpt", "final report"))
    found.update({"area_um2": area, "utilisation_pct": utilisation, "cells": cells})
    for corner in CORNERS:
        found[f"power_{corner}_mw"] = power[corner] * 1e3
    found["energy_slow_pj_per_bit"] = power["slow"] / BIT_RATE * 1e12
    return found


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock flow at slow and fast")
    parser.add_argument("--folder")
    parser.add_argument("--cores", type=int, default=min(8, os.cpu_count() or 1),
                        help="threads of the OpenROAD steps; the detailed router takes most of the run")
    parser.add_argument("--reports", action="store_true", help="read the reports of an earlier run in folder")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / WORK
    if not args.reports:
        if work.exists():
            raise FlowError(f"{work} exists, and the flow would take up an earlier run's files")
        run_flow(work, args.cores)
    for name, value in figures(work).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
