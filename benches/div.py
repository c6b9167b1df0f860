#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# div.py  divider count at every ratio and at the ring's top
# ------------------------------------------------------------------------------
"""Divider bench of CUEVA at one corner, run by signoff."""

import bisect
import csv
import math
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# ratio order
RATIOS = [(6, 1), (7, 1), (6, 0), (7, 0), (5, 0), (5, 1), (8, 1), (9, 1), (9, 0), (8, 0), (10, 0)]

# channels as N, and those that count every ratio
CHANNELS = range(10, 21)
EVERY_RATIO = (10, 20)         # lowest and 5 GHz channels
TOP = "top"

# run settings
STEPS_PER_CYCLE = 25           # of the ring, where MAX_STEP does not bound the step first
MAX_STEP = 4e-12               # Newton diverges at counter edges above about 5 ps
RETRIES = 2                    # reruns of a divider run after a time step abort
RETRY_STEP = 0.8               # step of each of those reruns
RETRY_SHUNTS = (1e10, 1e9)     # rshunt of the reruns after a failed operating point
MARGIN = 0.05                  # allowed error of the frequency estimate
CHANNEL_TOLERANCE = 0.04       # largest error of a channel run's frequency
SOURCE_OHMS = 200              # code driver impedance
EDGE = 20e-12                  # code edges
LOGIC_DELAY = 1e-12            # sequencer bridges and state machine
START_CYCLES = 2               # ring start-up before the first window, in ring periods
START_COUNT = 3                # counter state at the operating point
AMBIGUOUS = 0.4                # largest fraction of a ring cycle a count may round off
MOST_JUDGED = 2                # whole intervals judged at each ratio
STATE_FILE = "div_states.txt"

# survey settings
TOP_STEP = 0.8e-12             # top survey step; 1.6 ps stalled at the vctrl edge at ff hot, 0.665 V
SURVEY_SEGMENT = 3e-9
SURVEY_SETTLE = 1e-9
SURVEY_CODES = [4, 8, 12, 16, 20, 24, 28, 31]
GAIN_CODE = 8
GAIN_POINTS = (0.4, 0.6)       # vctrl as shares of vdd for the relative gain


class BenchError(Exception):
    pass


class SolverAbort(BenchError):
    pass


class OperatingPointFailure(SolverAbort):
    pass


# ------------------------------------------------------------------------------
# Ratios and sequence
# ------------------------------------------------------------------------------

def valid(p, s):
    return 5 <= p <= 10 and s in (0, 1) and not (p == 10 and s == 1)


def case_plan(channels=CHANNELS, every=EVERY_RATIO):
    """(channel, ratios) for each divider run, in order, the ring's top last.

    The lowest channel holds the prescaler's dynamic nodes longest, and the
    5 GHz channel and the top leave the modulus control least time, so every
    ratio is counted there. Every other channel counts its own ratio only.
    """
    plan = []
    for n in channels:
        if n in every:
            plan.append((n, list(RATIOS)))
        elif valid(n // 2, n % 2):
            plan.append((n, [(n // 2, n % 2)]))
        else:
            raise BenchError(f"channel N = {n} has no valid ratio")
    return plan + [(TOP, list(RATIOS))]


def check_cases(rows, plan):
    """Refuse case rows that are not exactly the plan's (channel, P, S) in order, or are garbled."""
    expected = [(channel, p, s) for channel, ratios in plan for p, s in ratios]
    found = [(row.get("channel"), row.get("p"), row.get("s")) for row in rows]
    if found != expected:
        missing = [case for case in expected if case not in found]
        raise BenchError(f"{len(found)} case rows against {len(expected)} planned; missing {missing[:3]}")
    for row in rows:
        try:
            counts = [int(count) for count in str(row["counts"]).split()]
        except (KeyError, ValueError):
            raise BenchError(f"case {row.get('channel')} P={row['p']} S={row['s']} has garbled counts") from None
        n = 2 * row["p"] + row["s"]
        if row.get("n") != n or row.get("ok") != int(bool(counts) and set(counts) == {n}):
            raise BenchError(f"case {row.get('channel')} P={row['p']} S={row['s']} is garbled: {row}")


def code_bits(p, s):
    """p3 p2 p1 p0 s."""
    return [p >> 3 & 1, p >> 2 & 1, p >> 1 & 1, p & 1, s]


def sequence_states(ratios):
    """d_state table that steps through the ratios on falling feedback edges.

    Each ratio holds for one feedback interval. The counter reads the code at
    the end of the first counter cycle of an interval and the code changes
    when fb falls, at the end of the second, so each interval counts the
    ratio that was settled at its start. The last ratio is held in a final
    state that raises last (the sixth output) and stays. The next rising fb
    edge ends the last interval and sets done.
    """
    for p, s in ratios:
        if not valid(p, s):
            raise BenchError(f"P={p} S={s} is not a valid ratio")
    if not ratios:
        raise BenchError("no ratios to sequence")
    lines = []
    outputs = [code_bits(p, s) + [0] for p, s in ratios] + [code_bits(*ratios[-1]) + [1]]
    for state, bits in enumerate(outputs):
        following = min(state + 1, len(outputs) - 1)
        lines.append(f"{state} {' '.join(f'{bit}s' for bit in bits)} 0 -> {following}")
    return "\n".join(lines) + "\n"


def run_limit(ratios, period, margin=MARGIN):
    """Longest divider run: start-up, one interval of every ratio and the step to done.

    Each counter cycle is taken as three ring cycles and the period as long as
    the margin allows. The run normally ends earlier, when done rises.
    """
    if period <= 0 or margin < 0:
        raise BenchError("the period must be positive and the margin not negative")
    cycles = START_CYCLES + 3 * START_COUNT + sum(2 * p + s for p, s in ratios) + 3 * 2
    return cycles * period * (1 + margin)


def code_changes(time, bits, level, settle=EDGE):
    """(time, word) for the first code word and for each change of it.

    bits holds one waveform for each code bit. A change is dated at the first
    point where the word differs from the last settled one, and its new word is
    read settle later, when the edge is over.
    """
    if not bits or any(len(column) != len(time) for column in bits):
        raise MeasureError("each code bit needs one value for each time point")
    if len(time) < 2:
        raise MeasureError("the code waveform needs two or more points")
    words = [tuple(int(value > level) for value in point) for point in zip(*bits)]
    changes = [(time[0], words[0])]
    index = 1
    while index < len(time):
        if words[index] != changes[-1][1]:
            moment = time[index]
            later = next((other for other in range(index, len(time)) if time[other] >= moment + settle), None)
            if later is None:
                raise MeasureError(f"the code is still moving at the end of the run ({moment:.4e} s)")
            if words[later] != changes[-1][1]:
                changes.append((moment, words[later]))
            index = later
        index += 1
    return changes


def ratio_windows(changes, ratios, start, end, settle=EDGE):
    """(start, stop, n) for each ratio that the code reached, in order.

    The first ratio applies from start and every later one from settle after
    its change. Each applies until the next change, or to the end of the run.
    A code word out of the sequence is an error. Ratios that the code never
    reached are left out, so they are judged without an interval.
    """
    expected = [tuple(code_bits(p, s)) for p, s in ratios]
    words = [word for _, word in changes]
    if len(words) > len(expected) or words != expected[:len(words)]:
        raise MeasureError(f"the code ran {words} against the sequence {expected}")
    windows = []
    for index, (moment, _) in enumerate(changes):
        p, s = ratios[index]
        begin = start if index == 0 else moment + settle
        finish = changes[index + 1][0] if index + 1 < len(changes) else end
        windows.append((begin, finish, 2 * p + s))
    return windows


# ------------------------------------------------------------------------------
# Count measurement
# ------------------------------------------------------------------------------

def _edge_list(name, edges):
    try:
        edges = [float(edge) for edge in edges]
    except (TypeError, ValueError):
        raise MeasureError(f"{name} edges are not numbers") from None
    if any(math.isnan(edge) or math.isinf(edge) for edge in edges):
        raise MeasureError(f"{name} edges hold nan or inf")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError(f"{name} edges are not in time order")
    return edges


def _ring_position(ring, moment, spacing):
    """Ring edges before moment, with the part of the cycle it lies in as a fraction.

    A feedback edge can land within a picosecond of a ring edge, where a plain
    count of edges would turn on which of the two comes first. Past the last
    edge, where an aborted run ends, the median spacing stands in for the cycle.
    """
    index = bisect.bisect_right(ring, moment) - 1
    if index < 0:
        raise MeasureError(f"{moment:.4e} s lies before the first ring edge")
    following = ring[index + 1] if index + 1 < len(ring) else ring[index] + spacing
    return index + (moment - ring[index]) / (following - ring[index])


def judge_counts(ring, feedback, windows, most=MOST_JUDGED, whole=True):
    """Ring edges counted in feedback intervals, judged against each window's ratio.

    windows holds (start, stop, n): the ratio n applies from start, once its
    code has settled, until stop. An interval [fb k, fb k+1) is whole when it
    starts at or after start and ends by stop, and only whole intervals are
    judged. With whole false an interval is judged when it starts in
    [start, stop), for a divider that reads its code at the start of each
    interval, and the next window's code may change during it. The first
    `most` such intervals of each window are counted. A window is right when
    it has one or more of them and each holds exactly n ring edges. Returns one
    {"n", "counts", "worst", "ok"} for each window, worst being the count
    furthest from n (the lower on a tie) or None.
    """
    ring = _edge_list("ring", ring)
    feedback = _edge_list("feedback", feedback)
    if len(ring) < 2:
        raise MeasureError(f"{len(ring)} ring edges; two or more are needed")
    if most < 1:
        raise MeasureError("at least one interval must be judged")
    if not windows:
        raise MeasureError("no windows to judge")
    previous_stop = None
    for window in windows:
        if len(window) != 3:
            raise MeasureError(f"window {window!r} is not (start, stop, n)")
        start, stop, n = window
        if not isinstance(n, int) or n < 1:
            raise MeasureError(f"ratio {n!r} is not a positive whole number")
        if not start < stop:
            raise MeasureError(f"window {start:.4e} to {stop:.4e} s is empty")
        if previous_stop is not None and start < previous_stop:
            raise MeasureError("windows overlap or are out of order")
        previous_stop = stop
    spacing = statistics.median(later - earlier for earlier, later in zip(ring, ring[1:]))

    results = []
    for start, stop, n in windows:
        intervals = [(first, second) for first, second in zip(feedback, feedback[1:])
                     if first >= start and (second <= stop if whole else first < stop)][:most]
        counts = []
        for first, second in intervals:
            if not ring[0] < first or ring[-1] < second - 1.5 * spacing:
                raise MeasureError(f"the ring edges do not cover the interval from {first:.4e} s")
            inside = [edge for edge in ring if first - spacing <= edge <= second + spacing]
            if any(later - earlier > 1.5 * spacing for earlier, later in zip(inside, inside[1:])):
                raise MeasureError(f"the ring edges have a gap in the interval from {first:.4e} s")
            cycles = _ring_position(ring, second, spacing) - _ring_position(ring, first, spacing)
            if abs(cycles - round(cycles)) > AMBIGUOUS:
                raise MeasureError(f"the interval from {first:.4e} s holds {cycles:.3f} ring cycles, "
                                   "too far from a whole count to judge")
            counts.append(round(cycles))
        worst = max(counts, key=lambda count: (abs(count - n), -count)) if counts else None
        results.append({"n": n, "counts": counts, "worst": worst,
                        "ok": bool(counts) and all(count == n for count in counts)})
    return results


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def log_errors(text):
    """Lines of an ngspice log that make the run worthless.

    A divider run ends on its own stop condition. With XSPICE devices in the
    deck, ngspice reports that stop as "Too many iterations without
    convergence" rather than as a pause, so the doAnalyses line right after
    "condition met" is passed over. The stop is numbered after the saved
    vectors. The caller must check that the condition really holds at the end
    of the data.
    """
    bad, lines = [], text.splitlines()
    for index, line in enumerate(lines):
        if index > 0 and line.startswith("doAnalyses: ") and re.match(r"\d+ ?: condition met: stop", lines[index - 1]):
            continue
        if (line.lstrip().startswith(("Error", "ERROR", "error:")) or "Timestep too small" in line
                or "simulation(s) aborted" in line or "doAnalyses: " in line):
            bad.append(line)
    return bad


def failure_kind(bad):
    """Exception for a failed run from its log_errors lines.

    A run that never found its operating point or its first time point is an
    OperatingPointFailure, one that later ran out of time step a SolverAbort.
    """
    if any("initial timepoint" in line or "Transient op failed" in line for line in bad):
        return OperatingPointFailure
    if any("Timestep too small" in line for line in bad):
        return SolverAbort
    return BenchError


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        self.points = {}
        self.aborts = []
        self.steered = 0
        self.reference = ""

    def run(self, name, body, output):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* CUEVA div bench: {name}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        (self.folder / output).unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        written = self.folder / output
        self.points[name] = sum(1 for line in open(written) if line.strip()) if written.is_file() else 0
        bad = log_errors(log.read_text(errors="replace"))
        if done.returncode != 0 or bad:
            raise failure_kind(bad)(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
        if not (self.folder / output).is_file():
            raise BenchError(f"{name} wrote no {output}; see {log}")
        return self.folder / output


def rails(value, bits):
    return " ".join("vdd" if value >> bit & 1 else "0" for bit in reversed(range(bits)))


def stepped_source(name, node, levels, times):
    """PWL source through the driver impedance: levels[k] from times[k], with EDGE edges."""
    points = [f"0 {levels[0]}"]
    for moment, before, after in zip(times[1:], levels, levels[1:]):
        points.append(f"{moment:.6e} {before} {moment + EDGE:.6e} {after}")
    return [f"V{name} {node}src 0 PWL({' '.join(points)})", f"R{name} {node}src {node} {SOURCE_OHMS}",
            f"C{name} {node} 0 {{cwire}}"]


def chain(band_nodes):
    return [
        "Vdd vdd 0 {vdd}",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {band_nodes} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}",
    ]


def transient(step, stop, saved, output, start_nodes="", until="", options=""):
    # only the vectors written or tested
    kept = dict.fromkeys(re.findall(r"v\(([\w.]+)\)", f"{saved} {until}"))
    return [
        f".ic v(op)={{vdd/2+0.05}} v(on)={{vdd/2-0.05}} {start_nodes}",
        f".save {' '.join(f'v({node})' for node in kept)}",
        f".option method=trap {options}".rstrip(),
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control", *([f"stop when {until}"] if until else []), "run", f"wrdata {output} {saved}", ".endc",
    ]


# ------------------------------------------------------------------------------
# Frequency survey
# ------------------------------------------------------------------------------

def survey_body(points, vdd, step):
    """Ring, replica and converter through (band, vctrl) points, one segment each."""
    times = [SURVEY_SEGMENT * index for index in range(len(points))]
    lines = chain("b4 b3 b2 b1 b0")
    for bit in range(5):
        levels = ["{vdd}" if band >> bit & 1 else "0" for band, _ in points]
        lines += stepped_source(f"b{bit}", f"b{bit}", levels, times)
    vctrl = [f"{value:.6f}" for _, value in points]
    pwl = [f"0 {vctrl[0]}"] + [f"{moment:.6e} {before} {moment + EDGE:.6e} {after}"
                               for moment, before, after in zip(times[1:], vctrl, vctrl[1:])]
    lines.append(f"Vctl vctrl 0 PWL({' '.join(pwl)})")
    lines += transient(step, SURVEY_SEGMENT * len(points), "v(op)-v(on)", "survey.txt")
    return "\n".join(lines)


def survey(sim, name, points, vdd, step):
    """Frequency at each (band, vctrl) point from the settled part of its segment.

    A point with fewer than three rising edges there gives None, since it runs
    below every channel.
    """
    path = sim.run(name, survey_body(points, vdd, step), "survey.txt")
    table = measure.read_wrdata(path, ["diff"])
    edges = measure.crossings(table["time"], table["diff"], 0.0, "rise")
    found = []
    for index in range(len(points)):
        start = SURVEY_SEGMENT * index + SURVEY_SETTLE
        stop = SURVEY_SEGMENT * (index + 1)
        inside = [edge for edge in edges if start <= edge <= stop]
        found.append(measure.frequency(inside) if len(inside) >= 3 else None)
    fastest = max(value for value in found if value is not None)
    if fastest * step * STEPS_PER_CYCLE > 1:
        raise BenchError(f"{name} ran at {fastest / 1e9:.3f} GHz, too fast for its step")
    return found


def band_model(mid, gain_points, vdd, lowest):
    """(frequency at vdd/2 for each band code down to the lowest channel, relative gain per volt).

    The period is interpolated linearly in the band code between the surveyed
    codes, since it grows with the switched capacitance. Codes past the first
    surveyed code below the lowest channel are left out.
    """
    codes = sorted(mid)
    if codes[0] != 0 or any(mid[code] is None for code in codes[:2]):
        raise BenchError("the survey must measure band code 0 and the next surveyed code")
    last = next((code for code in codes if mid[code] is not None and mid[code] < lowest), None)
    if last is None or any(mid[code] is None for code in codes if code <= last):
        raise BenchError(f"the surveyed bands do not reach down to {lowest / 1e9:.3f} GHz")
    frequency = {}
    for code in range(last + 1):
        upper = next(known for known in codes if known >= code)
        lower = max(known for known in codes if known <= code)
        share = 0.0 if upper == lower else (code - lower) / (upper - lower)
        period = (1 - share) / mid[lower] + share / mid[upper]
        frequency[code] = 1 / period
    (low_share, low_f), (high_share, high_f) = gain_points
    if low_f is None or high_f is None or not high_f > low_f:
        raise BenchError("the ring does not speed up with vctrl")
    gain = math.log(high_f / low_f) / ((high_share - low_share) * vdd)
    return frequency, gain


def choose(target, frequency, gain, vdd):
    """(band, vctrl, expected frequency) nearest the target, vctrl inside the window."""
    band = min(frequency, key=lambda code: (abs(math.log(frequency[code] / target)), code))
    vctrl = vdd / 2 + math.log(target / frequency[band]) / gain
    vctrl = min(max(vctrl, 0.25 * vdd), 0.75 * vdd)
    return band, vctrl, frequency[band] * math.exp(gain * (vctrl - vdd / 2))


# ------------------------------------------------------------------------------
# Divider runs
# ------------------------------------------------------------------------------

def divider_body(band, vctrl, stop, step, vdd, shunt=None, reference=""):
    lines = chain(rails(band, 5)) + [f"Vctl vctrl 0 {vctrl:.6f}"]
    lines += [
        "xpresc clk mc q vdd 0 presc",
        "xcount q p3 p2 p1 p0 s mc fb vdd 0 counter",
        "Cmc mc 0 {cwire}", "Cq q 0 {cwire}", "Cfb fb 0 {cwire}",
    ]

    # PFD input stage as the feedback load
    lines += [
        "Nfbp fbm fb vdd vdd pmos_lvt nfin=2 l=20n",
        "Nfbn fbm fb 0 0 nmos_lvt nfin=2 l=20n",
        "Cfbm fbm 0 {cwire}",
    ]

    # ratio sequencer on falling feedback edges, done on the rising edge after it
    nodes = ["p3", "p2", "p1", "p0", "s"]
    lines += [
        "Vlow low 0 0",
        "afbsense [fb low] [fb_d low_d] fb_sense",
        f".model fb_sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g})",
        "afbfall fb_d fb_fall fall_sense",
        f".model fall_sense d_inverter(rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g})",
        f"asequence [low_d] fb_fall low_d [{' '.join(f'{node}_d' for node in nodes)} last_d] sequencer",
        f'.model sequencer d_state(clk_delay={LOGIC_DELAY:g} reset_delay={LOGIC_DELAY:g} '
        f'state_file="{STATE_FILE}" reset_state=0)',
        "adone last_d fb_d NULL NULL done_d NULL done_flop",
        f".model done_flop d_dff(clk_delay={LOGIC_DELAY:g} set_delay={LOGIC_DELAY:g} reset_delay={LOGIC_DELAY:g} "
        f"rise_delay={LOGIC_DELAY:g} fall_delay={LOGIC_DELAY:g})",
        f"acode [{' '.join(f'{node}_d' for node in nodes)} done_d] "
        f"[{' '.join(f'{node}src' for node in nodes)} done] code_driver",
        f".model code_driver dac_bridge(out_low=0 out_high={{vdd}} t_rise={EDGE:g} t_fall={EDGE:g})",
    ]
    for node in nodes:
        lines += [f"R{node} {node}src {node} {SOURCE_OHMS}", f"C{node} {node} 0 {{cwire}}"]

    # The counter is started at START_COUNT, so the first fb edge comes a few
    # ring cycles after the start. Left to the operating point it can start in
    # a state above 10 and take up to 31 ring cycles to its first load.
    count = "".join(f" v(xcount.c{bit})={{vdd}}" if START_COUNT >> bit & 1 else f" v(xcount.c{bit})=0"
                    for bit in range(4))

    # The node between flop b's two pull-ups is set with a low (N12 on).
    held = "v(clk)=0 v(xpresc.a)={vdd} v(xpresc.b)=0 v(xpresc.x2a)={vdd}" + count + " v(fb)=0 v(mc)=0"
    if reference:
        held += " " + reference

    # XSPICE devices lower trtol to 1 for the whole deck, which adds about a
    # sixth more time points at the counter edges. xtrtol keeps the default.
    options = "xtrtol=7" + (f" rshunt={shunt:g}" if shunt else "")
    saved = "v(op)-v(on) v(fb) v(clk) " + " ".join(f"v({node})" for node in nodes + ["done"])
    lines += transient(step, stop, saved, "div.txt", held, until=f"v(done) > {vdd / 2:.4f}", options=options)
    return "\n".join(lines)


def closed_windows(windows, aborted, feedback):
    """Windows that an aborted run finished: those closed by a code change before the last fb edge.

    A window's interval starts inside it and ends at the first fb edge after
    the next code change, so a window is finished once an fb edge follows its
    stop. The last window reached ends with the data, not at a change, and is
    never finished. The ratios of the other windows must run again.
    """
    if not aborted:
        return windows
    last = feedback[-1] if feedback else -math.inf
    return [window for window in windows[:-1] if window[1] <= last]


def divider_attempt(sim, name, band, vctrl, estimate, vdd, ratios, step, shunt=None):
    """One run through ratios: (judged windows, frequency, clock swing, abort).

    abort is None, OperatingPointFailure or SolverAbort.
    """
    period = 1 / estimate
    stop = run_limit(ratios, period)
    start = START_CYCLES * period
    (sim.folder / STATE_FILE).write_text(sequence_states(ratios))
    output = sim.folder / "div.txt"
    try:
        sim.run(name, divider_body(band, vctrl, stop, step, vdd, shunt, sim.reference), "div.txt")
        aborted = None
    except SolverAbort as error:
        sim.aborts.append(str(error))
        if isinstance(error, OperatingPointFailure) or not output.is_file():
            return [], None, None, type(error)
        aborted = SolverAbort

    nodes = ["p3", "p2", "p1", "p0", "s"]
    table = measure.read_wrdata(output, ["diff", "fb", "clk"] + nodes + ["done"])
    # ngspice can stop on the point where done equals the level
    if not aborted and table["time"][-1] < stop * (1 - 1e-6) and not table["done"][-1] > vdd / 2 * (1 - 1e-3):
        raise BenchError(f"{name} ended at {table['time'][-1]:.4e} s before done rose")
    ring = measure.crossings(table["time"], table["diff"], 0.0, "rise")
    feedback = measure.crossings(table["time"], table["fb"], vdd / 2, "rise")

    # An abort can cut a code edge short, so its last EDGE of data is left out
    # when reading the code.
    end = table["time"][-1] - (EDGE if aborted else 0.0)
    kept = sum(1 for moment in table["time"] if moment <= end)
    changes = code_changes(table["time"][:kept], [table[node][:kept] for node in nodes], vdd / 2)
    windows = closed_windows(ratio_windows(changes, ratios, start, table["time"][kept - 1]), aborted, feedback)
    if not windows:
        return [], None, None, aborted
    frequency = measure.frequency(ring, start=start, stop=windows[-1][1])
    if not estimate / (1 + MARGIN) <= frequency <= estimate * (1 + MARGIN):
        raise BenchError(f"{name} ran at {frequency / 1e9:.4f} GHz against {estimate / 1e9:.4f} GHz expected, "
                         "outside the margin its step allows")
    judged = judge_counts(ring, feedback, windows, whole=False)
    settled = [value for moment, value in zip(table["time"], table["clk"]) if start <= moment <= windows[-1][1]]
    return list(zip(judged, [change for change, _ in changes])), frequency, (min(settled), max(settled)), aborted


def divider_run(sim, name, band, vctrl, estimate, vdd, ratios, channel):
    """The ratios in turn at one ring frequency: (frequency, rows, clock swing).

    A time step abort moves with the step, so after one the ratios not yet
    finished are run again from the start at a smaller step. The ratios
    finished before the abort are kept, since every time point written up to
    it had converged. A failed operating point is not helped by the step, so
    its rerun adds a shunt conductance to every node instead. Every attempt is
    kept and counted in the CPU time.
    """
    step = min(1 / (estimate * STEPS_PER_CYCLE * (1 + MARGIN)), MAX_STEP)
    shunts = [None, *RETRY_SHUNTS]
    remaining, found, frequencies, swings = list(ratios), [], [], []
    step_aborts = attempt = 0
    while True:
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        judged, frequency, swing, aborted = divider_attempt(sim, label, band, vctrl, estimate, vdd, remaining,
                                                            step, shunts[0])
        found += [(label, result, change, frequency) for result, change in judged]
        if frequency is not None:
            frequencies.append(frequency)
            swings.append(swing)
        remaining = remaining[len(judged):]
        if not aborted:
            break
        if aborted is OperatingPointFailure:
            shunts.pop(0)
            if not shunts:
                raise BenchError(f"{name} found no operating point with rshunt {RETRY_SHUNTS[-1]:g}")
        else:
            step_aborts += 1
            if step_aborts > RETRIES:
                raise BenchError(f"{name} aborted {step_aborts} times with {len(remaining)} ratios left")
            step *= RETRY_STEP
        attempt += 1

    rows = []
    for index, (p, s) in enumerate(ratios):
        if index < len(found):
            label, result, change, frequency = found[index]
            change, frequency = round(change * 1e9, 4), round(frequency / 1e9, 5)
        else:
            label, result, change, frequency = name, {"n": 2 * p + s, "counts": [], "worst": None, "ok": False}, "", ""
        rows.append({"run": label, "channel": channel, "band": band, "vctrl_v": round(vctrl, 5), "f_ghz": frequency,
                     "p": p, "s": s, "n": result["n"], "counts": " ".join(str(count) for count in result["counts"]),
                     "worst": "" if result["worst"] is None else result["worst"], "ok": int(result["ok"]),
                     "change_ns": change})
    if not frequencies:
        raise BenchError(f"{name} judged no ratio")
    swing = (min(low for low, _ in swings), max(high for _, high in swings))
    return frequencies[-1], rows, swing


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    sim = Simulator(folder, header, netlist)
    sim.reference = measure.reference_start(folder, header, netlist, vdd)

    # ring top and band survey
    top, fastest = survey(sim, "survey_top", [(0, vdd), (0, vdd / 2)], vdd, TOP_STEP)
    if top is None or fastest is None:
        raise BenchError("the ring did not run at band code 0")
    points = [(code, vdd / 2) for code in SURVEY_CODES] + [(GAIN_CODE, share * vdd) for share in GAIN_POINTS]
    found = survey(sim, "survey_bands", points, vdd, 1 / (STEPS_PER_CYCLE * fastest * (1 + MARGIN)))
    mid = {0: fastest}
    mid.update(zip(SURVEY_CODES, found))
    frequency, gain = band_model(mid, list(zip(GAIN_POINTS, found[len(SURVEY_CODES):])), vdd, 10 * fref)
    with open(folder / "div_survey.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz"])
        writer.writerow([0, vdd, round(top / 1e9, 5)])
        for (code, vctrl), value in zip([(0, vdd / 2)] + points, [fastest] + found):
            writer.writerow([code, round(vctrl, 5), "" if value is None else round(value / 1e9, 5)])

    # one run per channel, then the top
    plan = case_plan()
    rows, channel_errors = [], []
    for channel, ratios in plan:
        if channel == TOP:
            f_top, found_rows, swing = divider_run(sim, "div_top", 0, vdd, top, vdd, ratios, channel)
            rows += found_rows
            continue
        target = channel * fref
        name = f"div_{target / 1e9:.2f}".replace(".", "g")
        band, vctrl, estimate = choose(target, frequency, gain, vdd)
        measured, found_rows, _ = divider_run(sim, name, band, vctrl, estimate, vdd, ratios, channel)
        error = measured / target - 1

        # The survey interpolates the period between surveyed codes, so a band
        # between them can miss its channel. Its estimate is scaled by the run's
        # own frequency and the channel runs once more.
        if abs(error) > CHANNEL_TOLERANCE:
            frequency[band] *= measured / estimate
            band, vctrl, estimate = choose(target, frequency, gain, vdd)
            measured, found_rows, _ = divider_run(sim, f"{name}_steered", band, vctrl, estimate, vdd, ratios,
                                                  channel)
            error = measured / target - 1
            sim.steered += 1
        if abs(error) > CHANNEL_TOLERANCE:
            raise BenchError(f"channel {target / 1e9:.2f} GHz ran at {measured / 1e9:.4f} GHz, "
                             f"outside ±{CHANNEL_TOLERANCE * 100:.0f}%")
        channel_errors.append(error)
        rows += found_rows
    check_cases(rows, plan)

    with open(folder / "div_cases.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    figures = [
        ("div_errors", sum(1 for row in rows if not row["ok"])),
        ("cases", len(rows)),
        ("intervals", sum(len(row["counts"].split()) for row in rows)),
        ("f_top_ghz", f_top / 1e9),
        ("top_clk_low_v", swing[0]),
        ("top_clk_high_v", swing[1]),
        ("channel_err_pct", max(channel_errors, key=abs) * 100),
        ("solver_retries", len(sim.aborts)),
        ("steered_channels", sim.steered),
        ("cpu_min", sum(sim.cpu.values()) / 60),
    ]
    with open(folder / "div_runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "cpu_s", "points"])
        for name, seconds in sim.cpu.items():
            writer.writerow([name, round(seconds, 2), sim.points[name]])
    (folder / "div_aborts.txt").write_text("".join(f"{abort}\n" for abort in sim.aborts))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, KeyError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
