# ------------------------------------------------------------------------------
# supply.py  supply transfer to the ring, its jitter and step
# ------------------------------------------------------------------------------
import cmath
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import jitter  # noqa: E402
import linear  # noqa: E402
import measure  # noqa: E402

# disturbances
NOISE_RMS_V      = 1e-3
NOISE_BAND_HZ    = jitter.BAND_HZ
STEP_V           = 20e-3
STEP_RISE_S      = 1e-9

# transfer runs
AC_SWEEP_HZ      = (1e3, 10e9)
AC_PER_DECADE    = 20
STATIC_HZ        = 1e4          # highest first .ac point that may stand for the static transfer
STATIC_STEP_V    = 20e-3        # vdd of the static run, the size of the supply step
BIAS_STEP_V      = 5e-3         # vbn or vbp in its own run
SETTLE_S         = 1.5e-9
WINDOW_S         = 2e-9
MIN_EDGES        = 6
STEPS_PER_CYCLE  = 50
MAX_STEP         = 4e-12
HELD_TOLERANCE   = 0.03         # held ring against the channel frequency
BALANCE_V        = 1e-3         # op against on at the ring's operating point

# step response
STEP_DT          = 0.25e-9
STEP_POINTS      = 1 << 16      # 16.4 us, several times the loop's slowest time constant
TAIL_SHARE       = 0.05         # movement over the last 5% of the window against the peak, near the
                               # precision of the static transfer from one 20 mV difference
TAIL_FLOOR       = 0.5e-12      # seconds of movement that no row can tell apart from settled
FREQUENCY_POINTS = 1 << 13      # 2.05 us of the ring's own frequency after a step

NOTE = ("The supply part is an estimate from the small-signal transfer of replica and ring and the linear loop, "
        "not a supply noise simulation")
HELD_RUNS = ("nominal", "static", "vbn", "vbp")


class SupplyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer tables
# ------------------------------------------------------------------------------

def read_transfer(path):
    """(frequencies, vbn per vdd, vbp per vdd) from the ASCII raw file of the .ac run."""
    try:
        vectors = jitter.read_raw(path)
        frequencies = [value.real for value in jitter.column(vectors, "frequency")]
        vbn = [complex(value) for value in jitter.column(vectors, "v(vbn)")]
        vbp = [complex(value) for value in jitter.column(vectors, "v(vbp)")]
    except jitter.JitterError as error:
        raise SupplyError(f"supply transfer: {error}") from None
    checked_frequencies(frequencies)
    return frequencies, vbn, vbp


def checked_frequencies(frequencies):
    if len(frequencies) < 2:
        raise SupplyError(f"{len(frequencies)} frequencies, two or more are needed")
    if any(not math.isfinite(f) or f <= 0 for f in frequencies):
        raise SupplyError("a frequency of the transfer is not positive")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise SupplyError("the frequencies of the transfer do not rise")
    return frequencies


class Table:
    """Complex transfer on rising frequencies, straight in log frequency between points.

    Below the first point the first value holds, so the first point must be
    low enough to stand for the static transfer. Above the last point it raises.
    """

    def __init__(self, frequencies, values):
        self.frequencies = checked_frequencies([float(f) for f in frequencies])
        self.values = [complex(value) for value in values]
        if len(self.values) != len(self.frequencies):
            raise SupplyError(f"{len(self.values)} values for {len(self.frequencies)} frequencies")
        if any(not cmath.isfinite(value) for value in self.values):
            raise SupplyError("the transfer holds nan or inf")
        self.logs = [math.log(f) for f in self.frequencies]
        self.index = 1

    def __call__(self, f):
        if f <= self.frequencies[0]:
            return self.values[0]
        if f > self.frequencies[-1] * (1 + 1e-9):
            raise SupplyError(f"{f:.4g} Hz lies above the transfer's last point at {self.frequencies[-1]:.4g} Hz")
        # calls mostly rise, so the search starts from the last interval
        if not self.frequencies[self.index - 1] <= f:
            self.index = 1
        while self.index < len(self.frequencies) - 1 and self.frequencies[self.index] < f:
            self.index += 1
        k = self.index
        share = (math.log(f) - self.logs[k - 1]) / (self.logs[k] - self.logs[k - 1])
        return self.values[k - 1] + share * (self.values[k] - self.values[k - 1])


def assemble(frequencies, vbn, vbp, static, dfdvbn, dfdvbp):
    """K(f) in Hz/V: the static transfer plus each bias line's change from its own static value.

    K(f) = K(0) + df/dvbn (H_vbn(f) - H_vbn(0)) + df/dvbp (H_vbp(f) - H_vbp(0)),
    with H(0) taken at the first point, which must lie at STATIC_HZ or below.
    """
    checked_frequencies(frequencies)
    if not len(frequencies) == len(vbn) == len(vbp):
        raise SupplyError(f"{len(frequencies)} frequencies for {len(vbn)} vbn and {len(vbp)} vbp points")
    if frequencies[0] > STATIC_HZ:
        raise SupplyError(f"the transfer starts at {frequencies[0]:.4g} Hz, above {STATIC_HZ:.4g} Hz")
    for name, value in (("K(0)", static), ("df/dvbn", dfdvbn), ("df/dvbp", dfdvbp)):
        linear.real(value, name, SupplyError)
    return [static + dfdvbn * (n - vbn[0]) + dfdvbp * (p - vbp[0]) for n, p in zip(vbn, vbp)]


def static_sensitivity(static, vdd, f0):
    """(df/f) / (dvdd/vdd) of a static transfer K(0) in Hz/V."""
    if not vdd > 0 or not math.isfinite(vdd):
        raise SupplyError(f"vdd {vdd} V is not positive")
    if not f0 > 0 or not math.isfinite(f0):
        raise SupplyError(f"ring frequency {f0} Hz is not positive")
    return linear.real(static, "K(0)", SupplyError) * vdd / f0


def edge_frequency(edges, start, stop, least=MIN_EDGES):
    """Frequency from the least-squares line through the rising edges in [start, stop]."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < least:
        raise SupplyError(f"{len(inside)} rising edges from {start:.4e} to {stop:.4e} s, {least} or more are needed")
    count = len(inside)
    middle = (count - 1) / 2
    mean = sum(inside) / count
    slope = sum((k - middle) * (edge - mean) for k, edge in enumerate(inside)) / \
        sum((k - middle) ** 2 for k in range(count))
    if not slope > 0:
        raise SupplyError("the edges do not run forward in time")
    return 1 / slope


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def noise_jitter(transfer, highpass, f0, rms=NOISE_RMS_V, band=NOISE_BAND_HZ):
    """Seconds rms added by white supply noise of `rms` volts over `band`.

    The ring's frequency noise |K|^2 Sv becomes phase noise over f^2 and passes
    the loop's high-pass from the ring's phase to the output.
    """
    if not rms > 0:
        raise SupplyError(f"noise of {rms} V rms is not positive")
    if not f0 > 0:
        raise SupplyError(f"carrier {f0} Hz is not positive")
    density = rms * rms / (band[1] - band[0])
    try:
        offsets = jitter.grid(band)
        levels = [abs(transfer(f)) ** 2 * density * abs(highpass(f)) ** 2 / (2 * f * f) for f in offsets]
        return jitter.rms_jitter(offsets, [10 * math.log10(level) if level > 0 else -math.inf for level in levels],
                                 f0, band)
    except (jitter.JitterError, ValueError) as error:
        raise SupplyError(f"supply jitter: {error}") from None


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def fft(values, inverse=False):
    """Discrete Fourier transform without scaling, exp(+j...) when inverse."""
    count = len(values)
    if count < 2 or count & (count - 1):
        raise SupplyError(f"the transform needs a power of two points, not {count}")
    data = list(values)
    bits = count.bit_length() - 1
    for k in range(count):
        other = int(format(k, f"0{bits}b")[::-1], 2)
        if other > k:
            data[k], data[other] = data[other], data[k]
    sign = 1 if inverse else -1
    size = 2
    while size <= count:
        half = size // 2
        turn = cmath.exp(sign * 2j * math.pi / size)
        factors = [turn ** k for k in range(half)]
        for start in range(0, count, size):
            for k in range(half):
                upper = data[start + k]
                lower = data[start + k + half] * factors[k]
                data[start + k] = upper + lower
                data[start + k + half] = upper - lower
        size *= 2
    return data


def step_error(transfer, highpass, f0, amplitude=STEP_V, rise=STEP_RISE_S, dt=STEP_DT, points=STEP_POINTS):
    """(times, time error at the PFD) after a supply step of `amplitude` volts in `rise` seconds at t = 0.

    The error is the feedback edge less the reference edge, so a ring that
    speeds up gives a negative error. Its spectrum, -K V HP / (s f0), is taken
    back to time over a window of `points` steps, in which the loop must settle.
    """
    if not f0 > 0:
        raise SupplyError(f"carrier {f0} Hz is not positive")
    if not dt > 0 or rise < 0:
        raise SupplyError(f"step {dt} s and rise {rise} s must be positive")
    spacing = 1 / (points * dt)

    def spectrum(f):
        s = 2j * math.pi * f
        ramp = amplitude / s if rise == 0 else amplitude * (1 - cmath.exp(-s * rise)) / (s * s * rise)
        return -transfer(f) * ramp * highpass(f) / (s * f0)

    # the zero bin from the limit at a small frequency, where K, the ramp and HP / s^2 are flat
    values = [spectrum(spacing * 1e-3)]
    values += [spectrum(k * spacing) for k in range(1, points // 2)]
    values.append(complex(spectrum(points // 2 * spacing).real, 0))
    values += [value.conjugate() for value in reversed(values[1:-1])]
    if any(not cmath.isfinite(value) for value in values):
        raise SupplyError("the step's spectrum holds nan or inf")
    errors = [value.real * spacing for value in fft(values, inverse=True)]

    times = [k * dt for k in range(points)]
    peak = max(abs(value) for value in errors)
    # The replica's reference loop leaves a slow creep of a few percent of the peak,
    # so settling is judged by how far the error still moves at the window's end.
    end = errors[-points // 20:]
    tail = max(end) - min(end)
    if not peak > 0:
        raise SupplyError("the supply step moves no edge")
    if tail > max(TAIL_SHARE * peak, TAIL_FLOOR):
        raise SupplyError(f"the loop has not settled within {points * dt * 1e6:.2f} us: "
                          f"{tail * 1e12:.3g} ps of movement at the end against a peak of {peak * 1e12:.3g} ps")
    return times, errors


def frequency_step(transfer, f0, amplitude=STEP_V, rise=STEP_RISE_S, dt=STEP_DT, points=FREQUENCY_POINTS):
    """(times, f / f0 - 1) of the ring alone after a supply step of `amplitude` volts in `rise` seconds at t = 0.

    The slope of the frequency, K(f) times the spectrum of the step's slope,
    is taken back to time and summed, so a transfer that keeps a static part
    needs no window in which it dies away.
    """
    if not f0 > 0:
        raise SupplyError(f"carrier {f0} Hz is not positive")
    if not dt > 0 or rise < 0:
        raise SupplyError(f"step {dt} s and rise {rise} s must be positive")
    spacing = 1 / (points * dt)

    def slope(f):
        s = 2j * math.pi * f
        return transfer(f) * (amplitude if rise == 0 else amplitude * (1 - cmath.exp(-s * rise)) / (s * rise))

    values = [slope(spacing * 1e-3)]
    values += [slope(k * spacing) for k in range(1, points // 2)]
    values.append(complex(slope(points // 2 * spacing).real, 0))
    values += [value.conjugate() for value in reversed(values[1:-1])]
    if any(not cmath.isfinite(value) for value in values):
        raise SupplyError("the step's spectrum holds nan or inf")
    rates = [value.real * spacing for value in fft(values, inverse=True)]

    # The last eighth of the window stands for the time before the step, where
    # the band-limited slope rings a little, so the sum starts there.
    change = sum(rates[-points // 8:]) * dt
    times, shares = [], []
    for k in range(points - points // 8):
        change += rates[k] * dt
        times.append((k + 1) * dt)
        shares.append(change / f0)
    return times, shares


def peak_error(times, errors):
    """(time, error) of the largest error either way."""
    if len(times) != len(errors) or not times:
        raise SupplyError("times and errors must be equal lists of one or more points")
    if any(not math.isfinite(value) for value in errors):
        raise SupplyError("the step response holds nan or inf")
    k = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return times[k], errors[k]


def loop_highpass(params, n, band, code):
    """1 / (1 + G) of the linear model, from the ring's phase to the output.

    The loop's constants are found once, since the operating point's search
    would otherwise repeat at every one of the step's frequencies.
    """
    constants = linear._loop_constants(params, n, band, code)

    def highpass(f):
        return 1 / (1 + linear._open_loop(params, f, *constants))
    return highpass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(range(5)))


def transfer_body(band, vctrl, vdd, reference=""):
    """Replica at the locked vctrl with the ring and converter at their operating point, vdd at AC 1.

    Every stage of the ring sits at its trip point there, with no signal
    around the loop, so the ring loads vbn and vbp as it would running, while
    an .ac of a supply step sees its common mode alone.
    """
    low, high = AC_SWEEP_HZ

    # A nodeset at the balance and at the replica's reference levels spares the operating point its
    # gmin and source stepping, half the run, and at ss cold the point is found at all only so.
    trip = re.search(r"v\(xrep\.vref\)=(\S+)", reference)
    balance = f"v(op)={trip.group(1)} v(on)={trip.group(1)}" if trip else "v(op)={vdd/2} v(on)={vdd/2}"
    lines = [
        ".option sparse",
        f".nodeset {balance} {reference}".rstrip(),
        "Vdd vdd 0 dc {vdd} ac 1",
        f"Vctl vctrl 0 dc {vctrl:.6f}",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {code_nodes(band)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}", "Cclk clk 0 {cwire}",
        jitter.control(
            "op", "echo nominal $&v(vbn) $&v(vbp) $&v(op) $&v(on) > supply_op.txt",
            f"ac dec {AC_PER_DECADE} {low:g} {high:g}", "write supply_ac.raw v(vbn) v(vbp)",
            f"alter vdd dc = {vdd + STATIC_STEP_V:.6f}",
            "op", "echo static $&v(vbn) $&v(vbp) $&v(op) $&v(on) >> supply_op.txt"),
    ]
    return "\n".join(lines)


def held_body(band, vdd, vbn, vbp, step, stop, output):
    """Ring and converter with vbn and vbp held by sources."""
    lines = [
        f"Vdd vdd 0 {vdd:.6f}",
        f"Vbn vbn 0 {vbn:.6f}",
        f"Vbp vbp 0 {vbp:.6f}",
        f"xring vbn vbp {code_nodes(band)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cop op 0 {cwire}", "Con on 0 {cwire}", "Cclk clk 0 {cwire}",
        ".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05}",
        ".option method=trap",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        blocks.control("run", f"wrdata {output} v(op)-v(on)"),
    ]
    return "\n".join(lines)


def operating_points(path):
    """{label: (vbn, vbp)} of the nominal and static operating points, the ring balanced at each."""
    try:
        values = blocks.read_echo(path, 1, 4)
    except blocks.BlockError as error:
        raise SupplyError(str(error)) from None
    if set(values) != {("nominal",), ("static",)}:
        raise SupplyError(f"{path} holds {sorted(values)}, where nominal and static were expected")
    points = {}
    for (label,), (vbn, vbp, op, on) in values.items():
        if abs(op - on) > BALANCE_V:
            raise SupplyError(f"the ring is not balanced at its {label} operating point (op {op:.4f} V, on {on:.4f} V)")
        points[label] = (vbn, vbp)
    return points


def held_frequency(sim, name, band, vdd, vbn, vbp, expected):
    """Frequency of the ring held at (vdd, vbn, vbp), over WINDOW_S after SETTLE_S."""
    stop = SETTLE_S + WINDOW_S

    def simulate(step, stall):
        label = name if stall == 0 else f"{name}_stall{stall}"
        sim.run(label, held_body(band, vdd, vbn, vbp, step, stop, f"{name}.txt"), [f"{name}.txt"], stop)
        try:
            table = measure.read_wrdata(sim.folder / f"{name}.txt", ["diff"])
        except measure.MeasureError as error:
            raise SupplyError(f"{name}: {error}") from None
        if table["time"][-1] < stop - 2 * step:
            raise SupplyError(f"{name} ends at {table['time'][-1]:.4e} s, short of {stop:.4e} s")
        return measure.crossings(table["time"], table["diff"], 0.0, "rise")

    edges = blocks.with_retries(simulate, min(1 / (STEPS_PER_CYCLE * expected), MAX_STEP))
    return edge_frequency(edges, SETTLE_S, stop)


def measure_transfer(params, band, vctrl, folder, header, netlist, vdd, n):
    """K(f) of vdd to the ring's frequency at band and vctrl, and the runs' figures.

    The static point is measured with vbn and vbp at the replica's own operating
    point for vdd raised by STATIC_STEP_V, so K(0) rests on one difference
    rather than on three partial derivatives that largely cancel. Each bias
    line's own partial then shapes K(f) where its transfer departs from DC.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sim = blocks.Simulator(folder, header, netlist)
    expected = n * linear.number(params, "fref", positive=True)

    try:
        reference = measure.reference_start(folder, header, netlist, vdd)
    except measure.MeasureError as error:
        raise SupplyError(str(error)) from None
    sim.run("supply_ac", transfer_body(band, vctrl, vdd, reference), ["supply_op.txt", "supply_ac.raw"], 0)
    points = operating_points(folder / "supply_op.txt")
    frequencies, h_vbn, h_vbp = read_transfer(folder / "supply_ac.raw")

    (vbn, vbp), (vbn_static, vbp_static) = points["nominal"], points["static"]
    held = {
        "nominal": (vdd, vbn, vbp),
        "static": (vdd + STATIC_STEP_V, vbn_static, vbp_static),
        "vbn": (vdd, vbn + BIAS_STEP_V, vbp),
        "vbp": (vdd, vbn, vbp + BIAS_STEP_V),
    }
    f = {name: held_frequency(sim, f"supply_{name}", band, *held[name], expected) for name in HELD_RUNS}
    if abs(f["nominal"] / expected - 1) > HELD_TOLERANCE:
        raise SupplyError(f"the held ring runs at {f['nominal'] / 1e9:.4f} GHz, not within "
                          f"{HELD_TOLERANCE:.0%} of {expected / 1e9:.4f} GHz: its bias or band is not the locked one")

    static = (f["static"] - f["nominal"]) / STATIC_STEP_V
    dfdvbn = (f["vbn"] - f["nominal"]) / BIAS_STEP_V
    dfdvbp = (f["vbp"] - f["nominal"]) / BIAS_STEP_V
    dfdvdd = static - (dfdvbn * (vbn_static - vbn) + dfdvbp * (vbp_static - vbp)) / STATIC_STEP_V
    transfer = assemble(frequencies, h_vbn, h_vbp, static, dfdvbn, dfdvbp)
    with open(folder / "supply_transfer.csv", "w") as handle:
        handle.write("f_hz,k_re_hz_v,k_im_hz_v,vbn_re,vbn_im,vbp_re,vbp_im\n")
        for row in zip(frequencies, transfer, h_vbn, h_vbp):
            handle.write(f"{row[0]:.6e}," + ",".join(f"{v.real:.6e},{v.imag:.6e}" for v in row[1:]) + "\n")
    return {
        "frequencies": frequencies,
        "transfer": transfer,
        "f0_hz": f["nominal"],
        "static_hz_v": static,
        "dfdvdd_hz_v": dfdvdd,
        "dfdvbn_hz_v": dfdvbn,
        "dfdvbp_hz_v": dfdvbp,
        "vbn_v": vbn,
        "vbp_v": vbp,
        "h_vbn_0": h_vbn[0].real,
        "h_vbp_0": h_vbp[0].real,
        "cpu_s": sum(record["cpu_s"] for record in sim.records),
    }


# ------------------------------------------------------------------------------
# Figures of one band
# ------------------------------------------------------------------------------

def supply_part(params, band, vctrl, code, folder, header, netlist, vdd, n):
    """Transfer, static sensitivity, jitter from 1 mV rms of white noise and peak error of the 20 mV step."""
    try:
        measured = measure_transfer(params, band, vctrl, folder, header, netlist, vdd, n)
        transfer = Table(measured["frequencies"], measured["transfer"])
        highpass = loop_highpass(params, n, band, code)
        f0 = n * linear.number(params, "fref", positive=True)
        seconds = noise_jitter(transfer, highpass, f0)
        times, errors = step_error(transfer, highpass, f0)
        moment, peak = peak_error(times, errors)
    except (linear.ModelError, blocks.BlockError) as error:
        raise SupplyError(str(error)) from None

    with open(pathlib.Path(folder) / "supply_step.csv", "w") as handle:
        handle.write("time_s,error_ps\n")
        for time, error in zip(times, errors):
            if time <= 2e-6:
                handle.write(f"{time:.4e},{error * 1e12:.5f}\n")
    return {
        "jitter_ps": seconds * 1e12,
        "step_ps": abs(peak) * 1e12,
        "step_signed_ps": peak * 1e12,
        "step_at_ns": moment * 1e9,
        "sensitivity": static_sensitivity(measured["static_hz_v"], vdd, measured["f0_hz"]),
        "static_ghz_v": measured["static_hz_v"] / 1e9,
        "k_max_ghz_v": max(abs(value) for f, value in zip(measured["frequencies"], measured["transfer"])
                           if f <= NOISE_BAND_HZ[1]) / 1e9,
        "dfdvdd_ghz_v": measured["dfdvdd_hz_v"] / 1e9,
        "dfdvbn_ghz_v": measured["dfdvbn_hz_v"] / 1e9,
        "dfdvbp_ghz_v": measured["dfdvbp_hz_v"] / 1e9,
        "h_vbn": measured["h_vbn_0"],
        "h_vbp": measured["h_vbp_0"],
        "held_ghz": measured["f0_hz"] / 1e9,
        "cpu_s": measured["cpu_s"],
    }


def combined(result, part):
    """A band's jitter budget with the supply as one more source, added to the total in quadrature."""
    try:
        devices = linear.real(result["jitter_ps"], "jitter_ps", SupplyError)
        supply_ps = linear.real(part["jitter_ps"], "supply jitter_ps", SupplyError)
        sources = {name: linear.real(result[f"{name}_ps"], f"{name}_ps", SupplyError) for name in jitter.SOURCES
                   if f"{name}_ps" in result}
        note = result["note"]
    except (KeyError, TypeError) as error:
        raise SupplyError(f"budget result missing or malformed: {error!r}") from None
    if devices < 0 or supply_ps < 0:
        raise SupplyError(f"a jitter figure is negative: devices {devices} ps, supply {supply_ps} ps")
    total = math.hypot(devices, supply_ps)
    if not total > 0:
        raise SupplyError("neither the devices nor the supply carry any jitter")
    sources["supply"] = supply_ps

    merged = dict(result)
    merged.update({"jitter_ps": total, "devices_ps": devices, "supply_ps": supply_ps,
                   "dominant": max(sources, key=sources.get), "note": f"{note}. {NOTE}"})
    for name, value in sources.items():
        merged[f"{name}_share_pct"] = 100 * (value / total) ** 2
    return merged
