#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_run.py  CUEVA logic with the loop model in Icarus
# ------------------------------------------------------------------------------
import argparse
import copy
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import phase_step  # noqa: E402
from phase_step import SimulationError  # noqa: E402

RTL = ROOT / "rtl"
TESTBENCH = phase_step.SOURCES / "cueva_logic_tb.sv"

# A 50 ps tick costs about 0.3 s a simulated microsecond against 12 s at 1 ps.
# A 2 us phase step at tt and N = 20 stayed within 0.06 ps of the 1 ps run at
# a 20 ps tick. The logic bench gave the same bands, trims and lock times at
# 20 ps and at 50 ps but at ff and N = 20, where two search counts lie one
# edge from a tie and the band moved by one code.
TICK_S = 50e-12

REF_CYCLES_LIMIT = 3000        # 12 us from reset release
HOLD_CYCLES      = 50
WINDOW_LEVELS    = {0: 0.5, 1: 0.3, 2: 0.7}

# mark kinds of the testbench
RESET, RELEASE, LOCK, UNLOCK, FAIL, ACTION, REF_STOP, REF_START, FINISH = range(1, 10)

DEFAULTS = {
    "start_v":         0.0,
    "reset_cycles":    4,
    "override":        -1,
    "limit_cycles":    REF_CYCLES_LIMIT,
    "until_release":   0,
    "fail_hold":       20,
    "action_delay":    20,
    "action_at":       -1,
    "hold_cycles":     HOLD_CYCLES,
    "after_limit":     REF_CYCLES_LIMIT,
    "relock":          0,
    "relock_hold":     100,
    "drift":           1.0,
    "drift_ramp":      1,
    "stop_s":          0.0,
    "fb_error":        0.0,
    "fb_direct":       0,
    "jitter_s":        0.0,
    "seed":            1,
    "count_error":     0,
    "inject_after":    118,
    "release_count":   -1,
    "refused_write":   -1,
    "refused_address": 0,
    "open_error":      0.0,
    "slip":            0,
    "ref_slip":        0,
    "slip_at":         0.625,
    "move_edges":      0,
    "supply":          0,
    "tie_win":         0,
    "tie_late":        0,
    "tie_valid":       0,
}

WINDOW_KEYS = ("window_start", "window_band", "window_lvl", "window_cycles", "window_count")
MARK_KEYS = ("mark_time", "mark_kind", "span_min", "span_max")
SPINE_KEYS = ("mark_time", "spine_max_hz", "spine_at", "spine_cycles", "pair_peak")
READ_KEYS = ("read_ratio", "read_status", "read_result", "read_counts", "read_search",
             "out_en", "out_cal", "out_p", "out_s", "out_b", "out_t", "out_locked", "out_fail", "out_open",
             "out_pd", "out_valid", "end_cycles")


class LogicRunError(SimulationError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def changed(params, changes):
    """A copy of params with each dotted path in changes set to its value."""
    params = copy.deepcopy(params)
    for path, value in (changes or {}).items():
        keys = path.split(".")
        node = params
        for key in keys[:-1]:
            if not isinstance(node, dict) or key not in node:
                raise LogicRunError(f"parameter {path} is missing")
            node = node[key]
        if not isinstance(node, dict) or keys[-1] not in node:
            raise LogicRunError(f"parameter {path} is missing")
        node[keys[-1]] = value
    return params


def later_header(params):
    """Text of later.svh: the ring fit of a second parameter set as LATER_FIT."""
    text = phase_step.params_header(params, TICK_S)
    found = re.search(r"^`define CUEVA_FIT +(\{.*?\n\})", text, re.S | re.M)
    if not found:
        raise LogicRunError("the second parameter set gave no ring fit")
    return f"`define LATER_FIT {found.group(1)}\n"


def rtl_sources(rtl=None):
    folder = pathlib.Path(rtl) if rtl else RTL
    sources = sorted(folder.glob("*.sv"))
    if not sources:
        raise LogicRunError(f"no RTL in {folder}")
    return sources


def settings_for(n, options, params):
    """Testbench settings: DEFAULTS, the PFD window of params, then options."""
    if isinstance(n, bool) or not isinstance(n, int) or not 10 <= n <= 20:
        raise LogicRunError(f"the channel must be a whole N from 10 to 20, not {n!r}")
    unknown = set(options) - set(DEFAULTS) - {"ratio", "window_s"}
    if unknown:
        raise LogicRunError(f"unknown options {sorted(unknown)}")
    settings = dict(DEFAULTS)
    settings["window_s"] = phase_step.window(params)
    settings.update(options)
    settings.setdefault("ratio", n // 2 | (n % 2) << 4)
    for key in ("until_release", "fb_direct", "relock", "tie_win", "tie_late", "tie_valid"):
        settings[key] = int(bool(settings[key]))
    return settings


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def _aligned(log, keys, what):
    lengths = {len(log.get(key, [])) for key in keys}
    if len(lengths) != 1:
        raise LogicRunError(f"the {what} lines do not come in whole groups: "
                            + ", ".join(f"{key} {len(log.get(key, []))}" for key in keys))
    return list(zip(*(log.get(key, []) for key in keys)))


def _single(log, key):
    values = log.get(key)
    if not values:
        raise LogicRunError(f"the log has no {key} line")
    if len(values) != 1:
        raise LogicRunError(f"the log has {len(values)} {key} lines, not one")
    return values[0]


def _whole(value, name):
    if value != int(value) or value < 0:
        raise LogicRunError(f"{name} is not a whole number: {value}")
    return int(value)


def marks(log):
    """(time, kind, vctrl least, vctrl most) of each mark, the extremes since the mark before."""
    rows = []
    for time, kind, low, high in _aligned(log, MARK_KEYS, "mark"):
        kind = _whole(kind, "mark kind")
        if not RESET <= kind <= FINISH:
            raise LogicRunError(f"unknown mark kind {kind}")
        if low > high:
            raise LogicRunError(f"vctrl least {low} above most {high} at {time}")
        if rows and time < rows[-1][0]:
            raise LogicRunError(f"mark at {time} s comes before the one at {rows[-1][0]} s")
        rows.append((time, kind, low, high))
    if not rows or rows[-1][1] != FINISH:
        raise LogicRunError("the log has no finish mark")
    if sum(1 for row in rows if row[1] == RESET) != 1:
        raise LogicRunError("the log must hold exactly one reset mark")
    return rows


def spine_spans(log):
    """(time, fastest spine cycle in Hz, its time, spine cycles, largest pair difference) of each mark.

    Each mark closes a span that starts at the mark before it. A span without
    two spine edges has no cycle, and its fastest is 0.
    """
    rows = []
    for time, fastest, moment, cycles, peak in _aligned(log, SPINE_KEYS, "spine"):
        cycles = _whole(cycles, "spine cycles")
        if fastest < 0 or peak < 0:
            raise LogicRunError(f"spine span at {time} s has a negative figure")
        if cycles < 2 and fastest != 0:
            raise LogicRunError(f"spine span at {time} s gives {fastest} Hz from {cycles} edges")
        if fastest > 0 and not (rows[-1][0] if rows else 0.0) <= moment <= time:
            raise LogicRunError(f"spine span at {time} s has its fastest cycle outside it, at {moment} s")
        rows.append((time, fastest, moment, cycles, peak))
    if not rows:
        raise LogicRunError("the log has no spine span")
    return rows


def pair_peak(spans, start, stop=None):
    """Largest PFD pair difference (s) in the spans that close after start and no later than stop."""
    chosen = [row[4] for row in spans if row[0] > start and (stop is None or row[0] <= stop)]
    if not chosen:
        raise LogicRunError(f"no span closes after {start} s")
    return max(chosen)


def vctrl_range(rows, start, stop=None):
    """Least and most vctrl from start to stop (seconds), both on marks."""
    times = [row[0] for row in rows]
    if start not in times or (stop is not None and stop not in times):
        raise LogicRunError(f"no mark at {start} or {stop}")
    spans = [row for before, row in zip(rows, rows[1:])
             if before[0] >= start and (stop is None or row[0] <= stop)]
    if not spans:
        raise LogicRunError(f"no vctrl span from {start} s to {stop} s")
    return min(row[2] for row in spans), max(row[3] for row in spans)


def windows(log):
    result = []
    for start, band, level, cycles, count in _aligned(log, WINDOW_KEYS, "window"):
        level = _whole(level, "window level")
        cycles = _whole(cycles, "window cycles")
        if level not in WINDOW_LEVELS or cycles not in (64, 128):
            raise LogicRunError(f"window at {start} s has level {level} and {cycles} cycles")
        result.append({"start_s": start, "band": _whole(band, "window band"), "lvl": level,
                       "cycles": cycles, "count": _whole(count, "window count")})
    return result


def fields(word, name):
    word = _whole(word, name)
    if word >= 1 << 32:
        raise LogicRunError(f"{name} is wider than 32 bits: {word}")
    return word


def _check_probe(result):
    """The window probe must agree with the gain counts that the logic reports over APB."""
    if result["releases"] and not result["windows"]:
        raise LogicRunError("the logic released the loop, but no count window was logged")
    gains = [window for window in result["windows"] if window["cycles"] == 128]
    if gains:
        last = gains[-1]
        reported = result["c3"] if last["lvl"] == 1 else result["c7"]
        if last["count"] != reported:
            raise LogicRunError(f"the last gain window counted {last['count']}, but COUNTS holds {reported}")


def summary(log, cpu_s=0.0):
    """The figures of one run from its parsed log."""
    for key in READ_KEYS:
        _single(log, key)
    rows = marks(log)
    reset = next(row[0] for row in rows if row[1] == RESET)
    releases = [row[0] for row in rows if row[1] == RELEASE]
    locks = [row[0] for row in rows if row[1] == LOCK]
    losses = [row[0] for row in rows if row[1] == UNLOCK]
    fails = [row[0] for row in rows if row[1] == FAIL]
    if any(moment < reset for moment in releases + locks + losses + fails):
        raise LogicRunError("an event comes before reset release")

    status = fields(_single(log, "read_status"), "STATUS")
    result_word = fields(_single(log, "read_result"), "RESULT")
    counts = fields(_single(log, "read_counts"), "COUNTS")
    search = fields(_single(log, "read_search"), "SEARCH")
    ratio = fields(_single(log, "read_ratio"), "RATIO")

    spans = spine_spans(log)
    if [row[0] for row in spans] != [row[0] for row in rows]:
        raise LogicRunError("the spine spans and the marks do not close at the same times")
    fastest = max(spans, key=lambda row: row[1])

    first_release = releases[0] if releases else None
    before_lock = [moment for moment in releases if not locks or moment < locks[0]]
    result = {
        "locked": bool(locks),
        "lock_us": (locks[0] - reset) * 1e6 if locks else None,
        "band": result_word & 0x1F,
        "trim": result_word >> 8 & 0x1F,
        "moves": result_word >> 16 & 0x3,
        "c3": counts & 0x7FF,
        "c7": counts >> 16 & 0x7FF,
        "search_count": search & 0x7FF,
        "search_band": search >> 16 & 0x1F,
        "ratio_p": ratio & 0xF,
        "ratio_s": ratio >> 4 & 1,
        "status_locked": status & 1,
        "status_fail": status >> 1 & 1,
        "ratio_error": status >> 2 & 1,
        "busy": status >> 3 & 1,
        "tries": status >> 4 & 3,
        "state": status >> 8 & 0xF,
        "fail": bool(fails) or bool(_single(log, "out_fail")),
        "cpu_s": cpu_s,
        "windows": windows(log),
        "release_s": (before_lock[-1] if before_lock else first_release),
        "reset_s": reset,
        "releases": releases,
        "locks": locks,
        "losses": losses,
        "fails": fails,
        "marks": rows,
        "spans": spans,
        "spine_hz": fastest[1],
        "spine_at": fastest[2],
        "spine_cycles": sum(row[3] for row in spans),
        "end": {key[4:]: _single(log, key) for key in READ_KEYS if key.startswith("out_")},
        "end_cycles": _whole(_single(log, "end_cycles"), "end_cycles"),
        "cal_rises": log.get("cal_rise", []),
        "gate_closes": log.get("gate_close", []),
        "en_falls": log.get("en_fall", []),
    }
    _check_probe(result)
    if first_release is None:
        result["vctrl_min_v"] = result["vctrl_max_v"] = None
    else:
        result["vctrl_min_v"], result["vctrl_max_v"] = vctrl_range(rows, first_release)
    for key in ("write_error", "p_before", "p_after", "s_before", "s_after", "status_after_write",
                "ratio_after_write", "override_after_write", "result_after_write", "slip_time", "lost_fb_edges",
                "inject_time", "release_count", "ratio_error", "override_error", "supply_time"):
        if key in log:
            result["log_" + key] = log[key]
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def supply_text(samples):
    """Text of supply.txt from (seconds to the next sample, frequency share) pairs."""
    if not isinstance(samples, (list, tuple)) or not samples:
        raise LogicRunError("the supply step has no samples")
    lines = []
    for sample in samples:
        if not isinstance(sample, (list, tuple)) or len(sample) != 2:
            raise LogicRunError(f"supply sample {sample!r} is not a (span, share) pair")
        span, share = (phase_step._real(value, "supply sample") for value in sample)
        if not span > 0 or not -0.5 < share < 0.5:
            raise LogicRunError(f"supply sample ({span}, {share}) needs a positive span and a share under 0.5")
        lines.append(f"{span:.9e} {share:.9e}")
    return "\n".join(lines) + "\n"


def cold_start(params, n, folder, until="lock", changes=None, later=None, rtl=None, tick_s=TICK_S, supply=None,
               **options):
    """One cold start of channel n: vctrl and the R-C1 node at 0 V, reset, RATIO write, run.

    until="release" ends the run at the first release. changes sets dotted
    parameters on a copy of params, and later is a second parameter set whose
    ring fit the ring runs on from the action after lock, and tick_s is the
    model tick. supply is a list of (seconds, share) samples of the ring's
    frequency change that the action after lock applies. Other options are
    the testbench settings of DEFAULTS, and window_s, which sets the PFD's
    window in place of the one measured in params.
    """
    if until not in ("lock", "release"):
        raise LogicRunError(f"until must be lock or release, not {until!r}")
    if until == "release":
        options["until_release"] = 1
    params = changed(params, changes)
    settings = settings_for(n, options, params)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "later.svh").unlink(missing_ok=True)
    (folder / "supply.txt").unlink(missing_ok=True)
    if later is not None:
        (folder / "later.svh").write_text(later_header(later))
        settings["later"] = 1
    if supply is not None:
        (folder / "supply.txt").write_text(supply_text(supply))
        settings["supply"] = 1
    sources = rtl_sources(rtl) + [TESTBENCH]
    log, cpu = phase_step.simulate(params, "cueva_logic_tb", sources, settings, folder, tick_s=tick_s)
    result = summary(log, cpu)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Cold start of the CUEVA logic with the loop model.")
    parser.add_argument("params", help="parameter dict (JSON)")
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--until", default="lock", choices=["lock", "release"])
    parser.add_argument("--rtl", help="RTL folder (default rtl/)")
    options = parser.parse_args()
    params = json.loads(pathlib.Path(options.params).read_text())
    result = cold_start(params, options.n, options.out, options.until, rtl=options.rtl)
    for key in ("locked", "lock_us", "band", "trim", "c3", "c7", "vctrl_min_v", "vctrl_max_v", "fail", "cpu_s",
                "release_s"):
        print(f"{key} = {result[key]}")
    print(f"windows = {len(result['windows'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError, ValueError) as error:
        print(f"logic run failed: {error}", file=sys.stderr)
        sys.exit(1)
