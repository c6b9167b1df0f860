#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# preset.py  filter preset settling from the far rails
# ------------------------------------------------------------------------------
"""Preset of vctrl and the R-C1 node to the mid tap, from 0 V and from vdd.

Prints preset_us, the slowest of the four settling times to 0.5% of vdd, and
preset_err_pct, the largest distance from the tap when the preset ends.
"""

import os
import pathlib
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

STOP = 0.6e-6                  # preset window; the start-up budget allows 0.35 us
TOLERANCE = 0.005              # share of vdd

# time steps
EDGE_STEP = 5e-12              # through the cal edge and the decode behind it
EDGE_SPAN = 1e-9               # the solver stalled 70 to 110 ps into runs with coarser steps
SETTLE_STEP = 0.5e-9           # 9 steps a time constant of Rzero and C2 at the low spreads
RC_NODE = "zero"               # the filter's R-C1 node
CELLS = ["filter", "pump", "replica"]


def missing_cells(text, cells):
    """Cells of the list that no .subckt line of the netlist text defines."""
    defined = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    return [cell for cell in cells if cell.lower() not in defined]


def cal_source():
    """PWL of the cal edge, held with a corner every EDGE_STEP to the end of EDGE_SPAN.

    ngspice never steps past a breakpoint, so the corners bound the step near
    the edge, while SETTLE_STEP bounds it for the rest of the run.
    """
    points = ["0 0", "10p 0", "60p {vdd}"]
    count = round((EDGE_SPAN - 60e-12) / EDGE_STEP)
    points += [f"{(60e-12 + index * EDGE_STEP) * 1e12:.0f}p {{vdd}}" for index in range(1, count + 1)]
    rows = [" ".join(points[index:index + 12]) for index in range(0, len(points), 12)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def deck(header, netlist, start):
    return f"""* CUEVA filter preset from {start}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vcal calsrc 0 {cal_source()}
Rcal calsrc cal 200
Ccal cal 0 {{cwire}}
xfilt vctrl cal 0 0 vdd 0 filter
* next stages, the pump idle at its reset trim (16) with both switches off
xpump 0 vdd 0 vdd vdd 0 0 0 0 vctrl vdd 0 pump
xrep vctrl vbn vbp vdd 0 replica
Cvctrl vctrl 0 {{cwire}}
Cvbn vbn 0 {{cwire}}
Cvbp vbp 0 {{cwire}}
.ic v(vctrl)={start} v(xfilt.{RC_NODE})={start}
.option method=gear
.tran 0.5n {STOP:.4g} 0 {SETTLE_STEP:.4g}
.control
run
wrdata preset.txt v(vctrl) v(xfilt.{RC_NODE})
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = vdd / 2
    missing = missing_cells(pathlib.Path(netlist).read_text(), CELLS)
    if missing:
        raise measure.MeasureError(f"{netlist} defines no {', '.join(missing)}: the bench's cell list must name them")

    waveforms, errors = [], []
    for label, start in (("low", "0"), ("high", "{vdd}")):
        name = f"preset_{label}"
        (folder / f"{name}.sp").write_text(deck(header, netlist, start))
        (folder / "preset.txt").unlink(missing_ok=True)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / f"{name}.log").read_text(errors="replace")
        if done.returncode or "Error" in text or "Timestep too small" in text:
            raise measure.MeasureError(f"ngspice failed in {name}; see {folder / name}.log")
        table = measure.read_wrdata(folder / "preset.txt", ["vctrl", "rc"])
        for node in ("vctrl", "rc"):
            waveforms.append((f"{node} from {label}", table["time"], table[node], target))
            errors.append(abs(table[node][-1] - target) / vdd)
    name, moment = measure.worst_settling(waveforms, TOLERANCE * vdd)
    print(f"preset_us = {moment * 1e6:.4g}")
    print(f"preset_err_pct = {max(errors) * 100:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
