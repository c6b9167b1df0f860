#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  CUEVA logic cases on the loop model
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import resource
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cueva.limits.toml"
TOP = ROOT / "blocks" / "cueva.sp"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import cueva_model  # noqa: E402
import fits  # noqa: E402
import linear  # noqa: E402
import logic_run  # noqa: E402
import phase_step  # noqa: E402
import supply  # noqa: E402

CORNERS          = ("tt", "ss", "ff")
TEMPERATURE_ENDS = (("ss-cold", "ss"), ("ff", "ff-hot-low"))
CROSSINGS        = ("ss-cold", "ff-hot-low", "ss-passives-low", "ff-passives-high")
FITS_NEEDED      = ("tt", "ss", "ff") + CROSSINGS

LOCK_US_MAX      = 10.0
WINDOW           = (0.25, 0.75)    # share of vdd
RANGE_STEP       = 0.01            # beyond and inside each range end
SEARCH_TARGET    = 64
TRIES            = 3
WINDOW_NARROW, WINDOW_WIDE = phase_step.WINDOW_S
LOCK_HOLD        = 64              # cycles inside the window that declare lock
LOCK_CYCLES      = (LOCK_HOLD + 5, LOCK_HOLD + 6)   # release to lock, feedback aligned from the second cycle
LOSS_CYCLES      = 4.5             # cycles from the fall of win to loss of lock, at most
OPEN_ERRORS      = (0.01, -0.01, 0.002, -0.002, 0.001, -0.001)
OPEN_LIMIT       = 12000           # reference cycles, three tries each with its whole acquisition time
DIRECT_HELD      = 1000
JITTER_S         = 5e-12
SEED             = 20231
FB_ERROR         = 0.01
COUNT_ERRORS     = (2, -2)
GAIN_RATIO       = (0.8, 1.25)
CENTRE_SHARE     = 0.48
SPAN_BAND_FROM   = 16              # channel whose calibrated band the span case aims below
STOP_S           = 1e-6
LOST_FB_MAX      = 8
REACQUIRE        = 512             # cycles in which a lost lock is reacquired in its band
SLIPS            = (("slip_added", {"slip": 1}), ("slip_removed", {"slip": -1}),
                    ("ref_added", {"ref_slip": 1}), ("ref_removed", {"ref_slip": -1}))
RELOCK_DRIFT     = 0.75            # ring drift that the calibrated band can't follow
HOOKUP_CHANNELS  = (20, 10)
TOP_HOLD         = 500             # reference cycles that lock and en must hold
HOOKUP_PINS      = {"win": "tie_win", "late": "tie_late", "clk_valid": "tie_valid"}   # logic inputs from the top
SUPPLY_STEPS     = (("tt", 0.02), ("ss", 0.02), ("ff", -0.02))   # volts, inside each corner's supply range
SUPPLY_SETTLE    = 250             # reference cycles from lock to the supply step, for acquisition to settle
SUPPLY_HOLD      = 500             # reference cycles after the supply step
MOVE_MARGIN      = 3               # edges by which each injected count clears its margin threshold
DRIFTS           = (1.10, 0.90)
PHASES           = 8
DRIFT_RAMP       = 250             # reference cycles over which the ring drifts or changes fit
DRIFT_HOLD       = 400             # reference cycles after the ring moves
REFUSED          = (("p4", 4, 0), ("p11", 11, 0), ("p10_s1", 10, 1))
FAIL_LIMIT       = 7000            # reference cycles, three tries of search and three gain counts each
COUNT_TOLERANCE  = 1               # edges between a window count and the fit's fractional count
LEVEL_KEYS       = {0: "0.5", 1: "0.3", 2: "0.7"}
LEVEL_CYCLES     = {0: 64, 1: 128, 2: 128}
GAIN_SKIP        = 90              # cycles from the ladder's move to a gain window, 88 of preset and 2 of crossing
LOOP_SPECS       = {"bandwidth_low": "min", "bandwidth_high": "max", "peaking": "max"}
COUNT_TICK_S     = 200e-12         # model tick of the cases whose figures are whole counts and cycles


# Cases that miss for a known reason, with the reason. Each still runs, and one that passes must be taken
# off the list.
LISTED_MISSES = {}


class BenchError(Exception):
    pass


class Divergence(BenchError):
    """The logic counted a band that the rule, on the logic's own earlier counts, would not count."""


# ------------------------------------------------------------------------------
# Judgement helpers
# ------------------------------------------------------------------------------

def top_pins(path=TOP, name="cueva"):
    """Ports of the analog top's subcircuit that one of its instances connects."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no analog top: {error}") from None
    ports, body, inside = None, [], False
    for line in lines:
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if inside and parts[0].startswith("+"):
            (ports if not body else body[-1]).extend(line.strip()[1:].split())
            continue
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == name:
            ports, inside = parts[2:], True
        elif inside and parts[0].lower() == ".ends":
            break
        elif inside:
            body.append(parts)
    else:
        raise BenchError(f"{path} holds no whole subcircuit {name}")
    if not ports or any("=" in word for word in ports):
        raise BenchError(f"subcircuit {name} in {path} has no plain port list")
    nodes = {node for words in body if words[0][0].lower() == "x" for node in words[1:-1]}
    return [port for port in ports if port in nodes]


def hookup(pins):
    """Testbench ties for the logic inputs that the analog top has no pin for."""
    return {tie: int(pin not in pins) for pin, tie in HOOKUP_PINS.items()}


def held_after_lock(result):
    """True when lock was declared, never lost and en never fell after it, and both are high at the end."""
    if not result["locked"] or result["fail"]:
        return False
    first = result["locks"][0]
    return (not result["losses"] and not any(moment > first for moment in result["en_falls"])
            and bool(result["end"]["en"]) and bool(result["end"]["locked"]))


def in_window(low, high, vdd):
    """True when vctrl from low to high stays inside the control window."""
    if low is None or high is None:
        return False
    return WINDOW[0] * vdd <= low and high <= WINDOW[1] * vdd


def trim_rule(c3, c7):
    """Code of the trim rule from whole counts, None where the rule fails."""
    difference = c7 - c3
    if difference <= 0:
        return None
    code = (2 * linear.TRIM_K + difference) // (2 * difference)
    return code if linear.CODE_MIN <= code <= linear.CODE_MAX else None


def _margin_state(c3, c7):
    return (9 * c7 - c3 < 1127, 9 * c3 - c7 > 921)


def near_threshold(windows):
    """Decisions of the logic that one edge more or less in one count would turn.

    Returns a list of text lines, empty when every decision stands clear.
    """
    notes = []
    search = [window for window in windows if window["cycles"] == 64]
    for window in search:
        if window["count"] in (SEARCH_TARGET - 1, SEARCH_TARGET):
            notes.append(f"band {window['band']} counted {window['count']} against {SEARCH_TARGET}")
    for earlier, later in zip(search, search[1:]):
        if later["band"] != earlier["band"] + 1:
            continue
        here = abs(earlier["count"] - SEARCH_TARGET)
        above = abs(later["count"] - SEARCH_TARGET)
        if abs(here - above) <= 1:
            notes.append(f"bands {earlier['band']} and {later['band']} counted {earlier['count']} and "
                         f"{later['count']}, one edge from a tie")
    gain = [window for window in windows if window["cycles"] == 128]
    for low, high in zip(gain, gain[1:]):
        if low["lvl"] != 1 or high["lvl"] != 2 or low["band"] != high["band"]:
            continue
        state = _margin_state(low["count"], high["count"])
        for c3, c7 in ((low["count"] + 1, high["count"]), (low["count"] - 1, high["count"]),
                       (low["count"], high["count"] + 1), (low["count"], high["count"] - 1)):
            if _margin_state(c3, c7) != state:
                notes.append(f"band {low['band']} counts {low['count']} and {high['count']} lie one edge "
                             "from a margin threshold")
                break
    return list(dict.fromkeys(notes))


def replay_band(windows):
    """Band that the calibration rule gives from the logic's own counts, None where it fails.

    The windows of the last try are replayed: five trials from b4 down, the
    count of code 0 when no bit was kept, the next slower code, then up to two
    margin moves on the gain counts. A window of the wrong length or level is
    an error, since the log and the sequence then disagree, and a window in
    another band than the rule's raises Divergence.
    """
    starts = [index for index, window in enumerate(windows)
              if window["cycles"] == 64 and window["band"] == 16
              and (index == 0 or windows[index - 1]["cycles"] != 64)]
    if not starts:
        raise BenchError("no search in the window log")
    queue = list(windows[starts[-1]:])

    def take(cycles, band, lvl=None):
        if not queue:
            return None
        window = queue.pop(0)
        if window["cycles"] != cycles or (lvl is not None and window["lvl"] != lvl):
            raise BenchError(f"window {window} where the sequence has {cycles} cycles at level {lvl}")
        if window["band"] != band:
            raise Divergence(f"the logic counted band {window['band']} where the rule on its own counts "
                             f"counts band {band}")
        return window["count"]

    band, here = 0, None
    for bit in reversed(range(5)):
        count = take(SEARCH_TARGET, band | 1 << bit)
        if count is None:
            return None
        if count >= SEARCH_TARGET:
            band, here = band | 1 << bit, count
    if here is None:
        here = take(SEARCH_TARGET, 0)
    if band < 31:
        above = take(SEARCH_TARGET, band + 1)
        if above is None:
            return None
        if abs(above - SEARCH_TARGET) < abs(here - SEARCH_TARGET):
            band += 1
    for moves in range(3):
        c3, c7 = take(linear.GAIN_CYCLES, band, 1), take(linear.GAIN_CYCLES, band, 2)
        if c3 is None or c7 is None:
            return None
        short_high, short_low = _margin_state(c3, c7)
        if not (short_high or short_low):
            return band
        if short_high and short_low or moves == 2:
            return None
        band += -1 if short_high else 1
        if not 0 <= band <= 31:
            return None
    return None


def margin_ends(c3, c7):
    """Gain counts extrapolated to the window's ends, as shares of the target count."""
    extension = (c7 - c3) / 8
    return (c3 - extension) / linear.GAIN_CYCLES, (c7 + extension) / linear.GAIN_CYCLES


def nearest_channel(target, fref):
    """Channel whose nominal frequency lies nearest the target, so the reference moves least."""
    n = round(target / fref)
    if n not in linear.CHANNELS:
        raise BenchError(f"no channel near {target / 1e9:.4g} GHz on a {fref / 1e6:.4g} MHz reference")
    return n


def status(name, passed, listed):
    if name in listed and not passed:
        return "MISS (listed)"
    return "pass" if passed else "MISS"


def tally(results, listed, complete=True):
    """Names of the failures and of the listed misses among (name, passed, figures) results.

    A listed case that passes is a failure, since its entry is out of date.
    complete: every group ran, so a listed name that no case ran is an error.
    """
    names = [name for name, _, _ in results]
    unknown = sorted(set(listed) - set(names))
    if unknown and complete:
        raise BenchError(f"listed misses {', '.join(unknown)} name no case that ran")
    failures, misses = [], []
    for name, passed, _ in results:
        if name not in listed:
            if not passed:
                failures.append(name)
        elif passed:
            failures.append(name)
        else:
            misses.append(name)
    return failures, misses


def range_end(params, band, top):
    """Target frequency at which the band's margin at one end is just met.

    top: the highest target that still keeps the high-end margin; otherwise
    the lowest that keeps the low-end margin. Counts are whole edges, as the
    logic takes them.
    """
    vdd = params["vdd"]
    f3 = linear.f_ring(params, band, 0.3 * vdd)
    f7 = linear.f_ring(params, band, 0.7 * vdd)

    def meets(target):
        c3 = math.floor(linear.GAIN_CYCLES * f3 / target)
        c7 = math.floor(linear.GAIN_CYCLES * f7 / target)
        short_high, short_low = _margin_state(c3, c7)
        return not short_high if top else not short_low

    low, high = 0.2 * f3, 5.0 * f7
    if meets(low) != top or meets(high) == top:
        raise BenchError(f"band {band} keeps no {'high' if top else 'low'}-end margin between "
                         f"{low / 1e9:.3g} and {high / 1e9:.3g} GHz")
    for _ in range(100):
        middle = (low + high) / 2
        if meets(middle) == top:
            low = middle
        else:
            high = middle
    return low if top else high


def release_counts(n, phases=PHASES):
    """Divider counts set at release for phases evenly spread over one reference period."""
    return [round(index * n / phases) % n for index in range(phases)]


def nearest_end(shares):
    """Key of the vctrl share (of vdd) that lies nearest an end of the window."""
    if not shares:
        raise BenchError("no operating points to choose from")
    return min(shares, key=lambda key: min(shares[key] - WINDOW[0], WINDOW[1] - shares[key]))


def worst_channel(params):
    """Channel whose locked vctrl lies nearest an end of the window, by the calibration model."""
    bands, shares = {}, {}
    for n in linear.CHANNELS:
        bands[n] = cueva_model.calibrated_band(params, n)
        shares[n] = linear.operating_vctrl(params, bands[n], n) / params["vdd"]
    n = nearest_end(shares)
    return n, bands[n], shares[n]


def slowest(lock_times):
    """(lock_us, case) of the slowest lock among (lock_us, case) pairs."""
    if not lock_times:
        raise BenchError("no lock times")
    return max(lock_times, key=lambda pair: pair[0])


def lost_edges(result):
    values = result.get("log_lost_fb_edges")
    if not values:
        return None
    return int(values[0])


def cycles_to_loss(losses, start, period):
    """Reference cycles from start to the first loss of lock at or after it, None when there is none."""
    if period <= 0:
        raise BenchError(f"reference period {period} is not positive")
    after = [moment for moment in losses if moment >= start]
    return (min(after) - start) / period if after else None


def error_label(error):
    """Case label of a fractional frequency error, in percent with its sign (0.002 gives plus0.2)."""
    return f"{'plus' if error > 0 else 'minus'}{abs(error) * 100:g}"


def span_between(result, first_kind, second_kind):
    rows = result["marks"]
    starts = [row[0] for row in rows if row[1] == first_kind]
    stops = [row[0] for row in rows if row[1] == second_kind]
    if not starts or not stops:
        return None, None
    return logic_run.vctrl_range(rows, starts[0], stops[0])


def final_pairs(windows):
    """(C3, C7) of the last pair of gain counts in each try, a try starting at each run of search counts."""
    finals, pair, low = [], None, None
    for window in windows + [{"cycles": 64, "lvl": 0, "count": 0}]:
        if window["cycles"] == 64:
            if pair is not None:
                finals.append(pair)
            pair, low = None, None
        elif window["lvl"] == 1:
            low = window["count"]
        elif window["lvl"] == 2 and low is not None:
            pair, low = (low, window["count"]), None
    return finals


def tries_seen(result):
    """Calibration tries in the run: each opens with the first trial of a search (band 16)."""
    tries = 0
    previous = None
    for window in result["windows"]:
        if window["cycles"] == 64 and window["band"] == 16 and (previous is None or previous["cycles"] == 128):
            tries += 1
        previous = window
    return tries


def loss_bound(window_s, period):
    """Reference cycles from a slipped edge to loss of lock, at most.

    win falls one window after the later of the slipped edge and its partner,
    which lies within a window of it while locked. The next falling reference
    edge takes it, and LOSS_CYCLES count from the fall through that edge, the
    second synchroniser flop, the detector, the sequencer and the locked flop.
    """
    if not period > 0 or not window_s > 0:
        raise BenchError(f"window {window_s} and period {period} must be positive")
    return 2 * window_s / period + LOSS_CYCLES


def gate_bound_ps(window_s, channel_hz):
    """Picoseconds from a slipped edge to the gate's close, at most: win falls within two windows of it,
    and the gate takes that at the ring's next low phase."""
    return (2 * window_s + 1 / channel_hz) * 1e12


def after(moments, start):
    """The first of moments at or after start, None when there is none."""
    later = [moment for moment in moments if moment >= start]
    return min(later) if later else None


def restarted_after(result, start):
    """True when a calibration count window opened after start."""
    return any(window["start_s"] > start for window in result["windows"])


# ------------------------------------------------------------------------------
# Spine
# ------------------------------------------------------------------------------

def spine_share(result, n, fref):
    """Fastest spine cycle of a run over the channel's frequency, less 1; None when the gate never opened."""
    if n not in linear.CHANNELS or not fref > 0:
        raise BenchError(f"channel {n} at {fref} Hz is not a channel of the reference")
    try:
        fastest, cycles = result["spine_hz"], result["spine_cycles"]
    except (KeyError, TypeError) as error:
        raise BenchError(f"run result without its spine figures: {error!r}") from None
    if isinstance(fastest, bool) or not isinstance(fastest, (int, float)) or not math.isfinite(fastest) \
            or fastest < 0 or isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise BenchError(f"spine figures {fastest!r} Hz over {cycles!r} cycles are not a frequency and a count")
    if cycles < 2:
        return None
    if fastest <= 0:
        raise BenchError(f"the gate passed {cycles} cycles but no frequency")
    return fastest / (n * fref) - 1


def fastest_spine(shares):
    """(share, case) of the highest spine frequency over the channel among (share, case) pairs."""
    opened = [pair for pair in shares if pair[0] is not None]
    if not opened:
        raise BenchError("the output gate opened in no case, so the spine can't be judged")
    return max(opened, key=lambda pair: pair[0])


# ------------------------------------------------------------------------------
# Supply step and two band moves
# ------------------------------------------------------------------------------

def supply_samples(params, band, n, amplitude, rise=supply.STEP_RISE_S):
    """(seconds, frequency share) samples of the ring after a supply step, from the fit's transfer in band.

    The fit keeps the transfer of every band in which the model bench's jitter
    budget measured the supply, the bands in which the 5 GHz channel's
    calibration can end.
    """
    try:
        table = params["supply"]["bands"][str(band)]
        transfer = supply.Table(table["f_hz"], [complex(real, imaginary)
                                                for real, imaginary in zip(table["k_re_hz_v"], table["k_im_hz_v"],
                                                                           strict=True)])
    except KeyError as error:
        raise BenchError(f"fit {params.get('corner')} carries no supply transfer for band {band} ({error!r}); "
                         "make fits writes it") from None
    except (TypeError, ValueError, supply.SupplyError) as error:
        raise BenchError(f"fit {params.get('corner')}: supply transfer of band {band}: {error}") from None
    try:
        times, shares = supply.frequency_step(transfer, n * linear.number(params, "fref", positive=True),
                                              amplitude, rise)
    except (supply.SupplyError, linear.ModelError) as error:
        raise BenchError(f"supply step in band {band}: {error}") from None
    spans = [later - earlier for earlier, later in zip([0.0] + times, times)]
    return list(zip(spans, shares))


def move_edges(params, band, n, slack=MOVE_MARGIN):
    """Edges added to C3 in band, then masked from C7 in band + 1, that move the band there and back.

    Each count, taken from the fit one edge either way, must clear its margin
    threshold by slack edges, and the other end of the same band must keep its
    margin. None when no number of edges does both.
    """
    if not 0 <= band < 31 or cueva_model.unserved(params, band + 1):
        return None
    here, there = linear.counts(params, band, n), linear.counts(params, band + 1, n)
    low, high = 0, 10 ** 6
    for c3, c7 in ((here[0] + d3, here[1] + d7) for d3 in (-1, 0, 1) for d7 in (-1, 0, 1)):
        # short at the low end: 9 (C3 + e) - C7 > 921, and 9 C7 - (C3 + e) >= 1127 keeps the high end
        low = max(low, math.floor((921 + c7) / 9 - c3) + 1 + slack)
        high = min(high, 9 * c7 - c3 - 1127 - slack)
    for c3, c7 in ((there[0] + d3, there[1] + d7) for d3 in (-1, 0, 1) for d7 in (-1, 0, 1)):
        # short at the high end: 9 (C7 - e) - C3 < 1127, and 9 C3 - (C7 - e) <= 921 keeps the low end
        low = max(low, math.floor((9 * c7 - c3 - 1127) / 9) + 1 + slack)
        high = min(high, 921 - 9 * c3 + c7 - slack)
    return low if low <= high else None


def release_error(params, n):
    """(frequency error at release in the calibrated band, band) of channel n, from the fit."""
    band = cueva_model.calibrated_band(params, n)
    return linear.f_ring(params, band, 0.5 * params["vdd"]) / (n * params["fref"]) - 1, band


def two_move_channel(params):
    """(N, band, edges) of the channel whose ring starts farthest from it at release and whose band can be
    moved away and back by injected edges.

    Only a channel whose search and calibration end in one band, whichever way
    each count reads by an edge, is taken, so that the edges are injected into
    the band the logic chose.
    """
    choices = []
    for n in linear.CHANNELS:
        try:
            error, band = release_error(params, n)
            if cueva_model.search_ends(params, n) != {band} or cueva_model.reachable_bands(params, n) != [band]:
                continue
        except linear.ModelError:
            continue
        edges = move_edges(params, band, n)
        if edges is not None:
            choices.append((abs(error), n, band, edges))
    if not choices:
        raise BenchError(f"fit {params.get('corner')}: no channel's band can be moved away and back")
    _, n, band, edges = max(choices)
    return n, band, edges


# ------------------------------------------------------------------------------
# Counts against the fit
# ------------------------------------------------------------------------------

def window_frequency(params, band, lvl):
    """Ring frequency of a count window: the band's fit at the level that the preset ladder sets.

    The ladder's level is not exactly the nominal share of vdd (0.516 V in place of 0.7 x 0.735 V at ff),
    and that alone moves a gain count by up to an edge. A band that serves no channel runs at its least
    measured frequency, as it does in the model.
    """
    try:
        if str(band) in linear.lookup(params, "ring", "fit"):
            level = linear.number(params, "preset", "levels_v", LEVEL_KEYS[lvl], positive=True)
            return linear.f_ring(params, band, level)
        if band in linear.lookup(params, "ring").get("unserved", []):
            points = linear.lookup(params, "ring", "points", str(band))
            frequencies = [linear.real(point[1], f"ring.points.{band}") for point in points]
            if frequencies and min(frequencies) > 0:
                return min(frequencies)
    except (linear.ModelError, TypeError, IndexError, AttributeError) as error:
        raise BenchError(f"band {band}: {error}") from None
    raise BenchError(f"band {band} has neither a fit nor a measured point")


def settling(params, start_v, level_v, first_s, last_s):
    """Mean of vctrl less level_v from first_s to last_s after the preset ladder moved from start_v to level_v.

    Both filter nodes start at start_v and each is tied to the level through
    the ladder's resistance, as in the model, so the residue is a sum of the
    two eigenmodes of the filter with the ladder on.
    """
    try:
        r = linear.number(params, "filter", "r_ohm", positive=True)
        c1 = linear.number(params, "filter", "c1_f", positive=True)
        c2 = linear.number(params, "filter", "c2_f", positive=True)
        g = 1 / linear.number(params, "preset", "r_ohm", positive=True)
    except linear.ModelError as error:
        raise BenchError(f"preset settling: {error}") from None
    if not 0 <= first_s < last_s:
        raise BenchError(f"window from {first_s} s to {last_s} s is empty")
    a, b, c, d = -(1 / r + g) / c2, 1 / (r * c2), 1 / (r * c1), -(1 / r + g) / c1
    half = (a + d) / 2
    spread = math.sqrt(half * half - (a * d - b * c))
    fast, slow = half - spread, half + spread
    step = start_v - level_v

    # vctrl's row of exp(A t) applied to (step, step), integrated from 0
    def area(t):
        return step * ((a - fast + b) * math.expm1(slow * t) / slow
                       - (a - slow + b) * math.expm1(fast * t) / fast) / (slow - fast)

    return (area(last_s) - area(first_s)) / (last_s - first_s)


def _window_field(window, key):
    value = window.get(key) if isinstance(window, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"window record {window!r} has no whole {key}")
    return value


def fit_count(params, n, window, start_lvl=None):
    """Fractional count that the fit gives for one window of channel n.

    start_lvl is the level that the ladder held before a gain window, whose
    count then takes the ring at the mean of vctrl over the window, as it
    settles from there.
    """
    band, lvl = _window_field(window, "band"), _window_field(window, "lvl")
    cycles = _window_field(window, "cycles")
    _window_field(window, "count")
    if band > 31 or lvl not in LEVEL_KEYS or cycles != LEVEL_CYCLES[lvl] or start_lvl not in (None, *LEVEL_KEYS):
        raise BenchError(f"window record {window!r} after level {start_lvl!r} is not a window of the sequence")
    fref = linear.number(params, "fref", positive=True, error=BenchError)
    frequency = window_frequency(params, band, lvl)
    if start_lvl is not None and lvl != 0 and str(band) in params["ring"]["fit"]:
        try:
            level, start = (linear.number(params, "preset", "levels_v", LEVEL_KEYS[key], positive=True)
                            for key in (lvl, start_lvl))
            frequency = linear.f_ring(params, band, level + settling(params, start, level, GAIN_SKIP / fref,
                                                                     (GAIN_SKIP + cycles) / fref))
        except linear.ModelError as error:
            raise BenchError(f"band {band}: {error}") from None
    return cycles * frequency / (n * fref)


def count_slips(params, n, windows):
    """Largest signed difference of the logic's counts from the fit's, and a line for each count
    more than an edge off.

    Every window of the log is compared, the search counts of each band tried and
    the gain counts of each band measured, over every try.
    """
    if not isinstance(windows, list):
        raise BenchError("no window log")
    worst, slips = 0.0, []
    for index, window in enumerate(windows):
        expected = fit_count(params, n, window, _window_field(windows[index - 1], "lvl") if index else None)
        difference = window["count"] - expected
        if abs(difference) > abs(worst):
            worst = difference
        if abs(difference) > COUNT_TOLERANCE:
            slips.append(f"band {window['band']} counted {window['count']} at {LEVEL_KEYS[window['lvl']]} vdd "
                         f"against {expected:.2f} of the fit")
    missing = sorted(set(LEVEL_KEYS) - {window["lvl"] for window in windows})
    if missing:
        raise BenchError("the window log holds no count at " + ", ".join(f"{LEVEL_KEYS[lvl]} vdd" for lvl in missing))
    return worst, slips


# ------------------------------------------------------------------------------
# Loop after a temperature change
# ------------------------------------------------------------------------------

def loop_limits(path=LIMITS):
    """Least and greatest bandwidth (Hz) and greatest peaking (dB) of the specification."""
    units = {"bandwidth_low": "MHz", "bandwidth_high": "MHz", "peaking": "dB"}
    try:
        specs = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError(f"limits {path}: {error!r}") from None
    values = {}
    for name, side in LOOP_SPECS.items():
        rows = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == name]
        value = rows[0].get(side) if len(rows) == 1 else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or rows[0].get("unit") != units[name]:
            raise BenchError(f"limits {path} give no single {side} in {units[name]} for {name}")
        values[name] = float(value)
    return values["bandwidth_low"] * 1e6, values["bandwidth_high"] * 1e6, values["peaking"]


def reachable_codes(params, band, n):
    """Trim codes that the logic can set in a band of channel n, from every pair of linear.gain_reads().

    A pair that fails the trim rule fails calibration and leaves no loop to judge.
    """
    codes, _ = linear.read_codes(linear.gain_reads(params, band, n))
    return sorted(codes)


def after_change(first, second, n):
    """Loop of channel n calibrated on the first fit and run on the second, at every reachable code.

    Band and trim come from the first fit, and the ring, pump, filter, PFD and
    divider from the second.
    """
    band = cueva_model.calibrated_band(first, n)
    codes = reachable_codes(first, band, n)
    if not codes:
        raise linear.ModelError(f"no trim code is reachable in band {band}")
    rows = []
    for code in codes:
        bandwidth, peaking = linear.bandwidth_peaking(second, n, band, code)
        rows.append({"n": n, "band": band, "code": code, "bw_hz": bandwidth, "peaking_db": peaking})
    return rows


def loop_worst(rows):
    """Rows of the least bandwidth, the greatest bandwidth and the greatest peaking."""
    if not rows:
        raise BenchError("no loop to judge")
    return (min(rows, key=lambda row: row["bw_hz"]), max(rows, key=lambda row: row["bw_hz"]),
            max(rows, key=lambda row: row["peaking_db"]))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, fit_sets, folder, rtl=None, listed=LISTED_MISSES):
        self.fits = fit_sets
        self.folder = pathlib.Path(folder)
        self.rtl = rtl
        self.listed = listed
        self.results = []
        self.lock_us = []
        self.spine = []
        self.baseline = {}
        self.hookup = []

    # The spine is judged in every case whose feedback comes from the model's ring, since only those
    # close the loop around the ring that the gate passes.
    # The cases run at the limits of the window that the logic must work with, not at the window
    # measured at the fit's corner, so a case without its own window takes the narrowest.
    def run(self, name, params, n, **options):
        options.setdefault("window_s", WINDOW_NARROW)
        result = logic_run.cold_start(params, n, self.folder / name, rtl=self.rtl, **options)
        if not options.get("fb_direct") and not options.get("open_error"):
            fref = (options.get("changes") or {}).get("fref", params["fref"])
            self.spine.append((spine_share(result, n, fref), name))
        return result

    # The open-loop, direct-feedback and refused-ratio cases print only what the logic counts, the
    # cycles it takes and its register reads, so they run on a coarser model tick. Every other case
    # prints a band, a trim, a lock time or a vctrl span and keeps the 50 ps tick.
    def run_counted(self, name, params, n, **options):
        return self.run(name, params, n, tick_s=COUNT_TICK_S, **options)

    def record(self, name, passed, figures, notes=()):
        self.results.append((name, passed, figures))
        text = " ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in figures.items())
        print(f"{name:<28} {status(name, passed, self.listed)}  {text}", file=sys.stderr, flush=True)
        if name in self.listed:
            reason = self.listed[name] if not passed else "passed, so its entry is out of date and counts as a failure"
            print(f"{'':<28} listed: {reason}", file=sys.stderr)
        for note in notes:
            print(f"{'':<28} note: {note}", file=sys.stderr)

    # cold start on every channel
    def cold_starts(self, corner):
        params = self.fits[corner]
        vdd = params["vdd"]
        for n in linear.CHANNELS:
            name = f"cold_{corner}_n{n}"
            result = self.run(name, params, n)
            notes = []
            try:
                expected = cueva_model.calibrated_band(params, n)
            except linear.ModelError as error:
                expected = None
                notes.append(f"no band from the calibration model: {error}")
            # The rule replayed on the logic's own counts must give its band exactly. The model's band,
            # from fractional counts, may differ only where a count lies one edge from a decision.
            try:
                replayed = replay_band(result["windows"])
            except Divergence as error:
                replayed = None
                notes.append(str(error))
            near = near_threshold(result["windows"])
            band_ok = result["band"] == replayed and (result["band"] == expected
                                                      or (expected is not None and bool(near)))
            if replayed is not None and result["band"] != replayed:
                notes.append(f"band {result['band']} against {replayed} of the rule on the logic's own counts")
            if result["band"] != expected:
                notes += [f"band {result['band']} against {expected} of the model"] + near
            trim_ok = result["trim"] == trim_rule(result["c3"], result["c7"])
            lock_ok = result["locked"] and result["lock_us"] is not None and result["lock_us"] < LOCK_US_MAX
            window_ok = in_window(result["vctrl_min_v"], result["vctrl_max_v"], vdd)

            # every count against the fit
            try:
                deviation, slips = count_slips(params, n, result["windows"])
            except BenchError as error:
                deviation, slips = float("nan"), [f"counts not compared with the fit: {error}"]
            notes += slips
            counts_ok = not slips

            passed = lock_ok and window_ok and band_ok and trim_ok and counts_ok and not result["fail"]
            if result["locked"]:
                self.lock_us.append((result["lock_us"], name))
            self.baseline[(corner, n)] = result
            self.record(name, passed, {
                "lock_us": result["lock_us"] if result["lock_us"] is not None else -1.0,
                "band": result["band"], "rule_band": replayed if replayed is not None else -1,
                "model_band": expected if expected is not None else -1, "trim": result["trim"], "c3": result["c3"], "c7": result["c7"],
                "count_dev": deviation,
                "vmin": result["vctrl_min_v"] / vdd if result["vctrl_min_v"] is not None else -1.0,
                "vmax": result["vctrl_max_v"] / vdd if result["vctrl_max_v"] is not None else -1.0,
            }, notes)

    # calibration range ends
    def range_ends(self):
        params = self.fits["tt"]
        top = range_end(params, 0, top=True)

        # The bottom needs a fit of the slowest code. Where the slowest bands serve no channel, their
        # constant bound would count 64 at a target near the last fitted band and hide that band's own
        # end, so the bottom runs on the first fit, of tt, ff and the crossings, whose every band has one.
        bottom_corner = next((corner for corner in ("tt", "ff") + CROSSINGS
                              if not self.fits[corner]["ring"].get("unserved")), None)
        if bottom_corner is None:
            raise BenchError("no corner has a fit for every band, so the bottom range end can't be set")
        bottom_params = self.fits[bottom_corner]
        slowest = max(int(band) for band in bottom_params["ring"]["fit"])
        bottom = range_end(bottom_params, slowest, top=False)

        cases = [("range_top_beyond", params, 20, top * (1 + RANGE_STEP), False),
                 ("range_top_inside", params, 20, top * (1 - RANGE_STEP), True),
                 ("range_bottom_beyond", bottom_params, 10, bottom * (1 - RANGE_STEP), False),
                 ("range_bottom_inside", bottom_params, 10, bottom * (1 + RANGE_STEP), True)]
        for name, base, n, target, succeeds in cases:
            fref = target / n
            result = self.run(name, base, n, changes={"fref": fref}, limit_cycles=FAIL_LIMIT)
            try:
                expected = cueva_model.calibrated_band(logic_run.changed(base, {"fref": fref}), n)
            except linear.ModelError:
                expected = -1
            figures = {"target_ghz": target / 1e9, "fref_mhz": fref / 1e6, "fail": int(result["fail"]),
                       "tries": tries_seen(result), "band": result["band"], "model_band": expected}
            if succeeds:
                passed = (result["locked"] and not result["fail"]
                          and in_window(result["vctrl_min_v"], result["vctrl_max_v"], base["vdd"]))
                figures["lock_us"] = result["lock_us"] if result["lock_us"] is not None else -1.0
            else:
                passed = (result["fail"] and not result["locked"] and not result["releases"]
                          and result["end"]["en"] == 0 and tries_seen(result) == TRIES)
            self.record(name, passed, figures, [f"corner {base['corner']}"])

    # refused ratio writes
    def refused_writes(self):
        params = self.fits["tt"]
        for label, p, s in REFUSED:
            name = f"refused_{label}"
            result = self.run_counted(name, params, 20, refused_write=p | s << 4, action_at=200, hold_cycles=200)
            error = result.get("log_write_error", [0])[0]
            status = int(result.get("log_status_after_write", [0])[0])
            ratio = int(result.get("log_ratio_after_write", [-1])[0])
            writes = [row[0] for row in result["marks"] if row[1] == logic_run.ACTION]
            restarted = any(window["start_s"] > writes[0] and window["band"] == 16 and window["cycles"] == 64
                            for window in result["windows"]) if writes else True
            unchanged = (result["log_p_before"] == result["log_p_after"] == [10.0]
                         and result["log_s_before"] == result["log_s_after"] == [0.0])
            passed = (error == 1 and status >> 2 & 1 == 1 and ratio == 10 and unchanged and not restarted
                      and result["ratio_error"] == 1)
            self.record(name, passed, {"pslverr": int(error), "ratio_error": status >> 2 & 1,
                                       "ratio_read": hex(ratio), "restarted": int(restarted)})

        # trim 0 would leave the pump off, so it is refused while locked
        result = self.run("refused_trim0", params, 20, refused_write=1 << 13, refused_address=0x04, hold_cycles=200)
        error = int(result.get("log_write_error", [0])[0])
        override = int(result.get("log_override_after_write", [-1])[0])
        result_word = int(result.get("log_result_after_write", [-1])[0])
        writes = [row[0] for row in result["marks"] if row[1] == logic_run.ACTION]
        restarted = any(window["start_s"] > writes[0] for window in result["windows"]) if writes else True
        trim = result_word >> 8 & 0x1F if result_word >= 0 else -1
        passed = (error == 1 and override == 0 and not restarted and result["locked"] and not result["losses"]
                  and bool(result["end"]["locked"])
                  and trim == result["trim"] == trim_rule(result["c3"], result["c7"]))
        self.record("refused_trim0", passed, {"pslverr": error, "override_read": hex(override),
                                              "restarted": int(restarted), "losses": len(result["losses"]),
                                              "trim": trim})

    # feedback driven by the testbench
    def direct_feedback(self):
        params = self.fits["tt"]
        result = self.run_counted("aligned_jitter", params, 20, fb_direct=1, jitter_s=JITTER_S, seed=SEED,
                                  hold_cycles=DIRECT_HELD, action_delay=0, window_s=WINDOW_NARROW)
        period = 1 / params["fref"]
        # Release and lock fall on reference edges, so the count is whole up to rounding of the times.
        cycles = round((result["locks"][0] - result["releases"][0]) / period, 6) \
            if result["locks"] and result["releases"] else -1.0
        held = result["end_cycles"] - (result["locks"][0] - result["reset_s"]) / period if result["locks"] else 0
        passed = (LOCK_CYCLES[0] <= cycles <= LOCK_CYCLES[1] and not result["losses"]
                  and held >= DIRECT_HELD)
        self.record("aligned_jitter", passed, {"lock_cycles": cycles, "losses": len(result["losses"]),
                                               "held_cycles": held})

        # An error e moves the edges apart by e T a cycle, so they leave the window within W / (e T) cycles
        # and the next pair is the first outside it.
        result = self.run_counted("frequency_error", params, 20, fb_direct=1, jitter_s=JITTER_S, seed=SEED,
                                  fb_error=FB_ERROR, hold_cycles=2000, window_s=WINDOW_WIDE)
        actions = [row[0] for row in result["marks"] if row[1] == logic_run.ACTION]
        cycles = cycles_to_loss(result["losses"], actions[0], period) if actions else None
        bound = (WINDOW_WIDE + JITTER_S) / (FB_ERROR * period) + 1 + loss_bound(WINDOW_WIDE, period)
        passed = cycles is not None and cycles <= bound
        self.record("frequency_error", passed, {"loss_cycles": cycles if cycles is not None else -1.0,
                                                "bound": bound})

    # open loop: feedback off by a fixed error whenever the loop is released
    def open_loops(self):
        params = self.fits["tt"]
        for error in OPEN_ERRORS:
            name = f"open_{error_label(error)}"
            result = self.run_counted(name, params, 20, open_error=error, limit_cycles=OPEN_LIMIT,
                                      window_s=WINDOW_WIDE)
            passed = (not result["locked"] and result["fail"] and len(result["releases"]) == TRIES
                      and tries_seen(result) == TRIES)
            self.record(name, passed, {"error_pct": error * 100, "locks": len(result["locks"]),
                                       "releases": len(result["releases"]), "tries": tries_seen(result),
                                       "fail": int(result["fail"]),
                                       "end_us": (result["marks"][-1][0] - result["reset_s"]) * 1e6})

    # one edge added or removed at the PFD's inputs after lock, on the feedback line or the reference
    def slips(self):
        params = self.fits["tt"]
        period = 1 / params["fref"]
        bound = loss_bound(WINDOW_WIDE, period)
        for name, slip in SLIPS:
            result = self.run(name, params, 20, relock=1, window_s=WINDOW_WIDE, **slip)
            moments = result.get("log_slip_time", [])
            if len(moments) != 1:
                self.record(name, False, {"slips": len(moments)}, ["the slip was not injected exactly once"])
                continue
            moment = moments[0]
            cycles = cycles_to_loss(result["losses"], moment, period)
            early = [loss for loss in result["losses"] if loss < moment]
            closed = after(result["gate_closes"], moment)
            relock = after(result["locks"], moment)
            gate_ps = (closed - moment) * 1e12 if closed is not None else -1.0
            relock_cycles = (relock - moment) / period if relock is not None else -1.0
            held = not restarted_after(result, moment)
            passed = (result["locked"] and cycles is not None and cycles <= bound and not early
                      and 0 <= gate_ps <= gate_bound_ps(WINDOW_WIDE, 20 * params["fref"])
                      and 0 < relock_cycles <= REACQUIRE and held and bool(result["end"]["locked"]))
            self.record(name, passed, {"loss_cycles": cycles if cycles is not None else -1.0, "bound": bound,
                                       "gate_ps": gate_ps, "relock_cycles": relock_cycles,
                                       "recalibrated": int(not held), "losses_before": len(early)})

    # count error in the 0.7 vdd window
    def count_errors(self):
        params = self.fits["tt"]
        reference = self.baseline.get(("tt", 20)) or self.run("count_reference", params, 20)
        for error in COUNT_ERRORS:
            name = f"count_error_{'plus' if error > 0 else 'minus'}{abs(error)}"
            result = self.run(name, params, 20, count_error=error)
            follows = result["trim"] == trim_rule(result["c3"], result["c7"])
            shift = result["c7"] - reference["c7"]
            ratio = result["trim"] / reference["trim"] if reference["trim"] else float("inf")
            passed = (follows and GAIN_RATIO[0] <= ratio <= GAIN_RATIO[1] and result["locked"]
                      and shift == error and result["band"] == reference["band"])
            self.record(name, passed, {"c7": result["c7"], "c7_shift": shift, "trim": result["trim"],
                                       "trim_ref": reference["trim"], "gain_ratio": ratio,
                                       "lock_us": result["lock_us"] if result["lock_us"] is not None else -1.0})

    # target 0.48 of a band step below a band's centre
    def near_centre(self):
        params = self.fits["tt"]
        vdd = params["vdd"]
        n = 20
        band = cueva_model.calibrated_band(params, n)
        centre = linear.f_ring(params, band, 0.5 * vdd)
        step = centre - linear.f_ring(params, band + 1, 0.5 * vdd)
        target = centre - CENTRE_SHARE * step
        result = self.run("band_centre", params, n, changes={"fref": target / n})
        passed = (result["band"] == band and result["locked"]
                  and in_window(result["vctrl_min_v"], result["vctrl_max_v"], vdd))
        self.record("band_centre", passed, {"band": result["band"], "expected": band, "target_ghz": target / 1e9,
                                            "locked": int(result["locked"])},
                    near_threshold(result["windows"]))

    # target 0.48 of a band's span below its centre
    def span_edge(self):
        params = self.fits["tt"]
        vdd = params["vdd"]
        band = cueva_model.calibrated_band(params, SPAN_BAND_FROM)
        centre = linear.f_ring(params, band, 0.5 * vdd)
        span = linear.f_ring(params, band, WINDOW[1] * vdd) - linear.f_ring(params, band, WINDOW[0] * vdd)
        target = centre - CENTRE_SHARE * span
        n = nearest_channel(target, params["fref"])
        result = self.run("band_span_edge", params, n, changes={"fref": target / n})
        end_low, end_high = margin_ends(result["c3"], result["c7"])
        passed = (result["band"] != band and linear.keeps_margin(result["c3"], result["c7"])
                  and result["locked"] and not result["fail"]
                  and in_window(result["vctrl_min_v"], result["vctrl_max_v"], vdd))
        self.record("band_span_edge", passed, {
            "n": n, "target_ghz": target / 1e9, "fref_mhz": target / n / 1e6, "aimed_band": band,
            "band": result["band"], "c3": result["c3"], "c7": result["c7"], "end_low": end_low, "end_high": end_high,
            "locked": int(result["locked"]),
            "vmin": result["vctrl_min_v"] / vdd if result["vctrl_min_v"] is not None else -1.0,
            "vmax": result["vctrl_max_v"] / vdd if result["vctrl_max_v"] is not None else -1.0,
        }, near_threshold(result["windows"]))

    # divider that drops pulses above its highest counting frequency
    def slow_divider(self):
        params = self.fits["tt"]
        vdd = params["vdd"]
        n = 10
        band = cueva_model.calibrated_band(params, n)
        f_max = (linear.f_ring(params, band, 0.5 * vdd) + linear.f_ring(params, band, 0.7 * vdd)) / 2
        result = self.run("divider_drops", params, n, changes={"div.f_max_hz": f_max}, limit_cycles=FAIL_LIMIT)
        # The margin check may move the band before the trim rule sees the difference, so each try
        # is judged on its last pair of gain counts.
        finals = final_pairs(result["windows"])
        dropped = len(finals) == TRIES and all(c7 <= c3 for c3, c7 in finals)
        passed = dropped and result["fail"] and not result["releases"] and result["end"]["en"] == 0
        self.record("divider_drops", passed, {"f_max_ghz": f_max / 1e9, "tries": len(finals),
                                              "d_max": max((c7 - c3 for c3, c7 in finals), default=0),
                                              "fail": int(result["fail"])})

    # bands chosen at one temperature end and run at the other
    def temperature_ends(self):
        for cold, hot in TEMPERATURE_ENDS:
            for first, second in ((cold, hot), (hot, cold)):
                params = self.fits[first]
                n, band, share = worst_channel(params)
                name = f"temp_{first}_to_{second}"
                result = self.run(name, params, n, later=self.fits[second], drift_ramp=DRIFT_RAMP, relock=1,
                                  hold_cycles=DRIFT_RAMP + DRIFT_HOLD, window_s=WINDOW_WIDE)
                passed = (bool(result["end"]["locked"]) and result["locked"]
                          and in_window(result["vctrl_min_v"], result["vctrl_max_v"], params["vdd"]))
                self.record(name, passed, {"n": n, "band": result["band"], "losses": len(result["losses"]),
                                           "vmin": (result["vctrl_min_v"] or 0) / params["vdd"],
                                           "vmax": (result["vctrl_max_v"] or 0) / params["vdd"]},
                            ["pump, filter, PFD and divider stay at the calibration fits"])

    # bandwidth and peaking after a temperature change
    def temperature_loops(self):
        low, high, peaking_max = loop_limits()
        for cold, hot in TEMPERATURE_ENDS:
            for first, second in ((cold, hot), (hot, cold)):
                name = f"bandwidth_{first}_to_{second}"
                notes = [f"band and trim from the {first} fit, ring, pump, filter, PFD and divider "
                         f"from the {second} fit"]
                rows, missing = [], []
                for n in linear.CHANNELS:
                    try:
                        channel = after_change(self.fits[first], self.fits[second], n)
                    except linear.ModelError as error:
                        missing.append(n)
                        notes.append(f"N = {n}: {error}")
                        continue
                    rows += channel
                    notes.append(f"N = {n} band {channel[0]['band']}: " + ", ".join(
                        f"code {row['code']} {row['bw_hz'] / 1e6:.2f} MHz {row['peaking_db']:.2f} dB"
                        for row in channel))
                figures = {"channels": len(linear.CHANNELS) - len(missing)}
                passed = bool(rows) and not missing
                if rows:
                    narrowest, widest, highest = loop_worst(rows)
                    passed = (passed and narrowest["bw_hz"] >= low and widest["bw_hz"] <= high
                              and highest["peaking_db"] <= peaking_max)
                    for label, row, key, scale in (("bw_min_mhz", narrowest, "bw_hz", 1e-6),
                                                   ("bw_max_mhz", widest, "bw_hz", 1e-6),
                                                   ("peaking_db", highest, "peaking_db", 1.0)):
                        figures.update({label: row[key] * scale, f"{label}_n": row["n"], f"{label}_band": row["band"],
                                        f"{label}_code": row["code"]})
                self.record(name, passed, figures, notes)

    # reference stopped while locked
    def stopped_reference(self):
        params = self.fits["tt"]
        period = 1 / params["fref"]
        result = self.run("reference_stop", params, 20, stop_s=STOP_S, relock=1, window_s=WINDOW_WIDE)
        edges = lost_edges(result)
        low, high = span_between(result, logic_run.REF_STOP, logic_run.REF_START)
        stops = [row[0] for row in result["marks"] if row[1] == logic_run.REF_STOP]
        starts = [row[0] for row in result["marks"] if row[1] == logic_run.REF_START]
        # the stop begins where the next rising edge would have come
        stopped = stops[0] if stops else None
        closed = after(result["gate_closes"], stopped) if stopped is not None else None
        gate_ps = (closed - stopped) * 1e12 if closed is not None else -1.0
        relock = after(result["locks"], starts[0]) if starts else None
        relock_cycles = (relock - starts[0]) / period if relock is not None else -1.0
        held = stopped is not None and not restarted_after(result, stopped)
        passed = (edges is not None and edges <= LOST_FB_MAX and in_window(low, high, params["vdd"])
                  and 0 <= gate_ps <= gate_bound_ps(WINDOW_WIDE, 20 * params["fref"])
                  and 0 < relock_cycles <= REACQUIRE and held and bool(result["end"]["locked"]))
        self.record("reference_stop", passed, {"fb_edges_to_unlock": edges if edges is not None else -1,
                                               "vmin": (low or 0) / params["vdd"], "vmax": (high or 0) / params["vdd"],
                                               "gate_ps": gate_ps, "relock_cycles": relock_cycles,
                                               "recalibrated": int(not held)})

    # a ring that its band can no longer hold: reacquisition fails, calibration runs again and locks
    def relock(self):
        params = self.fits["tt"]
        n, band, share = worst_channel(params)
        result = self.run("relock_recalibrated", params, n, drift=RELOCK_DRIFT, drift_ramp=DRIFT_RAMP, relock=1,
                          hold_cycles=DRIFT_RAMP + DRIFT_HOLD, window_s=WINDOW_WIDE)
        loss = result["losses"][0] if result["losses"] else None
        relock = after(result["locks"], loss) if loss is not None else None
        recalibrated = loss is not None and restarted_after(result, loss)
        low, high = (logic_run.vctrl_range(result["marks"], relock) if relock is not None else (None, None))
        passed = (recalibrated and relock is not None and bool(result["end"]["locked"]) and not result["fail"]
                  and in_window(low, high, params["vdd"]))
        self.record("relock_recalibrated", passed, {
            "n": n, "band_before": band, "band": result["band"], "drift": RELOCK_DRIFT,
            "relock_us": (relock - loss) * 1e6 if relock is not None else -1.0, "recalibrated": int(recalibrated),
            "vmin": (low or 0) / params["vdd"], "vmax": (high or 0) / params["vdd"]})

    # a 20 mV step of vdd in 1 ns after lock on the 5 GHz channel, through the fit's supply transfer
    def supply_steps(self):
        n = 20
        for corner, amplitude in SUPPLY_STEPS:
            params = self.fits[corner]
            name = f"supply_step_{corner}"
            try:
                band = cueva_model.calibrated_band(params, n)
                samples = supply_samples(params, band, n, amplitude)
            except (BenchError, linear.ModelError) as error:
                self.record(name, False, {"amplitude_mv": amplitude * 1e3}, [str(error)])
                continue
            result = self.run(name, params, n, supply=samples, action_delay=SUPPLY_SETTLE, hold_cycles=SUPPLY_HOLD,
                              window_s=WINDOW_NARROW)
            moments = result.get("log_supply_time", [])
            peak = logic_run.pair_peak(result["spans"], moments[0]) if len(moments) == 1 else None
            passed = (result["locked"] and len(moments) == 1 and not result["losses"]
                      and bool(result["end"]["locked"]) and result["band"] == band)
            self.record(name, passed, {"amplitude_mv": amplitude * 1e3, "band": result["band"], "model_band": band,
                                       "peak_ps": peak * 1e12 if peak is not None else -1.0,
                                       "shift_pct": samples[-1][1] * 100, "losses": len(result["losses"])},
                        [f"window {WINDOW_NARROW * 1e12:.0f} ps"])

    # cold start with two band moves at every fit
    def two_moves(self):
        for corner in FITS_NEEDED:
            params = self.fits[corner]
            name = f"moves_{corner}"
            try:
                n, band, edges = two_move_channel(params)
            except BenchError as error:
                self.record(name, False, {}, [str(error)])
                continue
            result = self.run(name, params, n, move_edges=edges, window_s=WINDOW_NARROW)
            lock_ok = result["locked"] and result["lock_us"] is not None and result["lock_us"] < LOCK_US_MAX
            passed = (lock_ok and result["moves"] == 2 and result["band"] == band and not result["fail"]
                      and in_window(result["vctrl_min_v"], result["vctrl_max_v"], params["vdd"]))
            if result["locked"]:
                self.lock_us.append((result["lock_us"], name))
            self.record(name, passed, {"n": n, "band": result["band"], "model_band": band, "edges": edges,
                                       "moves": result["moves"],
                                       "lock_us": result["lock_us"] if result["lock_us"] is not None else -1.0})

    # ring drift after lock on the worst channel
    def drifts(self):
        params = self.fits["tt"]
        n, band, share = worst_channel(params)
        for drift in DRIFTS:
            name = f"drift_{'plus' if drift > 1 else 'minus'}{round(abs(drift - 1) * 100)}"
            result = self.run(name, params, n, drift=drift, drift_ramp=DRIFT_RAMP, relock=1,
                              hold_cycles=DRIFT_RAMP + DRIFT_HOLD, window_s=WINDOW_WIDE)
            passed = (bool(result["end"]["locked"]) and result["locked"]
                      and in_window(result["vctrl_min_v"], result["vctrl_max_v"], params["vdd"]))
            self.record(name, passed, {"n": n, "band": result["band"], "locked_share": share,
                                       "losses": len(result["losses"]),
                                       "vmin": (result["vctrl_min_v"] or 0) / params["vdd"],
                                       "vmax": (result["vctrl_max_v"] or 0) / params["vdd"]})

    # release phase at the largest accepted frequency error
    # cold starts with the logic's inputs taken only from the analog top's pins
    def top_hookup(self):
        ties = hookup(top_pins())
        tied = [pin for pin, tie in HOOKUP_PINS.items() if ties[tie]]
        for corner in CORNERS:
            params = self.fits[corner]
            for n in HOOKUP_CHANNELS:
                name = f"top_{corner}_n{n}"
                result = self.run(name, params, n, limit_cycles=OPEN_LIMIT, hold_cycles=TOP_HOLD, **ties)
                passed = held_after_lock(result) and result["lock_us"] < LOCK_US_MAX
                if result["locked"]:
                    self.lock_us.append((result["lock_us"], name))
                self.hookup.append((name, passed))
                self.record(name, passed, {
                    "lock_us": result["lock_us"] if result["lock_us"] is not None else -1.0,
                    "band": result["band"], "trim": result["trim"], "tries": len(result["releases"]),
                    "en_end": int(result["end"]["en"]), "fail": int(result["fail"]),
                }, [f"tied low, no pin on the analog top: {', '.join(tied)}"] if tied else [])

    def release_phases(self):
        params = self.fits["tt"]
        n = 20
        band = cueva_model.calibrated_band(params, n)
        target = range_end(params, band, top=True)
        override = band | 1 << 5
        for index, count in enumerate(release_counts(n)):
            name = f"release_phase_{index}"
            result = self.run(name, params, n, changes={"fref": target / n}, override=override,
                              release_count=count, hold_cycles=10, action_delay=0)
            start_error = linear.f_ring(params, band, 0.5 * params["vdd"]) / target - 1
            self.record(name, result["locked"] and not result["fail"] and len(result["releases"]) == 1,
                        {"band": result["band"], "count": count, "start_error_pct": start_error * 100,
                         "lock_us": result["lock_us"] if result["lock_us"] is not None else -1.0,
                         "tries": len(result["releases"])})


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def load_fits(params_dir=None, names=FITS_NEEDED):
    sets = {}
    for name in names:
        if params_dir:
            path = pathlib.Path(params_dir) / name / "params.json"
            try:
                sets[name] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise BenchError(f"fit {name}: {error}") from None
        else:
            sets[name] = fits.load(name)
    return sets


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    parser = argparse.ArgumentParser(description="CUEVA logic cases on the loop model.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--params", help="folder of NAME/params.json to use in place of the committed fits")
    parser.add_argument("--rtl", help="RTL folder (default rtl/)")
    parser.add_argument("--only", help="comma-separated groups to run")
    parser.add_argument("--crossings", action="store_true",
                        help="cold starts on the crossings' fits too (about 2.5 CPU minutes more)")
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    corners = CORNERS + (CROSSINGS if options.crossings else ())
    names = tuple(dict.fromkeys(FITS_NEEDED + corners))
    bench = Bench(load_fits(options.params, names), folder, options.rtl)
    groups = [("cold", lambda: [bench.cold_starts(corner) for corner in corners]),
              ("range", bench.range_ends), ("refused", bench.refused_writes), ("direct", bench.direct_feedback),
              ("open", bench.open_loops), ("slip", bench.slips),
              ("count", bench.count_errors), ("centre", bench.near_centre), ("span", bench.span_edge),
              ("divider", bench.slow_divider),
              ("temperature", bench.temperature_ends), ("bandwidth", bench.temperature_loops),
              ("stop", bench.stopped_reference), ("drift", bench.drifts),
              ("phase", bench.release_phases), ("relock", bench.relock), ("supply", bench.supply_steps),
              ("moves", bench.two_moves), ("top", bench.top_hookup)]
    chosen = options.only.split(",") if options.only else [name for name, _ in groups]

    # The sign-off reruns the bench with slips_only = 1 for the row that the gate fault aims at, since
    # the slip cases are the cheapest run that shows a gate opened before lock.
    slips_only = os.environ.get("SIGNOFF_SLIPS_ONLY")
    if slips_only is not None:
        try:
            only = float(slips_only)
        except ValueError:
            only = None
        if only not in (0.0, 1.0):
            raise BenchError(f"slips_only must be 0 or 1, not {slips_only!r}")
        if only:
            chosen = ["slip"]
    unknown = set(chosen) - {name for name, _ in groups}
    if unknown:
        raise BenchError(f"unknown groups {sorted(unknown)}")
    for name, group in groups:
        if name in chosen:
            group()

    complete = set(chosen) == {name for name, _ in groups}
    failures, listed = tally(bench.results, bench.listed, complete)
    if not complete:
        for name in sorted(set(bench.listed) - {name for name, _, _ in bench.results}):
            print(f"logic bench: listed case {name} is not in the chosen groups", file=sys.stderr)
    if failures:
        print(f"logic bench: missed {', '.join(failures)}", file=sys.stderr)
    if listed:
        print(f"logic bench: listed misses {', '.join(listed)}", file=sys.stderr)
    figures = [("failures", len(failures)), ("listed_misses", len(listed)), ("cases", len(bench.results))]
    if bench.lock_us:
        worst, worst_name = slowest(bench.lock_us)
        print(f"logic bench: slowest cold start {worst_name}", file=sys.stderr)
        figures.append(("lock_us_max", worst))
    if bench.hookup:
        figures.append(("top_failures", sum(1 for _, passed in bench.hookup if not passed)))
    if bench.spine:
        share, name = fastest_spine(bench.spine)
        print(f"logic bench: fastest spine cycle in {name}, over {sum(1 for pair in bench.spine if pair[0] is not None)} "
              "cases whose gate opened", file=sys.stderr)
        figures.append(("spine_overclock_pct", share * 100))
    figures.append(("cpu_min", children_cpu() / 60))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, fits.FitsError, logic_run.SimulationError, linear.ModelError, KeyError, OSError) as error:
        print(f"logic bench failed: {error!r}" if isinstance(error, KeyError) else f"logic bench failed: {error}",
              file=sys.stderr)
        sys.exit(1)
