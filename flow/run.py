#!/usr/bin/env python3
"""Stock OpenROAD flow on naikor_sequencer, and its figures read from the flow's reports."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2/naikor_sequencer/base")
CORNERS = ("slow", "fast")
INPUTS = [ROOT / "rtl/naikor_sequencer.sv", *sorted((ROOT / "flow").glob("*.mk")),
          *sorted((ROOT / "flow").glob("*.sdc")), *sorted((ROOT / "flow").glob("*.tcl"))]
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def run_flow(work):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work.resolve()}", "finish"]
    begun = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work / 'flow.log'}")
    return time.monotonic() - begun


def report(path, newer_than=()):
    """The text of one of the flow's reports, which must be newer than every input of the flow."""
    if not path.is_file():
        raise FlowError(f"{path} is missing: run make flow")
    stale = [source.name for source in newer_than if source.stat().st_mtime > path.stat().st_mtime]
    if stale:
        raise FlowError(f"{path} is older than {', '.join(stale)}: run make flow")
    return path.read_text()


def route_violations(text):
    """Routing and antenna violations after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FlowError(f"the route metrics lack {', '.join(missing)}")
    counts = [metrics[key] for key in ROUTE_KEYS]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise FlowError(f"the route metrics hold no counts: {counts}")
    return sum(counts)


def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} from the flow's per-corner slack report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unreadable line in the corner slack report: {line!r}")
        corner, check, value = match[1], match[2], float(match[3])
        if check in found.get(corner, {}):
            raise FlowError(f"{corner} {check} is given twice")
        found.setdefault(corner, {})[check] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if not math.isfinite(found.get(corner, {}).get(check, math.nan)):
                raise FlowError(f"the corner slack report has no {corner} {check}")
    return found


def stock_worst(text):
    """(setup, hold): the worst slack over both corners in the stock finish report."""
    setup = re.findall(r"(?m)^worst slack max (-?\d+\.\d+)", text)
    hold = []
    for section in re.split(r"(?m)^=+$", text):
        if re.search(r"(?m)^finish report_checks -path_delay min\s*$", section):
            hold += re.findall(r"(?m)^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", section)
    if len(setup) != 1 or not hold:
        raise FlowError("the finish report gives no worst setup slack or no hold path")
    return float(setup[0]), min(map(float, hold))


def agree(corners, stock, tolerance=0.006):
    """The per-corner figures must give the stock report's worst, or they came from another timing."""
    for index, check in enumerate(("setup", "hold")):
        own = min(corners[corner][check] for corner in CORNERS)
        if abs(own - stock[index]) > tolerance:
            raise FlowError(f"worst {check} slack {own:.4f} ns over the corners, but {stock[index]:.2f} ns in the finish report")


def worst_by_corner(corners):
    """{corner: the worse of its setup and hold slack}."""
    return {corner: min(corners[corner]["setup"], corners[corner]["hold"]) for corner in CORNERS}


def figures(work):
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    violations = route_violations(report(logs / "5_2_route.json", INPUTS))
    corners = corner_slacks(report(reports / "6_corner_slack.rpt", INPUTS))
    agree(corners, stock_worst(report(reports / "6_finish.rpt", INPUTS)))
    lines = [f"route_violations = {violations}"]
    for corner in CORNERS:
        lines += [f"setup_{corner}_ns = {corners[corner]['setup']:.4f}", f"hold_{corner}_ns = {corners[corner]['hold']:.4f}"]
    lines += [f"slack_{corner}_ns = {slack:.4f}" for corner, slack in worst_by_corner(corners).items()]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's work folder, outside the source folders")
    parser.add_argument("--read", action="store_true", help="read the figures of a finished run only")
    arguments = parser.parse_args()
    try:
        if not arguments.read:
            seconds = run_flow(arguments.work)
            print(f"flow finished in {seconds:.0f} s")
        print("\n".join(figures(arguments.work)))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
