# ------------------------------------------------------------------------------
# jitter.py  random jitter budget estimate at 5 GHz
# ------------------------------------------------------------------------------
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import linear  # noqa: E402
import measure  # noqa: E402

CHANNEL          = 20
BAND_HZ          = (100e3, 100e6)
GRID_PER_DECADE  = 20
BOLTZMANN        = 1.380649e-23
SOURCES          = ("ring", "bias", "pump", "resistor")

# ring kicks
COMBS            = 4           # sweeps of the cycle
TEETH            = 8           # small kicks a sweep
KICK_CHARGE      = 0.25e-15    # 0.25 and 0.5 fC kicks agree within 1%, 1 and 2 fC by 7%
KICK_WIDTH       = 4e-12       # triangle base
SHORTEST         = 3.75        # cycles from kick to kick, at least
SETTLE_CYCLES    = 1.5         # edges this soon after a kick are not read
WINDOW_CYCLES    = 2.5         # edges read on each side of a kick
GLITCH_CYCLES    = 0.1         # crossing pairs closer than this come from a kick
STEPS_PER_CYCLE  = 120
MAX_STEP         = 1.7e-12     # below a kick's 2 ps flank
PERIOD_RUN       = 5e-9        # kick-free run that times the kicks and starts the kicked run
PERIOD_WINDOW    = 1e-9        # three windows at its end
SETTLE_RATIO     = 0.8         # largest decay from window to window that is extrapolated
LEAD             = 3e-9        # from that end state to the first kick
LINEARITY_LIMIT  = 0.1         # large kicks against small ones, share of the ISF rms
WIDEST_GAP       = 0.2         # cycles between neighbouring kick phases
KVCO_RATIO       = (0.5, 2.0)  # ISF-predicted gain against the fitted tuning curve

# device noise
POINTS           = 16          # bias points over one cycle
CELLS            = 4
CELL_SWEEP       = "dec 1 1e5 1e8"
NOISE_SWEEP      = "dec 10 1e5 1e8"
STATIC_HZ        = 1e3         # .ac frequency of the bias gains
SUM_TOLERANCE    = 0.01        # devices against the output of a .noise run
TAIL_START       = 0.1         # V, nodeset of the held cell's tail
HELD_CURRENT_MAX = 10e-3       # A, held output's current beyond any tail current of the ring

NOTE = ("Estimate from the ring's impulse sensitivity and .noise at frozen bias points, not a noise simulation. "
        "It leaves out PFD and divider edge noise, reference noise, converter noise, band switch noise "
        "and gate noise into the driving stage")


class JitterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Spectra and integration
# ------------------------------------------------------------------------------

def grid(band=BAND_HZ, per_decade=GRID_PER_DECADE):
    """Offsets spaced evenly in log over the band, both ends included."""
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"band {low} to {high} Hz is empty")
    steps = max(1, math.ceil(math.log10(high / low) * per_decade))
    return [low * (high / low) ** (k / steps) for k in range(steps + 1)]


def _checked_spectrum(frequencies, levels):
    if len(frequencies) != len(levels) or len(frequencies) < 2:
        raise JitterError("a spectrum needs equal lists of two or more points")
    for f, level in zip(frequencies, levels):
        if not (math.isfinite(f) and math.isfinite(level)) or f <= 0 or level <= 0:
            raise JitterError(f"spectrum point ({f}, {level}) is not a positive number")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise JitterError("spectrum offsets must rise")


def integrate(frequencies, levels):
    """Area under a spectrum that follows a power law between neighbouring points."""
    _checked_spectrum(frequencies, levels)
    area = 0.0
    for f1, f2, l1, l2 in zip(frequencies, frequencies[1:], levels, levels[1:]):
        ratio = f2 / f1
        slope = math.log(l2 / l1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            area += l1 * f1 * math.log(ratio)
        else:
            area += l1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return area


def rms_jitter(frequencies, dbc, f0, band=BAND_HZ):
    """Seconds rms of L(f) in dBc/Hz over the band, sqrt(2 * area) / (2 pi f0)."""
    if not f0 > 0:
        raise JitterError(f"carrier {f0} Hz must be positive")
    low, high = band
    if not frequencies or abs(frequencies[0] / low - 1) > 1e-6 or abs(frequencies[-1] / high - 1) > 1e-6:
        raise JitterError(f"the spectrum does not span the band {low:.4g} to {high:.4g} Hz")
    area = integrate(frequencies, [10 ** (value / 10) for value in dbc])
    return math.sqrt(2 * area) / (2 * math.pi * f0)


def log_interpolate(frequencies, values, at):
    """Values at the offsets `at`, on straight lines in log-log, never extrapolated."""
    _checked_spectrum(frequencies, values)
    result = []
    for f in at:
        if f < frequencies[0] * (1 - 1e-9) or f > frequencies[-1] * (1 + 1e-9):
            raise JitterError(f"{f:.4g} Hz lies outside {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
        k = 1
        while k < len(frequencies) - 1 and frequencies[k] < f:
            k += 1
        share = math.log(f / frequencies[k - 1]) / math.log(frequencies[k] / frequencies[k - 1])
        result.append(values[k - 1] * (values[k] / values[k - 1]) ** share)
    return result


def shares(variances):
    """Each source's share of the summed variance, in %."""
    total = sum(variances.values())
    if not total > 0:
        raise JitterError("no source carries any noise")
    return {name: 100 * value / total for name, value in variances.items()}


def dominant(variances):
    if not variances:
        raise JitterError("no sources to compare")
    return max(variances, key=variances.get)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_plan(start, period, combs=COMBS, teeth=TEETH, shortest=SHORTEST, charge=KICK_CHARGE):
    """(centre time, charge, slot) of each kick.

    Each comb of `teeth` kicks spans the whole cycle, and the combs are offset by
    a fraction of a tooth. A period error or the kicks' own phase shifts can then
    slide one comb against another, which keeps the widest gap near one tooth.
    In the middle of each comb two kicks of twice the charge, half a cycle
    apart, serve the linearity check. Kicks lie `shortest` to `shortest` + 1
    cycles apart.
    """
    if combs < 1 or teeth < 4 or shortest < 2 * SETTLE_CYCLES:
        raise JitterError(f"{combs} combs of {teeth} kicks at {shortest} cycles can't be read")
    order = []
    for comb in range(combs):
        offset = comb / (combs * teeth)
        for tooth in range(teeth):
            order.append((comb * teeth + tooth, (offset + tooth / teeth) % 1, charge))
            if tooth == teeth // 2:
                order.append((comb * teeth, offset, 2 * charge))
                order.append((comb * teeth + tooth, (offset + 0.5) % 1, 2 * charge))
    cycles = [order[0][1]]
    for (_, before, _), (_, after, _) in zip(order, order[1:]):
        cycles.append(cycles[-1] + shortest + (after - before - shortest) % 1)
    return [(start + cycle * period, size, slot) for cycle, (slot, _, size) in zip(cycles, order)]


def kick_source(kicks, width=KICK_WIDTH):
    points = ["0 0"]
    for centre, charge, _ in kicks:
        peak = 2 * charge / width
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return f"Ikick 0 op PWL({' '.join(points)})"


def clean_edges(rising, falling, shortest):
    """Rising and falling crossings without the pairs closer than `shortest`.

    A kick that lands on a crossing can push the difference back over zero for a
    picosecond. The extra pair would shift the index of every later edge.
    """
    merged = sorted([(time, 0) for time in rising] + [(time, 1) for time in falling])
    kept = []
    for edge in merged:
        if kept and edge[0] - kept[-1][0] < shortest and edge[1] != kept[-1][1]:
            kept.pop()
        else:
            kept.append(edge)
    if any(a[1] == b[1] for a, b in zip(kept, kept[1:])):
        raise JitterError("rising and falling crossings do not alternate")
    return [time for time, kind in kept if kind == 0], [time for time, kind in kept if kind == 1]


def _indexed(rising, falling):
    """(time, cycle index, 1 for falling) of every edge, falling edges half a cycle on."""
    if len(rising) < 3:
        raise JitterError(f"{len(rising)} rising edges, so the ring did not run")
    edges = [(time, float(k), 0.0) for k, time in enumerate(rising)]
    position = 0
    for time in falling:
        while position < len(rising) and rising[position] < time:
            position += 1
        if position > 0:
            edges.append((time, position - 0.5, 1.0))
    return sorted(edges)


def kick_shifts(rising, falling, kicks, period, settle=SETTLE_CYCLES, window=WINDOW_CYCLES, width=KICK_WIDTH):
    """(phase, time shift, local period, fit residual) of each kick.

    The edges on both sides of a kick are fitted together with a quadratic in the
    cycle index, an offset for falling edges and a step at the kick. The ring's
    period still drifts slowly after start-up, and the quadratic keeps that drift
    out of the step. A later edge gives a positive shift. The phase counts from the
    last rising edge before the kick centre.
    """
    rising, falling = clean_edges(rising, falling, GLITCH_CYCLES * period)
    edges = _indexed(rising, falling)
    centres = [kick[0] for kick in kicks]
    if any(b <= a for a, b in zip(centres, centres[1:])):
        raise JitterError("kick times must rise")
    results = []
    for number, centre in enumerate(centres):
        start = centre - width / 2
        earlier = centres[number - 1] + settle * period if number else -math.inf
        later = centres[number + 1] - width / 2 if number + 1 < len(centres) else math.inf
        before = [edge for edge in edges if max(earlier, start - window * period) < edge[0] < start]
        after = [edge for edge in edges
                 if centre + settle * period < edge[0] < min(later, centre + (settle + window) * period)]
        for side, chosen in (("before", before), ("after", after)):
            if sum(1 for edge in chosen if not edge[2]) < 2 or sum(1 for edge in chosen if edge[2]) < 2:
                raise JitterError(f"kick {number} at {centre:.4e} s has too few edges {side} it")
        last = max((k for k, time in enumerate(rising) if time < centre), default=None)
        if last is None or last + 1 >= len(rising):
            raise JitterError(f"kick {number} at {centre:.4e} s lies outside the ring's cycles")
        phase = (centre - rising[last]) / (rising[last + 1] - rising[last])

        # drift, falling offset and step
        rows = []
        for time, index, fall in before + after:
            u = index - last - phase
            rows.append(([1.0, u, u * u, fall, 1.0 if time > centre else 0.0], time))
        size = len(rows[0][0])
        matrix = [[sum(row[i] * row[j] for row, _ in rows) for j in range(size)] for i in range(size)]
        vector = [sum(row[i] * time for row, time in rows) for i in range(size)]
        solution = linear.solve(matrix, vector, JitterError, "the edge fit")
        residuals = [time - sum(a * b for a, b in zip(row, solution)) for row, time in rows]
        spread = math.sqrt(sum(r * r for r in residuals) / max(1, len(rows) - size))
        results.append((phase % 1.0, solution[4], solution[1], spread))
    return results


def sensitivities(shifts, charges):
    """(phase, rad/C) of each kick, phase advance over charge."""
    if len(shifts) != len(charges):
        raise JitterError(f"{len(shifts)} shifts for {len(charges)} kicks")
    result = []
    for (phase, shift, period, _), charge in zip(shifts, charges):
        if not charge or not period > 0:
            raise JitterError(f"kick of {charge} C with a period of {period} s")
        result.append((phase, -2 * math.pi * shift / period / charge))
    return result


def _periodic(samples):
    if len(samples) < 3:
        raise JitterError(f"{len(samples)} samples can't describe a cycle")
    ordered = sorted((phase % 1.0, value) for phase, value in samples)
    if any(b[0] - a[0] < 1e-9 for a, b in zip(ordered, ordered[1:])):
        raise JitterError("two samples share a phase")
    return ordered


def periodic_value(samples, phase):
    """Value at a phase from the cubic through the four nearest samples, wrapped over the cycle."""
    ordered = _periodic(samples)
    if len(ordered) < 4:
        raise JitterError(f"{len(ordered)} samples are too few to interpolate")
    phase %= 1.0
    after = next((k for k, (x, _) in enumerate(ordered) if x >= phase), len(ordered))
    nearest = []
    for k in range(after - 2, after + 2):
        x, y = ordered[k % len(ordered)]
        nearest.append((x - phase - round(x - phase), y))
    value = 0.0
    for a, (xa, ya) in enumerate(nearest):
        weight = 1.0
        for b, (xb, _) in enumerate(nearest):
            if b != a:
                weight *= -xb / (xa - xb)
        value += weight * ya
    return value


def isf_statistics(samples):
    """(rms, mean) over one cycle of the straight lines through the samples."""
    ordered = _periodic(samples)
    closed = ordered + [(ordered[0][0] + 1, ordered[0][1])]
    mean = square = 0.0
    for (x1, y1), (x2, y2) in zip(closed, closed[1:]):
        mean += (x2 - x1) * (y1 + y2) / 2
        square += (x2 - x1) * (y1 * y1 + y1 * y2 + y2 * y2) / 3
    return math.sqrt(square), mean


def linearity(samples, charges):
    """(small-kick samples, rms of large minus small over the small kicks' rms).

    Each large kick is compared with the curve through the small kicks at its own
    phase, since the ring's phase has moved on by the time it lands.
    """
    if len(samples) != len(charges):
        raise JitterError(f"{len(samples)} samples for {len(charges)} kicks")
    sizes = sorted(set(charges))
    if len(sizes) != 2:
        raise JitterError(f"the linearity check needs two kick sizes, not {len(sizes)}")
    small = [sample for sample, charge in zip(samples, charges) if charge == sizes[0]]
    large = [sample for sample, charge in zip(samples, charges) if charge == sizes[1]]
    rms, _ = isf_statistics(small)
    if not rms > 0:
        raise JitterError("the small kicks moved no edge")
    differences = [value - periodic_value(small, phase) for phase, value in large]
    return small, math.sqrt(sum(d * d for d in differences) / len(differences)) / rms


def widest_gap(samples):
    phases = [phase for phase, _ in _periodic(samples)]
    return max(b - a for a, b in zip(phases, phases[1:] + [phases[0] + 1]))


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file as [(name, values)], complex where the file is."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise JitterError(f"can't read {path}: {error}") from None
    head = {}
    for line in lines:
        if ":" in line and not line.startswith(("\t", " ")):
            key, _, value = line.partition(":")
            head.setdefault(key.strip(), value.strip())
    try:
        count = int(head["No. Variables"])
        points = int(head["No. Points"])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise JitterError(f"{path}: not an ASCII raw file") from None
    complex_values = "complex" in head.get("Flags", "")
    names = []
    for line in lines[start + 1:values_at]:
        words = line.split()
        if len(words) < 3:
            raise JitterError(f"{path}: can't read the variable line {line.strip()!r}")
        names.append(words[1])
    if len(names) != count or count < 1:
        raise JitterError(f"{path}: {len(names)} variables listed where {count} were announced")

    words = [line.split() for line in lines[values_at + 1:] if line.strip()]
    columns = [[] for _ in names]
    row = 0
    for point in range(points):
        for index in range(count):
            if row >= len(words):
                raise JitterError(f"{path}: the values end at point {point} of {points}")
            entry = words[row]
            if index == 0:
                if len(entry) != 2 or entry[0] != str(point):
                    raise JitterError(f"{path}: point {point} starts with {' '.join(entry)!r}")
                entry = entry[1:]
            if len(entry) != 1:
                raise JitterError(f"{path}: can't read {' '.join(entry)!r}")
            try:
                parts = [float(part) for part in entry[0].split(",")]
            except ValueError:
                raise JitterError(f"{path}: not a number: {entry[0]!r}") from None
            if len(parts) != (2 if complex_values else 1) or not all(math.isfinite(part) for part in parts):
                raise JitterError(f"{path}: bad value {entry[0]!r}")
            columns[index].append(complex(*parts) if complex_values else parts[0])
            row += 1
    if row != len(words):
        raise JitterError(f"{path}: {len(words) - row} lines after the last point")
    return list(zip(names, columns))


def column(vectors, name):
    found = [values for vector, values in vectors if vector == name]
    if len(found) != 1:
        raise JitterError(f"vector {name} appears {len(found)} times")
    return found[0]


def device_noise(vectors):
    """(frequencies, {device: (total, flicker)}) of a .noise run, as amplitude densities.

    The devices' powers must add up to the output's, which catches a change of
    units or a contribution that went missing.
    """
    frequencies = [float(f.real) for f in column(vectors, "frequency")]
    output = column(vectors, "onoise_spectrum")
    names = {name for name, _ in vectors}
    devices = {}
    for name in sorted(names):
        if name.startswith("onoise_") and name.endswith("_1overf") and name[:-7] in names:
            devices[name[len("onoise_"):-7]] = (column(vectors, name[:-7]), column(vectors, name))
    if not devices:
        raise JitterError("the .noise output holds no device contributions")
    for k, f in enumerate(frequencies):
        power = sum(total[k] ** 2 for total, _ in devices.values())
        if abs(power - output[k] ** 2) > SUM_TOLERANCE * output[k] ** 2:
            raise JitterError(f"the devices add up to {power:.4g} at {f:.4g} Hz, the output to {output[k] ** 2:.4g}")
    return frequencies, devices


def white_power(total, flicker):
    return max(total * total - flicker * flicker, 0.0)


def relative_signs(products):
    """+1 or -1 for each device, the sign of its largest transfer product.

    A device's noise current reaches the two held outputs through a resistive
    split, so the sign of each transfer holds over the cycle.
    """
    return {device: -1.0 if values and max(values, key=abs) < 0 else 1.0 for device, values in products.items()}


def cell_terms(weights, points):
    """(white, [flicker per frequency]) of one held cell, in (rad/s)^2/Hz.

    weights holds (rad/C into outp, rad/C into outn) at each bias point. points
    holds {output: {device: (total, flicker)}} for the outputs p, n and their sum
    s at the same bias points. White noise adds as the mean of the squared
    weighted current over the cycle, and flicker as the square of its mean, as in
    Hajimiri and Lee, "A general theory of phase noise in electrical oscillators".
    """
    if len(weights) != len(points) or not points:
        raise JitterError(f"{len(weights)} weights for {len(points)} bias points")
    devices = sorted(points[0]["p"])
    if any(sorted(point[output]) != devices for point in points for output in "pns"):
        raise JitterError("the bias points list different devices")
    count = len(points[0]["p"][devices[0]][0])
    top = count - 1

    products = {device: [] for device in devices}
    for point in points:
        for device in devices:
            p, n, s = (white_power(*(values[top] for values in point[output][device])) for output in "pns")
            products[device].append((s - p - n) / 2)
    signs = relative_signs(products)

    white = 0.0
    flicker = [0.0] * count
    for device in devices:
        sign = signs[device]
        squares = []
        for (weight_p, weight_n), point in zip(weights, points):
            p = math.sqrt(white_power(*(values[top] for values in point["p"][device])))
            n = math.sqrt(white_power(*(values[top] for values in point["n"][device])))
            squares.append((weight_p * p + sign * weight_n * n) ** 2)
        white += sum(squares) / len(squares)
        for k in range(count):
            mean = sum(weight_p * point["p"][device][1][k] + sign * weight_n * point["n"][device][1][k]
                       for (weight_p, weight_n), point in zip(weights, points)) / len(points)
            flicker[k] += mean * mean
    return white, flicker


def duty_spectrum(devices, count, duty):
    """Mean current noise of a source that is on for `duty` of each reference cycle.

    White noise scales with the duty. Flicker lies far below the reference, so only
    the mean of the switching wave passes it, and it scales with the duty squared.
    """
    if not 0 < duty < 1:
        raise JitterError(f"duty {duty} lies outside 0 to 1")
    spectrum = []
    for k in range(count):
        flicker = sum(values[1][k] ** 2 for values in devices.values())
        white = sum(white_power(values[0][k], values[1][k]) for values in devices.values())
        spectrum.append(duty * white + duty * duty * flicker)
    return spectrum


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

LOG_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|doAnalyses:|"
                        r"is not available|no such vector|Unable to open|Too (few|many) parameters|"
                        r"unknown subckt|Error during")


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        self.reference = None

    def run(self, name, body, outputs):
        try:
            body = blocks.Simulator.held(self, body)
        except blocks.BlockError as error:
            raise JitterError(str(error)) from None
        code, text, self.cpu[name], _ = blocks.run_deck(self.folder, name, "CUEVA jitter budget", self.header,
                                                        self.netlist, body, outputs)
        bad = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
        blocks.check_run(self.folder, name, code, text, bad, outputs, JitterError)


def control(*lines):
    return "\n".join([".control", "echo threads=$num_threads", "set filetype=ascii", *lines, ".endc"])


def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(range(5)))


# ------------------------------------------------------------------------------
# Ring kicks and bias points
# ------------------------------------------------------------------------------

RING_VECTORS = ["diff", "op", "on", "inp", "inn", "vbn", "vbp"]


def kick_body(band, vctrl, kicks, step, stop, output, state=None, state_output=None):
    """Ring deck with kicks on op, started from .ic of every node in state, or from a nudge of op and on."""
    if state:
        start = "\n".join(f".ic v({node})={value:.12g}" for node, value in state.items())
    else:
        start = ".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05}"
    writes = [f"wrdata {output} v(op)-v(on) v(op) v(on) v(xring.s3p) v(xring.s3n) v(vbn) v(vbp)"]
    if state_output:
        writes += ["set wr_vecnames", "set wr_singlescale", f"wrdata {state_output} all"]
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vctl vctrl 0 {vctrl:.6f}",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {code_nodes(band)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}", "Cclk clk 0 {cwire}",
        kick_source(kicks) if kicks else "",
        start,
        ".option method=trap",
        f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        control("run", *writes),
    ]
    return "\n".join(lines)


def ring_edges(sim, name, output):
    try:
        table = measure.read_wrdata(sim.folder / output, RING_VECTORS)
        rising = measure.crossings(table["time"], table["diff"], 0.0, "rise")
        falling = measure.crossings(table["time"], table["diff"], 0.0, "fall")
    except measure.MeasureError as error:
        raise JitterError(f"{name}: {error}") from None
    return table, rising, falling


def settled_period(periods):
    """Period that three equal windows of a settling ring approach, or the last window's.

    The ring's bias settles with a few nanoseconds' time constant, so the period
    still drifts while the kicks run. A geometric decay through the three windows
    gives its end point.
    """
    if len(periods) != 3 or not all(value > 0 for value in periods):
        raise JitterError(f"three positive periods are needed, not {periods}")
    first, second, third = periods
    if second == first:
        return third
    ratio = (third - second) / (second - first)
    if not 0 < ratio < SETTLE_RATIO:
        return third
    return third + (third - second) * ratio / (1 - ratio)


def kick_step(period):
    return min(period / STEPS_PER_CYCLE, MAX_STEP)


def read_state(path, stop, step):
    """{node: voltage} at the last time point of a wrdata file of every vector, under a line of names.

    Nodes inside the devices and branch currents carry a # in their names and
    are left out, since .ic can't set them and the operating point under the
    .ic values settles them. The last point must lie within two steps of stop.
    """
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise JitterError(f"can't read {path}: {error}") from None
    if len(lines) < 2:
        raise JitterError(f"{path}: a line of names and a line of values are needed")
    names, words = lines[0].split(), lines[-1].split()
    if not names or names[0] != "time" or len(words) != len(names):
        raise JitterError(f"{path}: {len(words)} values under {len(names)} names, the first of them not time")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise JitterError(f"{path}: not a number in its last line") from None
    if not all(math.isfinite(value) for value in values):
        raise JitterError(f"{path}: nan or inf in its last line")
    if abs(values[0] - stop) > 2 * step:
        raise JitterError(f"{path} ends at {values[0]:.6e} s, not at {stop:.6e} s")
    state = {}
    for name, value in zip(names[1:], values[1:]):
        if "#" in name:
            continue
        if name in state:
            raise JitterError(f"{path}: node {name} appears twice")
        state[name] = value
    missing = {"op", "on", "vbn", "vbp"} - set(state)
    if missing:
        raise JitterError(f"{path} lacks the nodes {sorted(missing)}")
    return state


def ring_period(sim, band, vctrl, frequency):
    """(settled period, state of every node at the end) of a kick-free start-up, at the kicked run's step.

    The state file holds every vector at every point, so it is removed once read.
    """
    step = kick_step(1 / frequency)
    body = kick_body(band, vctrl, [], step, PERIOD_RUN, "period.txt", state_output="state.txt")
    sim.run("jitter_period", body, ["period.txt", "state.txt"])
    _, rising, _ = ring_edges(sim, "jitter_period", "period.txt")
    try:
        periods = [1 / measure.frequency(rising, PERIOD_RUN - (k + 1) * PERIOD_WINDOW, PERIOD_RUN - k * PERIOD_WINDOW)
                   for k in (2, 1, 0)]
    except measure.MeasureError as error:
        raise JitterError(f"jitter_period: {error}") from None
    state = read_state(sim.folder / "state.txt", PERIOD_RUN, step)
    (sim.folder / "state.txt").unlink()
    return settled_period(periods), state


def bias_points(table, rising, after, count=POINTS):
    """Terminal voltages of the last stage at `count` phases of the first whole cycle after `after`.

    The last stage drives op and on from s3p and s3n, so its outputs are the
    kicked node and its complement. Also returns the amplitude of op and the cycle.
    """
    starts = [k for k, edge in enumerate(rising[:-1]) if edge >= after]
    if not starts:
        raise JitterError(f"no whole cycle after {after:.4e} s")
    first, last = rising[starts[0]], rising[starts[0] + 1]
    points = []
    for j in range(count):
        moment = first + j / count * (last - first)
        points.append({name: measure.value_at(table["time"], table[name], moment) for name in RING_VECTORS[1:]})
    swing = [value for time, value in zip(table["time"], table["op"]) if first <= time <= last]
    return points, (max(swing) - min(swing)) / 2, last - first


def node_capacitance(table, kicks, period, width=KICK_WIDTH):
    """Median of each kick's charge over the step it leaves on op against the cycle before.

    The band capacitors sit behind their switches and do not share a 4 ps kick, so
    this is the fast part of the node. It sets only the scale of the printed ISF.
    """
    values = []
    for centre, charge, _ in kicks:
        end = centre + width / 2
        step = (measure.value_at(table["time"], table["op"], end)
                - measure.value_at(table["time"], table["op"], end - period))
        if step > 0:
            values.append(charge / step)
    if len(values) < len(kicks) / 2:
        raise JitterError(f"{len(kicks) - len(values)} of {len(kicks)} kicks left no step on op")
    values.sort()
    return values[len(values) // 2]


def ring_isf(sim, band, vctrl, frequency):
    """(ISF samples in rad/C, bias points, figures, kick rows, q_max) of one kicked run.

    The kicked run goes on from the kick-free run's end state, so the ring's
    start-up is simulated once.
    """
    period, state = ring_period(sim, band, vctrl, frequency)
    kicks = kick_plan(LEAD, period)
    stop = kicks[-1][0] + (SETTLE_CYCLES + WINDOW_CYCLES + 1.5) * period
    sim.run("jitter_kicks", kick_body(band, vctrl, kicks, kick_step(period), stop, "kicks.txt", state), ["kicks.txt"])
    table, rising, falling = ring_edges(sim, "jitter_kicks", "kicks.txt")

    shifts = kick_shifts(rising, falling, kicks, period)
    charges = [charge for _, charge, _ in kicks]
    samples = sensitivities(shifts, charges)
    small, nonlinear = linearity(samples, charges)
    local = sorted(shift[2] for shift in shifts)[len(shifts) // 2]
    points, amplitude, cycle = bias_points(table, rising, kicks[-1][0] + (SETTLE_CYCLES + 1) * local)
    capacitance = node_capacitance(table, kicks, local)
    qmax = capacitance * amplitude
    rms, mean = isf_statistics(small)
    figures = {
        "f_ring_ghz": 1e-9 / cycle,
        "kicks": len(kicks),
        "kick_fc": KICK_CHARGE * 1e15,
        "kick_residual_ps": 1e12 * math.sqrt(sum(shift[3] ** 2 for shift in shifts) / len(shifts)),
        "kick_gap": widest_gap(small),
        "linearity_pct": 100 * nonlinear,
        "node_c_ff": capacitance * 1e15,
        "qmax_fc": qmax * 1e15,
        "gamma_rms": rms * qmax,
        "gamma_dc": mean * qmax,
    }
    if nonlinear > LINEARITY_LIMIT:
        raise JitterError(f"kicks of {KICK_CHARGE * 1e15:.2g} and {2 * KICK_CHARGE * 1e15:.2g} fC disagree by "
                          f"{100 * nonlinear:.1f}% of the ISF rms, more than {100 * LINEARITY_LIMIT:.0f}%")
    if figures["kick_gap"] > WIDEST_GAP:
        raise JitterError(f"the kicks left {figures['kick_gap']:.3f} of a cycle unsampled, more than {WIDEST_GAP}")
    rows = [(phase, value, charge, shift[1]) for (phase, value), charge, shift in zip(samples, charges, shifts)]
    return small, points, figures, rows, qmax


# ------------------------------------------------------------------------------
# Held delay cell
# ------------------------------------------------------------------------------

HELD = (("bn", "vbn"), ("bp", "vbp"), ("ip", "inp"), ("in", "inn"), ("op", "op"), ("on", "on"))


def cell_body(points):
    first = points[0]
    lines = [".option sparse", "Vdd vdd 0 {vdd}"]
    lines += [f"V{source} {source} 0 dc {first[key]:.6f} ac {1 if source == 'ip' else 0}" for source, key in HELD]
    lines += [
        "xcell ip in op on bn bp vdd 0 ring_cell",
        "Hp sp 0 Vop 1",
        "Hn sn 0 Von 1",
        "Hs ss sp Von 1",
    ]

    # With both outputs held the tail is the cell's only free node, and at some held points
    # Newton settles on a nonphysical solution (amperes through the held outputs, and a
    # noise 300 times the ring's own) unless it starts near the tail's level.
    lines += [f".nodeset v(xcell.tail)={TAIL_START}"]

    # per point: the operating point, .noise into outp, outn and their sum, then the static
    # gains of vbn and vbp
    steps = []
    for j, point in enumerate(points):
        steps += [f"alter V{source} dc = {point[key]:.6f}" for source, key in HELD]
        steps += ["op", f"write cell{j:02d}op.raw i(vop) i(von)", "destroy all"]
        for output in "pns":
            steps += [f"noise v(s{output}) Vip {CELL_SWEEP} 1", "setplot noise1",
                      f"write cell{j:02d}{output}.raw all", "destroy all"]
        steps += ["alter @vip[acmag] = 0"]
        for line in ("bn", "bp"):
            steps += [f"alter @v{line}[acmag] = 1", f"ac lin 1 {STATIC_HZ:g} {STATIC_HZ:g}",
                      f"write cell{j:02d}{line}.raw i(vop) i(von)", "destroy all", f"alter @v{line}[acmag] = 0"]
        steps += ["alter @vip[acmag] = 1"]
    return "\n".join(lines + [control(*steps)])


def held_currents(vectors, point):
    """The held cell's output currents at one bias point, refused where the solution is not physical."""
    currents = [column(vectors, name)[0].real for name in ("i(vop)", "i(von)")]
    if any(not math.isfinite(value) or abs(value) > HELD_CURRENT_MAX for value in currents):
        raise JitterError(f"cell point {point}: the operating point puts {max(currents, key=abs):.3g} A "
                          f"through a held output, more than {HELD_CURRENT_MAX:g} A")
    return currents


def ring_noise(sim, samples, points):
    """(white, flicker per frequency, frequencies, (vbn gain, vbp gain)) of the whole ring.

    The noise terms are in (rad/s)^2/Hz and the gains in rad/s per volt. The held
    cell is the last stage, and the three before it see the same waveforms later
    in the cycle. The ISF of on is that of op half a cycle on, by symmetry.
    """
    files = [f"cell{j:02d}{name}.raw" for j in range(len(points)) for name in ("op", "p", "n", "s", "bn", "bp")]
    sim.run("jitter_cell", cell_body(points), files)
    for j in range(len(points)):
        held_currents(read_raw(sim.folder / f"cell{j:02d}op.raw"), j)
    weights = [(periodic_value(samples, j / len(points)), periodic_value(samples, j / len(points) + 0.5))
               for j in range(len(points))]

    held, frequencies = [], None
    for j in range(len(points)):
        point = {}
        for output in "pns":
            found, point[output] = device_noise(read_raw(sim.folder / f"cell{j:02d}{output}.raw"))
            if frequencies is None:
                frequencies = found
            elif len(found) != len(frequencies) or any(abs(a / b - 1) > 1e-9 for a, b in zip(found, frequencies)):
                raise JitterError(f"cell point {j} ran .noise at other frequencies")
        held.append(point)
    white, flicker = cell_terms(weights, held)

    gains = []
    for line in ("bn", "bp"):
        total = 0.0
        for j, (weight_p, weight_n) in enumerate(weights):
            vectors = read_raw(sim.folder / f"cell{j:02d}{line}.raw")
            total += weight_p * column(vectors, "i(vop)")[0].real + weight_n * column(vectors, "i(von)")[0].real
        gains.append(CELLS * total / len(weights))
    return CELLS * white, [CELLS * value for value in flicker], frequencies, gains


# ------------------------------------------------------------------------------
# Replica bias and pump
# ------------------------------------------------------------------------------

def replica_body(vctrl, gain_bn, gain_bp):
    lines = [
        ".option sparse",
        "Vdd vdd 0 {vdd}",
        f"Vctl vctrl 0 dc {vctrl:.6f} ac 1",
        "xrep vctrl vbn vbp vdd 0 replica",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}",
        f"Bfreq freq 0 V = {gain_bn:.6e} * v(vbn) + {gain_bp:.6e} * v(vbp)",
        control(f"noise v(freq) Vctl {NOISE_SWEEP} 1", "setplot noise1", "write replica_noise.raw all", "destroy all",
                f"ac lin 1 {STATIC_HZ:g} {STATIC_HZ:g}", "write replica_ac.raw v(vbn) v(vbp)"),
    ]
    return "\n".join(lines)


def replica_noise(sim, vctrl, gains):
    """(frequencies, ring frequency noise in Hz^2/Hz, ISF-predicted Kvco in Hz/V).

    The node freq carries the ring's frequency change for the replica's vbn and
    vbp, so .noise gives the bias noise as frequency noise directly.
    """
    gain_bn, gain_bp = (gain / (2 * math.pi) for gain in gains)
    sim.run("jitter_replica", replica_body(vctrl, gain_bn, gain_bp), ["replica_noise.raw", "replica_ac.raw"])
    vectors = read_raw(sim.folder / "replica_noise.raw")
    frequencies = [float(f.real) for f in column(vectors, "frequency")]
    spectrum = [value * value for value in column(vectors, "onoise_spectrum")]
    transfer = read_raw(sim.folder / "replica_ac.raw")
    kvco = gain_bn * column(transfer, "v(vbn)")[0].real + gain_bp * column(transfer, "v(vbp)")[0].real
    return frequencies, spectrum, kvco


def pump_body(vctrl, code):
    lines = [
        ".option sparse",
        "Vdd vdd 0 {vdd}",
        "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
        f"Vhold out 0 dc {vctrl:.6f} ac 1",
        f"xpump up upb dn dnb {code_nodes(code)} out vdd 0 pump",
        "Hsense sense 0 Vhold 1",
        control(f"noise v(sense) Vhold {NOISE_SWEEP} 1", "setplot noise1", "write pump_noise.raw all"),
    ]
    return "\n".join(lines)


def pump_noise(sim, vctrl, code, duty):
    """(frequencies, mean current noise into vctrl in A^2/Hz), both switches on for `duty`."""
    sim.run("jitter_pump", pump_body(vctrl, code), ["pump_noise.raw"])
    frequencies, devices = device_noise(read_raw(sim.folder / "pump_noise.raw"))
    return frequencies, duty_spectrum(devices, len(frequencies), duty)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def shaped_spectra(params, band, vctrl, n, code, offsets, ring, bias, pump):
    """L(f) at the output of each source, {source: [1/Hz]} on `offsets`.

    ring and bias are free-running L(f), pump the mean current noise into vctrl.
    """
    icp = linear.pump_current(params, code, vctrl)
    gain = linear.kvco(params, band, vctrl)
    r = params["filter"]["r_ohm"]
    c1 = params["filter"]["c1_f"]
    kelvin = params["temp"] + 273.15
    result = {name: [] for name in SOURCES}
    for f, ring_free, bias_free, pump_current in zip(offsets, ring, bias, pump):
        closed = linear.closed_loop(params, f, n, band, code)
        vco = abs(1 - closed) ** 2

        # R's noise reaches vctrl through the divider of R-C1 against C2
        divider = linear.filter_impedance(params, f) / (r + 1 / (2j * math.pi * f * c1))
        resistor_free = gain * gain * 4 * BOLTZMANN * kelvin * r * abs(divider) ** 2 / (2 * f * f)

        result["ring"].append(ring_free * vco)
        result["bias"].append(bias_free * vco)
        result["resistor"].append(resistor_free * vco)
        result["pump"].append(n * n * abs(closed) ** 2 * pump_current * (2 * math.pi / icp) ** 2 / 2)
    return result


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

NOISE_COLUMNS = ["offset_hz"] + [f"{name}_dbc" for name in SOURCES] + ["total_dbc", "ring_free_dbc"]
TABLE_TOLERANCE_DB = 0.01


def write_noise_table(path, offsets, spectra, ring_free):
    with open(path, "w") as handle:
        handle.write(",".join(NOISE_COLUMNS) + "\n")
        for k, f in enumerate(offsets):
            values = [spectra[name][k] for name in SOURCES]
            levels = values + [sum(values), ring_free[k]]
            handle.write(f"{f:.6e}," + ",".join(f"{10 * math.log10(level):.3f}" for level in levels) + "\n")


def read_noise_table(path):
    """{column: [values]} of a table that write_noise_table wrote."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise JitterError(f"can't read {path}: {error}") from None
    if not lines or lines[0].split(",") != NOISE_COLUMNS:
        raise JitterError(f"{path}: the header is not {','.join(NOISE_COLUMNS)}")
    table = {name: [] for name in NOISE_COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(NOISE_COLUMNS):
            raise JitterError(f"{path}:{number}: {len(words)} fields where {len(NOISE_COLUMNS)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise JitterError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise JitterError(f"{path}:{number}: nan or inf")
        levels = dict(zip(NOISE_COLUMNS, values))
        total = 10 * math.log10(sum(10 ** (levels[f"{name}_dbc"] / 10) for name in SOURCES))
        if abs(total - levels["total_dbc"]) > TABLE_TOLERANCE_DB:
            raise JitterError(f"{path}:{number}: the sources add up to {total:.3f} dBc/Hz, not {levels['total_dbc']}")
        for name, value in levels.items():
            table[name].append(value)
    offsets = table["offset_hz"]
    if len(offsets) < 2 or offsets[0] <= 0 or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise JitterError(f"{path}: the offsets must be two or more, positive and rising")
    return table


def write_isf_table(path, rows, qmax):
    with open(path, "w") as handle:
        handle.write("phase,gamma,charge_fc,shift_ps\n")
        for phase, value, charge, shift in sorted(rows):
            handle.write(f"{phase:.5f},{value * qmax:.5f},{charge * 1e15:.4f},{shift * 1e12:.5f}\n")


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def budget(params, band, vctrl, folder, header, netlist, vdd, n=CHANNEL):
    """Estimated random jitter of channel n from 100 kHz to 100 MHz, with each source's part.

    Writes jitter_noise.csv (phase noise by source) and jitter_isf.csv (the kicks)
    into folder, and the decks under folder/jitter_runs.
    """
    folder = pathlib.Path(folder)
    if isinstance(band, bool) or str(band).strip() not in {str(code) for code in range(32)}:
        raise JitterError(f"band {band!r} is not a band code")
    band = int(band)
    if not 0 < vctrl < vdd:
        raise JitterError(f"vctrl {vctrl} V lies outside 0 to {vdd} V")
    sim = Simulator(folder / "jitter_runs", header, netlist)
    try:
        f0 = n * params["fref"]
        code = linear.trim_code(*linear.counts(params, band, n))
        duty = params["pfd"]["reset_s"] * params["fref"]
        kvco_fit = linear.kvco(params, band, vctrl)

        # simulations
        samples, points, figures, rows, qmax = ring_isf(sim, band, vctrl, linear.f_ring(params, band, vctrl))
        white, flicker, cell_frequencies, gains = ring_noise(sim, samples, points)
        bias_frequencies, bias_spectrum, kvco_isf = replica_noise(sim, vctrl, gains)
        pump_frequencies, pump_spectrum = pump_noise(sim, vctrl, code, duty)

        # free-running spectra on the band's grid
        offsets = grid()
        if min(flicker) > 0:
            flicker = log_interpolate(cell_frequencies, flicker, offsets)
        else:
            flicker = [0.0] * len(offsets)
        ring_free = [(white + extra) / (2 * (2 * math.pi * f) ** 2) for f, extra in zip(offsets, flicker)]
        bias_at = log_interpolate(bias_frequencies, bias_spectrum, offsets)
        bias_free = [value / (2 * f * f) for f, value in zip(offsets, bias_at)]
        pump_mean = log_interpolate(pump_frequencies, pump_spectrum, offsets)

        spectra = shaped_spectra(params, band, vctrl, n, code, offsets, ring_free, bias_free, pump_mean)
    except (KeyError, TypeError) as error:
        raise JitterError(f"parameter missing or malformed: {error!r}") from None
    except linear.ModelError as error:
        raise JitterError(f"loop model: {error}") from None
    except measure.MeasureError as error:
        raise JitterError(f"ring waveform: {error}") from None

    # The ISF and the held cell predict the ring's gain, which the tuning fit has measured.
    if not kvco_fit > 0 or not KVCO_RATIO[0] <= kvco_isf / kvco_fit <= KVCO_RATIO[1]:
        raise JitterError(f"the ISF predicts {kvco_isf / 1e9:.3g} GHz/V where the fit gives {kvco_fit / 1e9:.3g} GHz/V")

    write_noise_table(folder / "jitter_noise.csv", offsets, spectra, ring_free)
    write_isf_table(folder / "jitter_isf.csv", rows, qmax)

    seconds = {name: rms_jitter(offsets, [10 * math.log10(value) for value in spectra[name]], f0) for name in SOURCES}
    variances = {name: value * value for name, value in seconds.items()}
    result = {"jitter_ps": 1e12 * math.sqrt(sum(variances.values()))}
    result.update({f"{name}_ps": 1e12 * value for name, value in seconds.items()})
    result.update({f"{name}_share_pct": value for name, value in shares(variances).items()})
    result.update(figures)
    result.update({
        "dominant": dominant(variances),
        "ring_free_dbc_1mhz": 10 * math.log10(log_interpolate(offsets, ring_free, [1e6])[0]),
        "bias_vctrl_nv_1mhz": 1e9 * math.sqrt(log_interpolate(offsets, bias_at, [1e6])[0]) / kvco_isf,
        "kvco_isf_ghz_v": kvco_isf / 1e9,
        "kvco_fit_ghz_v": kvco_fit / 1e9,
        "trim": code,
        "f0_ghz": f0 / 1e9,
        "cpu_ring_s": sim.cpu["jitter_period"] + sim.cpu["jitter_kicks"],
        "cpu_noise_s": sim.cpu["jitter_cell"] + sim.cpu["jitter_replica"] + sim.cpu["jitter_pump"],
        "note": NOTE,
    })
    return result
