#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup.py  replica bias start from supply ramps
# ------------------------------------------------------------------------------
"""Replica bias start after power-up, from three supply ramps at both temperature ends.

Prints bias_us, the slowest time from vdd at the bottom of the supply range
until x lies within 5% of its operating point for good, and settle_us, the
same for vbn and vbp within 1%. A case that does not arrive within its run
gives the run's window as a lower bound.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RAMPS = (1e-9, 100e-9, 10e-6)  # vdd from 0 V to the corner's vdd
SUPPLY_LOW = 0.665             # V, bottom of the supply range, where the time starts
TEMPERATURE_ENDS = (-20, 125)  # C, run beside the corner's own temperature
WINDOW = 10e-6                 # run length after vdd passes SUPPLY_LOW
X_TOLERANCE = 0.05             # share of the operating point
BIAS_TOLERANCE = 0.01
X_RANGE = (0.2, 0.4)           # V, x of a running reference; the zero-current state sits below 0.13 V
CELLS = ["replica"]

# Step bounds and tolerance. The ramp is cut into RAMP_POINTS corners of its
# PWL, and the first FINE_SPAN after it into FINE_STEP corners, since ngspice
# never steps past a breakpoint. The 1 ns ramp at tt, 25 C stopped at 1.2 ns
# with "Timestep too small" on x, where the start-up trips, unless reltol was
# also tightened from 1e-3 to 1e-4.
RAMP_POINTS = 50
FINE_STEP = 0.1e-9
FINE_SPAN = 50e-9
OPTIONS = "method=trap reltol=1e-4"

# The same stall on x came back at single step bounds from 0.5 to 5 ns, each
# at a few cases, and no one bound passed every case. A stalled run is rerun
# at the next bound, and the bench prints the count.
MAX_STEPS = (2e-9, 1.3e-9, 0.7e-9, 3e-9, 0.4e-9, 1.7e-9)

NODES = ["x", "vbn", "vbp"]


class StartError(measure.MeasureError):
    pass


class StallError(StartError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def missing_cells(text, cells):
    """Cells of the list that no .subckt line of the netlist text defines."""
    defined = {words[1].lower() for words in (line.split() for line in text.splitlines())
               if len(words) > 1 and words[0].lower() == ".subckt"}
    return [cell for cell in cells if cell.lower() not in defined]


def header_at(text, temperature):
    """The corner's header with its .temp line set to temperature."""
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
    if count != 1:
        raise StartError(f"the header holds {count} .temp lines, where one was expected")
    return changed


def bias_lines(netlist):
    return [f".include {netlist}",
            "xrep vctrl vbn vbp vdd 0 replica",
            "Cvbn vbn 0 {cwire}",
            "Cvbp vbp 0 {cwire}"]


def operating_deck(header, netlist, vdd):
    return "\n".join([
        "* CUEVA replica operating point at 0.5 vdd",
        f".include {header}", *bias_lines(netlist),
        f"Vdd vdd 0 {vdd:.6g}", f"Vctl vctrl 0 {vdd / 2:.6g}",
        ".control", "op", "print v(xrep.x) v(vbn) v(vbp)", ".endc", ".end", ""])


def ramp_source(ramp, level, stop):
    """PWL of a ramp from 0 to level in RAMP_POINTS equal pieces, then held to stop with FINE_STEP corners."""
    points = [(ramp * index / RAMP_POINTS, level * index / RAMP_POINTS) for index in range(RAMP_POINTS + 1)]
    points += [(ramp + index * FINE_STEP, level) for index in range(1, round(FINE_SPAN / FINE_STEP) + 1)]
    points.append((stop, level))
    words = [f"{moment:.6e} {value:.6g}" for moment, value in points]
    rows = [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def ramp_deck(header, netlist, vdd, ramp, stop, bound):
    return "\n".join([
        f"* CUEVA replica start from a {ramp * 1e9:g} ns supply ramp",
        f".include {header}", *bias_lines(netlist),
        f"Vdd vdd 0 {ramp_source(ramp, vdd, stop)}",
        f"Vctl vctrl 0 {ramp_source(ramp, vdd / 2, stop)}",
        f".option {OPTIONS}",
        f".tran {ramp / RAMP_POINTS:.4g} {stop:.6g} 0 {bound:.4g}",
        ".control", "run", "wrdata start.txt v(xrep.x) v(vbn) v(vbp)", ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_operating_point(text):
    """{x, vbn, vbp} from the operating point's log. A zero-current reference fails."""
    levels = {}
    for label, node in (("x", "xrep.x"), ("vbn", "vbn"), ("vbp", "vbp")):
        found = re.findall(rf"^\s*v\({re.escape(node)}\)\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise StartError(f"{len(found)} values of v({node}) in the log, where one was expected")
        try:
            levels[label] = float(found[0])
        except ValueError:
            raise StartError(f"v({node}) reads {found[0]!r}, not a number") from None
    if not X_RANGE[0] < levels["x"] < X_RANGE[1]:
        raise StartError(f"x = {levels['x']:.4g} V at the operating point lies outside {X_RANGE} V: "
                         "the zero-current state, not the running reference")
    return levels


def arrival(time, value, target, tolerance, start):
    """(seconds from start, arrived) until value enters target ± tolerance for good.

    A waveform that ends outside the band gives the time from start to its
    end and arrived False, a lower bound and never a pass.
    """
    if time[-1] <= start:
        raise StartError(f"the run ends at {time[-1]:.4e} s, before the start of the count at {start:.4e} s")
    if abs(value[-1] - target) > tolerance:
        return time[-1] - start, False
    return measure.settling_time(time, value, target, tolerance, start), True


def worst(results):
    """(name, seconds, arrived) of the slowest case; a case that never arrived beats any that did."""
    if not results:
        raise StartError("no case to judge")
    return max(results, key=lambda item: (not item[2], item[1]))


def case_times(path, levels, start):
    """(x's arrival, the later of vbn's and vbp's) from one run's waveform file."""
    table = measure.read_wrdata(path, NODES)
    x = arrival(table["time"], table["x"], levels["x"], X_TOLERANCE * levels["x"], start)
    bias = [arrival(table["time"], table[node], levels[node], BIAS_TOLERANCE * levels[node], start)
            for node in ("vbn", "vbp")]
    return x, max(bias, key=lambda item: (not item[1], item[0]))


def shown(seconds, arrived):
    return f"{seconds * 1e6:.4g} us" + ("" if arrived else " (not reached, lower bound)")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if "Timestep too small" in log_text:
        raise StallError(f"ngspice stalled in {name}; see {folder / name}.log")
    if done.returncode or re.search(r"(?m)^Error|simulation\(s\) aborted", log_text):
        raise StartError(f"ngspice failed in {name}; see {folder / name}.log")
    return log_text


def temperatures(own):
    return [own] + [end for end in TEMPERATURE_ENDS if abs(end - own) > 0.01]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    missing = missing_cells(pathlib.Path(netlist).read_text(), CELLS)
    if missing:
        raise StartError(f"{netlist} defines no {', '.join(missing)}: the bench's cell list must name them")
    header_text = header.read_text()
    found = re.search(r"(?im)^\.temp\s+(\S+)", header_text)
    if not found:
        raise StartError(f"{header} sets no temperature")
    own = float(found[1])

    bias, settle, reruns = [], [], 0
    for temperature in temperatures(own):
        label = f"{temperature:g}C".replace("-", "m")
        corner_header = folder / f"header_{label}.spice"
        corner_header.write_text(header_at(header_text, temperature))

        # operating point
        log = ngspice(folder, f"op_{label}", operating_deck(corner_header.name, netlist, vdd))
        if not re.search(rf"Doing analysis at TEMP = {temperature:g}(\.0*)?\b", log):
            raise StartError(f"op_{label}.log shows no analysis at {temperature:g} C")
        levels = read_operating_point(log)
        print(f"# {temperature:g} C operating point: x {levels['x']:.4f} V, vbn {levels['vbn']:.4f} V, "
              f"vbp {levels['vbp']:.4f} V")

        # supply ramps
        for ramp in RAMPS:
            start = ramp * min(1.0, SUPPLY_LOW / vdd)
            name = f"ramp_{label}_{ramp * 1e9:g}ns"
            for bound in MAX_STEPS:
                (folder / "start.txt").unlink(missing_ok=True)
                try:
                    ngspice(folder, name, ramp_deck(corner_header.name, netlist, vdd, ramp, start + WINDOW, bound))
                    break
                except StallError:
                    reruns += 1
            else:
                raise StartError(f"{name} stalled at every step bound of {MAX_STEPS}")
            (folder / "start.txt").rename(folder / f"{name}.txt")
            x, rest = case_times(folder / f"{name}.txt", levels, start)
            case = f"{temperature:g} C, " + (f"{ramp * 1e9:g} ns" if ramp < 1e-6 else f"{ramp * 1e6:g} us") + " ramp"
            bias.append((case, *x))
            settle.append((case, *rest))
            print(f"# {case}: x {shown(*x)}, vbn and vbp {shown(*rest)}")

    for name, results in (("bias_us", bias), ("settle_us", settle)):
        case, seconds, arrived = worst(results)
        print(f"# slowest of {name}: {case}, {shown(seconds, arrived)}")
        print(f"{name} = {seconds * 1e6:.4g}")
    print(f"stalled_runs = {reruns}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
