#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump_offset.py  static phase offset of the PFD and pump
# ------------------------------------------------------------------------------
"""Net charge per reference cycle against the input offset, and its zero.

The PFD and pump run with vctrl held at each level. The replica and filter,
which load vctrl in the loop, sit on a second source at the same level, so
their current is measured apart and added to the pump's for the loaded zero.
"""

import argparse
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import pump  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["pfd", "pump", "filter", "replica"]

# locked points of the whole closed loop at the 5 GHz channel (trim, vctrl)
LOCKED = {"tt": (15, 0.369113), "ss": (16, 0.336487), "ff": (17, 0.37146)}

OFFSETS_PS = [-8, -4, 0, 4, 8, 12, 16]
SETTLE_CYCLES = 2


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossing(points):
    """Offset where charge first changes sign, by straight lines between neighbouring points."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise measure.MeasureError("two or more points are needed")
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y0 == 0:
            return x0
        if y0 < 0 < y1:
            return x0 + (x1 - x0) * -y0 / (y1 - y0)
        if y0 > 0 > y1:
            raise measure.MeasureError(f"the charge falls between {x0:.3g} and {x1:.3g}: a swapped sign")
    if ordered[-1][1] == 0:
        return ordered[-1][0]
    raise measure.MeasureError(f"the charge does not cross zero between {ordered[0][0]:.3g} and {ordered[-1][0]:.3g}")


def side_gains(points):
    """(slope below zero offset, slope above), least squares on each side with the zero point."""
    below = [(x, y) for x, y in points if x <= pump.OFFSET_SLACK]
    above = [(x, y) for x, y in points if x >= -pump.OFFSET_SLACK]
    return pump.line(below)[0], pump.line(above)[0]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def currents(sim, code, levels, vdd):
    """{vctrl: (source, sink, idle, load, buffer, regulator)} from operating points.

    source and sink are the pump's currents with up or dn held on, idle its
    current with both off, load what the replica and filter draw. buffer is
    the idle node less vctrl and regulator the replica drain less vctrl, both
    with the switches off.
    """
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        f"xpump up upb dn dnb {pump.code_nodes(code, 5)} vctrl vdd 0 pump",
        f"Vctl vctrl 0 {levels[0]:.6f}",
        "xfilt vload 0 0 0 vdd 0 filter",
        "xrep vload vbn vbp vdd 0 replica",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}",
        f"Vload vload 0 {levels[0]:.6f}",
        ".control",
    ]
    states = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
    for level in levels:
        lines += [f"alter vctl dc={level:.6f}", f"alter vload dc={level:.6f}"]
        for state, (up, dn) in states.items():
            lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                      f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * (1 - dn)}",
                      "op", f"echo {level:.6f} {state} $&i(vctl) $&i(vload) $&v(xpump.idle) $&v(xpump.rep) >> currents.txt"]
    lines.append(".endc")
    sim.run(f"currents_c{code:02d}", "\n".join(lines), ["currents.txt"])
    values = {}
    for number, text in enumerate((sim.folder / "currents.txt").read_text().splitlines(), 1):
        words = text.split()
        try:
            values[(round(float(words[0]), 6), words[1])] = tuple(float(word) for word in words[2:6])
        except (IndexError, ValueError):
            raise BenchError(f"currents.txt:{number}: can't read {text!r}") from None
    found = {}
    for level in levels:
        key = round(level, 6)
        if any((key, state) not in values for state in states):
            raise BenchError(f"currents.txt lacks a state at {level:.4f} V")
        idle, load, buffer, regulator = values[(key, "idle")]
        found[level] = (values[(key, "up")][0] - idle, idle - values[(key, "dn")][0], idle, -load,
                        buffer - level, regulator - level)
    return found


def charge_run(sim, name, code, level, offsets_ps, vdd, fref):
    """(pin offset, pump charge, load charge) per cycle, vctrl and the loads held at level."""
    period = 1 / fref
    delays = [0.0] * SETTLE_CYCLES + [offset * 1e-12 for offset in offsets_ps]
    stop = pump.FIRST_EDGE + len(delays) * period
    lines = pump.pfd_lines(code, pump.clock_pwl([0.0] * len(delays), vdd, period),
                           pump.clock_pwl(delays, vdd, period))
    lines += [
        f"Vctl vctrl 0 {level:.6f}",
        "xfilt vload 0 0 0 vdd 0 filter",
        "xrep vload vbn vbp vdd 0 replica",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}",
        f"Vload vload 0 {level:.6f}",
        pump.preset({"xfilt.zero": level} | pump.PFD_IDLE | pump.PFD_STACKS | pump.FILTER_STACKS),
        f".option {pump.PUMP_OPTIONS}",
        f".tran 1p {stop:.6g} 0 {pump.PUMP_STEP:.4g}",
        ".control", "run", "wrdata charge.txt v(ref) v(fb) i(vctl) i(vload) v(up) v(dn)", ".endc",
    ]
    sim.run(name, "\n".join(lines), ["charge.txt"])
    table = measure.read_wrdata(sim.folder / "charge.txt", ["ref", "fb", "current", "load", "up", "dn"])
    errors, edges = pump.charge_windows(table, vdd, period, len(delays), SETTLE_CYCLES, name)
    charges = pump.charges(table["time"], table["current"], edges, period)
    loads = pump.charges(table["time"], table["load"], edges, period)
    return [(offset, charge, load) for (_, offset), charge, load in zip(errors, charges, loads)]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def setup(corner_name, out):
    corner = pump.local_corner(corner_name)
    folder = pathlib.Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    header = folder / "header.spice"
    header.write_text(pump.local_header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in CELLS))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    sim = pump.Simulator(folder, header, netlist, environment)
    return sim, corner["vdd"], corner["params"]["fref"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, action="append",
                        help="trim code, repeatable (default: the loop's locked code at the corner)")
    parser.add_argument("--vctrl", type=float, action="append",
                        help="vctrl in V, repeatable (default: the loop's locked level at the corner)")
    parser.add_argument("--level", type=float, action="append", help="vctrl as a share of vdd, repeatable")
    parser.add_argument("--out", help="run folder (default: build/pump_offset/CORNER)")
    options = parser.parse_args()

    sim, vdd, fref = setup(options.corner, options.out or ROOT / "build/pump_offset" / options.corner)
    code_default, vctrl_default = LOCKED[options.corner]
    codes = options.code or [code_default]
    levels = list(options.vctrl or []) + [share * vdd for share in options.level or []]
    levels = levels or [vctrl_default]

    results = []
    for code in codes:
        dc = currents(sim, code, levels, vdd)
        for level in levels:
            name = f"charge_c{code:02d}_v{round(level * 1e4):04d}"
            points = charge_run(sim, name, code, level, OFFSETS_PS, vdd, fref)
            alone = [(offset, charge) for offset, charge, _ in points]
            loaded = [(offset, charge + load) for offset, charge, load in points]
            below, above = side_gains(alone)
            source, sink, idle, load, buffer, regulator = dc[level]
            result = {
                "code": code, "vctrl": level, "zero_offset_ps": crossing(alone) * 1e12,
                "loaded_offset_ps": crossing(loaded) * 1e12, "charge_p0_fc": alone[OFFSETS_PS.index(0)][1] * 1e15,
                "gain_below_ua": below * 1e6, "gain_above_ua": above * 1e6,
                "source_ua": source * 1e6, "sink_ua": sink * 1e6,
                "dc_mismatch_pct": (source - sink) / ((source + sink) / 2) * 100,
                "idle_na": idle * 1e9, "load_na": load * 1e9,
                "buffer_mv": buffer * 1e3, "regulator_mv": regulator * 1e3,
                "points": [[offset * 1e12, charge * 1e15, load * 1e15] for offset, charge, load in points],
            }
            results.append(result)
            print(f"code {code:2d} vctrl {level:.4f} V: zero {result['zero_offset_ps']:+.3f} ps, "
                  f"loaded {result['loaded_offset_ps']:+.3f} ps, gain {result['gain_below_ua']:.3f} "
                  f"and {result['gain_above_ua']:.3f} uA, dc source {source * 1e6:.4f} sink {sink * 1e6:.4f} uA "
                  f"({result['dc_mismatch_pct']:+.2f}%), buffer {buffer * 1e3:+.2f} mV, regulator {regulator * 1e3:+.2f} mV, "
                  f"idle {idle * 1e9:+.3f} nA, load {load * 1e9:+.3f} nA",
                  flush=True)
    cpu = sum(sim.cpu.values()) / 60
    (sim.folder / "offset.json").write_text(json.dumps({"corner": options.corner, "results": results,
                                                         "cpu_s": sim.cpu}, indent=1) + "\n")
    print(f"cpu_min = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pump.BenchError, measure.MeasureError) as error:
        print(f"pump offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
