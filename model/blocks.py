# ------------------------------------------------------------------------------
# blocks.py  block measurements and fits for the loop model
# ------------------------------------------------------------------------------
"""Transistor runs of the leaf blocks at one corner, reduced to the model's parameters."""

import cmath
import json
import math
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linear  # noqa: E402

# drive and solver
SOURCE_OHMS     = 200
EDGE            = 20e-12
STEPS_PER_CYCLE = 50
STEPS_ACCEPTED  = 45              # fewer steps a cycle repeat the run finer
MAX_STEP        = 4e-12           # longer steps stall on converter and prescaler edges
STEP_SHRINK     = 0.8             # step of a rerun after a stalled time point
ATTEMPTS        = 3

# ring
LEVELS          = (0.25, 0.3, 0.5, 0.7, 0.75)
FIT_DEGREE      = 4
BLOCKS          = ((0, 4), (4, 8), (8, 16), (16, 32))
TOP_GUESS       = 25e9            # step of the first run, before any frequency is known
TOP_EXPECTED    = 7e9             # sets the top run's window only
TOP_SETTLE      = 2e-9
TOP_SHARE       = {0.25: 0.65, 0.3: 0.68, 0.5: 0.78, 0.7: 0.9, 0.75: 0.92}  # band 0 over its top, windows only
START_SETTLE    = 3e-9
BAND_SETTLE     = 0.8e-9
PLATE_TAU       = 1.225e-9        # plate resistor into its capacitor at unit spreads, alike for every bit
OFF_TAUS        = 2.5             # b0 or b1 switched out below QUIET_LEVEL
BIG_OFF_TAUS    = 4.6             # b2 to b4 switched out below QUIET_LEVEL
BIG_BITS        = 0b11100         # b2 to b4
LEVEL_SETTLE    = 3e-9
QUIET_LEVEL     = 0.7             # switching a bit out settles fast from here
RAMP            = 0.1e-9
WINDOW_CYCLES   = 3.5             # of the expected frequency, which may run up to 15% high
MIN_CYCLES      = 2
SLOWER          = 0.6             # rerun factor of a window too short
LOW_MARGIN      = 1.05            # fastest lower-level point over its estimate, step only
QUIET_SPARE     = 1.1             # estimate margin of a band that skips 0.75 vdd

# pump, PFD and filter
TRIM_CODES      = range(1, 32)
PUMP_LEVELS     = (0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75)  # vctrl, shares of vdd, evenly spaced
PUMP_TOLERANCE  = 1e-6            # largest distance of a swept vctrl from its level, V
PFD_CODE        = 16
PFD_PERIODS     = 3
PFD_FIRST       = 0.5e-9
PFD_STEP        = 5e-12
PFD_OPTIONS     = "method=trap reltol=1e-4 chgtol=1e-16"
# idle state of the PFD, shares of vdd, stack nodes included
PFD_IDLE        = {"qu": 0, "qd": 0, "rst": 0, "umy": 0, "dmy": 0, "bothx": 0, "quw": 1, "qdw": 1, "leadub": 1,
                   "leadux": 0, "leaddb": 1, "leaddx": 0, "pair": 0, "pairx": 0, "pairy": 0, "wd1": 1,
                   "wd2": 0, "wd3": 1, "wd4": 0, "wd5": 1, "expb": 1, "expx": 0, "clr": 0, "clrx": 0,
                   "clrb": 1, "bothw": 0, "bothwx": 1, "ck1": 1, "ck2": 0, "ck3": 1, "ckb": 0, "ck": 1,
                   "wm": 1, "wmb": 0, "wmx": 0, "wmp": 1, "wmn": 1, "ws": 1, "wsp": 1, "wsn": 0, "winx": 1,
                   "lateq": 0, "lateqb": 1, "lqx": 0, "lqbx": 1}
# A charge tolerance of 1e-15 C gave the window of 1e-16 C to 1 ps at tt for
# a third of the CPU time, and the plain tolerances gave it 4 ps narrow.
WINDOW_OPTIONS  = "method=trap reltol=1e-4 chgtol=1e-15"
# One pair of edges a slot, coarse and fine runs. The delay chain takes up to
# 0.5 ns to recover after a pair at ss with the wire loads doubled, and slots
# of 0.6 and 0.5 ns then read the next pair against a chain still high.
WINDOW_SLOTS    = (1.2e-9, 1.0e-9)
WINDOW_FIRST    = 0.4e-9          # first slot's leading edge
WINDOW_GUARD    = 0.15e-9         # a slot is read from this long before its edges
WINDOW_COARSE   = tuple(step * 20e-12 for step in range(2, 9))  # 40 to 160 ps
WINDOW_FINE     = 4e-12
WINDOW_ZERO     = 5e-12           # pairs closer than this must read inside
LATE_LEAST      = 10e-12          # pairs this far apart must give late its sign
LONE_MOST       = 3.0             # win falls within this many windows of a lone edge
LEVEL_MARGIN    = 0.2             # win and late are read only beyond this share of vdd from either rail
AC_RANGE        = (1e3, 10e9)
AC_POINTS       = 10              # points a decade
FIT_RESIDUAL    = 0.02            # largest rms relative error of the filter fit
PRESET_LEVELS   = {"0.3": (0, 1), "0.5": (0, 0), "0.7": (1, 0)}  # lvl1, lvl0
TEST_CURRENT    = 10e-6

# dividers
# P = 5 with S = 1 runs both prescaler moduli in the shortest interval, N = 11.
DIVIDER         = (5, 1)
DELAY_CLOCK     = 20              # delay clock, times fref (top channel)
COUNT_SKIP      = 1               # feedback intervals left to the start-up state
COUNT_JUDGED    = 3
F_MAX_LIST      = tuple(round(2.5e9 * 1.1 ** k, -6) for k in range(27))  # 2.5 to 29.9 GHz in 10% steps
F_MAX_REACH     = 1.3             # highest tried, as a share of the ring's top


class BlockError(Exception):
    pass


class StallError(BlockError):
    pass


# ------------------------------------------------------------------------------
# Frequency and edges
# ------------------------------------------------------------------------------

def _edges(name, edges):
    try:
        edges = [float(edge) for edge in edges]
    except (TypeError, ValueError):
        raise BlockError(f"{name} edges are not numbers") from None
    if any(math.isnan(edge) or math.isinf(edge) for edge in edges):
        raise BlockError(f"{name} edges hold nan or inf")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise BlockError(f"{name} edges are not in time order")
    return edges


def window_frequency(edges, start, stop, min_cycles=MIN_CYCLES):
    """Frequency over the whole cycles between the first and last rising edge in [start, stop]."""
    if not stop > start:
        raise BlockError(f"window {start:.4e} to {stop:.4e} s is empty")
    inside = [edge for edge in _edges("ring", edges) if start <= edge <= stop]
    if len(inside) < min_cycles + 1:
        raise BlockError(f"{max(len(inside) - 1, 0)} whole cycles from {start:.4e} to {stop:.4e} s, "
                         f"{min_cycles} or more are needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def creep(edges, start, stop):
    """Frequency of the last whole cycle in a window against the first, less one."""
    inside = [edge for edge in _edges("ring", edges) if start <= edge <= stop]
    if len(inside) < 3:
        raise BlockError(f"{max(len(inside) - 1, 0)} whole cycles from {start:.4e} to {stop:.4e} s, "
                         "two or more are needed")
    return (inside[1] - inside[0]) / (inside[-1] - inside[-2]) - 1


def pulse_widths(time, value, level):
    """Width of every high pulse, from a rising crossing of level to the next falling one."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            widths.append(later[0] - rise)
    if not widths:
        raise BlockError("no whole pulse in the waveform")
    return widths


def causing_edge(edges, moment):
    """The last edge strictly before moment."""
    before = [edge for edge in edges if edge < moment]
    if not before:
        raise BlockError(f"no edge before {moment:.4e} s")
    return before[-1]


def feedback_delays(clock, divided, feedback):
    """Delay from the clock edge behind each feedback edge, through the divided clock that drives it."""
    clock = _edges("clock", clock)
    divided = _edges("divided clock", divided)
    feedback = _edges("feedback", feedback)
    if not feedback:
        raise BlockError("no feedback edges")
    return [edge - causing_edge(clock, causing_edge(divided, edge)) for edge in feedback]


def interval_counts(clock, feedback, skip=COUNT_SKIP):
    """Clock edges in each interval between feedback edges, the first `skip` intervals left out."""
    clock = _edges("clock", clock)
    feedback = _edges("feedback", feedback)[skip:]
    if len(feedback) < 2:
        return []
    return measure.counts_between(feedback, clock)


def counts_right(counts, n, judged=COUNT_JUDGED):
    """True when at least `judged` intervals were counted and each holds exactly n."""
    if not isinstance(n, int) or n < 1:
        raise BlockError(f"ratio {n!r} is not a positive whole number")
    return len(counts) >= judged and all(count == n for count in counts)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def _solve(matrix, vector):
    return linear.solve(matrix, vector, BlockError, "the fit")


def tuning_fit(points, vdd, degree=FIT_DEGREE):
    """[c0, ... c_degree] of f = sum c_k x^k, x = v / vdd - 0.5, least squares over (v, f) points.

    The columns are scaled to the widest |x| before the normal equations are
    formed, which keeps a quartic over 0.25 to 0.75 vdd well conditioned.
    """
    if not vdd > 0:
        raise BlockError(f"vdd must be positive, not {vdd!r}")
    if isinstance(degree, bool) or not isinstance(degree, int) or degree < 1:
        raise BlockError(f"the fit degree must be a whole number of 1 or more, not {degree!r}")
    try:
        pairs = [(float(v), float(f)) for v, f in points]
    except (TypeError, ValueError):
        raise BlockError(f"the ring points are not (vctrl, f) pairs: {points!r}") from None
    if any(math.isnan(value) or math.isinf(value) for pair in pairs for value in pair):
        raise BlockError("the ring points hold nan or inf")
    distinct = len({v for v, _ in pairs})
    if distinct < degree + 1:
        raise BlockError(f"a fit of degree {degree} needs {degree + 1} distinct vctrl values, not {distinct}")
    if any(not f > 0 for _, f in pairs):
        raise BlockError("a ring frequency is not positive")

    scale = max(abs(v / vdd - 0.5) for v, _ in pairs)
    columns = [[((v / vdd - 0.5) / scale) ** k for k in range(degree + 1)] for v, _ in pairs]
    size = degree + 1
    normal = [[sum(row[i] * row[j] for row in columns) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * f for row, (_, f) in zip(columns, pairs)) for i in range(size)]
    return [value / scale ** k for k, value in enumerate(_solve(normal, right))]


def rc_impedance(r, c1, c2, frequency):
    """Impedance of R in series with C1, shunted by C2."""
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def filter_fit(frequencies, impedances, tolerance=FIT_RESIDUAL):
    """(R, C1, C2, rms relative error) fitted to the complex impedance by least squares.

    The residual of each point is taken relative to its own magnitude, so
    every decade weighs the same. Levenberg-Marquardt on the logarithms keeps
    the three values positive.
    """
    if len(frequencies) != len(impedances) or len(frequencies) < 6:
        raise BlockError("the impedance needs six or more points, one for each frequency")
    try:
        frequencies = [float(value) for value in frequencies]
        impedances = [complex(value) for value in impedances]
    except (TypeError, ValueError):
        raise BlockError("the impedance holds a value that is not a number") from None
    if any(not frequency > 0 or math.isinf(frequency) for frequency in frequencies):
        raise BlockError("a frequency is not positive and finite")
    if any(cmath.isnan(value) or cmath.isinf(value) or value == 0 for value in impedances):
        raise BlockError("the impedance holds nan, inf or zero")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BlockError("the frequencies do not rise")

    # starting point from the asymptotes
    low, high = impedances[0], impedances[-1]
    total = -1 / (2 * math.pi * frequencies[0] * low.imag) if low.imag < 0 else 0
    c2 = -1 / (2 * math.pi * frequencies[-1] * high.imag) if high.imag < 0 else 0
    if not total > c2 > 0:
        raise BlockError("the impedance is not capacitive at both ends, with more capacitance at the low end")
    c1 = total - c2
    r = max(value.real for value in impedances) * (total / c1) ** 2
    if not r > 0:
        raise BlockError("the impedance has no resistive part")

    def residuals(parameters):
        r, c1, c2 = (math.exp(value) for value in parameters)
        result = []
        for frequency, measured in zip(frequencies, impedances):
            error = (rc_impedance(r, c1, c2, frequency) - measured) / abs(measured)
            result += [error.real, error.imag]
        return result

    parameters = [math.log(r), math.log(c1), math.log(c2)]
    errors = residuals(parameters)
    cost = sum(value * value for value in errors)
    damping = 1e-3
    for _ in range(200):
        jacobian = []
        for index in range(3):
            shifted = list(parameters)
            shifted[index] += 1e-6
            jacobian.append([(a - b) / 1e-6 for a, b in zip(residuals(shifted), errors)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(3)] for i in range(3)]
        gradient = [sum(a * b for a, b in zip(jacobian[i], errors)) for i in range(3)]
        improved, done = False, False
        while damping < 1e12:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(3)] for i in range(3)]
            change = _solve(damped, [-value for value in gradient])
            trial = [a + b for a, b in zip(parameters, change)]
            trial_errors = residuals(trial)
            trial_cost = sum(value * value for value in trial_errors)
            if trial_cost < cost:
                parameters, errors, improved = trial, trial_errors, True
                done = cost - trial_cost < 1e-14 * max(cost, 1e-30)
                cost = trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved or done or max(abs(value) for value in change) < 1e-10:
            break
    rms = math.sqrt(cost / len(frequencies))
    if rms > tolerance:
        raise BlockError(f"the R-C1 with C2 fit leaves {rms * 100:.2f}% rms error, above {tolerance * 100:.2f}%")
    r, c1, c2 = (math.exp(value) for value in parameters)
    return r, c1, c2, rms


def thevenin(first, second):
    """(level, resistance) from two (current into the node, node voltage) points."""
    try:
        (i1, v1), (i2, v2) = ((float(i), float(v)) for i, v in (first, second))
    except (TypeError, ValueError):
        raise BlockError(f"the Thevenin points are not (current, voltage) pairs: {first!r}, {second!r}") from None
    if any(math.isnan(value) or math.isinf(value) for value in (i1, v1, i2, v2)):
        raise BlockError("a Thevenin point holds nan or inf")
    if i1 == i2:
        raise BlockError("the two test currents are equal")
    resistance = (v2 - v1) / (i2 - i1)
    if not resistance > 0:
        raise BlockError(f"the node moves against the test current ({resistance:.4g} ohm): a swapped sign")
    return v1 - resistance * i1, resistance


def largest(results, size=lambda value: value):
    """(label, value) of the largest size(value) among (label, value) pairs."""
    if not results:
        raise BlockError("no results to pick the largest from")
    for label, value in results:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise BlockError(f"{label}: {value!r} is not a number")
    return max(results, key=lambda item: size(item[1]))


def gray_order(first, count):
    """Codes first to first + count - 1 in Gray order, so that each step flips one bit."""
    if count < 1 or count & (count - 1) or first % count:
        raise BlockError(f"a Gray block needs a power of two aligned to it, not {first} + {count}")
    return [first + (index ^ index >> 1) for index in range(count)]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.records = []
        self.reference = None

    def held(self, body):
        """body with the replica's reference loop started at its own levels where .ic holds the deck."""
        if not (re.search(r"^\.ic ", body, re.MULTILINE) and re.search(r"^xrep ", body, re.MULTILINE)):
            return body
        if self.reference is None:
            vdd = float(header_parameter(self.header, "vdd"))
            try:
                self.reference = measure.reference_start(self.folder, self.header, self.netlist, vdd)
            except measure.MeasureError as error:
                raise BlockError(str(error)) from None
        return f"{body}\n.ic {self.reference}"

    def run(self, name, body, outputs, length):
        body = self.held(body)
        print(f"model bench: {name}, {length * 1e9:.1f} ns simulated, {children_cpu() / 60:.2f} CPU minutes so far"
              if length else f"model bench: {name}, operating points, {children_cpu() / 60:.2f} CPU minutes so far",
              file=sys.stderr, flush=True)
        code, text, cpu, log = run_deck(self.folder, name, "CUEVA model bench", self.header, self.netlist, body,
                                        outputs)
        self.records.append({"run": name, "length_s": length, "cpu_s": cpu})
        bad = [line for line in text.splitlines()
               if line.lstrip().startswith(("Error", "ERROR", "error:")) or "Timestep too small" in line
               or "simulation(s) aborted" in line or "doAnalyses: " in line]
        if any("Timestep too small" in line for line in bad):
            raise StallError(f"ngspice stalled in {name}: {bad[0].strip()}; see {log}")
        check_run(self.folder, name, code, text, bad, outputs, BlockError)


def run_deck(folder, name, title, header, netlist, body, outputs):
    """(exit code, log text, CPU seconds, log path) of folder/name.sp run in ngspice, its outputs removed first."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {title}: {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = children_cpu()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    cpu = children_cpu() - before
    return done.returncode, log.read_text(errors="replace"), cpu, log


def check_run(folder, name, code, text, bad, outputs, error):
    """Raise error unless the run exited cleanly with one thread and wrote every output."""
    log = folder / f"{name}.log"
    if code != 0 or bad:
        raise error(f"ngspice failed in {name} (exit {code}): {bad[:2]}; see {log}")
    if "threads=1" not in text.split():
        raise error(f"{name} ran without num_threads=1 in effect; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise error(f"{name} wrote no {output}; see {log}")


def control(*lines):
    return "\n".join([".control", "echo threads=$num_threads", *lines, ".endc"])


def rails(value, bits):
    return " ".join("vdd" if value >> bit & 1 else "0" for bit in reversed(range(bits)))


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6e} {level}" for moment, level in points) + ")"


def stepped_source(name, levels, times, edge=EDGE):
    """Source through the driver impedance into node name: levels[k] from times[k]."""
    points = [(0.0, levels[0])]
    for moment, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points += [(moment, before), (moment + edge, after)]
    return [f"V{name} {name}src 0 {pwl(points)}", f"R{name} {name}src {name} {SOURCE_OHMS}",
            f"C{name} {name} 0 {{cwire}}"]


def read_echo(path, labels, count):
    """Lines of label words and then `count` numbers that a control block echoed, as {labels: [numbers]}."""
    values = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != labels + count:
            raise BlockError(f"{path}:{number}: {len(words)} words where {labels + count} were expected")
        try:
            numbers = [float(word) for word in words[labels:]]
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in numbers):
            raise BlockError(f"{path}:{number}: nan or inf")
        key = tuple(words[:labels])
        if key in values:
            raise BlockError(f"{path}:{number}: {' '.join(key)} appears twice")
        values[key] = numbers
    return values


def read_impedance(path):
    """(frequencies, complex impedances) from a wrdata file of one complex vector."""
    frequencies, impedances = [], []
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise BlockError(f"{path}:{number}: {len(words)} columns where 3 were expected")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        frequencies.append(frequency)
        impedances.append(complex(real, imaginary))
    if not frequencies:
        raise BlockError(f"{path}: no impedance points")
    return frequencies, impedances


def with_retries(action, step):
    """action(step, attempt) repeated at a shorter step after each stalled time point.

    The kit's models can stall the trapezoidal integration at a single time
    point, and the stall moves with the step.
    """
    attempt = 0
    while True:
        try:
            return action(step, attempt)
        except StallError:
            attempt += 1
            if attempt == ATTEMPTS:
                raise
            step *= STEP_SHRINK


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_body(points, schedule, step, stop, vdd):
    """Replica, ring and converter into the spine, stepped through (band, level) points."""
    times = [change for change, _, _ in schedule]
    lines = ["Vdd vdd 0 {vdd}"]
    for bit in range(5):
        lines += stepped_source(f"b{bit}", ["{vdd}" if band >> bit & 1 else "0" for band, _ in points], times)
    vctrl = [(0.0, f"{points[0][1] * vdd:.6f}")]
    for moment, (_, before), (_, after) in zip(times[1:], points, points[1:]):
        if after != before:
            vctrl += [(moment, f"{before * vdd:.6f}"), (moment + RAMP, f"{after * vdd:.6f}")]
    lines += [
        f"Vctl vctrl 0 {pwl(vctrl)}",
        "xrep vctrl vbn vbp vdd 0 replica",
        "xring vbn vbp b4 b3 b2 b1 b0 op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}", "Cclk clk 0 {cwire}",
        ".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05}",
        ".option method=trap",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        control("run", "wrdata ring.txt v(op)-v(on)"),
    ]
    return "\n".join(lines)


def ring_schedule(points, expected, start_settle=START_SETTLE, tau=PLATE_TAU):
    """(change, window start, window stop) of each point, and the run's end.

    A point settles from its change and is then measured over WINDOW_CYCLES
    of its expected frequency. A band capacitor switched out leaves its plate
    to charge through its holding resistor with the time constant tau, and
    below QUIET_LEVEL the ring runs slow until it has. At 0.25 vdd the ring
    starts about 0.6% slow per 10.5 fF switched out, so b0 and b1 settle for
    OFF_TAUS and the larger bits for BIG_OFF_TAUS. That leaves the window
    opening within 0.25% after b1 and within 0.05% after a larger bit. A
    capacitor switched in settles within a nanosecond.
    """
    schedule, moment = [], 0.0
    for index, (band, level) in enumerate(points):
        if index == 0:
            settle = start_settle
        else:
            previous_band, previous_level = points[index - 1]
            settle = 0.0
            if band != previous_band:
                switched_out = previous_band & ~band
                if switched_out and level < QUIET_LEVEL:
                    settle = (BIG_OFF_TAUS if switched_out & BIG_BITS else OFF_TAUS) * tau
                else:
                    settle = BAND_SETTLE
            if level != previous_level:
                settle = max(settle, LEVEL_SETTLE)
        start = moment + settle
        stop = start + WINDOW_CYCLES / expected[index]
        schedule.append((moment, start, stop))
        moment = stop
    return schedule, moment


def ring_run(sim, name, points, expected, fastest, vdd, start_settle=START_SETTLE, tau=PLATE_TAU):
    """{(band, level): (frequency, creep)} of points run in order in one transient.

    The step is set from the fastest frequency expected. A run that comes out
    faster is repeated at a step from its own frequencies, and one whose window
    holds too few cycles is repeated with longer windows.
    """
    step = min(1 / (STEPS_PER_CYCLE * fastest), MAX_STEP)
    expected = list(expected)
    for attempt in range(ATTEMPTS):
        schedule, stop = ring_schedule(points, expected, start_settle, tau)
        stop += 2 * step
        run = name if attempt == 0 else f"{name}_rerun{attempt}"

        def simulate(step, stall):
            label = run if stall == 0 else f"{run}_stall{stall}"
            sim.run(label, ring_body(points, schedule, step, stop, vdd), ["ring.txt"], stop)
            table = measure.read_wrdata(sim.folder / "ring.txt", ["diff"])
            return step, measure.crossings(table["time"], table["diff"], 0.0, "rise")

        step, edges = with_retries(simulate, step)
        found, short = {}, False
        for index, ((band, level), (_, start, end)) in enumerate(zip(points, schedule)):
            try:
                found[(band, level)] = (window_frequency(edges, start, end), creep(edges, start, end))
            except BlockError:
                short = True
        if short:
            expected = [found[point][0] if point in found else value * SLOWER
                        for point, value in zip(points, expected)]
            continue
        top = max(frequency for frequency, _ in found.values())
        if 1 / (top * step) >= STEPS_ACCEPTED:
            return found
        step = min(1 / (STEPS_PER_CYCLE * top * 1.02), MAX_STEP)
        expected = [found[point][0] for point in points]
    raise BlockError(f"{name} failed {ATTEMPTS} times")


def ring_points(first, last):
    """(band, level) in run order: the levels rising, the bands of each in Gray order.

    Gray order turns the fewest capacitors out. Levels from QUIET_LEVEL up,
    where that does not matter, run back. A level below it starts again from
    the first band, which is one bit from the last in Gray order. Rising
    levels keep each step of vctrl small, since a step of 0.5 vdd does not
    settle in LEVEL_SETTLE.
    """
    codes = gray_order(first, last - first)
    return [(band, level) for level in LEVELS for band in (reversed(codes) if level >= QUIET_LEVEL else codes)]


def band_estimate(measured, previous, band, level):
    """Frequency of band at level from two bands measured before it.

    The period is taken to grow as a + code, with a fitted to those two bands.
    It runs high, by up to 16% from the last two bands of the block before and
    by up to 19% from its first and last.
    """
    low, high = previous
    ratio = measured[(low, level)][0] / measured[(high, level)][0]
    offset = (high - ratio * low) / (ratio - 1) if ratio > 1 else 6.0
    offset = min(max(offset, 0.0), 20.0)
    return measured[(high, level)][0] * (offset + high) / (offset + band)


def level_ratio(measured, level):
    """Frequency at level over that at QUIET_LEVEL, of the slowest band measured at both."""
    bands = [band for band, at in measured if at == level and (band, QUIET_LEVEL) in measured]
    if not bands:
        return TOP_SHARE[level] / TOP_SHARE[QUIET_LEVEL]
    band = max(bands)
    return measured[(band, level)][0] / measured[(band, QUIET_LEVEL)][0]


def measure_ring(sim, vdd, fref):
    """Ring top (band 0 at vdd), then every band by aligned blocks, and the bands that serve no channel.

    Each block runs its quiet levels first. A band whose 0.7 vdd point already
    proves that it keeps no margin at any channel (linear.out_of_reach) is not
    run at the lower levels, since no row and no calibration step can use them.
    Where the estimate, which runs high, is out of reach by QUIET_SPARE, the band
    skips 0.75 vdd as well, and its 0.7 vdd point must then bear that out.
    The lower levels take their step from their own fastest estimate.
    """
    tau = plate_tau(sim.header)
    top = ring_run(sim, "ring_top", [(0, 1.0)], [TOP_EXPECTED], TOP_GUESS, vdd, TOP_SETTLE)[(0, 1.0)][0]
    measured, unserved = {}, []
    for first, last in BLOCKS:
        name = f"ring_b{first:02d}_{last - 1:02d}"
        points = ring_points(first, last)

        # quiet levels
        if first == 0:
            def estimate(band, level):
                return top * TOP_SHARE[level] * 6 / (6 + band)
            fastest = top
        else:
            def estimate(band, level, first=first):
                return band_estimate(measured, (first - 2, first - 1), band, level)
            fastest = max(value for (band, _), (value, _) in measured.items() if band == first - 1)
        doomed = {band for band in range(first, last)
                  if linear.out_of_reach(estimate(band, QUIET_LEVEL) * QUIET_SPARE, fref)}
        quiet = [(band, level) for band, level in points
                 if level == QUIET_LEVEL or level > QUIET_LEVEL and band not in doomed]
        expected = [estimate(band, level) for band, level in quiet]
        measured.update(ring_run(sim, f"{name}_quiet", quiet, expected, fastest, vdd, tau=tau))

        # lower levels of the bands that may serve
        spared = [band for band in range(first, last) if linear.out_of_reach(measured[(band, QUIET_LEVEL)][0], fref)]
        if doomed - set(spared):
            raise BlockError(f"{name}: bands {sorted(doomed - set(spared))} skipped 0.75 vdd, but may serve")
        low = [(band, level) for band, level in points if level < QUIET_LEVEL and band not in spared]
        if low:
            expected = [measured[(band, QUIET_LEVEL)][0] * level_ratio(measured, level) for band, level in low]
            fastest = max(expected) * LOW_MARGIN
            measured.update(ring_run(sim, f"{name}_low", low, expected, fastest, vdd, tau=tau))
        unserved += spared
    return top, measured, unserved


# ------------------------------------------------------------------------------
# Pump and PFD
# ------------------------------------------------------------------------------

def measure_pump(sim, vdd):
    """Up and down current per code into vctrl held at each of PUMP_LEVELS.

    The first point of every DC sweep here needs gmin stepping, which sets the
    cost, while a later point starts from the one before and converges
    directly. Each code and direction therefore sweeps vctrl over all levels
    in one run, so the levels past the first cost little.
    """
    low, high = PUMP_LEVELS[0] * vdd, PUMP_LEVELS[-1] * vdd
    step = (PUMP_LEVELS[1] - PUMP_LEVELS[0]) * vdd
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Vt4 t4 0 0", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
        "xpump up upb dn dnb t4 t3 t2 t1 t0 vctrl vdd 0 pump",
        f"Vctl vctrl 0 {vdd / 2:.6f}",
    ]
    steps = []
    for direction, on, off in (("up", ("up", "upb"), ("dn", "dnb")), ("dn", ("dn", "dnb"), ("up", "upb"))):
        steps += [f"alter v{on[0]} dc={vdd}", f"alter v{on[1]} dc=0", f"alter v{off[0]} dc=0",
                  f"alter v{off[1]} dc={vdd}"]
        for code in range(32):
            steps += [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
            # the stop lies half a step past the last level, so rounding neither drops nor adds one
            steps += [f"dc vctl {low:.6f} {high + step / 2:.6f} {step:.6f}",
                      f"echo {direction} {code} $&v(vctrl) $&i(vctl) >> pump.txt"]
    lines.append(control(*steps))
    sim.run("pump", "\n".join(lines), ["pump.txt"], 0)
    return read_pump(sim.folder / "pump.txt", vdd)


def read_pump(path, vdd):
    """(pump table, code 0 currents) from the echoed sweeps, one line per direction and code.

    A line holds the swept vctrl at every level and then the current into
    the vctrl source at each, which is positive for up.
    """
    count = len(PUMP_LEVELS)
    values = read_echo(path, 2, 2 * count)
    expected = {(direction, str(code)) for direction in ("up", "dn") for code in range(32)}
    if set(values) != expected:
        raise BlockError(f"{path} holds the sweeps {sorted(values)}, where up and dn of codes 0 to 31 were expected")
    levels = [share * vdd for share in PUMP_LEVELS]
    for key, numbers in values.items():
        if any(abs(swept - level) > PUMP_TOLERANCE for swept, level in zip(numbers[:count], levels)):
            raise BlockError(f"{path}: the {' '.join(key)} sweep ran at {numbers[:count]} V, "
                             f"where {[round(level, 6) for level in levels]} V were expected")

    # up into vctrl, dn out of it
    up = [[values[("up", str(code))][count + level] for code in TRIM_CODES] for level in range(count)]
    dn = [[-values[("dn", str(code))][count + level] for code in TRIM_CODES] for level in range(count)]
    for level, up_row, dn_row in zip(levels, up, dn):
        if any(not value > 0 for value in up_row + dn_row):
            raise BlockError(f"a pump current flows the wrong way at vctrl {level:.4f} V")
        if any(later <= earlier for earlier, later in zip(up_row, up_row[1:])) or \
                any(later <= earlier for earlier, later in zip(dn_row, dn_row[1:])):
            raise BlockError(f"the pump current does not rise with the code at vctrl {level:.4f} V")
    idle = {direction: values[(direction, "0")][count:] for direction in ("up", "dn")}
    return {"codes": list(TRIM_CODES), "levels_v": levels, "up_a": up, "dn_a": dn}, idle


def pfd_body(ref_delay, vdd, fref, stop, start):
    period = 1 / fref
    clock = f"PULSE(0 {{vdd}} {ref_delay:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})"
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {clock}", f"Rref refsrc ref {SOURCE_OHMS}",
        f"Vfb fbsrc 0 {clock}", f"Rfb fbsrc fb {SOURCE_OHMS}",
        "xpfd ref fb vdd up upb dn dnb win late vdd 0 pfd",
        f"xpump up upb dn dnb {rails(PFD_CODE, 5)} vctrl vdd 0 pump",
        f"Vctl vctrl 0 {vdd / 2:.6f}",
        "Cref ref 0 {cwire}", "Cfb fb 0 {cwire}",
        "Cup up 0 {cwire}", "Cupb upb 0 {cwire}", "Cdn dn 0 {cwire}", "Cdnb dnb 0 {cwire}",
        "Cwin win 0 {cwire}", "Clate late 0 {cwire}",
        start,
        f".option {PFD_OPTIONS}",
        f".tran 1p {stop:.6g} 0 {PFD_STEP:.4g}",
        control("run", "wrdata pfd.txt v(up) v(dn)"),
    ]
    return "\n".join(lines)


def measure_pfd(sim, vdd, fref):
    """Reset pulse and lock window of the PFD, as ({reset_s, window_s, ...}, details).

    The reset pulse is the mean width of the up and dn pulses for ref and fb
    driven alike. The flip-flops and latches start from their idle state,
    since the plain operating point leaves them at a metastable midpoint.
    """
    stop = PFD_FIRST + (PFD_PERIODS - 0.5) / fref
    held_run(sim, "pfd", lambda start, step: (pfd_body(PFD_FIRST, vdd, fref, stop, start), stop), ["pfd.txt"], vdd)
    table = measure.read_wrdata(sim.folder / "pfd.txt", ["up", "dn"])
    widths = {}
    for name in ("up", "dn"):
        widths[name] = pulse_widths(table["time"], table[name], vdd / 2)
        if len(widths[name]) != PFD_PERIODS:
            raise BlockError(f"{len(widths[name])} {name} pulses, where {PFD_PERIODS} were expected")
        if max(widths[name]) > 0.25 / fref:
            raise BlockError(f"a {name} pulse lasts {max(widths[name]) * 1e12:.0f} ps: the PFD did not reset")
    every = widths["up"] + widths["dn"]
    window, window_details = measure_window(sim, vdd)
    return {"reset_s": sum(every) / len(every), **window}, {"widths_s": widths, "window": window_details}


# ------------------------------------------------------------------------------
# PFD lock window
# ------------------------------------------------------------------------------

def window_slots(kinds, slot):
    """(ref edge, fb edge) of each slot, None where the slot has no such edge.

    A kind is the fb edge less the ref edge in seconds, or "ref_only" or
    "fb_only". The earlier edge of a pair comes at the slot's start.
    """
    slots = []
    for index, kind in enumerate(kinds):
        start = WINDOW_FIRST + index * slot
        if kind == "ref_only":
            slots.append((start, None))
        elif kind == "fb_only":
            slots.append((None, start))
        elif isinstance(kind, (int, float)) and not isinstance(kind, bool) and abs(kind) < slot - 2 * WINDOW_GUARD:
            slots.append((start + max(-kind, 0.0), start + max(kind, 0.0)))
        else:
            raise BlockError(f"slot kind {kind!r} is neither an edge difference nor a lone edge")
    return slots


def edge_source(edges, vdd, slot):
    """PWL of rising edges in slots, each high for a third of a slot."""
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge is not None:
            points += [(edge, 0.0), (edge + EDGE, vdd), (edge + slot / 3, vdd), (edge + slot / 3 + EDGE, 0.0)]
    return pwl(points)


def window_body(kinds, vdd, start, slot, step=PFD_STEP):
    slots = window_slots(kinds, slot)
    stop = WINDOW_FIRST + len(slots) * slot - WINDOW_GUARD
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {edge_source([ref for ref, _ in slots], vdd, slot)}", f"Rref refsrc ref {SOURCE_OHMS}",
        f"Vfb fbsrc 0 {edge_source([fb for _, fb in slots], vdd, slot)}", f"Rfb fbsrc fb {SOURCE_OHMS}",
        "xpfd ref fb vdd up upb dn dnb win late vdd 0 pfd",
        "Cref ref 0 {cwire}", "Cfb fb 0 {cwire}",
        # Into the bare pins the trapezoidal rule rang after an edge and stalled the run at ff, so the
        # drivers see a time constant of one step.
        f"Cdrvref ref 0 {step / SOURCE_OHMS:.4g}", f"Cdrvfb fb 0 {step / SOURCE_OHMS:.4g}",
        "Cup up 0 {cwire}", "Cupb upb 0 {cwire}", "Cdn dn 0 {cwire}", "Cdnb dnb 0 {cwire}",
        "Cwin win 0 {cwire}", "Clate late 0 {cwire}",
        # synchroniser inputs
        "Nwinp wins win vdd vdd pmos_lvt nfin=2 l=20n", "Nwinn wins win 0 0 nmos_lvt nfin=2 l=20n",
        "Nlatep lates late vdd vdd pmos_lvt nfin=2 l=20n", "Nlaten lates late 0 0 nmos_lvt nfin=2 l=20n",
        "Cwins wins 0 {cwire}", "Clates lates 0 {cwire}",
        start,
        f".option {WINDOW_OPTIONS}",
        f".tran 1p {stop:.6g} 0 {step:.4g}",
        control("run", "wrdata window.txt v(ref) v(fb) v(win) v(late)"),
    ]
    return "\n".join(lines), stop


def _level(value, vdd, name, moment):
    if value > (1 - LEVEL_MARGIN) * vdd:
        return 1
    if value < LEVEL_MARGIN * vdd:
        return 0
    raise BlockError(f"{name} is at {value:.3f} V at {moment * 1e9:.3f} ns, between the rails")


def _value_at(time, value, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return value[index - 1] + share * (value[index] - value[index - 1])
    raise BlockError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before {moment * 1e9:.3f} ns")


def read_window(path, kinds, vdd, slot):
    """One reading per slot of a window run written by wrdata (time, ref, fb, win, late).

    A reading holds the slot's kind, its edges at the pins, the edge
    difference (fb less ref) of a pair, win at the slot's start and end,
    whether win dipped below vdd/2 in a slot that starts and ends high, the
    delay from a lone edge to the fall of win, and late at the end. win must
    not pulse high in a slot that ends with it low.
    """
    try:
        table = measure.read_wrdata(path, ["ref", "fb", "win", "late"])
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None
    time = table["time"]
    edges = {name: measure.crossings(time, table[name], vdd / 2, "rise") for name in ("ref", "fb")}
    falls = measure.crossings(time, table["win"], vdd / 2, "fall")
    rises = measure.crossings(time, table["win"], vdd / 2, "rise")
    readings = []
    for index, (kind, planned_edges) in enumerate(zip(kinds, window_slots(kinds, slot))):
        begin = WINDOW_FIRST + index * slot - WINDOW_GUARD
        end = begin + slot
        found = {}
        for name, planned in zip(("ref", "fb"), planned_edges):
            inside = [edge for edge in edges[name] if begin <= edge < end]
            if len(inside) != (planned is not None):
                raise BlockError(f"{path}: slot {index} holds {len(inside)} {name} edges, "
                                 f"where {int(planned is not None)} was planned")
            found[name] = inside[0] if inside else None
        moment = end - 0.02e-9
        reading = {"kind": kind, "ref_s": found["ref"], "fb_s": found["fb"],
                   "win_start": _level(_value_at(time, table["win"], begin), vdd, "win", begin),
                   "win_end": _level(_value_at(time, table["win"], moment), vdd, "win", moment),
                   "late_end": _level(_value_at(time, table["late"], moment), vdd, "late", moment)}
        if found["ref"] is not None and found["fb"] is not None:
            reading["difference_s"] = found["fb"] - found["ref"]
        else:
            lone = found["ref"] if found["ref"] is not None else found["fb"]
            after = [fall for fall in falls if lone <= fall < end]
            reading["lone_fall_s"] = after[0] - lone if after else None
        span = [level for moment, level in zip(time, table["win"]) if begin <= moment <= end]
        reading["dip"] = bool(reading["win_start"] and reading["win_end"] and min(span) < vdd / 2)
        reading["pulse"] = bool(not reading["win_end"] and any(begin <= rise < end for rise in rises))
        if reading["pulse"]:
            raise BlockError(f"{path}: win pulsed high in slot {index}, which ends with win low")
        readings.append(reading)
    return readings


def window_brackets(readings):
    """{"early": (inside, outside), "late": (inside, outside)}: the widest edge difference read
    inside the window and the narrowest read outside, on each side, checked.

    Pairs within WINDOW_ZERO must set win, and win must never dip during a
    pair inside the window. Each side must hold a pair outside the window,
    and every pair inside it must lie closer than every pair outside. late
    must give the sign of every pair at least LATE_LEAST apart.
    """
    sides = {"early": ([], []), "late": ([], [])}
    for reading in readings:
        if "difference_s" not in reading:
            continue
        difference = reading["difference_s"]
        if abs(difference) < WINDOW_ZERO and not reading["win_end"]:
            raise BlockError(f"a pair {difference * 1e12:.1f} ps apart left win low")
        if reading["dip"]:
            raise BlockError(f"win dipped during a pair {difference * 1e12:.1f} ps apart, inside the window")
        if abs(difference) >= LATE_LEAST and reading["late_end"] != (difference > 0):
            raise BlockError(f"late reads {reading['late_end']} after a pair {difference * 1e12:.1f} ps apart")
        inside, outside = sides["late" if difference > 0 else "early"]
        if abs(difference) < WINDOW_ZERO:
            sides["early"][0].append(abs(difference))
            sides["late"][0].append(abs(difference))
        else:
            (inside if reading["win_end"] else outside).append(abs(difference))
    brackets = {}
    for side, (inside, outside) in sides.items():
        if not inside or not outside:
            raise BlockError(f"the {side} side holds {len(inside)} pairs inside the window and {len(outside)} "
                             "outside, where both are needed")
        if max(inside) >= min(outside):
            raise BlockError(f"on the {side} side a pair {max(inside) * 1e12:.1f} ps apart reads inside and one "
                             f"{min(outside) * 1e12:.1f} ps apart outside")
        brackets[side] = (max(inside), min(outside))
    return brackets


def lone_falls(readings):
    """Delay from each lone edge to win's fall, for lone edges after which win was high.

    win must stay low after a lone edge that finds it low, and late must give
    the side of a lone edge that opens a pair.
    """
    delays = []
    for index, reading in enumerate(readings):
        if "difference_s" in reading:
            continue
        opens = index > 0 and "difference_s" in readings[index - 1]
        if opens and reading["late_end"] != (reading["kind"] == "ref_only"):
            raise BlockError(f"late reads {reading['late_end']} after a lone {reading['kind']} edge")
        if reading["win_start"]:
            if reading["lone_fall_s"] is None or reading["win_end"]:
                raise BlockError(f"win did not fall after a lone {reading['kind']} edge in slot {index}")
            delays.append(reading["lone_fall_s"])
        elif reading["win_end"]:
            raise BlockError(f"win rose after a lone {reading['kind']} edge in slot {index}")
    if not delays:
        raise BlockError("no lone edge found win high")
    return delays


def held_run(sim, name, deck, outputs, vdd, step=PFD_STEP):
    """Run deck(start, step) from the PFD's idle state, held by .ic or, where that finds no operating
    point, by a nodeset, which only starts the solver there."""
    idle = " ".join(f"v(xpfd.{node})={share * vdd:.6g}" for node, share in PFD_IDLE.items())
    try:
        body, stop = deck(f".ic {idle}", step)
        sim.run(name, body, outputs, stop)
    except BlockError as error:
        text = (sim.folder / f"{name}.log").read_text(errors="replace").lower()
        if isinstance(error, StallError) and "initial timepoint" not in text or \
                not any(sign in text for sign in ("operating point", "initial timepoint", "op failed")):
            raise
        body, stop = deck(f".nodeset {idle}", step)
        sim.run(f"{name}_nodeset", body, outputs, stop)


def window_run(sim, name, kinds, vdd, slot):
    """Readings of one window run, repeated at a shorter step after a stalled time point."""
    def simulate(step, stall):
        run = name if stall == 0 else f"{name}_stall{stall}"
        held_run(sim, run, lambda start, step: window_body(kinds, vdd, start, slot, step), ["window.txt"], vdd, step)
        return read_window(sim.folder / "window.txt", kinds, vdd, slot)

    return with_retries(simulate, PFD_STEP)


def measure_window(sim, vdd):
    """Lock window on each side, from a coarse sweep of edge differences and a fine one inside its brackets.

    The coarse run also holds lone edges of both kinds, each after a pair
    inside the window, and win must fall within LONE_MOST windows of them.
    """
    coarse = [0.0] + list(WINDOW_COARSE) + [-step for step in WINDOW_COARSE]
    coarse += [0.0, "fb_only", "ref_only", 0.0, "ref_only", "fb_only"]
    readings = window_run(sim, "pfd_window_coarse", coarse, vdd, WINDOW_SLOTS[0])
    brackets = window_brackets(readings)
    delays = lone_falls(readings)

    fine = []
    for sign, side in ((1, "late"), (-1, "early")):
        inside, outside = brackets[side]
        count = math.ceil((outside - inside) / WINDOW_FINE)
        fine += [0.0] + [sign * (inside + step * (outside - inside) / count) for step in range(1, count)]
    fine_readings = window_run(sim, "pfd_window_fine", fine, vdd, WINDOW_SLOTS[1])
    fine_brackets = window_brackets(fine_readings + readings)
    result = window_result(fine_brackets, delays)
    details = {"brackets_s": {side: list(bracket) for side, bracket in fine_brackets.items()},
               "lone_fall_s": delays}
    return result, details


def window_result(brackets, delays):
    """Window of each side at the middle of its bracket and the narrower of the two as window_s.

    Every lone-edge delay must lie within LONE_MOST times window_s.
    """
    sides = {side: (inside + outside) / 2 for side, (inside, outside) in brackets.items()}
    if set(sides) != {"early", "late"}:
        raise BlockError(f"window brackets for {sorted(sides)}, where early and late were expected")
    window = min(sides.values())
    if not delays or max(delays) > LONE_MOST * window:
        raise BlockError(f"win fell {max(delays or [math.inf]) * 1e12:.0f} ps after a lone edge, where "
                         f"{LONE_MOST} windows of {window * 1e12:.1f} ps is the most")
    return {"window_s": window, "window_early_s": sides["early"], "window_late_s": sides["late"]}


# ------------------------------------------------------------------------------
# Dividers
# ------------------------------------------------------------------------------

def divider_body(frequency, cycles, step, vdd):
    p, s = DIVIDER
    period = 1 / frequency
    edge = min(EDGE, period / 4)
    stop = (cycles + 1) * period
    clock = f"PULSE(0 {{vdd}} {period / 2:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})"
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vclk clksrc 0 {clock}", f"Rclk clksrc clk {SOURCE_OHMS}",
        "Cspine clk 0 {cspine}", "Cclk clk 0 {cwire}",
        "xpresc clk mc q vdd 0 presc",
        f"xcount q {rails(p, 4)} {rails(s, 1)} mc fb vdd 0 counter",
        "Cmc mc 0 {cwire}", "Cq q 0 {cwire}", "Cfb fb 0 {cwire}",
        "Nfbp fbm fb vdd vdd pmos_lvt nfin=2 l=20n",
        "Nfbn fbm fb 0 0 nmos_lvt nfin=2 l=20n",
        "Cfbm fbm 0 {cwire}",
        # count preset to 1, so the counter reloads on the first divided edge
        ".ic v(clk)=0 v(xpresc.a)={vdd} v(xpresc.b)=0",
        ".ic v(xcount.c3)=0 v(xcount.c2)=0 v(xcount.c1)=0 v(xcount.c0)={vdd}",
        ".option method=trap",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        control("run", "wrdata div.txt v(clk) v(q) v(fb)"),
    ]
    return "\n".join(lines), stop


def divider_run(sim, name, frequency, vdd):
    """(interval counts, {node: rising edges} of clk, q and fb) of the divider clocked at frequency."""
    p, s = DIVIDER
    n = 2 * p + s
    cycles = (COUNT_SKIP + COUNT_JUDGED + 1) * n + 4

    def simulate(step, stall):
        body, stop = divider_body(frequency, cycles, step, vdd)
        sim.run(name if stall == 0 else f"{name}_stall{stall}", body, ["div.txt"], stop)
        return measure.read_wrdata(sim.folder / "div.txt", ["clk", "q", "fb"])

    table = with_retries(simulate, min(1 / (STEPS_PER_CYCLE * frequency), MAX_STEP))
    edges = {node: measure.crossings(table["time"], table[node], vdd / 2, "rise") for node in ("clk", "q", "fb")}
    if len(edges["clk"]) < cycles:
        raise BlockError(f"{name}: the clock crossed vdd/2 {len(edges['clk'])} times in {cycles} cycles")
    return interval_counts(edges["clk"], edges["fb"]), edges


def measure_divider(sim, vdd, fref, top):
    """Delay from clock to feedback edge, and the highest listed clock frequency that counts right.

    The frequencies are tried from the highest down, and the first that
    counts right is the answer. Its bound is "lower" when it is the highest
    tried, since the divider may count right above it.
    """
    p, s = DIVIDER
    n = 2 * p + s
    counts, edges = divider_run(sim, "div_delay", DELAY_CLOCK * fref, vdd)
    if not counts_right(counts, n):
        raise BlockError(f"the divider counts {counts} at {DELAY_CLOCK * fref / 1e9:.2f} GHz, where {n} was expected")
    delays = feedback_delays(edges["clk"], edges["q"], edges["fb"][COUNT_SKIP:])
    delay = sum(delays) / len(delays)

    tried = [frequency for frequency in F_MAX_LIST if frequency <= F_MAX_REACH * top]
    if not tried:
        raise BlockError(f"no listed frequency lies under {F_MAX_REACH} times the ring's top")
    results = []
    for frequency in reversed(tried):
        counts, _ = divider_run(sim, f"div_{frequency / 1e9:.2f}".replace(".", "g"), frequency, vdd)
        right = counts_right(counts, n)
        results.append((frequency, counts, right))
        if right:
            bound = "lower" if frequency == tried[-1] else "measured"
            return {"delay_s": delay, "f_max_hz": frequency, "f_max_bound": bound}, delays, results
    raise BlockError(f"the divider does not count right at any listed frequency down to {tried[0] / 1e9:.2f} GHz")


# ------------------------------------------------------------------------------
# Filter and preset
# ------------------------------------------------------------------------------

def measure_filter(sim, vdd):
    """R, C1 and C2 fitted to the impedance at vctrl, and the node's leakage.

    The pump (middle code, up and dn off) and the replica sit on vctrl as on
    the chip, with cal low. The leakage is the current the test source takes
    at the operating point, positive when it would charge vctrl.
    """
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vtest vctrl 0 DC {vdd / 2:.6f} AC 1",
        "xfilt vctrl 0 0 0 vdd 0 filter",
        f"xpump 0 vdd 0 vdd {rails(PFD_CODE, 5)} vctrl vdd 0 pump",
        "xrep vctrl vbn vbp vdd 0 replica",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}",
        f".ac dec {AC_POINTS} {AC_RANGE[0]:.4g} {AC_RANGE[1]:.4g}",
        control("op", "echo leak $&i(vtest) > leak.txt", "run", "let z = -1/i(vtest)", "wrdata filter.txt z"),
    ]
    sim.run("filter", "\n".join(lines), ["leak.txt", "filter.txt"], 0)
    (leak,), = read_echo(sim.folder / "leak.txt", 1, 1).values()
    frequencies, impedances = read_impedance(sim.folder / "filter.txt")
    r, c1, c2, rms = filter_fit(frequencies, impedances)
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}, leak, rms


def measure_preset(sim, vdd):
    """Thevenin level and resistance at vctrl for each ladder level, with cal high."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vcal cal 0 {vdd}", "Vlvl1 lvl1 0 0", "Vlvl0 lvl0 0 0",
        "xfilt vctrl cal lvl1 lvl0 vdd 0 filter",
        "xrep vctrl vbn vbp vdd 0 replica",
        "Itest 0 vctrl DC 0",
    ]
    steps = []
    for label, (lvl1, lvl0) in PRESET_LEVELS.items():
        steps += [f"alter vlvl1 dc={vdd * lvl1}", f"alter vlvl0 dc={vdd * lvl0}"]
        for sign, current in (("minus", -TEST_CURRENT), ("plus", TEST_CURRENT)):
            steps += [f"alter itest dc={current:.6g}", "op", f"echo {label} {sign} $&v(vctrl) >> preset.txt"]
    lines.append(control(*steps))
    sim.run("preset", "\n".join(lines), ["preset.txt"], 0)
    values = {key: numbers[0] for key, numbers in read_echo(sim.folder / "preset.txt", 2, 1).items()}
    levels, resistances = {}, []
    for label in PRESET_LEVELS:
        if (label, "minus") not in values or (label, "plus") not in values:
            raise BlockError(f"preset.txt lacks the points of level {label}")
        level, resistance = thevenin((-TEST_CURRENT, values[(label, "minus")]), (TEST_CURRENT, values[(label, "plus")]))
        levels[label] = level
        resistances.append((label, resistance))
    _, resistance = largest(resistances)
    return {"r_ohm": resistance, "levels_v": levels}, dict(resistances)


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def header_temperature(header):
    found = re.search(r"^\s*\.temp\s+(\S+)", pathlib.Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BlockError(f"{header} sets no .temp")
    return float(found.group(1))


def header_parameter(header, name):
    """Value of `.param name=value` in the corner header."""
    text = pathlib.Path(header).read_text()
    found = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BlockError(f"{header} sets no {name}")
    try:
        value = float(found.group(1))
    except ValueError:
        raise BlockError(f"{header} sets {name} to {found.group(1)!r}, not a number") from None
    if not value > 0 or math.isinf(value):
        raise BlockError(f"{header} sets {name} to {value}")
    return value


def plate_tau(header):
    """Time constant of a band plate through its holding resistor at the header's spreads."""
    return PLATE_TAU * header_parameter(header, "res_spread") * header_parameter(header, "cap_spread")


def _blocks_after_ring(sim, folder, header, vdd, fref, corner, top, ring, unserved, details):
    """Pump, PFD, divider, filter and preset runs, then blocks.json and the parameter dict."""
    pump, idle = measure_pump(sim, vdd)
    pfd, pfd_details = measure_pfd(sim, vdd, fref)
    div, delays, tried = measure_divider(sim, vdd, fref, top)
    filter_values, leak, rms = measure_filter(sim, vdd)
    pump["leak_a"] = leak
    preset, preset_resistances = measure_preset(sim, vdd)

    points, fits = {}, {}
    for band in sorted({band for band, _ in ring}):
        points[str(band)] = [[level * vdd, ring[(band, level)][0]] for level in LEVELS if (band, level) in ring]
        if band not in unserved:
            fits[str(band)] = tuning_fit(points[str(band)], vdd)

    details.update({
        "ring_creep": {f"{band}/{level}": value[1] for (band, level), value in sorted(ring.items())},
        "pump_code0_a": idle,
        "pfd_widths_s": pfd_details["widths_s"],
        "pfd_window": pfd_details["window"],
        "div_delays_s": delays,
        "div_tried": [{"f_hz": f, "counts": counts, "right": right} for f, counts, right in tried],
        "filter_rms": rms,
        "preset_r_ohm": preset_resistances,
        "runs": sim.records,
    })
    (folder / "blocks.json").write_text(json.dumps(details, indent=1) + "\n")
    ring_params = {"points": points, "fit": fits}
    if unserved:
        ring_params["unserved"] = sorted(unserved)
    return {
        "corner": corner, "vdd": vdd, "fref": fref, "temp": header_temperature(header),
        "ring": ring_params,
        "pump": pump, "pfd": pfd, "div": div, "filter": filter_values, "preset": preset,
    }


def measure_all(folder, header, netlist, vdd, fref, corner):
    """The loop model's parameter dict at one corner, every part from transistor runs.

    What the parameters leave out (ring creep, pulse widths, divider trials,
    fit error, every run's CPU time) is written to blocks.json in the folder.
    A band listed in ring.unserved has its quiet points only and no fit.
    """
    folder = pathlib.Path(folder)
    sim = Simulator(folder, header, netlist)
    top, ring, unserved = measure_ring(sim, vdd, fref)
    details = {"ring_top_hz": top, "ring_unserved_hz": {str(band): ring[(band, QUIET_LEVEL)][0] for band in unserved}}
    return _blocks_after_ring(sim, folder, header, vdd, fref, corner, top, ring, unserved, details)


def _band_points(sim, vdd, band, frequency):
    targets = [(band, level) for level in LEVELS]
    expected = [frequency * (1 + 1.5 * (level - 0.5)) for level in LEVELS]
    return ring_run(sim, f"ring_b{band:02d}", targets, expected, max(expected) * 1.2, vdd)


def measure_loop(folder, header, netlist, vdd, fref, corner, band, frequency):
    """The parameter dict for a loop that holds one band, near the given frequency.

    Only that band's tuning points are run, so ring.fit holds one band, and the
    divider's highest counting frequency is searched up from that band's top.
    """
    folder = pathlib.Path(folder)
    sim = Simulator(folder, header, netlist)
    ring = _band_points(sim, vdd, band, frequency)
    top = max(value for value, _ in ring.values())
    return _blocks_after_ring(sim, folder, header, vdd, fref, corner, top, ring, [], {"band": band})


def measure_band(folder, header, netlist, vdd, band, frequency):
    """ring.points and ring.fit of one band, near the given frequency, from one ring run."""
    sim = Simulator(pathlib.Path(folder), header, netlist)
    ring = _band_points(sim, vdd, band, frequency)
    points = [[level * vdd, ring[(band, level)][0]] for level in LEVELS]
    return {"points": {str(band): points}, "fit": {str(band): tuning_fit(points, vdd)}}
