#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_step.py  Icarus runs of the SystemVerilog loop model
# ------------------------------------------------------------------------------
"""Phase step and free run of the CUEVA loop model in Icarus Verilog.

The parameter dict is checked and written to params.svh in the run folder,
the run settings to run.svh, and the testbench logs edge times (or other
values) to edges.txt, one "name value" line each and an end line last.
Any compile or run error, a missing file or an unparsed line raises
SimulationError.
"""

import argparse
import json
import math
import pathlib
import re
import resource
import shutil
import struct
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ROOT / "model" / "sv"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import linear  # noqa: E402
import measure  # noqa: E402

BANDS = 32
CODES = list(range(1, 32))
TICK_S = 1e-12                 # oscillator and filter time step
FLOOR_HZ = 1e6                 # lowest ring frequency of the fit
FIT_TERMS = 6                  # coefficients a band takes in params.svh, zero padded
LEVELS = {"0.3": "LOW", "0.5": "MID", "0.7": "HIGH"}
WINDOW_S = (70e-12, 110e-12)   # narrowest and widest lock window that the logic must work with
MODEL = ["cueva_osc.sv", "cueva_div.sv", "cueva_pfd.sv", "cueva_pump_filter.sv", "cueva_gate.sv", "cueva_spine.sv",
         "cueva_pll.sv"]


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter check
# ------------------------------------------------------------------------------

def _lookup(params, *path):
    return linear.lookup(params, *path, error=SimulationError)


def _real(value, name, positive=False, low=None):
    return linear.checked(value, name, low, positive, SimulationError)


def _number(params, *path, positive=False, low=None):
    return linear.number(params, *path, low=low, positive=positive, error=SimulationError)


def _series(params, *path, length, positive=False):
    values = _lookup(params, *path)
    name = ".".join(path)
    if not isinstance(values, list) or len(values) != length:
        raise SimulationError(f"{name} must be a list of {length} values")
    return [_real(value, f"{name}[{index}]", positive) for index, value in enumerate(values)]


def _ceiling(params, band):
    """Constant fit of a band that serves no channel: its least measured frequency.

    Only the quiet levels of such a band are measured, and on its rising curve
    the least of them bounds the frequency from above at every level up to
    0.7 vdd, which is the bound that the calibration model takes too.
    """
    points = _lookup(params, "ring", "points", str(band))
    if not isinstance(points, list) or not points:
        raise SimulationError(f"band {band} serves no channel and has no measured point")
    frequencies = []
    for point in points:
        if not isinstance(point, list) or len(point) != 2:
            raise SimulationError(f"point {point!r} of band {band} is not a (vctrl, f) pair")
        frequencies.append(_real(point[1], f"ring.points.{band}", positive=True))
    return min(frequencies)


def model_values(params, bands=None):
    """The values the SystemVerilog model takes, checked, as a flat dict.

    bands names the bands that must carry a fit, every band when None. A band
    left out is written as a zero fit, so the ring would run at the frequency
    floor there; a run that holds its band static needs only that band's fit.
    A band in ring.unserved without a fit runs at its least measured frequency.
    """
    needed = set(range(BANDS)) if bands is None else set(bands)
    fits = _lookup(params, "ring", "fit")
    if not isinstance(fits, dict):
        raise SimulationError("ring.fit must map each band to a list of coefficients")
    strays = set(fits) - {str(band) for band in range(BANDS)}
    if strays:
        raise SimulationError(f"ring.fit has bands outside 0 to {BANDS - 1}: {sorted(strays)}")
    unserved = _lookup(params, "ring").get("unserved", [])
    if not isinstance(unserved, list) or any(isinstance(band, bool) or band not in range(BANDS) for band in unserved):
        raise SimulationError(f"ring.unserved must list bands from 0 to {BANDS - 1}, not {unserved!r}")
    fit = []
    for band in range(BANDS):
        if band in unserved and str(band) not in fits:
            fit += [_ceiling(params, band)] + [0.0] * (FIT_TERMS - 1)
            continue
        if band not in needed and str(band) not in fits:
            fit += [0.0] * FIT_TERMS
            continue
        coefficients = _lookup(params, "ring", "fit", str(band))
        if not isinstance(coefficients, list) or not 1 <= len(coefficients) <= FIT_TERMS:
            raise SimulationError(f"ring.fit.{band} must be a list of 1 to {FIT_TERMS} coefficients")
        fit += _series(params, "ring", "fit", str(band), length=len(coefficients))
        fit += [0.0] * (FIT_TERMS - len(coefficients))

    codes, pump_levels, up, down = linear.pump_table(params, SimulationError)
    if codes != CODES:
        raise SimulationError("pump.codes must be the codes 1 to 31 in order")
    if _lookup(params, "div", "f_max_bound") not in ("measured", "lower"):
        raise SimulationError("div.f_max_bound must be measured or lower")
    levels = _lookup(params, "preset", "levels_v")
    if not isinstance(levels, dict) or set(levels) != set(LEVELS):
        raise SimulationError(f"preset.levels_v must give exactly the levels {sorted(LEVELS)}")

    values = {
        "VDD": _number(params, "vdd", positive=True),
        "FREF_HZ": _number(params, "fref", positive=True),
        "FIT_TERMS": FIT_TERMS,
        "FIT": fit,
        "PUMP_LEVELS": len(pump_levels),
        "PUMP_LEVEL_V": pump_levels,
        "UP_A": [value for row in up for value in row],
        "DN_A": [value for row in down for value in row],
        "LEAK_A": _number(params, "pump", "leak_a"),
        "RESET_S": _number(params, "pfd", "reset_s", positive=True),
        "DIV_DELAY_S": _number(params, "div", "delay_s", low=0.0),
        "DIV_F_MAX_HZ": _number(params, "div", "f_max_hz", positive=True),
        "R_OHM": _number(params, "filter", "r_ohm", positive=True),
        "C1_F": _number(params, "filter", "c1_f", positive=True),
        "C2_F": _number(params, "filter", "c2_f", positive=True),
        "PRESET_OHM": _number(params, "preset", "r_ohm", positive=True),
    }
    for key, name in LEVELS.items():
        values[f"LEVEL_{name}_V"] = _number(params, "preset", "levels_v", key, low=0.0)
    return values


# ------------------------------------------------------------------------------
# Include files
# ------------------------------------------------------------------------------

def _literal(value):
    return f"{value:.17g}"


def _words(values):
    """Packed IEEE doubles, value k in word k (least significant first)."""
    lines = [f"  64'h{struct.unpack('>Q', struct.pack('>d', value))[0]:016x}  /* {index:2d}: {value:.9g} */"
             for index, value in enumerate(values)]
    return "{ \\\n" + ", \\\n".join(reversed(lines)) + " \\\n}"


def params_header(params, tick_s=TICK_S, floor_hz=FLOOR_HZ, bands=None):
    """Text of params.svh: one macro per model value."""
    values = model_values(params, bands)
    corner = _lookup(params, "corner")
    if not isinstance(corner, str) or not re.fullmatch(r"[\w.-]+", corner):
        raise SimulationError(f"corner must be a plain name, not {corner!r}")
    values["TICK_S"] = _real(tick_s, "tick_s", positive=True)
    values["FLOOR_HZ"] = _real(floor_hz, "floor_hz", positive=True)
    lines = ["// ------------------------------------------------------------------------------",
             f"// params.svh  CUEVA model values at corner {corner}",
             "// ------------------------------------------------------------------------------",
             "`ifndef CUEVA_PARAMS_SVH", "`define CUEVA_PARAMS_SVH", ""]
    for name, value in values.items():
        text = _words(value) if isinstance(value, list) else _literal(value)
        lines.append(f"`define CUEVA_{name:<14} {text}")
    lines += ["", "`endif", ""]
    return "\n".join(lines)


def run_header(settings):
    """Text of run.svh: one RUN_ macro per testbench setting."""
    lines = ["// ------------------------------------------------------------------------------",
             "// run.svh  testbench settings of one model run",
             "// ------------------------------------------------------------------------------"]
    for name, value in settings.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SimulationError(f"run setting {name} is not a number: {value!r}")
        text = str(value) if isinstance(value, int) else _literal(_real(value, name))
        lines.append(f"`define RUN_{name.upper():<12} {text}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def read_log(path):
    """{name: [values]} from the testbench log, which must end with its end line."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"can't read {path}: {error}") from None
    log, ended = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if ended or len(words) != 2:
            raise SimulationError(f"{path}:{number}: unparsed line {line[:60]!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if math.isnan(value) or math.isinf(value):
            raise SimulationError(f"{path}:{number}: nan or inf")
        if words[0] == "end":
            ended = True
        else:
            log.setdefault(words[0], []).append(value)
    if not ended:
        raise SimulationError(f"{path} has no end line, so the run stopped early")
    return log


def simulate(params, top, sources, settings, folder, tick_s=TICK_S, bands=None):
    """Compile and run one testbench in folder and return its log and CPU seconds."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.svh").write_text(params_header(params, tick_s, bands=bands))
    (folder / "run.svh").write_text(run_header(settings))
    for name in ("model.vvp", "edges.txt"):
        (folder / name).unlink(missing_ok=True)
    files = [str((SOURCES / name).resolve()) for name in MODEL]
    files += [str(pathlib.Path(source).resolve()) for source in sources]
    for source in files:
        if not pathlib.Path(source).is_file():
            raise SimulationError(f"no source {source}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(SOURCES), "-s", top, "-o", "model.vvp"] + files,
                                 cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise SimulationError(f"iverilog failed (exit {compile_run.returncode}): "
                              f"{(compile_run.stdout + compile_run.stderr).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    text = run.stdout + run.stderr
    bad = [line for line in text.splitlines()
           if "error" in line.lower() or "fatal" in line.lower() or "warning" in line.lower()]
    if run.returncode != 0 or bad:
        raise SimulationError(f"vvp failed (exit {run.returncode}): {bad[:2] or text.strip()[-400:]}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return read_log(folder / "edges.txt"), cpu


def window(params):
    """The PFD's lock window measured at the parameters' corner."""
    return _number(params, "pfd", "window_s", positive=True)


def _code(value, name, bits):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << bits:
        raise SimulationError(f"{name} must be a whole number from 0 to {(1 << bits) - 1}, not {value!r}")
    return value


def phase_step(params, n, band, code, vctrl0, step_s, stop_s, folder, only_band=False):
    """(reference edge, feedback edge minus reference edge) of a phase step from presets.

    vctrl and the R-C1 node start at vctrl0 with the codes static and en high,
    and the reference starts step_s after the first feedback edge. With
    only_band, the band's own fit is the only one required.
    """
    if isinstance(n, bool) or not isinstance(n, int) or not 10 <= n <= 20:
        raise SimulationError(f"the ratio must be a whole number from 10 to 20, not {n!r}")
    settings = {
        "band": _code(band, "band", 5),
        "code": _code(code, "code", 5),
        "p": n // 2,
        "s": n % 2,
        "start_v": _real(vctrl0, "vctrl0", low=0.0),
        "step_s": _real(step_s, "step_s", low=0.0),
        "stop_s": _real(stop_s, "stop_s", positive=True),
        "window_s": window(params),
    }
    edges, _ = simulate(params, "cueva_pll_tb", [SOURCES / "cueva_pll_tb.sv"], settings, folder,
                        bands=[band] if only_band else None)
    if "ref" not in edges or "fb" not in edges:
        raise SimulationError(f"the run in {folder} logged no reference or no feedback edge")
    try:
        return measure.phase_errors(edges["ref"], edges["fb"], 1 / params["fref"])
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None


def free_run(params, band, vctrl, stop_s, folder):
    """Rising ring edges at a fixed vctrl and band."""
    settings = {"band": _code(band, "band", 5), "vctrl_v": _real(vctrl, "vctrl"),
                "stop_s": _real(stop_s, "stop_s", positive=True)}
    edges, _ = simulate(params, "cueva_osc_tb", [SOURCES / "cueva_osc_tb.sv"], settings, folder)
    if "clk" not in edges:
        raise SimulationError(f"the run in {folder} logged no ring edge")
    return edges["clk"]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Phase step of the CUEVA loop model in Icarus.")
    parser.add_argument("params", help="parameter dict (JSON)")
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="preset of vctrl and the R-C1 node, V")
    parser.add_argument("--step-ps", type=float, default=100.0)
    parser.add_argument("--stop-us", type=float, default=0.4)
    parser.add_argument("--out", required=True, help="run folder")
    options = parser.parse_args()

    params = json.loads(pathlib.Path(options.params).read_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = phase_step(params, options.n, options.band, options.code, options.vctrl,
                        options.step_ps * 1e-12, options.stop_us * 1e-6, options.out)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(pathlib.Path(options.out) / "phase_error.csv", "w") as handle:
        handle.write("time_s,error_s\n")
        for moment, error in errors:
            handle.write(f"{moment:.6e},{error:.6e}\n")
    print(f"first_error_ps = {errors[0][1] * 1e12:.6g}")
    print(f"last_error_ps = {errors[-1][1] * 1e12:.6g}")
    print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"phase step failed: {error}", file=sys.stderr)
        sys.exit(1)
