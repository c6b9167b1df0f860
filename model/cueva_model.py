#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cueva_model.py  model and loop benches of CUEVA
# ------------------------------------------------------------------------------
"""Bench `model`: block runs at the corner, the linear loop model, the jitter budget with its supply part and the
logic's cold starts.

Bench `loop` goes on from the same block runs to the transistor loop and the comparison.
"""

import csv
import json
import math
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import jitter  # noqa: E402
import linear  # noqa: E402
import logic_run  # noqa: E402
import loop_bench  # noqa: E402
import phase_step  # noqa: E402
import supply  # noqa: E402

SEARCH_CYCLES = 64
JITTER_CHANNEL = 20
ROW_FIELDS = ["n", "band", "code", "c3", "c7", "ladder_c3", "ladder_c7", "reads", "vctrl", "kvco", "icp", "bw_hz",
              "peaking_db"]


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
# Calibration ends with counts one edge either way
# ------------------------------------------------------------------------------

def search_reads(params, band, n, slack=1):
    """Every 64-cycle count that the logic can read in a served band, at 0.5 vdd and at the ladder's level."""
    level = linear.number(params, "preset", "levels_v", "0.5", positive=True)
    fitted = {search_count(params, band, n),
              math.floor(SEARCH_CYCLES * linear.f_ring(params, band, level) / (n * params["fref"]))}
    return sorted({count + step for count in fitted for step in range(-slack, slack + 1) if count + step >= 0})


def search_ends(params, n, slack=1):
    """Bands in which the search can end when each 64-cycle count reads up to `slack` edges off.

    A kept trial's count is the one that the nearer-code comparison uses, as in
    the logic. The count of a band that serves no channel is only bounded from
    above, so a comparison that the bound can't settle raises ModelError.
    """
    ends = set()

    def bound(band):
        return search_count(params, band, n) + slack

    def compare(band, here):
        if band == 31:
            ends.add(band)
            return
        above = band + 1
        if unserved(params, above):
            if max(SEARCH_CYCLES - bound(above), 0) < abs(here - SEARCH_CYCLES):
                raise linear.ModelError(f"calibration of channel N = {n} depends on band {above}, "
                                        "which was measured at the quiet levels only")
            ends.add(band)
            return
        for count in search_reads(params, above, n, slack):
            # a tie keeps the faster code
            ends.add(above if abs(count - SEARCH_CYCLES) < abs(here - SEARCH_CYCLES) else band)

    def trial(band, bit, here):
        if bit < 0:
            if here is not None:
                compare(band, here)
            else:
                for count in search_reads(params, band, n, slack):
                    compare(band, count)
            return
        code = band | 1 << bit
        if unserved(params, code):
            if bound(code) >= SEARCH_CYCLES:
                raise linear.ModelError(f"band {code} serves no channel but may count 64 at N = {n}")
            trial(band, bit - 1, here)
            return
        counts = search_reads(params, code, n, slack)
        if any(count < SEARCH_CYCLES for count in counts):
            trial(band, bit - 1, here)
        for count in counts:
            if count >= SEARCH_CYCLES:
                trial(code, bit - 1, count)

    trial(0, 4, None)
    return ends


def calibration_ends(params, n, slack=1):
    """(end states, failures) of calibration when every count reads up to `slack` edges off.

    An end state is (band, C3, C7) as the logic read them, and every failure is
    a text naming the branch. The gain counts of each band the margin check
    visits are read anew, so each visit may read them differently.
    """
    ends, failures = set(), set()

    def gain(band, moves):
        if unserved(params, band):
            failures.add(f"band {band} serves no channel")
            return
        for low, high in linear.gain_reads(params, band, n, slack):
            extension = linear.Fraction(high - low, 8)
            short_high = high + extension < (1 + linear.MARGIN) * linear.GAIN_CYCLES
            short_low = low - extension > (1 - linear.MARGIN) * linear.GAIN_CYCLES
            if not short_high and not short_low:
                try:
                    linear.trim_code(low, high)
                except linear.ModelError as error:
                    failures.add(f"band {band}: {error}")
                else:
                    ends.add((band, low, high))
                continue
            moved = band - 1 if short_high else band + 1
            if short_high and short_low or moves == 2 or not 0 <= moved <= 31:
                failures.add(f"band {band} short of margin with counts {low} and {high}")
                continue
            gain(moved, moves + 1)

    for band in search_ends(params, n, slack):
        gain(band, 0)
    return ends, failures


def reachable_bands(params, n, slack=1):
    """Bands in which calibration can end for channel n, counts up to `slack` edges off."""
    ends, _ = calibration_ends(params, n, slack)
    return sorted({band for band, _, _ in ends})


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
        ("pump_unit_ua", linear.pump_current(params, 1, 0.5 * params["vdd"]) * 1e6),
        ("pump_leak_pa", params["pump"]["leak_a"] * 1e12),
        ("pfd_reset_ps", params["pfd"]["reset_s"] * 1e12),
        ("pfd_window_early_ps", params["pfd"]["window_early_s"] * 1e12),
        ("pfd_window_late_ps", params["pfd"]["window_late_s"] * 1e12),
        ("pfd_lone_ps", max(details["pfd_window"]["lone_fall_s"]) * 1e12),
        ("div_delay_ps", params["div"]["delay_s"] * 1e12),
        ("div_fmax_ghz", params["div"]["f_max_hz"] / 1e9),
        ("div_fmax_lower", 1 if params["div"]["f_max_bound"] == "lower" else 0),
        ("filter_r_kohm", params["filter"]["r_ohm"] / 1e3),
        ("filter_c1_pf", params["filter"]["c1_f"] * 1e12),
        ("filter_c2_pf", params["filter"]["c2_f"] * 1e12),
        ("filter_fit_pct", details["filter_rms"] * 100),
        ("preset_r_ohm", params["preset"]["r_ohm"]),
    ]


def judged_bands(params, n):
    """Bands that keep the margin on the fit's counts, and every band in which calibration can end."""
    return sorted(set(linear.served_bands(params, n)) | set(reachable_bands(params, n)))


def row_figures(rows, failures=()):
    totals = linear.summary(rows)
    figures = []
    for name, value in (("bw_min", "bw_min_mhz"), ("bw_max", "bw_max_mhz"), ("peaking", "peaking_db")):
        figures += [(value, totals[value]), (f"{name}_n", totals[f"{name}_n"]),
                    (f"{name}_band", totals[f"{name}_band"]), (f"{name}_code", totals[f"{name}_code"])]
    return figures + [
        ("trim_min", min(row["code"] for row in rows)), ("trim_max", max(row["code"] for row in rows)),
        ("band_min", min(row["band"] for row in rows)), ("band_max", max(row["band"] for row in rows)),
        ("rows", len(rows)), ("trim_failures", len(failures)),
    ]


def pump_shift(params, rows):
    """(share, row) of the largest change of a row's pump current from 0.5 vdd to its locked vctrl."""
    if not rows:
        raise linear.ModelError("no rows to take the pump current of")
    middle = 0.5 * linear.number(params, "vdd", positive=True)
    shifts = []
    for row in rows:
        locked = linear.pump_current(params, row["code"], row["vctrl"])
        shifts.append((locked / linear.pump_current(params, row["code"], middle) - 1, row))
    return max(shifts, key=lambda item: abs(item[0]))


def pump_shift_figures(params, rows):
    shift, row = pump_shift(params, rows)
    print(f"model bench: pump_shift_pct {shift * 100:+.3f}% at N = {row['n']}, band {row['band']}, "
          f"code {row['code']}, vctrl {row['vctrl']:.4f} V", file=sys.stderr)
    return [("pump_shift_pct", shift * 100), ("pump_shift_n", row["n"]), ("pump_shift_vctrl_v", row["vctrl"])]


def print_worst(rows):
    totals = linear.summary(rows)
    for name, value, unit in (("bw_min", "bw_min_mhz", "MHz"), ("bw_max", "bw_max_mhz", "MHz"),
                              ("peaking", "peaking_db", "dB")):
        print(f"model bench: {value} {totals[value]:.4g} {unit} at N = {totals[f'{name}_n']}, "
              f"band {totals[f'{name}_band']}, code {totals[f'{name}_code']}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------

def jitter_bands(params, n=JITTER_CHANNEL):
    """Every band in which calibration of channel n can end, which must hold the band of the fit's own counts."""
    bands = reachable_bands(params, n)
    band = calibrated_band(params, n)
    if band not in bands:
        raise BenchError(f"calibration of N = {n} ends in band {band}, outside the reachable bands {bands}")
    return bands


def jitter_figures(params, folder, header, netlist, vdd, budget=None):
    """Figures of the jitter budget at the 5 GHz channel, worst over the bands that calibration can end in.

    Each band runs in its own folder. Every run of the budget depends on the
    band's vctrl, so none is shared between bands. The worst band's tables are
    copied to the bench folder, where the phase noise plot reads them.
    """
    budget = budget or jitter.budget
    folder = pathlib.Path(folder)
    results = {}
    for band in jitter_bands(params):
        vctrl = linear.operating_vctrl(params, band, JITTER_CHANNEL)
        print(f"model bench: jitter budget at N = {JITTER_CHANNEL}, band {band}, vctrl {vctrl:.4f} V, "
              f"{blocks.children_cpu() / 60:.2f} CPU minutes so far", file=sys.stderr, flush=True)
        try:
            result = budget(params, band, vctrl, folder / f"jitter_b{band:02d}", header, netlist, vdd, JITTER_CHANNEL)
        except jitter.JitterError as error:
            raise BenchError(f"jitter budget in band {band}: {error}") from None
        print(f"model bench: band {band}: {result['jitter_ps']:.3f} ps", file=sys.stderr)
        results[band] = (vctrl, result)

    # worst band, the slower one on a tie
    worst = max(results, key=lambda band: (results[band][1]["jitter_ps"], band))
    vctrl, result = results[worst]
    for name in ("jitter_noise.csv", "jitter_isf.csv"):
        source = folder / f"jitter_b{worst:02d}" / name
        if not source.is_file():
            raise BenchError(f"jitter budget in band {worst} left no {name}")
        shutil.copyfile(source, folder / name)
    print(f"model bench: jitter_ps {result['jitter_ps']:.3f} ps in band {worst}, the worst of bands "
          f"{', '.join(map(str, sorted(results)))}", file=sys.stderr)
    print(f"model bench: {result['note']}", file=sys.stderr)

    figures = [("jitter_ps", result["jitter_ps"]), ("jitter_band", worst), ("jitter_vctrl_v", vctrl),
               ("jitter_bands", len(results))]
    for band, (_, each) in sorted(results.items()):
        figures += [(f"jitter_b{band}_ps", each["jitter_ps"]),
                    (f"jitter_b{band}_cpu_min", (each["cpu_ring_s"] + each["cpu_noise_s"]) / 60)]
    for name, value in result.items():
        if name != "jitter_ps" and isinstance(value, (int, float)) and not isinstance(value, bool):
            figures.append((name if name.startswith("jitter_") else f"jitter_{name}", value))
    return figures


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def with_supply(parts, budget=None, part=None):
    """Jitter budget of a band with the supply's part, which each band also leaves in parts.

    The supply runs at the band's own vctrl and trim, so the jitter row's band
    carries its own supply jitter and the worst band is chosen on the sum.
    """
    budget = budget or jitter.budget
    part = part or supply.supply_part

    def combined(params, band, vctrl, folder, header, netlist, vdd, n):
        result = budget(params, band, vctrl, folder, header, netlist, vdd, n)
        try:
            parts[band] = part(params, band, vctrl, result["trim"], pathlib.Path(folder) / "supply_runs", header,
                               netlist, vdd, n)
            merged = supply.combined(result, parts[band])
        except (supply.SupplyError, KeyError) as error:
            raise BenchError(f"supply part in band {band}: {error}") from None
        each = parts[band]
        print(f"model bench: band {band}: supply sensitivity {each['sensitivity']:.3f} "
              f"(K(0) {each['static_ghz_v']:.3f} GHz/V), jitter {each['jitter_ps']:.3f} ps, "
              f"step {each['step_signed_ps']:.1f} ps at {each['step_at_ns']:.1f} ns", file=sys.stderr)
        return merged
    return combined


def supply_figures(parts, budget):
    """Supply figures from each band's part and the budget's figures.

    The step and the sensitivity are judged at their worst band, the supply
    jitter at the jitter row's band, which also gives the transfer's details.
    """
    if not parts:
        raise BenchError("no band has a supply part")
    try:
        band = budget["jitter_band"]
        total, devices = budget["jitter_ps"], budget["jitter_devices_ps"]
    except KeyError as error:
        raise BenchError(f"the jitter budget gives no {error}") from None
    if band not in parts:
        raise BenchError(f"the jitter row's band {band} has no supply part")

    # worst band, the slower one on a tie
    step = max(parts, key=lambda each: (parts[each]["step_ps"], each))
    sensitive = max(parts, key=lambda each: (abs(parts[each]["sensitivity"]), each))
    own = parts[band]
    print(f"model bench: jitter_ps {total:.3f} ps in band {band}, devices {devices:.3f} ps and jitter_supply_ps "
          f"{own['jitter_ps']:.3f} ps in quadrature, the supply part from {supply.NOISE_RMS_V * 1e3:g} mV rms "
          "of white noise on vdd", file=sys.stderr)
    print(f"model bench: supply_step_ps {parts[step]['step_ps']:.1f} ps in band {step}, supply_sensitivity "
          f"{parts[sensitive]['sensitivity']:.3f} in band {sensitive}", file=sys.stderr)

    figures = [("supply_step_ps", parts[step]["step_ps"]), ("supply_step_band", step),
               ("supply_step_at_ns", parts[step]["step_at_ns"]),
               ("supply_sensitivity", parts[sensitive]["sensitivity"]), ("supply_sensitivity_band", sensitive),
               ("supply_band", band)]
    for name in ("static_ghz_v", "k_max_ghz_v", "dfdvdd_ghz_v", "dfdvbn_ghz_v", "dfdvbp_ghz_v", "h_vbn", "h_vbp",
                 "held_ghz"):
        figures.append((f"supply_{name}", own[name]))
    for each, values in sorted(parts.items()):
        figures += [(f"supply_b{each}_sensitivity", values["sensitivity"]),
                    (f"supply_b{each}_step_ps", values["step_ps"]), (f"supply_b{each}_jitter_ps", values["jitter_ps"])]
    figures.append(("supply_cpu_min", sum(values["cpu_s"] for values in parts.values()) / 60))
    return figures


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def lock_figures(params, folder, judged, cold_start=None):
    """(figures, reason) of a cold start of the logic on every channel; reason is None when all is well.

    A channel that does not lock leaves lock_us and lock_n out, and the reason
    names it, since there is no lock time to give. judged holds the (N, band,
    code) of every row of the sweep, and a cold start that ends outside them
    fails too, because its loop was never judged.
    """
    cold_start = cold_start or logic_run.cold_start
    folder = pathlib.Path(folder)
    locked, failures, mismatches, unjudged, cpu, rows = {}, [], [], [], 0.0, []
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
        if not result["fail"] and (n, result["band"], result["trim"]) not in judged:
            unjudged.append(f"N = {n} band {result['band']} code {result['trim']}")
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
                ("lock_unjudged", len(unjudged)), ("lock_cpu_min", cpu / 60)]
    reasons = []
    if failures:
        reasons.append(f"the logic does not lock on channels N = {', '.join(map(str, failures))}, "
                       "so lock_us is not given")
    if unjudged:
        reasons.append(f"the logic ends where no row judges the loop ({', '.join(unjudged)})")
    return figures, "; ".join(reasons) or None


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

    failures = []
    rows = linear.sweep(params, lambda n: judged_bands(params, n), failures)
    write_rows(folder / "model_rows.csv", rows)
    print_worst(rows)
    for n, band, c3, c7 in failures:
        print(f"model bench: N = {n}, band {band}: counts {c3} and {c7} fail the trim rule", file=sys.stderr)
    figures = row_figures(rows, failures) + block_figures(params, details)
    figures += pump_shift_figures(params, rows)

    # jitter budget with the supply's part, an estimate
    parts = {}
    figures += jitter_figures(params, folder, header, netlist, vdd, with_supply(parts))
    figures += supply_figures(parts, dict(figures))

    # cold start of the logic on every channel
    lock, reason = lock_figures(params, folder / "lock", {(row["n"], row["band"], row["code"]) for row in rows})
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
