#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuning.py  band tuning curves, overlap, step rule, drift and supply
# ------------------------------------------------------------------------------
"""Tuning bench of the replica, ring and converter at one corner.

Runs under signoff only: the models, corner and cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and every file is written in $SIGNOFF_DIR.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import pump  # noqa: E402

CODES = 32
WINDOW = (0.25, 0.5, 0.75)     # control window, share of vdd
TOP = 1.0                      # vctrl of the top-frequency point on code 0
COUNT_ERROR = 1 / 64           # band search count error

# run timing
STEPS_PER_CYCLE = 50
FIRST_STEP_HZ = 25e9           # step of the first run, before any frequency is known
TOP_LOW_HZ = 6e9               # least top frequency expected, for the first run's window
RAMP = 0.2e-9                  # vctrl ramp between levels
STEP_CAP = 4e-12               # least step bound, since converter edges stall the solver at longer steps
TOP_STEPS = 20                 # steps in a cycle of the top frequency, for the bound at slow corners
SETTLE = (1.6, 2)              # (plate time constants, cycles) at the start and after each vctrl ramp
PLATE_TAU = 1.75e-9            # band plate resistor into its capacitor, at unit spreads
KICK = 0.05                    # second stage apart at the start, the other stages balanced
BALANCE_TOLERANCE = 1e-3       # op and on at the operating point
MEASURE = (0.2e-9, 4)          # (seconds, cycles) measurement window, two cycles for each half of the creep
MIN_CYCLES = 3                 # whole cycles a window must hold
STEP_SHRINK = 0.8              # step change on a retry after a stalled time point
SLOWER = 0.4                   # expected frequency change on a retry after a short window
RETRY_MARGIN = 1.02            # a finer step runs a little faster, so a rerun's step allows for it
CODE0_SHARE = 0.6              # lower bound of code 0 against the top, for its windows
NEXT_LOW = 0.97                # the next code's window frequency, below the last ratio
NEXT_HIGH = 1.02               # the next code's step frequency, above the last ratio
FIRST_RATIO = 0.85             # code 1 against code 0, lower than at any corner
ATTEMPTS = 4

# drift run
DRIFT_STOP = 150e-9
DRIFT_EARLY = (9e-9, 11e-9)
DRIFT_LATE = (130e-9, 150e-9)
DRIFT_STEP_MARGIN = 1.05       # step set for this much above the target

# supply program, appended to the drift run
SUPPLY_RANGE = (0.665, 0.735)  # V, 0.7 V ±5%
SUPPLY_STEP = 0.05             # step of vdd, share of the corner's vdd
SUPPLY_RAMP = 1e-9
SUPPLY_SETTLE = 6e-9           # after the ripple and after each ramp
SUPPLY_WINDOW = 2e-9           # frequency window before and after each step
SUPPLY_GAP = 1e-9              # after the drift's late window, so its waveform stays exactly as before
RIPPLE_PEAKS = (0.010, 0.001)  # V, in this order
RIPPLE_LEAD = 1                # ripple cycles before each fit
RIPPLE_CYCLES = 2              # ripple cycles in each fit
RIPPLE_SPARE = 0.25            # fit window opens this many ripple cycles before the lead ends, so it holds whole ones
RIPPLE_POINTS = 40             # PWL points a ripple cycle
RIPPLE_MIN_EDGES = 4           # edges a ripple cycle, so the modulation is not aliased


class TuningError(Exception):
    pass


class StallError(TuningError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def check_end(time, stop, name):
    """StallError unless the waveform reaches stop.

    At steps of 6 ps and more the kit's models can end a run early with no
    error in the log, so the last time point is checked instead. The deck
    holds stop to nine digits, hence the slack.
    """
    if not time or time[-1] < stop * (1 - 1e-6):
        end = time[-1] if time else 0.0
        raise StallError(f"{name} ended at {end:.4e} s, short of {stop:.4e} s")


def window_frequencies(time, value, windows, min_cycles=MIN_CYCLES):
    """Frequency over the whole cycles of each (start, stop) window, from rising zero crossings."""
    edges = measure.crossings(time, value, 0.0, "rise")
    result = []
    for start, stop in windows:
        if not stop > start:
            raise TuningError(f"window {start:.4e} to {stop:.4e} s is empty")
        if start < time[0] or stop > time[-1]:
            raise TuningError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
        inside = [edge for edge in edges if start <= edge <= stop]
        if len(inside) < min_cycles + 1:
            raise TuningError(f"{max(len(inside) - 1, 0)} whole cycles from {start:.4e} to {stop:.4e} s, "
                              f"{min_cycles} or more are needed")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


def creep(time, value, start, stop):
    """Frequency over the second half of a window against the first half, less one."""
    middle = (start + stop) / 2
    first, second = window_frequencies(time, value, [(start, middle), (middle, stop)], min_cycles=1)
    return second / first - 1


def _checked(table):
    """The table as a list of (f25, f50, f75), in code order, after checks."""
    if len(table) < 2:
        raise TuningError(f"{len(table)} codes in the table; two or more are needed")
    rows = []
    for code, row in enumerate(table):
        if len(row) != 3:
            raise TuningError(f"code {code} has {len(row)} frequencies, where three were expected")
        try:
            low, middle, high = (float(value) for value in row)
        except (TypeError, ValueError):
            raise TuningError(f"code {code} has a frequency that is not a number: {row!r}") from None
        if not low > 0 or not middle > 0 or not high > 0:
            raise TuningError(f"code {code} has a frequency that is not positive")
        if not low < middle < high:
            raise TuningError(f"code {code} does not rise across the window: {low:.4g}, {middle:.4g}, {high:.4g}")
        rows.append((low, middle, high))
    return rows


def overlaps(table):
    """Overlap of each adjacent pair (k, k+1) as a share of the narrower band's range.

    A band's range is [f(0.25 vdd), f(0.75 vdd)]. The overlap is the length of the
    intersection of the two ranges over the narrower range. A pair is in order
    when code k+1 lies below code k at both ends. A gap, or a pair out of order,
    reads negative.
    """
    rows = _checked(table)
    result = []
    for (fast_low, _, fast_high), (slow_low, _, slow_high) in zip(rows, rows[1:]):
        shared = min(fast_high, slow_high) - max(fast_low, slow_low)
        narrower = min(fast_high - fast_low, slow_high - slow_low)
        in_order = slow_low < fast_low and slow_high < fast_high
        share = abs(shared) / narrower
        result.append(share if in_order and shared > 0 else -share)
    return result


def step_over_span(table):
    """(step, span, asymmetry, margin) of each code k but the last, all as shares.

    step = f_k(0.5) / f_k+1(0.5) - 1, span = (f_k(0.75) - f_k(0.25)) / f_k(0.5),
    asymmetry = |(f_k(0.75) - f_k(0.5)) - (f_k(0.5) - f_k(0.25))| / (2 f_k(0.5)),
    margin = span / 2 - 1/64 - asymmetry - step, which the rule holds above zero.
    """
    rows = _checked(table)
    result = []
    for (low, middle, high), (_, next_middle, _) in zip(rows, rows[1:]):
        step = middle / next_middle - 1
        span = (high - low) / middle
        asymmetry = abs((high - middle) - (middle - low)) / (2 * middle)
        result.append((step, span, asymmetry, span / 2 - COUNT_ERROR - asymmetry - step))
    return result


def step_bound(top):
    """Step bound of the code runs: 4 ps, or 1 / (20 f_top) where that is longer.

    The converter edges that stall the solver are slower where the ring is
    slower. Copies of code 31 and drift decks stalled at 10 to 13 steps a top
    cycle and ran to the end at 15, so 20 leaves a margin. At tt and ff the
    bound stays at 4 ps.
    """
    try:
        top = float(top)
    except (TypeError, ValueError):
        raise TuningError(f"top frequency {top!r} is not a number") from None
    if not top > 0 or math.isinf(top):
        raise TuningError(f"top frequency {top!r} is not a positive frequency")
    return max(STEP_CAP, 1 / (TOP_STEPS * top))


def worst(values):
    """(index, value) of the least value."""
    if not values:
        raise TuningError("no values to judge")
    index = min(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def drift(time, value, early=DRIFT_EARLY, late=DRIFT_LATE):
    """Frequency over the late window against the early window, less one."""
    first, last = window_frequencies(time, value, [early, late])
    return last / first - 1


def drift_point(table, target):
    """(code, vctrl share) that runs the ring at target, as the band search would choose.

    The code is the slowest one still reaching the target at 0.5 vdd, or the next
    slower one when that lies nearer. The vctrl share comes from the parabola
    through the code's three points, and must fall inside the window.
    """
    rows = _checked(table)
    reaching = [code for code, row in enumerate(rows) if row[1] >= target]
    if not reaching:
        raise TuningError(f"no code reaches {target / 1e9:.3f} GHz at 0.5 vdd")
    code = max(reaching)
    if code + 1 < len(rows) and abs(rows[code + 1][1] - target) < abs(rows[code][1] - target):
        code += 1
    low, middle, high = rows[code]
    if not low <= target <= high:
        raise TuningError(f"code {code} does not reach {target / 1e9:.3f} GHz inside the window")

    # parabola in x = (share - 0.5) / 0.25, from -1 to 1
    a = (high + low - 2 * middle) / 2
    b = (high - low) / 2
    c = middle - target
    if abs(a) < 1e-9 * abs(b):
        x = -c / b
    else:
        roots = [(-b + sign * (b * b - 4 * a * c) ** 0.5) / (2 * a) for sign in (1, -1)] if b * b >= 4 * a * c else []
        inside = [root for root in roots if -1 - 1e-9 <= root <= 1 + 1e-9]
        if not inside:
            raise TuningError(f"the curve of code {code} does not cross {target / 1e9:.3f} GHz inside the window")
        x = min(inside, key=abs)
    return code, 0.5 + 0.25 * x


def write_table(path, table):
    """The per-code table as CSV, frequencies in GHz and shares in %."""
    rows = _checked(table)
    steps = step_over_span(table) + [None]
    with open(path, "w") as handle:
        handle.write("code,f25_ghz,f50_ghz,f75_ghz,step_pct,span_pct,asym_pct,margin_pct\n")
        for code, ((low, middle, high), rule) in enumerate(zip(rows, steps)):
            extra = ",".join(f"{value * 100:.4f}" for value in rule) if rule else ",,,"
            handle.write(f"{code},{low / 1e9:.6f},{middle / 1e9:.6f},{high / 1e9:.6f},{extra}\n")


def read_table(path):
    """The (f25, f50, f75) rows of a table that write_table wrote, in Hz."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TuningError(f"can't read {path}: {error}") from None
    if not lines or not lines[0].startswith("code,f25_ghz,f50_ghz,f75_ghz"):
        raise TuningError(f"{path}: no tuning table header")
    table = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            code = int(words[0])
            row = [float(word) * 1e9 for word in words[1:4]]
        except (ValueError, IndexError):
            raise TuningError(f"{path}:{number}: can't read {line[:60]!r}") from None
        if code != len(table):
            raise TuningError(f"{path}:{number}: code {code} where {len(table)} was expected")
        table.append(row)
    _checked(table)
    return table


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def supply_steps(vdd, low=SUPPLY_RANGE[0], high=SUPPLY_RANGE[1], share=SUPPLY_STEP):
    """End values of the steps from vdd, up by share and then down, each where it stays inside [low, high]."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise TuningError(f"vdd {vdd!r} is not a number") from None
    slack = 1e-9
    if not low - slack <= vdd <= high + slack:
        raise TuningError(f"vdd {vdd!r} V lies outside the supply range {low} to {high} V")
    ends = [vdd * (1 + share), vdd * (1 - share)]
    inside = [end for end in ends if low - slack <= end <= high + slack]
    if not inside:
        raise TuningError(f"no step of {share:.0%} from {vdd} V stays inside {low} to {high} V")
    return inside


def supply_plan(vdd, ripple, start):
    """Supply program from start: the ripples, then each step from vdd and back.

    Returns the vdd source's PWL points as (time, offset from vdd), the fit
    window of each ripple peak, each step as (end, window before, window after),
    and the stop time. The ripple is drawn as a PWL of RIPPLE_POINTS a cycle, so
    the deck ahead of start is the drift run's own, and each peak starts and
    ends at a zero of the sine.
    """
    period = 1 / ripple
    points = [(0.0, 0.0), (start, 0.0)]
    ripples = []
    moment = start
    for peak in RIPPLE_PEAKS:
        count = (RIPPLE_LEAD + RIPPLE_CYCLES) * RIPPLE_POINTS
        for index in range(1, count + 1):
            points.append((moment + index * period / RIPPLE_POINTS, peak * math.sin(2 * math.pi * index / RIPPLE_POINTS)))
        end = moment + (RIPPLE_LEAD + RIPPLE_CYCLES) * period
        ripples.append((peak, end - (RIPPLE_CYCLES + RIPPLE_SPARE) * period, end))
        moment = end

    steps = []
    for value in supply_steps(vdd):
        before = (moment + SUPPLY_SETTLE, moment + SUPPLY_SETTLE + SUPPLY_WINDOW)
        after_start = before[1] + SUPPLY_RAMP + SUPPLY_SETTLE
        after = (after_start, after_start + SUPPLY_WINDOW)
        offset = value - vdd
        points += [(before[1], 0.0), (before[1] + SUPPLY_RAMP, offset), (after[1], offset), (after[1] + SUPPLY_RAMP, 0.0)]
        steps.append((value, before, after))
        moment = after[1] + SUPPLY_RAMP
    points = points[:-1]
    return {"points": points, "ripples": ripples, "steps": steps, "stop": steps[-1][2][1]}


def supply_sensitivity(before, after, vdd, end):
    """(df/f)/(dvdd/vdd) of a step from vdd to end that moved the frequency from before to after."""
    try:
        before, after, vdd, end = (float(value) for value in (before, after, vdd, end))
    except (TypeError, ValueError):
        raise TuningError(f"a frequency or supply of the step is not a number: {before!r}, {after!r}, {vdd!r}, {end!r}") from None
    if not (before > 0 and after > 0 and vdd > 0 and end > 0) or any(map(math.isinf, (before, after, vdd, end))):
        raise TuningError("the frequencies and supplies of a step must be positive and finite")
    if end == vdd:
        raise TuningError(f"a step from {vdd} V to itself has no sensitivity")
    return (after / before - 1) / (end / vdd - 1)


def largest(values):
    """(index, value) of the value of largest size, its sign kept."""
    if not values:
        raise TuningError("no values to judge")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def ripple_sideband(edges, ripple, min_cycles=RIPPLE_CYCLES):
    """(sideband in dBc, beta in rad) of a ripple at `ripple` Hz, from the phase modulation of an edge train.

    The fit takes the whole ripple cycles that the edges sample from the first
    one. Edge k is fitted as a + T k + c sin(w t_k) + d cos(w t_k), so a and T
    take the phase and frequency, and the peak phase deviation is
    beta = 2 pi sqrt(c^2 + d^2) / T. Each sideband is then 20 log10(beta / 2).
    """
    try:
        ripple = float(ripple)
        edges = [float(edge) for edge in edges]
    except (TypeError, ValueError):
        raise TuningError("the edges and the ripple frequency must be numbers") from None
    if not ripple > 0 or math.isinf(ripple):
        raise TuningError(f"ripple frequency {ripple!r} is not a positive frequency")
    if len(edges) < 3 or not all(math.isfinite(edge) for edge in edges):
        raise TuningError(f"{len(edges)} edges, or an edge that is not finite")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise TuningError("the edges are not in time order")

    # whole ripple cycles, sampled evenly by the edges
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if period * ripple > 1 / RIPPLE_MIN_EDGES:
        raise TuningError(f"{1 / (period * ripple):.2f} edges a ripple cycle, {RIPPLE_MIN_EDGES} or more are needed")
    cycles = math.floor(len(edges) * period * ripple + 1e-6)
    if cycles < min_cycles:
        raise TuningError(f"the edges hold {len(edges) * period * ripple:.2f} ripple cycles, "
                          f"{min_cycles} whole ones are needed")
    if any(not 0.5 * period < later - earlier < 1.5 * period for earlier, later in zip(edges, edges[1:])):
        raise TuningError("an edge interval is off the mean period by half or more, so an edge is missing or extra")
    chosen = [edge for edge in edges if edge - edges[0] < cycles / ripple - period / 2]

    # least squares in periods from the first edge
    omega = 2 * math.pi * ripple
    rows = [(1.0, index / len(chosen), math.sin(omega * (edge - chosen[0])), math.cos(omega * (edge - chosen[0])))
            for index, edge in enumerate(chosen)]
    targets = [(edge - chosen[0]) / period for edge in chosen]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(4)]
    _, _, sine, cosine = solve(normal, right)
    beta = 2 * math.pi * math.hypot(sine, cosine)
    return (20 * math.log10(beta / 2) if beta > 0 else -math.inf), beta


def solve(matrix, vector):
    """Solution of a small linear system by elimination with partial pivoting."""
    size = len(vector)
    rows = [list(map(float, matrix[i])) + [float(vector[i])] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if not abs(rows[pivot][column]) > 1e-12 * max(abs(value) for row in rows for value in row[:size]):
            raise TuningError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            rows[i] = [value - factor * other for value, other in zip(rows[i], rows[column])]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))) / rows[i][i]
    return result


def supply_figures(time, value, plan, vdd, ripple):
    """Each step as (end, f before, f after, sensitivity, creeps) and each ripple as (peak, dBc, beta)."""
    steps = []
    for end, before, after in plan["steps"]:
        first, second = window_frequencies(time, value, [before, after])
        creeps = (creep(time, value, *before), creep(time, value, *after))
        steps.append((end, first, second, supply_sensitivity(first, second, vdd, end), creeps))
    edges = measure.crossings(time, value, 0.0, "rise")
    ripples = []
    for peak, start, stop in plan["ripples"]:
        dbc, beta = ripple_sideband([edge for edge in edges if start <= edge <= stop], ripple)
        ripples.append((peak, dbc, beta))
    return steps, ripples


def write_supply(path, steps, ripples):
    """Steps and ripples of the supply plan as CSV."""
    with open(path, "w") as handle:
        handle.write("step_v,f_before_ghz,f_after_ghz,sensitivity,creep_before_pct,creep_after_pct\n")
        for end, first, second, sensitivity, creeps in steps:
            handle.write(f"{end:.6f},{first / 1e9:.6f},{second / 1e9:.6f},{sensitivity:.6f},"
                         f"{creeps[0] * 100:.5f},{creeps[1] * 100:.5f}\n")
        handle.write("ripple_mv,sideband_dbc,beta_rad\n")
        for peak, dbc, beta in ripples:
            handle.write(f"{peak * 1e3:.3f},{dbc:.3f},{beta:.6g}\n")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class Simulator:
    def __init__(self, folder, header, netlist, vdd, plate_tau=PLATE_TAU):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.plate_tau = plate_tau
        self.cpu = {}
        self.retries = 0
        self.held_balances = 0
        self.records = []

    def run(self, name, body, output, stop):
        (self.folder / output).unlink(missing_ok=True)
        self.ngspice(name, body)
        table = measure.read_wrdata(self.folder / output, ["diff"])
        check_end(table["time"], stop, name)
        return table["time"], table["diff"]

    def ngspice(self, name, body):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* CUEVA tuning bench: {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lstrip().startswith(("Error", "ERROR", "error:")) or "Timestep too small" in line
               or "simulation(s) aborted" in line or "doAnalyses: " in line]
        if any("Timestep too small" in line for line in bad):
            raise StallError(f"ngspice stalled in {name}: {bad[0]}; see {log}")
        if done.returncode != 0 or bad:
            raise TuningError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
        return text

    def balance(self, name, vctrl):
        try:
            return read_balance(self.ngspice(name, operating_body(vctrl)), name)
        except StallError:
            # At ss and -20 C the replica and ring together found no operating point, though
            # each alone does. The ring's gates draw no DC current worth counting (0.04 mV on
            # the balance at tt), so the ring is solved again on the replica's own vbn and vbp.
            replica = self.ngspice(f"{name}_replica", replica_body(vctrl))
            vbn, vbp = read_bias(replica, f"{name}_replica", self.vdd)
            self.held_balances += 1
            return read_balance(self.ngspice(f"{name}_held", operating_body(vctrl, (vbn, vbp))), name)


def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(range(5)))


def oscillator_body(code, levels, step, stop, output, balance=None, supply=None):
    """Replica, ring and converter with vctrl stepped through (start, value) levels.

    With balance, every stage starts at that common voltage and only the second
    is pulled apart, so the band plates are not knocked when the ring starts.
    With supply, vdd follows those (time, offset) points. Each is written as an
    offset from the vdd parameter, so a point at vdd takes exactly its value.
    """
    points = [f"0 {levels[0][1]:.6f}"]
    for (_, before), (start, after) in zip(levels, levels[1:]):
        points += [f"{start - RAMP:.9g} {before:.6f}", f"{start:.9g} {after:.6f}"]
    source = "{vdd}"
    if supply is not None:
        source = "PWL(" + " ".join(f"{moment:.12g} {{vdd{offset:+.9g}}}" if offset else f"{moment:.12g} {{vdd}}"
                                   for moment, offset in supply) + ")"
    lines = [
        f"Vdd vdd 0 {source}",
        f"Vctl vctrl 0 PWL({' '.join(points)})",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {code_nodes(code)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}", "Cclk clk 0 {cwire}",
        start_conditions(balance),
        ".option method=trap",
        f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        ".control", "run", f"wrdata {output} v(op)-v(on)", ".endc",
    ]
    return "\n".join(lines)


def start_conditions(balance):
    if balance is None:
        return ".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05}"

    # a kick on op and on would also knock the converter's self-bias by 30 mV
    nodes = ["op", "on"] + [f"xring.s{stage}{side}" for stage in (1, 2, 3) for side in "pn"]
    kicks = {"xring.s2p": KICK, "xring.s2n": -KICK}
    return ".ic " + " ".join(f"v({node})={balance + kicks.get(node, 0.0):.6f}" for node in nodes)


def operating_body(vctrl, bias=None):
    """Replica, ring and converter at a fixed vctrl for an operating point alone, or the ring on a held bias."""
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vctl vctrl 0 {vctrl:.6f}",
        "xrep vctrl vbn vbp vdd 0 replica" if bias is None else f"Vbn vbn 0 {bias[0]:.7f}\nVbp vbp 0 {bias[1]:.7f}",
        f"xring vbn vbp {code_nodes(0)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}", "Cclk clk 0 {cwire}",
        ".control", "op", "print v(op) v(on)", ".endc",
    ]
    return "\n".join(lines)


def replica_body(vctrl):
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vctl vctrl 0 {vctrl:.6f}",
        "xrep vctrl vbn vbp vdd 0 replica",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}",
        ".control", "op", "print v(vbn) v(vbp)", ".endc",
    ]
    return "\n".join(lines)


def read_bias(text, name, vdd):
    """(vbn, vbp) from a printed operating point, read as the pump bench reads it."""
    try:
        return pump.read_bias(text, name, vdd)
    except pump.BenchError as error:
        raise TuningError(str(error)) from None


def read_balance(text, name):
    """Common voltage of op and on from a printed operating point, which must be balanced."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*v\((op|on)\)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"op", "on"}:
        raise TuningError(f"{name}: no operating point of op and on in the log")
    if abs(found["op"] - found["on"]) > BALANCE_TOLERANCE:
        raise TuningError(f"{name}: op and on rest {found['op'] - found['on']:+.4g} V apart, not balanced")
    return (found["op"] + found["on"]) / 2


def schedule(shares, expected, vdd, plate_tau=PLATE_TAU):
    """Levels (start, vctrl) and measurement windows for one run.

    Each level settles for the longer of a time and a count of cycles at the
    expected frequency, then is measured over the longer of a time and a count
    of cycles. From the balanced start and after a vctrl ramp the ring settles
    with the band plates, so that time is counted in plate time constants.
    """
    levels, windows = [], []
    moment = 0.0
    for index, (share, frequency) in enumerate(zip(shares, expected)):
        period = 1 / frequency
        seconds, cycles = SETTLE[0] * plate_tau, SETTLE[1]
        start = moment + (RAMP if index else 0.0)
        begin = start + max(seconds, cycles * period)
        end = begin + max(MEASURE[0], MEASURE[1] * period)
        levels.append((start, share * vdd))
        windows.append((begin, end))
        moment = end
    return levels, windows, moment


def sweep_code(sim, name, code, shares, expected, fastest, balance, bound=STEP_CAP):
    """Frequencies and window creeps of one code at the given vctrl shares.

    The step is set from the fastest frequency expected. A run that comes out
    faster is repeated at a step from its own frequencies, with a 2% margin
    since the finer step itself runs the ring a little faster. A run that stalls
    on a time point is repeated at a shorter step, since the kit's models
    can stall the trap integration at a single point.
    """
    step = min(1 / (STEPS_PER_CYCLE * fastest), bound)
    for attempt in range(ATTEMPTS):
        levels, windows, stop = schedule(shares, expected, sim.vdd, sim.plate_tau)
        stop += 2 * step
        run = name + (f"_retry{attempt}" if attempt else "")
        try:
            time, diff = sim.run(run, oscillator_body(code, levels, step, stop, f"{run}.txt", balance), f"{run}.txt",
                                 stop)
        except StallError:
            sim.retries += 1
            step *= STEP_SHRINK
            continue
        try:
            frequencies = window_frequencies(time, diff, windows)
            creeps = [creep(time, diff, start, end) for start, end in windows]
        except TuningError:
            # slower than the previous code: a band out of order, so lengthen the windows
            sim.retries += 1
            expected = [frequency * SLOWER for frequency in expected]
            continue
        sim.records.append((run, code, step, stop, sim.cpu[run], shares, frequencies, creeps))
        if max(frequencies) * step * STEPS_PER_CYCLE <= 1 + 1e-6:
            return frequencies, creeps
        sim.retries += 1
        step = min(1 / (STEPS_PER_CYCLE * max(frequencies) * RETRY_MARGIN), bound)
        expected = frequencies
    raise TuningError(f"{name} failed {ATTEMPTS} times")


def next_code(table):
    """(window frequencies, step frequency) of the next code, from the ratio between the last two.

    The windows are counted in cycles at frequencies a little below the
    estimate, which only lengthens them, and the step serves one a little above
    it. With one code known, the next is taken as slow as FIRST_RATIO for its
    windows and as fast as the last for its step.
    """
    if len(table) < 2:
        return [frequency * FIRST_RATIO for frequency in table[-1]], max(table[-1])
    estimate = [last * last / before for before, last in zip(table[-2], table[-1])]
    return [value * NEXT_LOW for value in estimate], max(estimate) * NEXT_HIGH


def drift_run(sim, code, vctrl, target, plan):
    """(frequency of the early window, drift, time, op - on) at a fixed code and vctrl.

    The supply plan follows the drift's late window in the same run. Up to the
    late window the deck and its time points are those of a drift run alone,
    so the drift is the same figure. A stall anywhere repeats the whole run.
    """
    step = min(1 / (STEPS_PER_CYCLE * target * DRIFT_STEP_MARGIN), STEP_CAP)
    for attempt in range(ATTEMPTS):
        run = "drift" + (f"_retry{attempt}" if attempt else "")
        try:
            stop = plan["stop"] + 2 * step
            body = oscillator_body(code, [(0.0, vctrl)], step, stop, f"{run}.txt", supply=plan["points"])
            time, diff = sim.run(run, body, f"{run}.txt", stop)
        except StallError:
            sim.retries += 1
            step *= STEP_SHRINK
            continue
        early, late = window_frequencies(time, diff, [DRIFT_EARLY, DRIFT_LATE])
        sim.records.append((run, code, step, plan["stop"], sim.cpu[run], [vctrl / sim.vdd] * 2, [early, late], []))
        if max(early, late) * step * STEPS_PER_CYCLE <= 1 + 1e-6:
            return early, late / early - 1, time, diff
        sim.retries += 1
        step = min(1 / (STEPS_PER_CYCLE * max(early, late) * RETRY_MARGIN), STEP_CAP)
    raise TuningError(f"the drift run failed {ATTEMPTS} times")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ripple = float(os.environ["SIGNOFF_FREF"])
    target = 20 * ripple
    plate_tau = PLATE_TAU * float(os.environ["SIGNOFF_RES_SPREAD"]) * float(os.environ["SIGNOFF_CAP_SPREAD"])
    sim = Simulator(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]), vdd,
                    plate_tau)

    # balanced starts, one for each starting level
    top_balance = sim.balance("balance_top", TOP * vdd)
    window_balance = sim.balance("balance_window", WINDOW[0] * vdd)

    # code 0 at vctrl = vdd first, since it bounds every other frequency
    (top,), _ = sweep_code(sim, "top", 0, [TOP], [TOP_LOW_HZ], FIRST_STEP_HZ, top_balance)

    # every code across the window, fastest first
    table, creeps = [], []
    # code 0 runs at 0.68 to 0.96 of the top over the window at every corner
    expected = [top * CODE0_SHARE] * len(WINDOW)
    fastest = top
    bound = step_bound(top)
    for code in range(CODES):
        frequencies, code_creeps = sweep_code(sim, f"code{code:02d}", code, list(WINDOW), expected, fastest,
                                              window_balance, bound)
        table.append(frequencies)
        creeps += code_creeps
        expected, fastest = next_code(table)
    write_table(folder / "tuning.csv", table)

    # drift, then supply steps and ripple, at the 5 GHz point
    code, share = drift_point(table, target)
    plan = supply_plan(vdd, ripple, DRIFT_STOP + SUPPLY_GAP)
    drift_start, drift_share, time, diff = drift_run(sim, code, share * vdd, target, plan)
    steps, ripples = supply_figures(time, diff, plan, vdd, ripple)
    write_supply(folder / "supply.csv", steps, ripples)
    supply_index, sensitivity = largest([step[3] for step in steps])
    supply_creep = max(abs(value) for step in steps for value in step[4])
    sideband = {peak: dbc for peak, dbc, _ in ripples}

    overlap_code, overlap = worst(overlaps(table))
    rules = step_over_span(table)
    margin_code, margin = worst([rule[3] for rule in rules])
    ratio_code, ratio = worst([-rule[0] / rule[1] for rule in rules])
    figures = [
        ("f_low_ghz", table[-1][0] / 1e9),
        ("f_high_ghz", table[0][2] / 1e9),
        ("f_top_ghz", top / 1e9),
        ("overlap_pct", overlap * 100),
        ("overlap_code", overlap_code),
        ("step_span_max", -ratio),
        ("step_span_code", ratio_code),
        ("step_margin_pct", margin * 100),
        ("step_margin_code", margin_code),
        ("settle_pct", max(abs(value) for value in creeps) * 100),
        ("drift_pct", drift_share * 100),
        ("drift_band", code),
        ("drift_vctrl_v", share * vdd),
        ("drift_ghz", drift_start / 1e9),
        ("supply_sensitivity", abs(sensitivity)),
        ("supply_sensitivity_signed", sensitivity),
        ("supply_step_worst_v", steps[supply_index][0]),
        ("supply_settle_ns", SUPPLY_SETTLE * 1e9),
        ("supply_creep_pct", supply_creep * 100),
        ("spur_supply_dbc", sideband[0.010]),
        ("spur_supply_1mv_dbc", sideband[0.001]),
        ("retries", sim.retries),
        ("held_balances", sim.held_balances),
        ("cpu_min", sum(sim.cpu.values()) / 60),
    ]
    with open(folder / "runs.csv", "w") as handle:
        handle.write("run,code,step_ps,stop_ns,cpu_s,vctrl_share,f_ghz,creep_pct\n")
        for run, number, step, stop, cpu, shares, frequencies, changes in sim.records:
            handle.write(f"{run},{number},{step * 1e12:.4f},{stop * 1e9:.3f},{cpu:.2f},"
                         f"{' '.join(f'{value:.4f}' for value in shares)},"
                         f"{' '.join(f'{value / 1e9:.6f}' for value in frequencies)},"
                         f"{' '.join(f'{value * 100:.4f}' for value in changes)}\n")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TuningError, measure.MeasureError, KeyError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
