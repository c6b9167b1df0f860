#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump.py  reference spur, unit current and charge gain of the pump
# ------------------------------------------------------------------------------
"""Pump bench of CUEVA at one corner.

Under signoff the models, corner and cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it, the same corner is built from the limits file
and blocks/.
"""

import argparse
import fractions
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["pfd", "pump", "filter", "replica", "ring", "d2s", "presc"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# calibration rule
CHANNELS = list(range(10, 21))
SEARCH_CYCLES = 64
GAIN_CYCLES = 128
SEARCH_LEVEL = 0.5
GAIN_LEVELS = (0.3, 0.7)
WINDOW = (0.25, 0.75)
MARGIN = fractions.Fraction(1, 10)
MAX_MOVES = 2
TRIM_K = 760
TRIM_RANGE = (1, 31)

# ring runs
RING_SETTLE = 1.5e-9           # from a balanced start, within 0.01% of the settled frequency
RING_WINDOW = 1.2e-9           # 2.7 to 7 cycles, within 0.01% of a 2 ns window at ss
RING_KICK = 0.05               # second stage apart at the start, the other stages balanced
BALANCE_TOLERANCE = 1e-3       # op and on at the operating point
STEPS_PER_CYCLE = 50
STEPS_ACCEPTED = 40            # below this the run is repeated with the measured frequency
RING_STEP_CAP = 4e-12          # the converter's edges stall the solver at longer steps
RING_ATTEMPTS = 4
STALL_SHRINK = 0.8             # step change after a stalled time point

# pump runs
SOURCE_OHMS = 200
EDGE = 20e-12
PUMP_STEP = 20e-12             # 200 steps a cycle; at 100 ps the zero-charge cycle moved by 1.5 aC
SPUR_STEP = 200e-12            # 20 steps a cycle and 36 a time constant of Rzero and C2
PUMP_OPTIONS = "method=trap reltol=1e-4 chgtol=1e-16"

# The DC solution leaves both PFD flip-flops at a metastable midpoint, and a
# looser chgtol lets the step grow across the reset pulse until ngspice stops.
PFD_IDLE = {"xpfd.qu": 0.0, "xpfd.qd": 0.0, "xpfd.rst": 0.0, "xpfd.wmb": 0.0, "xpfd.lateq": 0.0, "win": 0.0}

# The inner nodes of the nmos stacks that are off in the idle state (umy, dmy
# and bothx in the PFD, high1, low1 and low2 in the filter's decode with cal
# low) are held by leakage alone. At ss and -20 C the operating point fails
# unless they are preset as well, so they start discharged.
PFD_STACKS = {"xpfd.umy": 0.0, "xpfd.dmy": 0.0, "xpfd.bothx": 0.0, "xpfd.leadux": 0.0, "xpfd.leaddx": 0.0,
              "xpfd.expx": 0.0}
FILTER_STACKS = {"xfilt.high1": 0.0, "xfilt.low1": 0.0, "xfilt.low2": 0.0}
IDLE_LEVEL = 0.1               # of vdd, up and dn at the first time point

# pump sweeps
FIRST_EDGE = 1.1e-9            # a quarter cycle of charge window and the search offsets ahead of it
SETTLE_CYCLES = 0              # zero-offset cycles ahead of a zero-charge search
SWEEP_SETTLE_CYCLES = 2        # the same ahead of the gain sweep, whose ratio one cycle moved by 0.15% at ss
SWEEP_PS = [-50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50]
SEARCH_PS = [-4, 0, 4]
NEAR_PS = 5
WIDE_PS = 50
OFFSET_SLACK = 0.5e-12         # pin offsets scatter by a few fs about the nominal ones
SPUR_SETTLE_CYCLES = 1         # Vm within 0.15% of its value after 3 cycles over 4
SPUR_CYCLES = 2
SPUR_LEVELS = (0.25, 0.5, 0.75)


class BenchError(Exception):
    pass


class StallError(BenchError):
    """ngspice stopped on a time step too small."""


class CalibrationError(Exception):
    """The calibration rule gives up on a channel."""


# ------------------------------------------------------------------------------
# Calibration rule
# ------------------------------------------------------------------------------

def count(frequency, target, cycles):
    """Feedback edges in `cycles` reference cycles, fractions dropped."""
    if not (frequency > 0 and target > 0 and cycles > 0):
        raise BenchError(f"count needs positive frequency, target and cycles, not {frequency}, {target}, {cycles}")
    return math.floor(cycles * frequency / target)


def whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{name} must be a whole count, not {value!r}")
    return value


def band_choice(search_count):
    """Band code from the 64-cycle counts at 0.5 vdd, with search_count(code) -> count."""
    target = SEARCH_CYCLES
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if whole(search_count(trial), f"count of code {trial}") >= target:
            band = trial
    if band < 31:
        here = whole(search_count(band), f"count of code {band}")
        slower = whole(search_count(band + 1), f"count of code {band + 1}")
        if abs(slower - target) < abs(here - target):
            band += 1
    return band


def trim_code(c3, c7):
    """round(K / (C7 - C3)), half up, or CalibrationError."""
    difference = whole(c7, "C7") - whole(c3, "C3")
    if difference <= 0:
        raise CalibrationError(f"count difference {difference} is not positive")
    code = (2 * TRIM_K + difference) // (2 * difference)
    if not TRIM_RANGE[0] <= code <= TRIM_RANGE[1]:
        raise CalibrationError(f"trim code {code} lies outside {TRIM_RANGE[0]} to {TRIM_RANGE[1]}")
    return code


def calibrate(band, gain_counts):
    """(band, code, moves) from gain_counts(code) -> (C3, C7), with up to two band moves."""
    target = GAIN_CYCLES
    moves = 0
    while True:
        c3, c7 = gain_counts(band)
        difference = whole(c7, "C7") - whole(c3, "C3")
        low = c3 - fractions.Fraction(difference, 8)
        high = c7 + fractions.Fraction(difference, 8)
        short_high = high < (1 + MARGIN) * target
        short_low = low > (1 - MARGIN) * target
        if short_high and short_low:
            raise CalibrationError(f"band {band} is short of margin at both ends")
        if not (short_high or short_low):
            return band, trim_code(c3, c7), moves
        if moves == MAX_MOVES:
            raise CalibrationError(f"band {band} is still short of margin after {moves} moves")
        band += -1 if short_high else 1
        if not 0 <= band <= 31:
            raise CalibrationError("the band move runs off the code range")
        moves += 1


def locked_point(points, target, low, high):
    """(vctrl, Hz/V) where the curve through three (vctrl, f) points meets target in [low, high]."""
    if len(points) != 3 or len({v for v, _ in points}) != 3:
        raise BenchError(f"the locked point needs three distinct (vctrl, f) points, not {points}")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    c = y0 - a * x0 * x0 - b * x0 - target
    if abs(a) < 1e-30 * max(abs(b), 1.0):
        roots = [-c / b] if b else []
    else:
        discriminant = b * b - 4 * a * c
        roots = [] if discriminant < 0 else [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)]
    found = [(v, 2 * a * v + b) for v in roots if low <= v <= high and 2 * a * v + b > 0]
    if not found:
        raise BenchError(f"the curve does not rise through {target:.5g} Hz between {low:.4g} and {high:.4g} V")
    return min(found)


# ------------------------------------------------------------------------------
# Charge and spur measurements
# ------------------------------------------------------------------------------

def charges(time, current, edges, period, lead=0.25):
    """Charge of current over each whole cycle that starts lead x period before an edge."""
    if not edges:
        raise measure.MeasureError("no edges to place the charge windows")
    return [measure.average(time, current, edge - lead * period, edge + (1 - lead) * period) * period
            for edge in edges]


def line(points):
    """(slope, intercept) of the least-squares line through (x, y) points."""
    if len(points) < 2 or len({x for x, _ in points}) < 2:
        raise measure.MeasureError(f"a line needs two distinct points, not {points}")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def charge_gain(points, span):
    """Slope of charge against offset over the points within ±span, with both signs present."""
    chosen = [(x, y) for x, y in points if abs(x) <= span + OFFSET_SLACK]
    if not any(x < 0 for x, _ in chosen) or not any(x > 0 for x, _ in chosen):
        raise measure.MeasureError(f"no points on both sides of zero within ±{span:.3g}")
    return line(chosen)[0]


def gain_ratio(points, near, wide):
    """Charge gain within ±near as a share of the gain within ±wide."""
    wide_gain = charge_gain(points, wide)
    if wide_gain <= 0:
        raise measure.MeasureError(f"the charge falls with the offset (gain {wide_gain:.4g}): a swapped sign")
    return charge_gain(points, near) / wide_gain


def zero_offset(points):
    """Offset at which the least-squares line through (offset, charge) points crosses zero charge."""
    slope, intercept = line(points)
    if slope <= 0:
        raise measure.MeasureError(f"the charge does not rise with the offset (slope {slope:.4g})")
    return -intercept / slope


def linear_integral(points, frequency, origin):
    """Integral of v(t) exp(-j w (t - origin)) over (t, v) points joined by straight lines."""
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        span = t1 - t0
        e0 = complex(math.cos(omega * (t0 - origin)), -math.sin(omega * (t0 - origin)))
        e1 = complex(math.cos(omega * (t1 - origin)), -math.sin(omega * (t1 - origin)))
        if omega * span < 1e-3:
            total += span * (v0 * e0 + v1 * e1) / 2
            continue
        slope = (v1 - v0) / span
        inverse = 1 / complex(0, -omega)
        total += v0 * (e1 - e0) * inverse + slope * (span * e1 * inverse - (e1 - e0) * inverse * inverse)
    return total


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude at frequency over whole cycles from start, after a linear drift is removed.

    The drift is the least-squares line through the cycle means, which a
    periodic waveform leaves untouched. Samples are joined by straight lines.
    """
    if frequency <= 0 or cycles < 2 or int(cycles) != cycles:
        raise measure.MeasureError("the frequency must be positive and the cycles whole, two or more")
    if len(time) != len(value) or len(time) < 2:
        raise measure.MeasureError("time and value must be equal lists of two or more points")
    period = 1 / frequency
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    cycles = int(cycles)
    means = [(start + (k + 0.5) * period, measure.average(time, value, start + k * period, start + (k + 1) * period))
             for k in range(cycles)]
    drift, _ = line(means)
    middle = start + cycles * period / 2
    points = [(start, measure.value_at(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, measure.value_at(time, value, stop)))
    points = [(t, v - drift * (t - middle)) for t, v in points]
    return 2 * abs(linear_integral(points, frequency, start)) / (cycles * period)


def spur_dbc(kvco, amplitude, fref):
    """Reference spur of narrow-band FM: 20 log10(beta / 2), beta = Kvco x Vm / fref."""
    if kvco <= 0 or fref <= 0 or amplitude <= 0:
        raise measure.MeasureError(f"spur needs positive gain, amplitude and fref, not {kvco}, {amplitude}, {fref}")
    return 20 * math.log10(kvco * amplitude / fref / 2)


def worst(results):
    """(label, value) of the highest value among (label, value) pairs."""
    if not results:
        raise measure.MeasureError("no results to pick the worst from")
    for label, value in results:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise measure.MeasureError(f"{label}: {value!r} is not a number")
    return max(results, key=lambda item: item[1])


# ------------------------------------------------------------------------------
# Corner and simulation
# ------------------------------------------------------------------------------

def missing_cells(text, cells):
    """Cells of the list that no .subckt line of the netlist text defines."""
    defined = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    return [cell for cell in cells if cell.lower() not in defined]


def local_corner(name):
    limits = tomllib.loads((ROOT / "signoff/cueva.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise BenchError(f"no corner {name} in the limits file")


def local_header(corner):
    lines = [f"* {corner['name']}",
             f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/{MODELS[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


class Simulator:
    def __init__(self, folder, header, netlist, environment, vdd=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.environment = environment
        self.vdd = vdd
        self.cpu = {}
        self.reference = None
        self.held_starts = 0

    def run(self, name, body, outputs):
        try:
            self.run_once(name, body, outputs)
        except StallError as error:
            held = re.search(r"^\.ic ", body, re.MULTILINE) and re.search(r"^xrep ", body, re.MULTILINE)
            if not (held and re.search(r"op failed|initial timepoint", str(error))) or self.vdd is None:
                raise

            # At ff and -20 C the replica with the ring found no starting point from the deck's
            # .ic alone, and did with the replica's reference loop held at its own levels too.
            if self.reference is None:
                try:
                    self.reference = measure.reference_start(self.folder, self.header, self.netlist, self.vdd,
                                                             environment=self.environment)
                except measure.MeasureError as failure:
                    raise BenchError(str(failure)) from None
            self.held_starts += 1
            self.run_once(f"{name}_held", f"{body}\n.ic {self.reference}", outputs)

    def run_once(self, name, body, outputs):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* CUEVA pump bench: {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                  stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lstrip().startswith(("Error", "ERROR", "error:")) or "Timestep too small" in line
               or "simulation(s) aborted" in line or "doAnalyses: " in line]
        if any("Timestep too small" in line for line in bad):
            raise StallError(f"ngspice stalled in {name}: {bad[0]}; see {log}")
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name} wrote no {output}; see {log}")


def code_nodes(value, bits):
    return " ".join("vdd" if value >> bit & 1 else "0" for bit in reversed(range(bits)))


def pwl(points):
    text = " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points)
    return "PWL(" + text + ")"


# ------------------------------------------------------------------------------
# Ring, open loop through the replica
# ------------------------------------------------------------------------------

def ring_window():
    """(start, stop) of the measurement window of a ring run."""
    return RING_SETTLE, RING_SETTLE + RING_WINDOW


def read_bias(text, name, vdd):
    """(vbn, vbp) from a printed operating point, each inside the rails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*v\((vbn|vbp)\)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: can't read {line.strip()!r}") from None
    if set(found) != {"vbn", "vbp"}:
        raise BenchError(f"{name}: no operating point of vbn and vbp in the log")
    if not all(0.0 < value < vdd for value in found.values()):
        raise BenchError(f"{name}: vbn {found['vbn']:.4g} V and vbp {found['vbp']:.4g} V, not both inside the rails")
    return found["vbn"], found["vbp"]


def read_balance(text, name):
    """Common voltage of op and on from a printed operating point, which must be balanced."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*v\((op|on)\)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: can't read {line.strip()!r}") from None
    if set(found) != {"op", "on"}:
        raise BenchError(f"{name}: no operating point of op and on in the log")
    if abs(found["op"] - found["on"]) > BALANCE_TOLERANCE:
        raise BenchError(f"{name}: op and on rest {found['op'] - found['on']:+.4g} V apart, not balanced")
    return (found["op"] + found["on"]) / 2


class Ring:
    """Ring frequencies at (band, level), each point run once from a balanced start."""

    def __init__(self, sim, vdd, log):
        self.sim = sim
        self.vdd = vdd
        self.log = log
        self.measured = {}
        self.balances = {}
        self.held_balances = 0
        self.retries = 0
        self.cap = RING_STEP_CAP

    def planned(self, band, level):
        """Upper estimate of the frequency at (band, level) from the points run so far.

        A code adds about 4.5 fF a step to some 27 fF on each node, so the period
        is scaled by 6 + code. The first run of all has nothing to go on and starts
        at the step cap, since a ring too fast for it is rerun by the steps-accepted rule.
        """
        same = {code: frequency for (code, other), frequency in self.measured.items() if other == level}
        faster = [code for code in same if code <= band]
        if faster:
            return same[max(faster)] * 1.05
        if same:
            nearest = min(same)
            return same[nearest] * (6 + nearest) / (6 + band) * 1.2
        middle = {code: frequency for (code, other), frequency in self.measured.items() if other == SEARCH_LEVEL}
        if middle:
            nearest = min(middle, key=lambda code: abs(code - band))
            return middle[nearest] * (6 + nearest) / (6 + band) * (1.75 if level > SEARCH_LEVEL else 1.0)
        return 1 / (STEPS_PER_CYCLE * self.cap)

    def circuit(self, band, vctrl):
        return [
            "Vdd vdd 0 {vdd}",
            f"Vctl vctrl 0 {vctrl:.6f}",
            "xrep vctrl vbn vbp vdd 0 replica",
            f"xring vbn vbp {code_nodes(band, 5)} op on vdd 0 ring",
            "xd2s op on clk vdd 0 d2s",
            "xpresc clk 0 q vdd 0 presc",
            "Cspine clk 0 {cspine}",
            "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}",
            "Cclk clk 0 {cwire}", "Cq q 0 {cwire}",
        ]

    def balance(self, level):
        """Common voltage of op and on at the operating point of the level, run once a level.

        The band plates hang on the ring nodes through capacitors alone, so code 0
        serves every band.
        """
        if level not in self.balances:
            name = f"ring_op_{round(level * 100):02d}"
            tail = [".nodeset v(clk)=0 v(xpresc.a)={vdd} v(xpresc.b)=0", ".control", "op", "print v(op) v(on)", ".endc"]
            try:
                self.sim.run(name, "\n".join(self.circuit(0, level * self.vdd) + tail), [])
            except StallError:
                # At ff and -20 C the replica and ring together found no operating point at any
                # level, though each alone does. The ring's gates draw no DC current worth
                # counting (0.04 mV on the balance at tt), so the ring is solved again on the
                # replica's own vbn and vbp.
                vbn, vbp = self.replica_bias(level)
                name = f"{name}_held"
                circuit = [line for line in self.circuit(0, level * self.vdd) if not line.startswith("xrep ")]
                circuit += [f"Vbn vbn 0 {vbn:.7f}", f"Vbp vbp 0 {vbp:.7f}"]
                self.sim.run(name, "\n".join(circuit + tail), [])
                self.held_balances += 1
            self.balances[level] = read_balance((self.sim.folder / f"{name}.log").read_text(errors="replace"), name)
        return self.balances[level]

    def replica_bias(self, level):
        """vbn and vbp of the replica alone at the level."""
        name = f"replica_op_{round(level * 100):02d}"
        lines = ["Vdd vdd 0 {vdd}", f"Vctl vctrl 0 {level * self.vdd:.6f}", "xrep vctrl vbn vbp vdd 0 replica",
                 "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", ".control", "op", "print v(vbn) v(vbp)", ".endc"]
        self.sim.run(name, "\n".join(lines), [])
        return read_bias((self.sim.folder / f"{name}.log").read_text(errors="replace"), name, self.vdd)

    def body(self, band, level, step, balance):
        # Every stage starts at the common voltage and the second alone is pulled apart, so the
        # band plates are not knocked as the ring starts. Held apart at op and on, the other
        # stages latched and the first level read 0.04% low after 3.5 ns at tt.
        nodes = ["op", "on"] + [f"xring.s{stage}{side}" for stage in (1, 2, 3) for side in "pn"]
        kicks = {"xring.s2p": RING_KICK, "xring.s2n": -RING_KICK}
        start = " ".join(f"v({node})={balance + kicks.get(node, 0.0):.6f}" for node in nodes)
        lines = self.circuit(band, level * self.vdd) + [
            # the prescaler's dynamic nodes are held by leakage alone at DC, so they start in a valid state
            f".ic {start} v(clk)=0 v(xpresc.a)={{vdd}} v(xpresc.b)=0",
            ".option method=trap",
            f".tran 1p {ring_window()[1]:.6g} 0 {step:.4g}",
            ".control", "run", "wrdata ring.txt v(op)-v(on)", ".endc",
        ]
        return "\n".join(lines)

    def sweep(self, band, levels):
        """Run the levels of one band not yet measured, rising, each in a run of its own."""
        for level in sorted(level for level in set(levels) if (band, level) not in self.measured):
            self.run_level(band, level)

    def run_level(self, band, level):
        planned = self.planned(band, level)
        name = f"ring_b{band:02d}_{round(level * 100):02d}"
        balance = self.balance(level)
        step = min(1 / (STEPS_PER_CYCLE * planned), self.cap)
        rerun = 0
        stalled = False
        for attempt in range(RING_ATTEMPTS):
            run = name + (f"_retry{attempt}" if attempt else "")
            try:
                self.sim.run(run, self.body(band, level, step, balance), ["ring.txt"])
            except StallError as error:
                self.log.append({"run": run, "rerun": "stalled", "step_s": step, "error": str(error)})
                self.retries += 1
                stalled = True
                step *= STALL_SHRINK
                continue
            table = measure.read_wrdata(self.sim.folder / "ring.txt", ["diff"])
            edges = measure.crossings(table["time"], table["diff"], 0.0, "rise")
            frequency = measure.frequency(edges, *ring_window())
            if 1 / (frequency * step) >= STEPS_ACCEPTED:
                break
            self.log.append({"run": run, "rerun": "too few steps a cycle", "planned_hz": planned,
                             "found_hz": frequency})
            self.retries += 1
            rerun += 1
            if rerun == 2:
                raise BenchError(f"{name} ran at {frequency / 1e9:.3f} GHz, beyond its own step of {step:.3g} s")
            planned = frequency * 1.05
            step = min(1 / (STEPS_PER_CYCLE * planned), self.cap)
        else:
            raise BenchError(f"{name} gave no accepted run in {RING_ATTEMPTS} attempts")

        # A stall at one band comes back at most others of the corner (17 of 30 runs at ff), so
        # every later run starts from the step that has just run clean.
        if stalled:
            self.cap = min(self.cap, step)
        self.measured[(band, level)] = frequency
        self.log.append({"run": run, "band": band, "level": level, "f_hz": frequency,
                         "steps_per_cycle": 1 / (frequency * step)})

    def frequency(self, band, level):
        if (band, level) not in self.measured:
            self.sweep(band, [level])
        return self.measured[(band, level)]


def calibrate_channels(ring, fref, vdd):
    """Band, trim code, locked vctrl and gain of every channel, by the calibration rule."""
    channels = {}
    for n in CHANNELS:
        target = n * fref

        def search_count(band):
            return count(ring.frequency(band, SEARCH_LEVEL), target, SEARCH_CYCLES)

        def gain_counts(band):
            ring.sweep(band, list(GAIN_LEVELS) + [SEARCH_LEVEL])
            return tuple(count(ring.frequency(band, level), target, GAIN_CYCLES) for level in GAIN_LEVELS)

        searched = band_choice(search_count)
        record = {"n": n, "searched": searched}
        try:
            band, code, moves = calibrate(searched, gain_counts)
        except CalibrationError as error:
            record["failure"] = str(error)
            channels[n] = record
            continue
        points = [(level * vdd, ring.frequency(band, level)) for level in (GAIN_LEVELS[0], SEARCH_LEVEL, GAIN_LEVELS[1])]
        vctrl, kvco = locked_point(points, target, WINDOW[0] * vdd, WINDOW[1] * vdd)
        record.update(band=band, code=code, moves=moves, counts=gain_counts(band), vctrl=vctrl, kvco=kvco)
        channels[n] = record
    return channels


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def unit_current(sim, vdd):
    """Source and sink current per code step into vctrl at 0.5 vdd, from codes 0 and 31."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
        "xpump up upb dn dnb t4 t3 t2 t1 t0 vctrl vdd 0 pump",
        f"Vctl vctrl 0 {0.5 * vdd:.6f}",
        ".control",
    ]
    cases = []
    for direction in ("up", "dn"):
        on, off = (("up", "upb"), ("dn", "dnb")) if direction == "up" else (("dn", "dnb"), ("up", "upb"))
        lines += [f"alter v{on[0]} dc={vdd}", f"alter v{on[1]} dc=0", f"alter v{off[0]} dc=0", f"alter v{off[1]} dc={vdd}"]
        for code in (0, 31):
            lines += [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
            lines += ["op", f"echo {direction} {code} $&i(vctl) >> unit.txt"]
            cases.append((direction, code))
    lines += [".endc"]
    sim.run("unit", "\n".join(lines), ["unit.txt"])
    values = {}
    for number, text in enumerate((sim.folder / "unit.txt").read_text().splitlines(), 1):
        words = text.split()
        try:
            values[(words[0], int(words[1]))] = float(words[2])
        except (IndexError, ValueError):
            raise BenchError(f"unit.txt:{number}: can't read {text!r}") from None
    if set(values) != set(cases):
        raise BenchError(f"unit.txt holds {sorted(values)}, where {cases} were expected")
    source = (values[("up", 31)] - values[("up", 0)]) / 31
    sink = -(values[("dn", 31)] - values[("dn", 0)]) / 31
    if source <= 0 or sink <= 0:
        raise BenchError(f"the pump currents have the wrong sign: source {source:.4g} A, sink {sink:.4g} A")
    return source, sink


def clock_pwl(delays, vdd, period):
    points = [(0.0, 0.0)]
    for index, delay in enumerate(delays):
        moment = FIRST_EDGE + index * period + delay
        points += [(moment, 0.0), (moment + EDGE, vdd), (moment + period / 2, vdd), (moment + period / 2 + EDGE, 0.0)]
    return pwl(points)


def pfd_lines(code, ref_source, fb_source):
    return [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {ref_source}",
        f"Rref refsrc ref {SOURCE_OHMS}",
        f"Vfb fbsrc 0 {fb_source}",
        f"Rfb fbsrc fb {SOURCE_OHMS}",
        "xpfd ref fb vdd up upb dn dnb win late vdd 0 pfd",
        f"xpump up upb dn dnb {code_nodes(code, 5)} vctrl vdd 0 pump",
        "Cref ref 0 {cwire}", "Cfb fb 0 {cwire}",
        "Cup up 0 {cwire}", "Cupb upb 0 {cwire}", "Cdn dn 0 {cwire}", "Cdnb dnb 0 {cwire}",
        "Cwin win 0 {cwire}", "Clate late 0 {cwire}",
    ]


def preset(voltages):
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in voltages.items())


def idle_start(table, vdd, name):
    """BenchError unless up and dn start below IDLE_LEVEL of vdd, as the idle presets give."""
    for output in ("up", "dn"):
        if output not in table or not table[output]:
            raise BenchError(f"{name}: no {output} waveform to check the start")
        if not abs(table[output][0]) < IDLE_LEVEL * vdd:
            raise BenchError(f"{name}: {output} starts at {table[output][0]:.4g} V, not idle")


def charge_windows(table, vdd, period, count, settle, name):
    """(reference edge, pin offset) of each measured cycle and the start of its charge window."""
    idle_start(table, vdd, name)
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["fb"], vdd / 2, "rise")
    if len(ref) != count:
        raise BenchError(f"{name}: {len(ref)} reference edges, where {count} were expected")
    errors = measure.phase_errors(ref, fb, period)[settle:]
    return errors, [min(edge, edge + offset) for edge, offset in errors]


def charge_sweep(sim, name, code, vctrl, offsets_ps, vdd, fref, settle=SETTLE_CYCLES):
    """(pin offset, net charge) per reference cycle with vctrl held, and the source-to-pin skew."""
    period = 1 / fref
    delays = [0.0] * settle + [offset * 1e-12 for offset in offsets_ps]
    stop = FIRST_EDGE + len(delays) * period
    lines = pfd_lines(code, clock_pwl([0.0] * len(delays), vdd, period), clock_pwl(delays, vdd, period))
    lines += [
        f"Vctl vctrl 0 {vctrl:.6f}",
        preset(PFD_IDLE | PFD_STACKS),
        f".option {PUMP_OPTIONS}",
        f".tran 1p {stop:.6g} 0 {PUMP_STEP:.4g}",
        ".control", "run", "wrdata charge.txt v(ref) v(fb) i(vctl) v(up) v(dn)", ".endc",
    ]
    sim.run(name, "\n".join(lines), ["charge.txt"])
    table = measure.read_wrdata(sim.folder / "charge.txt", ["ref", "fb", "current", "up", "dn"])
    errors, edges = charge_windows(table, vdd, period, len(delays), settle, name)
    values = charges(table["time"], table["current"], edges, period)
    points = [(offset, charge) for (_, offset), charge in zip(errors, values)]
    skew = sum(offset - delay for (_, offset), delay in zip(errors, delays[settle:])) / len(errors)
    return points, skew


def spur_body(code, band, vctrl, offset, vdd, fref):
    """PFD, pump, filter and oscillator bias with the clocks offset by `offset`.

    The ring's outputs are tied together, which holds every stage at the
    replica's own trip point. Its tail and load gates then sit on vbn and vbp
    at their mean bias, and the run keeps the reference-cycle step, where an
    oscillating ring would need a fiftieth of its own period.
    """
    period = 1 / fref
    cycles = SPUR_SETTLE_CYCLES + SPUR_CYCLES
    high = period / 2 - EDGE
    ref = f"PULSE(0 {vdd} {FIRST_EDGE:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})"
    fb = f"PULSE(0 {vdd} {FIRST_EDGE + offset:.6g} {EDGE:.3g} {EDGE:.3g} {high:.6g} {period:.6g})"
    stop = FIRST_EDGE + cycles * period
    lines = pfd_lines(code, ref, fb)
    lines += [
        "xfilt vctrl 0 0 0 vdd 0 filter",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {code_nodes(band, 5)} held held vdd 0 ring",
        "Cvctrl vctrl 0 {cwire}", "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cheld held 0 {cwire}",
        preset({"vctrl": vctrl, "xfilt.zero": vctrl} | PFD_IDLE | PFD_STACKS | FILTER_STACKS),
        f".option {PUMP_OPTIONS}",
        f".tran 1p {stop:.6g} 0 {SPUR_STEP:.4g}",
        ".control", "run", "wrdata spur.txt v(vctrl) v(xfilt.zero) v(up) v(dn)", ".endc",
    ]
    return "\n".join(lines)


def spur_run(sim, name, code, band, vctrl, offset, vdd, fref):
    """Amplitude of the fref component of vctrl over whole cycles in steady state."""
    period = 1 / fref
    sim.run(name, spur_body(code, band, vctrl, offset, vdd, fref), ["spur.txt"])
    table = measure.read_wrdata(sim.folder / "spur.txt", ["vctrl", "zero", "up", "dn"])
    idle_start(table, vdd, name)
    start = FIRST_EDGE + (SPUR_SETTLE_CYCLES - 0.25) * period
    amplitude = fourier_amplitude(table["time"], table["vctrl"], fref, start, SPUR_CYCLES)
    drift = (measure.value_at(table["time"], table["zero"], start + SPUR_CYCLES * period)
             - measure.value_at(table["time"], table["zero"], start)) / SPUR_CYCLES
    return amplitude, drift


def spur_at(sim, tag, code, band, vctrl, kvco, vdd, fref, log):
    """Zero-charge offset by a short sweep, then the spur there."""
    points, skew = charge_sweep(sim, f"charge_{tag}", code, vctrl, SEARCH_PS, vdd, fref)
    offset = zero_offset(points)
    amplitude, drift = spur_run(sim, f"spur_{tag}", code, band, vctrl, offset - skew, vdd, fref)
    result = {"tag": tag, "code": code, "band": band, "vctrl": vctrl, "kvco": kvco, "zero_offset_s": offset,
              "skew_s": skew, "charges": points, "vm": amplitude, "drift_per_cycle": drift,
              "spur_dbc": spur_dbc(kvco, amplitude, fref)}
    log.append(result)
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/pump/CORNER)")
    options = parser.parse_args()

    if "SIGNOFF_NETLIST" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        fref = float(os.environ["SIGNOFF_FREF"])
        environment = dict(os.environ)
    else:
        corner = local_corner(options.corner)
        folder = (pathlib.Path(options.out) if options.out else ROOT / "build/pump" / options.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
        header = folder / "header.spice"
        header.write_text(local_header(corner))
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in CELLS))
        vdd = corner["vdd"]
        fref = corner["params"]["fref"]
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    missing = missing_cells(netlist.read_text(), CELLS)
    if missing:
        raise BenchError(f"{netlist} defines no {', '.join(missing)}: the bench's cell list must name them")

    sim = Simulator(folder, header, netlist, environment, vdd)
    record = {"ring_runs": [], "spur_runs": []}

    # unit current
    source, sink = unit_current(sim, vdd)

    # calibration from the ring's own counts
    ring = Ring(sim, vdd, record["ring_runs"])
    channels = calibrate_channels(ring, fref, vdd)
    record["channels"] = channels
    calibrated = [n for n in CHANNELS if "failure" not in channels[n]]
    if max(CHANNELS) not in calibrated:
        raise BenchError(f"the {max(CHANNELS)} channel failed calibration: {channels[max(CHANNELS)]['failure']}")

    # charge against offset on the top channel
    top = channels[max(CHANNELS)]
    sweep, skew = charge_sweep(sim, "charge_sweep", top["code"], top["vctrl"], SWEEP_PS, vdd, fref,
                               SWEEP_SETTLE_CYCLES)
    ratio = gain_ratio(sweep, NEAR_PS * 1e-12, WIDE_PS * 1e-12)
    record["charge_sweep"] = {"points": sweep, "skew_s": skew}

    # spur of every calibrated channel
    spurs = {}
    for n in calibrated:
        channel = channels[n]
        spurs[n] = spur_at(sim, f"n{n}", channel["code"], channel["band"], channel["vctrl"], channel["kvco"], vdd,
                           fref, record["spur_runs"])
    worst_n, worst_spur = worst([(n, spurs[n]["spur_dbc"]) for n in calibrated])

    # window ends on the worst channel
    window = []
    for level in SPUR_LEVELS:
        result = spur_at(sim, f"n{worst_n}_w{round(level * 100):02d}", channels[worst_n]["code"],
                         channels[worst_n]["band"], level * vdd, channels[worst_n]["kvco"], vdd, fref,
                         record["spur_runs"])
        window.append((level, result["spur_dbc"]))
    _, window_spur = worst(window)

    record["cpu_s"] = sim.cpu
    (folder / "pump.json").write_text(json.dumps(record, indent=1, default=str) + "\n")

    figures = [
        ("spur_dbc", worst_spur),
        ("spur_channel", worst_n),
        ("spur_window_dbc", window_spur),
        ("spur_kvco_ghz_v", channels[worst_n]["kvco"] / 1e9),
        ("spur_vm_uv", spurs[worst_n]["vm"] * 1e6),
        ("unit_ua", (source + sink) / 2 * 1e6),
        ("unit_mismatch_pct", (source - sink) / ((source + sink) / 2) * 100),
        ("gain_zero_ratio", ratio),
        ("charge_gain_ua", charge_gain(sweep, WIDE_PS * 1e-12) * 1e6),
        ("zero_offset_ps", spurs[max(CHANNELS)]["zero_offset_s"] * 1e12),
        ("cal_failures", len(CHANNELS) - len(calibrated)),
    ]
    for nominal, (_, charge) in zip(SWEEP_PS, sweep):
        label = f"m{-nominal}" if nominal < 0 else f"p{nominal}"
        figures.append((f"charge_fc_{label}", charge * 1e15))
    for n in CHANNELS:
        figures.append((f"band_N{n}", channels[n].get("band", -1)))
    for n in CHANNELS:
        figures.append((f"trim_N{n}", channels[n].get("code", -1)))
    figures.append(("ring_retries", ring.retries))
    figures.append(("ring_held_balances", ring.held_balances))
    figures.append(("held_starts", sim.held_starts))
    figures.append(("cpu_min", sum(sim.cpu.values()) / 60))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
