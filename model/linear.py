# ------------------------------------------------------------------------------
# linear.py  linear loop model, trim rule and band margin check
# ------------------------------------------------------------------------------
import cmath
import math
from fractions import Fraction

CHANNELS         = range(10, 21)
GAIN_CYCLES      = 128
TRIM_K           = 760
CODE_MIN         = 1
CODE_MAX         = 31
MARGIN           = Fraction(1, 10)

SWEEP_START      = 1e-6         # times fref
SWEEP_STOP       = 10.0         # times fref
SWEEP_PER_DECADE = 100
BISECT_TOLERANCE = 1e-4
FIT_TERMS        = 6            # most coefficients a band fit may hold
ROOT_INTERVALS   = 256          # search grid of the operating vctrl
HALF_POWER       = 1 / math.sqrt(2)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter access
# ------------------------------------------------------------------------------

def lookup(params, *path, error=ModelError):
    value = params
    for key in path:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise error(f"parameter {'.'.join(map(str, path))} is missing") from None
    return value


def real(value, name, error=ModelError):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{name} is not a number: {value!r}")
    if math.isnan(value) or math.isinf(value):
        raise error(f"{name} is {value}")
    return float(value)


def checked(value, name, low=None, positive=False, error=ModelError):
    value = real(value, name, error)
    if positive and value <= 0:
        raise error(f"{name} must be positive, not {value}")
    if low is not None and value < low:
        raise error(f"{name} must be {low} or more, not {value}")
    return value


def number(params, *path, low=None, positive=False, error=ModelError):
    return checked(lookup(params, *path, error=error), ".".join(map(str, path)), low, positive, error)


def solve(matrix, vector, error=ModelError, what="the system"):
    """Solution of a small dense linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise error(f"{what} is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                share = rows[row][column] / rows[column][column]
                rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def _whole(value, name):
    value = real(value, name)
    if not value.is_integer():
        raise ModelError(f"{name} is not a whole count: {value}")
    return int(value)


def _band_key(band):
    if isinstance(band, bool):
        raise ModelError(f"band {band!r} is not a band code")
    try:
        code = int(band)
    except (TypeError, ValueError):
        raise ModelError(f"band {band!r} is not a band code") from None
    if str(code) != str(band).strip():
        raise ModelError(f"band {band!r} is not a band code")
    return str(code)


def _fit(params, band):
    key = _band_key(band)
    coefficients = lookup(params, "ring", "fit", key)
    if not isinstance(coefficients, (list, tuple)) or not 1 <= len(coefficients) <= FIT_TERMS:
        raise ModelError(f"fit of band {key} must hold 1 to {FIT_TERMS} coefficients, not {coefficients!r}")
    return [real(c, f"ring.fit.{key}") for c in coefficients]


def _polynomial(coefficients, x):
    value = 0.0
    for c in reversed(coefficients):
        value = value * x + c
    return value


def _slope(coefficients, x):
    return _polynomial([k * c for k, c in enumerate(coefficients)][1:], x)


def _fitted_range(params, band):
    key = _band_key(band)
    points = lookup(params, "ring", "points", key)
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise ModelError(f"band {key} has fewer than two measured points")
    voltages = []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise ModelError(f"point {point!r} of band {key} is not a (vctrl, f) pair")
        voltages.append(real(point[0], f"ring.points.{key}"))
    return min(voltages), max(voltages)


def _vdd(params):
    return number(params, "vdd", positive=True)


def _fref(params):
    return number(params, "fref", positive=True)


# ------------------------------------------------------------------------------
# Ring tuning
# ------------------------------------------------------------------------------

def f_ring(params, band, v):
    x = real(v, "vctrl") / _vdd(params) - 0.5
    return _polynomial(_fit(params, band), x)


def kvco(params, band, v):
    vdd = _vdd(params)
    x = real(v, "vctrl") / vdd - 0.5
    return _slope(_fit(params, band), x) / vdd


def operating_vctrl(params, band, n):
    coefficients = _fit(params, band)
    vdd = _vdd(params)
    low, high = _fitted_range(params, band)
    target = _whole(n, "N") * _fref(params)

    def error(v):
        return _polynomial(coefficients, v / vdd - 0.5) - target

    # Only a crossing on a rising slope can hold lock, since the pump polarity assumes Kvco > 0.
    # The grid is far finer than the spacing of the roots of a fit of FIT_TERMS coefficients.
    grid = [low + (high - low) * k / ROOT_INTERVALS for k in range(ROOT_INTERVALS + 1)]
    for left, right in zip(grid, grid[1:]):
        if error(left) > 0 or error(right) < 0:
            continue
        if error(left) == 0:
            root = left
        else:
            for _ in range(200):
                middle = (left + right) / 2
                if middle in (left, right):
                    break
                if error(middle) < 0:
                    left = middle
                else:
                    right = middle
            root = right if abs(error(right)) < abs(error(left)) else left
        if _slope(coefficients, root / vdd - 0.5) > 0:
            return root
    raise ModelError(f"band {_band_key(band)} does not reach {target / 1e9:.4g} GHz on a rising "
                     f"slope between {low:.4g} V and {high:.4g} V")


# ------------------------------------------------------------------------------
# Gain counts, trim rule and band margin
# ------------------------------------------------------------------------------

def counts(params, band, n):
    vdd = _vdd(params)
    divided = _whole(n, "N") * _fref(params)
    c3 = math.floor(GAIN_CYCLES * f_ring(params, band, 0.3 * vdd) / divided)
    c7 = math.floor(GAIN_CYCLES * f_ring(params, band, 0.7 * vdd) / divided)
    return c3, c7


def trim_code(c3, c7):
    c3, c7 = _whole(c3, "C3"), _whole(c7, "C7")
    difference = c7 - c3
    if difference <= 0:
        raise ModelError(f"calibration fails: D = C7 - C3 = {c7} - {c3} = {difference}")

    # round half up, as the logic does, where round() would round half to even
    code = math.floor(Fraction(TRIM_K, difference) + Fraction(1, 2))
    if not CODE_MIN <= code <= CODE_MAX:
        raise ModelError(f"calibration fails: code {code} from D = {difference} is outside "
                         f"{CODE_MIN} to {CODE_MAX}")
    return code


def ladder_counts(params, band, n):
    """Gain counts at the levels that the preset ladder sets, which the logic counts at."""
    divided = _whole(n, "N") * _fref(params)
    levels = [number(params, "preset", "levels_v", key, positive=True) for key in ("0.3", "0.7")]
    return tuple(math.floor(GAIN_CYCLES * f_ring(params, band, level) / divided) for level in levels)


def gain_reads(params, band, n, slack=1):
    """Every pair (C3, C7) that the logic can read in a band of channel n.

    Each count may read up to `slack` edges either way of the fit's, at the
    nominal levels and at the levels of the preset ladder. A count below zero
    can't be read.
    """
    reads = set()
    for c3, c7 in {counts(params, band, n), ladder_counts(params, band, n)}:
        for d3 in range(-slack, slack + 1):
            for d7 in range(-slack, slack + 1):
                if min(c3 + d3, c7 + d7) >= 0:
                    reads.add((c3 + d3, c7 + d7))
    return sorted(reads)


def read_codes(reads):
    """({code: [(C3, C7), ...]}, [failing (C3, C7)]) of the trim rule over pairs of counts.

    A pair that fails the rule fails calibration in the logic, which then starts
    again, so it sets no code and is returned apart.
    """
    codes, failures = {}, []
    for c3, c7 in reads:
        c3, c7 = _whole(c3, "C3"), _whole(c7, "C7")
        try:
            code = trim_code(c3, c7)
        except ModelError:
            failures.append((c3, c7))
            continue
        codes.setdefault(code, []).append((c3, c7))
    return dict(sorted(codes.items())), failures


def keeps_margin(c3, c7):
    c3, c7 = _whole(c3, "C3"), _whole(c7, "C7")
    extension = Fraction(c7 - c3, 8)
    low_end = c3 - extension
    high_end = c7 + extension
    return high_end >= (1 + MARGIN) * GAIN_CYCLES and low_end <= (1 - MARGIN) * GAIN_CYCLES


def out_of_reach(f_high, fref):
    """True when a band running at f_high at 0.7 vdd keeps no margin at any channel, whatever its C3.

    With C3 of zero or more, the high end C7 + (C7 - C3) / 8 is at most 9/8 C7,
    and C7 is largest at the lowest channel.
    """
    f_high, fref = real(f_high, "f at 0.7 vdd"), real(fref, "fref")
    if f_high <= 0 or fref <= 0:
        raise ModelError(f"ring frequency {f_high} and fref {fref} must be positive")
    c7 = math.floor(GAIN_CYCLES * f_high / (min(CHANNELS) * fref))
    return Fraction(9 * c7, 8) < (1 + MARGIN) * GAIN_CYCLES


def served_bands(params, n):
    fit = lookup(params, "ring", "fit")
    if not isinstance(fit, dict) or not fit:
        raise ModelError("the ring fit holds no bands")
    bands = sorted(int(_band_key(key)) for key in fit)
    return [band for band in bands if keeps_margin(*counts(params, band, n))]


# ------------------------------------------------------------------------------
# Loop elements
# ------------------------------------------------------------------------------

def pump_table(params, error=ModelError):
    """(codes, levels, up, dn) of the pump, levels rising, and up[k][i] the current of codes[i] at levels[k]."""
    codes = lookup(params, "pump", "codes", error=error)
    levels = lookup(params, "pump", "levels_v", error=error)
    up = lookup(params, "pump", "up_a", error=error)
    down = lookup(params, "pump", "dn_a", error=error)
    if not all(isinstance(table, (list, tuple)) for table in (codes, levels, up, down)):
        raise error("pump codes, levels_v, up_a and dn_a must be lists")
    if len(levels) < 2 or not len(levels) == len(up) == len(down):
        raise error(f"the pump needs two or more levels with a row of up_a and dn_a each, not {len(levels)} levels, "
                    f"{len(up)} up rows and {len(down)} dn rows")
    try:
        codes = [_whole(code, "pump.codes") for code in codes]
    except ModelError as reason:
        raise error(str(reason)) from None
    if not codes or len(set(codes)) != len(codes):
        raise error(f"pump codes must be listed once each, not {codes!r}")
    levels = [real(level, "pump.levels_v", error) for level in levels]
    if len(set(levels)) != len(levels):
        raise error(f"pump levels must differ, not {levels!r}")

    rows = {}
    for name, table in (("up_a", up), ("dn_a", down)):
        rows[name] = []
        for level, row in zip(levels, table):
            if not isinstance(row, (list, tuple)) or len(row) != len(codes):
                raise error(f"pump.{name} at {level:.4f} V must hold one current for each of {len(codes)} codes")
            row = [real(value, f"pump.{name} at {level:.4f} V", error) for value in row]
            if any(value <= 0 for value in row):
                raise error(f"pump.{name} at {level:.4f} V holds a current that is not positive")
            rows[name].append(row)
    order = sorted(range(len(levels)), key=levels.__getitem__)
    return (codes, [levels[k] for k in order], [rows["up_a"][k] for k in order], [rows["dn_a"][k] for k in order])


def pump_current(params, code, vctrl):
    """Mean of the up and down current of a code at vctrl, linear between the two nearest levels."""
    codes, levels, up, down = pump_table(params)
    code = _whole(code, "pump code")
    if code not in codes:
        raise ModelError(f"pump code {code} was not measured")
    index = codes.index(code)
    vctrl = real(vctrl, "vctrl")
    if not levels[0] <= vctrl <= levels[-1]:
        raise ModelError(f"vctrl {vctrl:.4f} V lies outside the pump's measured span, "
                         f"{levels[0]:.4f} to {levels[-1]:.4f} V")
    k = min(max(j for j in range(len(levels)) if levels[j] <= vctrl), len(levels) - 2)
    share = (vctrl - levels[k]) / (levels[k + 1] - levels[k])
    up_a = up[k][index] + share * (up[k + 1][index] - up[k][index])
    down_a = down[k][index] + share * (down[k + 1][index] - down[k][index])
    return (up_a + down_a) / 2


def _filter_values(params):
    r = number(params, "filter", "r_ohm", positive=True)
    c1 = number(params, "filter", "c1_f", positive=True)
    c2 = number(params, "filter", "c2_f", low=0.0)
    return r, c1, c2


def filter_impedance(params, f_hz):
    r, c1, c2 = _filter_values(params)
    s = 2j * math.pi * real(f_hz, "frequency")
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def loop_delay(params):
    return (number(params, "pfd", "reset_s", low=0.0)
            + number(params, "div", "delay_s", low=0.0))


# ------------------------------------------------------------------------------
# Loop gain and closed loop
# ------------------------------------------------------------------------------

def _loop_constants(params, n, band, code):
    n = _whole(n, "N")
    if n <= 0:
        raise ModelError(f"N must be positive, not {n}")
    vctrl = operating_vctrl(params, band, n)
    return n, pump_current(params, code, vctrl), kvco(params, band, vctrl), loop_delay(params)


def _open_loop(params, f_hz, n, icp, gain, tau):
    w = 2 * math.pi * f_hz
    return icp * filter_impedance(params, f_hz) * gain / (1j * w * n) * cmath.exp(-1j * w * tau)


def _closed_loop(params, f_hz, n, icp, gain, tau):
    g = _open_loop(params, f_hz, n, icp, gain, tau)
    return g / (1 + g)


def open_loop(params, f_hz, n, band, code):
    return _open_loop(params, real(f_hz, "frequency"), *_loop_constants(params, n, band, code))


def closed_loop(params, f_hz, n, band, code):
    return _closed_loop(params, real(f_hz, "frequency"), *_loop_constants(params, n, band, code))


# ------------------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------------------

def _peak(magnitude, frequencies, index):
    """Golden-section refinement of a sampled maximum, on a log frequency axis."""
    low = math.log(frequencies[max(index - 1, 0)])
    high = math.log(frequencies[min(index + 1, len(frequencies) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if magnitude(math.exp(left)) < magnitude(math.exp(right)):
            low = left
        else:
            high = right
    return magnitude(math.exp((low + high) / 2))


def bandwidth_peaking(params, n, band, code):
    constants = _loop_constants(params, n, band, code)
    fref = _fref(params)

    def magnitude(f):
        return abs(_closed_loop(params, f, *constants))

    # log sweep
    steps = round(math.log10(SWEEP_STOP / SWEEP_START) * SWEEP_PER_DECADE)
    frequencies = [fref * SWEEP_START * (SWEEP_STOP / SWEEP_START) ** (k / steps) for k in range(steps + 1)]
    magnitudes = [magnitude(f) for f in frequencies]
    if magnitudes[0] < HALF_POWER:
        raise ModelError(f"closed loop is below -3 dB already at {frequencies[0]:.3g} Hz")
    crossing = next((k for k, m in enumerate(magnitudes) if m < HALF_POWER), None)
    if crossing is None:
        raise ModelError(f"closed loop stays above -3 dB up to {frequencies[-1]:.3g} Hz")

    # A loop without phase margin still gives a finite |G/(1+G)|, so check stability first. The
    # phase is unwrapped along the sweep because the loop delay can carry it past -360 degrees.
    phase = cmath.phase(_open_loop(params, frequencies[0], *constants))
    phase -= 2 * math.pi if phase > 0 else 0
    for f in frequencies:
        g = _open_loop(params, f, *constants)
        phase += math.remainder(cmath.phase(g) - phase, 2 * math.pi)
        if abs(g) < 1:
            break
    else:
        raise ModelError(f"loop gain stays above 1 up to {frequencies[-1]:.3g} Hz")
    if phase <= -math.pi:
        raise ModelError(f"loop is unstable: phase margin {math.degrees(phase + math.pi):.1f} degrees "
                         f"near {f:.3g} Hz")

    # bisection on the first -3 dB crossing
    low, high = frequencies[crossing - 1], frequencies[crossing]
    while high / low - 1 > BISECT_TOLERANCE:
        middle = math.sqrt(low * high)
        if magnitude(middle) < HALF_POWER:
            high = middle
        else:
            low = middle
    bandwidth = math.sqrt(low * high)

    top = max(range(len(magnitudes)), key=magnitudes.__getitem__)
    peak = max(magnitudes[top], _peak(magnitude, frequencies, top))
    peaking = 20 * math.log10(peak) if peak > 1 else 0.0
    return bandwidth, peaking


# ------------------------------------------------------------------------------
# Every channel in every band that can serve it
# ------------------------------------------------------------------------------

def sweep(params, bands_of=None, failures=None):
    """A row for every channel, every band that can serve it and every code its counts can give.

    bands_of(n) gives the bands of channel n, by default those that keep the
    margin on the fit's counts. The codes are those of every pair of gain_reads().
    A pair that fails the trim rule is a failed calibration rather than a loop,
    so it is left out of the rows and appended to `failures` as (n, band, C3, C7).
    The fit's own counts must give a code.
    """
    bands_of = bands_of or (lambda n: served_bands(params, n))
    rows = []
    for n in CHANNELS:
        bands = bands_of(n)
        if not bands:
            raise ModelError(f"no band can serve channel N = {n}")
        for band in bands:
            try:
                c3, c7 = counts(params, band, n)
                ladder = ladder_counts(params, band, n)
                trim_code(c3, c7)
                codes, failed = read_codes(gain_reads(params, band, n))
                vctrl = operating_vctrl(params, band, n)
                gain = kvco(params, band, vctrl)
                for code, reads in codes.items():
                    bandwidth, peaking = bandwidth_peaking(params, n, band, code)
                    rows.append({
                        "n": n, "band": band, "code": code, "c3": c3, "c7": c7,
                        "ladder_c3": ladder[0], "ladder_c7": ladder[1],
                        "reads": " ".join(f"{low}/{high}" for low, high in reads),
                        "vctrl": vctrl, "kvco": gain, "icp": pump_current(params, code, vctrl),
                        "bw_hz": bandwidth, "peaking_db": peaking,
                    })
            except ModelError as error:
                raise ModelError(f"channel N = {n}, band {band}: {error}") from None
            if failures is not None:
                failures += [(n, band, low, high) for low, high in failed]
    return rows


def summary(rows):
    if not rows:
        raise ModelError("no rows to summarise")
    for row in rows:
        for key in ("n", "band", "code", "bw_hz", "peaking_db"):
            if key not in row:
                raise ModelError(f"row {row!r} has no {key}")
            real(row[key], key)

    narrowest = min(rows, key=lambda row: row["bw_hz"])
    widest = max(rows, key=lambda row: row["bw_hz"])
    highest = max(rows, key=lambda row: row["peaking_db"])
    result = {"bw_min_mhz": narrowest["bw_hz"] / 1e6, "bw_max_mhz": widest["bw_hz"] / 1e6,
              "peaking_db": highest["peaking_db"]}
    for name, row in (("bw_min", narrowest), ("bw_max", widest), ("peaking", highest)):
        result.update({f"{name}_n": row["n"], f"{name}_band": row["band"], f"{name}_code": row["code"]})
    return result
