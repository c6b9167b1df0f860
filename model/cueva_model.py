#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cueva_model.py  model and loop benches of CUEVA
# ------------------------------------------------------------------------------
"""Bench `model`: block runs at the corner, the linear loop model, the jitter budget and the logic's cold starts.

Bench `loop` goes on from the same block runs to the transistor loop and the comparison.
"""

import csv
import json
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import jitter  # noqa: E402
import linear  # noqa: E402
import logic_run  # noqa: E402
import loop_bench  # noqa: E402
import phase_step  # noqa: E402

SEARCH_CYCLES = 64
JITTER_CHANNEL = 20
ROW_FIELDS = ["n", "band", "code", "c3", "c7", "vctrl", "kvco", "icp", "bw_hz", "peaking_db"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Calibration of one channel
# ------------------------------------------------------------------------------

def unserved(params, band):
    return band in params["ring"].get("unserved", [])


def search_count(params, band, n):
    """Feedback edges in 64 reference cycles at 0.5 vdd, fractions dropped.

    A band that serves no channel has no fit, and its lowest point, at 0.7
    vdd, gives a count that is at least as large on the rising curve.
    """
    if unserved(params, band):
        frequency = min(params["ring"]["points"][str(band)])[1]
    else:
        frequency = linear.f_ring(params, band, 0.5 * params["vdd"])
    return math.floor(SEARCH_CYCLES * frequency / (n * params["fref"]))


def calibrated_band(params, n):
    """Band in which calibration ends for channel n (CUEVA logic, section 2).

    A binary search from code 0 keeps each bit whose trial still counts 64 or
    more, the next slower code is kept when its count lies nearer 64, and the
    gain counts then move the band one code at a time, twice at most, until
    it keeps 10% margin at both ends. A band that serves no channel only
    bounds its count from above, which must settle each comparison it enters.
    """
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if search_count(params, trial, n) >= SEARCH_CYCLES:
            if unserved(params, trial):
                raise linear.ModelError(f"band {trial} serves no channel but may count 64 at N = {n}")
            band = trial
    if band < 31:
        above = search_count(params, band + 1, n)
        here = abs(search_count(params, band, n) - SEARCH_CYCLES)
        if unserved(params, band + 1):
            if SEARCH_CYCLES - above < here:
                raise linear.ModelError(f"calibration of channel N = {n} depends on band {band + 1}, "
                                        "which was measured at the quiet levels only")
        elif abs(above - SEARCH_CYCLES) < here:
            band += 1
    for moves in range(3):
        c3, c7 = linear.counts(params, band, n)
        if linear.keeps_margin(c3, c7):
            linear.trim_code(c3, c7)
            return band
        extension = (c7 - c3) / 8
        short_high = c7 + extension < (1 + linear.MARGIN) * linear.GAIN_CYCLES
        short_low = c3 - extension > (1 - linear.MARGIN) * linear.GAIN_CYCLES
        if short_high and short_low or moves == 2:
            break
        band += -1 if short_high else 1
        if not 0 <= band <= 31:
            break
        # A band that serves no channel is short at the high end and sends the walk back, to fail there.
        if unserved(params, band):
            break
    raise linear.ModelError(f"calibration of channel N = {n} fails (last band {band}, counts {c3} and {c7})")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=ROW_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row[key] for key in ROW_FIELDS})


def block_figures(params, details):
    creep = max(abs(value) for value in details["ring_creep"].values())
    return [
        ("ring_top_ghz", details["ring_top_hz"] / 1e9),
        ("ring_creep_pct", creep * 100),
        ("pump_unit_ua", (params["pump"]["up_a"][0] + params["pump"]["dn_a"][0]) / 2 * 1e6),
        ("pump_leak_pa", params["pump"]["leak_a"] * 1e12),
        ("pfd_reset_ps", params["pfd"]["reset_s"] * 1e12),
        ("div_delay_ps", params["div"]["delay_s"] * 1e12),
        ("div_fmax_ghz", params["div"]["f_max_hz"] / 1e9),
        ("div_fmax_lower", 1 if params["div"]["f_max_bound"] == "lower" else 0),
        ("filter_r_kohm", params["filter"]["r_ohm"] / 1e3),
        ("filter_c1_pf", params["filter"]["c1_f"] * 1e12),
        ("filter_c2_pf", params["filter"]["c2_f"] * 1e12),
        ("filter_fit_pct", details["filter_rms"] * 100),
        ("preset_r_ohm", params["preset"]["r_ohm"]),
    ]


def row_figures(rows):
    totals = linear.summary(rows)
    return [
        ("bw_min_mhz", totals["bw_min_mhz"]), ("bw_min_n", totals["bw_min_n"]), ("bw_min_band", totals["bw_min_band"]),
        ("bw_max_mhz", totals["bw_max_mhz"]), ("bw_max_n", totals["bw_max_n"]), ("bw_max_band", totals["bw_max_band"]),
        ("peaking_db", totals["peaking_db"]), ("peaking_n", totals["peaking_n"]),
        ("peaking_band", totals["peaking_band"]),
        ("trim_min", min(row["code"] for row in rows)), ("trim_max", max(row["code"] for row in rows)),
        ("band_min", min(row["band"] for row in rows)), ("band_max", max(row["band"] for row in rows)),
        ("rows", len(rows)),
    ]


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------

def jitter_figures(params, folder, header, netlist, vdd):
    """Figures of the jitter budget at the 5 GHz channel."""
    band = calibrated_band(params, JITTER_CHANNEL)
    vctrl = linear.operating_vctrl(params, band, JITTER_CHANNEL)
    print(f"model bench: jitter budget at N = {JITTER_CHANNEL}, band {band}, vctrl {vctrl:.4f} V, "
          f"{blocks.children_cpu() / 60:.2f} CPU minutes so far", file=sys.stderr, flush=True)
    try:
        result = jitter.budget(params, band, vctrl, folder, header, netlist, vdd, JITTER_CHANNEL)
    except jitter.JitterError as error:
        raise BenchError(f"jitter budget: {error}") from None
    print(f"model bench: {result['note']}", file=sys.stderr)
    figures = [("jitter_ps", result["jitter_ps"]), ("jitter_band", band), ("jitter_vctrl_v", vctrl)]
    for name, value in result.items():
        if name != "jitter_ps" and isinstance(value, (int, float)) and not isinstance(value, bool):
            figures.append((name if name.startswith("jitter_") else f"jitter_{name}", value))
    return figures


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def lock_figures(params, folder, cold_start=None):
    """(figures, reason) of a cold start of the logic on every channel; reason is None when all lock.

    A channel that does not lock leaves lock_us and lock_n out, and the reason
    names it, since there is no lock time to give.
    """
    cold_start = cold_start or logic_run.cold_start
    folder = pathlib.Path(folder)
    locked, failures, mismatches, cpu, rows = {}, [], [], 0.0, []
    for n in linear.CHANNELS:
        try:
            result = cold_start(params, n, folder / f"n{n}")
        except phase_step.SimulationError as error:
            raise BenchError(f"cold start at N = {n}: {error}") from None
        cpu += result["cpu_s"]
        if not result["locked"] or result["fail"] or result["lock_us"] is None:
            failures.append(n)
        else:
            locked[n] = result["lock_us"]
        try:
            expected = calibrated_band(params, n)
        except linear.ModelError as error:
            expected = None
            print(f"model bench: N = {n}: calibrated_band() gives no band ({error})", file=sys.stderr)
        if result["band"] != expected:
            mismatches.append(n)
            print(f"model bench: N = {n}: the logic ends in band {result['band']}, calibrated_band() in "
                  f"{expected}", file=sys.stderr)
        print(f"model bench: cold start N = {n}: {'locked' if n in locked else 'no lock'}"
              f"{f' at {locked[n]:.3f} us' if n in locked else ''}, band {result['band']}, trim {result['trim']}, "
              f"{result['cpu_s']:.1f} CPU seconds", file=sys.stderr, flush=True)
        rows.append([n, int(n in locked), locked.get(n, ""), result["band"], "" if expected is None else expected,
                     result["trim"], result["c3"], result["c7"], f"{result['cpu_s']:.2f}"])

    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "locked", "lock_us", "band", "expected_band", "trim", "c3", "c7", "cpu_s"])
        writer.writerows(rows)

    figures = []
    if not failures:
        worst = max(locked, key=lambda n: (locked[n], n))
        figures += [("lock_us", locked[worst]), ("lock_n", worst)]
    figures += [("lock_failures", len(failures)), ("lock_band_mismatch", len(mismatches)),
                ("lock_cpu_min", cpu / 60)]
    reason = None
    if failures:
        reason = f"the logic does not lock on channels N = {', '.join(map(str, failures))}, so lock_us is not given"
    return figures, reason


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def model_mode():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = float(os.environ["SIGNOFF_FREF"])
    corner = os.environ["SIGNOFF_CORNER"]

    params = blocks.measure_all(folder, header, netlist, vdd, fref, corner)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    details = json.loads((folder / "blocks.json").read_text())
    blocks_cpu = blocks.children_cpu()

    rows = linear.sweep(params)
    write_rows(folder / "model_rows.csv", rows)
    figures = row_figures(rows) + block_figures(params, details)

    # jitter budget, an estimate
    figures += jitter_figures(params, folder, header, netlist, vdd)

    # cold start of the logic on every channel
    lock, reason = lock_figures(params, folder / "lock")
    figures += lock

    figures += [("blocks_cpu_min", blocks_cpu / 60), ("cpu_min", blocks.children_cpu() / 60)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if reason:
        print(f"model bench failed: {reason}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    if mode == "model":
        return model_mode()
    if mode == "loop":
        return loop_bench.main(argv[2:])
    print(f"usage: cueva_model.py model|loop (not {mode!r})", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (blocks.BlockError, blocks.measure.MeasureError, linear.ModelError, phase_step.SimulationError, BenchError,
            KeyError, OSError) as error:
        print(f"model bench failed: {error!r}" if isinstance(error, KeyError) else f"model bench failed: {error}",
              file=sys.stderr)
        sys.exit(1)
