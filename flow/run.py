#!/usr/bin/env python3
"""Trim register through the stock ORFS flow on ihp-sg13g2, with its slack and route figures."""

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
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "trimreg"
CORNERS = ("slow", "fast")

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so
# Metal1 to Metal5 get the site pitch in x and a ninth of the row in y.
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Runs in the final report, after extraction, so each corner is timed on the
# routed parasitics that the flow's own report uses.
CORNER_REPORT = """\
set path $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $path w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $stream "corner $corner"
  puts $stream "setup_slack [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $stream "hold_slack [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $stream
"""


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Setup and hold slack of each corner from the corner report."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ReportError(f"corner report line {number} unreadable: {line!r}")
        key, value = words
        if key == "corner":
            corner = value
            slacks[corner] = {}
            continue
        if corner is None or key not in ("setup_slack", "hold_slack"):
            raise ReportError(f"corner report line {number} unexpected: {line!r}")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"corner report line {number} has no number: {line!r}") from None
        # an unconstrained corner reports an infinite slack
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"corner report line {number} has no timed path: {line!r}")
        slacks[corner][key] = slack
    for corner in CORNERS:
        for key in ("setup_slack", "hold_slack"):
            if key not in slacks.get(corner, {}):
                raise ReportError(f"corner report has no {key} for {corner}")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[corner]["setup_slack"] for corner in CORNERS)
    hold = min(slacks[corner]["hold_slack"] for corner in CORNERS)
    return setup, hold


def check_against_metrics(setup, hold, metrics):
    """The flow's own worst slacks over all corners must be the corner report's worst."""
    for name, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{name}__ws"
        if not isinstance(metrics.get(key), (int, float)):
            raise ReportError(f"flow metrics have no {key}")
        if abs(metrics[key] - value) > 1e-3:
            raise ReportError(f"{key} is {metrics[key]} but the corner report gives {value}")


def drc_count(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReportError(f"route DRC report line {number} unreadable: {line!r}")
    return count


def router_count(log):
    """Violations that the detailed router logged after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", log, re.MULTILINE)
    if not counts:
        raise ReportError("detailed route log has no violation count")
    return int(counts[-1])


def route_violations(drc_report, log):
    listed = drc_count(drc_report)
    logged = router_count(log)
    if listed != logged:
        raise ReportError(f"route DRC report lists {listed} violations, the router logged {logged}")
    return listed


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    paths = {
        "corners": reports / "6_corners.rpt",
        "metrics": logs / "6_report.json",
        "drc": reports / "5_route_drc.rpt",
        "route": logs / "5_2_route.log",
    }
    texts = {}
    for name, path in paths.items():
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        texts[name] = path.read_text()

    setup, hold = worst_slacks(corner_slacks(texts["corners"]))
    try:
        metrics = json.loads(texts["metrics"])
    except json.JSONDecodeError as error:
        raise ReportError(f"{paths['metrics']} unreadable: {error}") from None
    check_against_metrics(setup, hold, metrics)
    return setup, hold, route_violations(texts["drc"], texts["route"])


def run_flow(work):
    # make would keep the results of an earlier run in this folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    hooks = work / "hooks"
    hooks.mkdir(parents=True, exist_ok=True)
    (hooks / "tracks.tcl").write_text(TRACKS)
    (hooks / "fastroute.tcl").write_text(FASTROUTE)
    (hooks / "corners.tcl").write_text(CORNER_REPORT)

    # make runs in the work folder, because some steps leave files in their own
    # working directory and the kit's flow must stay untouched. The flow's own
    # scripts need PyYAML, so they get the system Python and not the project's
    # PYTHON_EXE, which is there for the klayout module.
    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
        f"WORK_HOME={work}",
        "PYTHON_EXE=/usr/bin/python3",
        "NUM_CORES=2",
        "finish",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"flow failed with exit {result.returncode}, see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR", str(ROOT / "build/flow"))
    parser.add_argument("--work", default=default, help="run folder (default: $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not args.reports_only:
            start = time.monotonic()
            run_flow(work)
            print(f"flow took {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
        setup, hold, violations = figures(work)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
