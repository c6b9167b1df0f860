#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  routed logic's violations and slack
# ------------------------------------------------------------------------------
"""Bench `flow`: the logic through the stock OpenROAD flow, judged on the routed layout.

Runs flow/run.sh in the run folder and prints violations (detailed routing's
markers at its last iteration), setup_slack_ns and hold_slack_ns (worst of the
slow and fast corners, each loaded alone, with a 5% derate), the slack of each
corner, the antenna, slew and capacitance violations, constraint_warnings from
check_setup, cells and cpu_min. A report that is missing, or a figure that
can't be read from it, fails the bench.
"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "asap7/cueva_ctrl/base"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
SLACK_LINE = re.compile(rf"^(setup_slack_s|hold_slack_s|slew_violations|capacitance_violations) {NUMBER}$")
CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"can't read {path}: {error}") from None


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def route_violations(log_path, report_path):
    """Violations left by detailed routing: the count of its last iteration, which
    must equal the markers in its DRC report."""
    counts = [int(match) for match in VIOLATIONS.findall(read_text(log_path))]
    if not counts:
        raise FlowError(f"{log_path}: no detailed routing iteration reported its violations")
    markers = sum(1 for line in read_text(report_path).splitlines() if line.startswith("violation type:"))
    if markers != counts[-1]:
        raise FlowError(f"{report_path}: {markers} markers, but the router's last iteration left {counts[-1]}")
    return counts[-1]


def antenna_violations(log_path):
    """Net and pin antenna violations of the last check after routing."""
    found = {}
    for count, kind in ANTENNA.findall(read_text(log_path)):
        found[kind] = int(count)
    if set(found) != {"net", "pin"}:
        raise FlowError(f"{log_path}: no antenna check after routing")
    return found["net"] + found["pin"]


def corner_figures(log_path, corner):
    """Slack in seconds and violation counts printed by slack.tcl at one corner."""
    lines = read_text(log_path).splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"{log_path}: no figures of the {corner} corner")
    figures = {}
    for line in lines:
        match = SLACK_LINE.match(line.strip())
        if match:
            if match[1] in figures:
                raise FlowError(f"{log_path}: {match[1]} appears twice")
            figures[match[1]] = float(match[2])
    missing = [name for name in ("setup_slack_s", "hold_slack_s", "slew_violations", "capacitance_violations")
               if name not in figures]
    if missing:
        raise FlowError(f"{log_path}: no {', '.join(missing)}")
    for name in ("setup_slack_s", "hold_slack_s"):
        if abs(figures[name]) > 1e-6:
            raise FlowError(f"{log_path}: {name} {figures[name]} s is no slack of this design "
                            "(a clock or path left unconstrained)")
    return figures


def constraint_warnings(checks_path):
    """Warnings of check_setup: unclocked registers, unconstrained ports and the like."""
    return sum(1 for line in read_text(checks_path).splitlines() if line.startswith("Warning"))


def cell_count(report_path):
    """Cells of the synthesised netlist."""
    counts = [int(match[1]) for line in read_text(report_path).splitlines() if (match := CELLS.match(line))]
    if not counts:
        raise FlowError(f"{report_path}: no cell count")
    return counts[-1]


def worst(figures, name):
    """Least of one figure over the corners, with the corner that gave it."""
    corner = min(CORNERS, key=lambda each: figures[each][name])
    return figures[corner][name], corner


def read_run(work):
    work = pathlib.Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    figures = {corner: corner_figures(work / f"slack-{corner}.log", corner) for corner in CORNERS}
    result = {
        "violations":         route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt"),
        "antenna_violations": antenna_violations(logs / "5_2_route.log"),
    }
    for kind in ("setup", "hold"):
        slack, corner = worst(figures, f"{kind}_slack_s")
        result[f"{kind}_slack_ns"] = slack * 1e9
        print(f"worst {kind} slack at the {corner} corner", file=sys.stderr)
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = figures[corner]["setup_slack_s"] * 1e9
        result[f"hold_slack_{corner}_ns"] = figures[corner]["hold_slack_s"] * 1e9
    result["slew_violations"] = sum(int(figures[corner]["slew_violations"]) for corner in CORNERS)
    result["capacitance_violations"] = sum(int(figures[corner]["capacitance_violations"]) for corner in CORNERS)
    result["constraint_warnings"] = sum(constraint_warnings(work / f"slack-{corner}.rpt.checks") for corner in CORNERS)
    result["cells"] = cell_count(reports / "synth_stat.txt")
    return result


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--read", action="store_true", help="read a finished run without running the flow")
    arguments = parser.parse_args()
    if not arguments.out:
        raise FlowError("no run folder: give --out or run under signoff")
    work = pathlib.Path(arguments.out).resolve() / "orfs"

    if not arguments.read:
        done = subprocess.run(["bash", str(SCRIPT), str(work)])
        if done.returncode:
            raise FlowError(f"flow/run.sh exited with {done.returncode}")

    for name, value in read_run(work).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
