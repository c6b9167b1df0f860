#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  open-loop presets, then the closed loop on transistors
# ------------------------------------------------------------------------------
"""Closed-loop bench of CUEVA at one corner.

Under signoff the models, corner and leaf cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (make loop), the same corner is built from the
limits file and blocks/, and --standin swaps leaves for their behavioural
stand-ins in benches/standins/.
"""

import argparse
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
import blocks  # noqa: E402
import linear  # noqa: E402
import logic_run  # noqa: E402
import measure  # noqa: E402
import phase_step  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["pfd", "pump", "filter", "replica", "ring", "d2s", "presc", "counter"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# loop settings
CHANNEL = {"p": 10, "s": 0}
TARGET_ERROR = 0.1e-2          # open-loop frequency error allowed at the preset
TRIM_K = linear.TRIM_K         # trim rule: code = round(K / (C7 - C3))
GAIN_CYCLES = 128              # reference cycles of each gain count
SEARCH_CYCLES = 64             # reference cycles of each band search count
STEP_PS = 100.0                # reference lags the first feedback edge by this
LOCK_BAND = 2e-12              # about the static offset
LOCK_CYCLES = 12
POWER_CYCLES = 10
# A resumed run does not keep the time points of an uninterrupted one, and at ff the closed loop
# stalled with "Timestep too small" after a resume. A stalled loop is run again from the start with
# its checkpoints at another point of the reference period.
CHECK_PHASES = (0.5, 0.3, 0.7)
CHECK_CYCLES = 10              # transistor cycles of the two-run form
SETTLE_STANDINS = ["ring", "presc", "counter"]
SOURCE_OHMS = 200              # reference driver impedance
# The reference and enable pins are driven through SOURCE_OHMS into a capacitance that gives the
# driver a time constant of DRIVER_STEPS steps of the run. Into the bare pin (about 0.07 ps) the
# trapezoidal rule rang on the node after every edge, and the ff loop stalled there with "Timestep
# too small" on node ref.
DRIVER_STEPS = 1
EDGE = 20e-12                  # reference and enable edges
RELEASE = 6e-9                 # enable rises here, once the ring and the converter's self-bias have settled
FIRST_AFTER = 0.3e-9           # the step follows the first feedback edge this long after the release
ALIGN_MARGIN = 1e-9            # of the alignment run past one feedback period
SEARCH_RUN = (8e-9, 5e-9)      # open-loop run length and the start of its measurement
TOP_LEVEL = 0.75               # share of vdd at the ring's top, the highest level of the block runs
FINAL_RUN = (16e-9, 6e-9)      # the same with the dividers
STEPS_PER_CYCLE = 50           # of the output frequency, in every run
# The step is also held to 4 ps, the 5 GHz value. At 2.5 GHz, 50 steps a cycle (8 ps) aborted with
# "Timestep too small" at the replica's vref at tt, ss and ff, and 4 ps locked at every corner.
MAX_STEP = 4e-12
LOOP_VECTORS = "v(ref) v(fb) v(vctrl) i(vdd) v(clk)"

# supply step after lock
SUPPLY_RAMP = 1e-9
# The ramp begins this long after the first reference edge past the checkpoint that shows lock, so
# it lies between the PFD's pulses and after the pause at every checkpoint phase.
SUPPLY_DELAY = 1e-9
# The run after a supply step is not ended at the first lock, because the lock rule can show lock on
# the broad extremum of the response, where the error moves less than 0.36 ps a cycle.
STEP_CYCLES = 40               # reference cycles after the step

# calibration by the logic
BANDS = 32
PRESET_LEVELS = {0: 0.5, 1: 0.3, 2: 0.7}   # lvl output of the logic, share of vdd
# A calibration counts at most 12 distinct (band, level) windows (5 trials, the next slower code, and
# two levels in each of three bands), and each rerun measures at least one more of them.
CAL_RERUNS = 12


class BenchError(Exception):
    pass


class StallError(BenchError):
    pass


# ------------------------------------------------------------------------------
# Corner and netlist
# ------------------------------------------------------------------------------

def local_corner(name):
    limits = tomllib.loads((ROOT / "signoff/cueva.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise BenchError(f"no corner {name} in the limits file")


def local_header(corner):
    lines = [f"* {corner['name']}",
             f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/{MODELS[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def local_netlist(standins):
    text = []
    for leaf in LEAVES:
        path = ROOT / ("benches/standins" if leaf in standins else "blocks") / f"{leaf}.sp"
        text.append(path.read_text())
    return "\n".join(text)


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class Simulator:
    total_cpu = 0.0            # every run of every simulator in this bench, seconds
    start_retries = 0          # decks run again with the reference as a nodeset

    def __init__(self, folder, header, netlist, environment, vdd, target, tspc=True):
        self.folder = folder
        self.target = target
        self.step = min(1 / (STEPS_PER_CYCLE * target), MAX_STEP)
        self.tspc = tspc
        self.header = header
        self.netlist = netlist
        self.environment = environment
        self.vdd = vdd
        self.cpu = {}
        self.reference = None

    def reference_start(self, prefix):
        """.ic term of the replica's reference, or nothing for a stand-in replica without one."""
        if self.reference is None:
            text = pathlib.Path(self.netlist).read_text()
            replica = re.search(r"^\.subckt replica\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
            has_reference = replica and re.search(rf"\b{measure.REFERENCE_NODES[0]}\b", replica.group(1))
            self.reference = measure.reference_start(self.folder, self.header, self.netlist, self.vdd,
                                                     environment=self.environment) if has_reference else ""
        return self.reference.replace("v(xrep.", f"v({prefix}xrep.") if self.reference else ""

    def deck(self, name, body, paused=False, held=True):
        length = re.search(r"^\.tran\s+\S+\s+(\S+)", body, re.MULTILINE)
        print(f"loop bench: {name}, {'at most ' if paused else ''}"
              f"{float(length.group(1)) * 1e9 if length else 0:.1f} ns simulated, "
              f"{Simulator.total_cpu / 60:.1f} CPU minutes so far", file=sys.stderr, flush=True)
        deck = self.folder / f"{name}.sp"
        prefix = "xtop." if re.search(r"^xtop ", body, re.MULTILINE) else ""
        start = self.reference_start(prefix) if re.search(r"^x(top|rep) ", body, re.MULTILINE) else ""
        body = f"{body}\n{'.ic' if held else '.nodeset'} {start}" if start else body
        deck.write_text(f"* CUEVA loop bench: {name}\n.include {self.header}\n.include {self.netlist}\n"
                        f".include {ROOT / 'blocks/cueva.sp'}\n{body}\n.end\n")
        return deck

    def account(self, name, before):
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        Simulator.total_cpu += self.cpu[name]

    def run(self, name, body, outputs):
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        try:
            self.run_once(name, body, held=True)
        except StallError as error:
            if "initial timepoint" not in str(error):
                raise

            # Held at the reference's levels, Newton can settle on a nonphysical point (hundreds of
            # amperes from vdd, seen at ss, band 11, vctrl 0.4655 V), so the deck is run once more
            # with those levels as a nodeset, which only starts the iteration there.
            Simulator.start_retries += 1
            self.run_once(f"{name}_nodeset", body, held=False)
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name} wrote no {output}; see {self.folder / name}.log")

    def run_once(self, name, body, held):
        deck = self.deck(name, body, held=held)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                  stdout=handle, stderr=subprocess.STDOUT)
        self.account(name, before)
        failures(log.read_text(errors="replace"), done.returncode, name, log)

    def run_until(self, name, body, output, vectors, names, first, judge):
        """Transient paused at checkpoints, from `first` on, until judge(table) gives no next one.

        The run goes on to its .tran stop when judge keeps asking for a later
        checkpoint. The deck must hold the run clock v(tick) of loop_body, so
        that a pause moves no time point and each segment is the start of the
        batch run. Commands that the judge leaves in its list `commands` (an
        alter) are sent before the run resumes. Returns the table at the end.
        """
        deck = self.deck(name, body, paused=True)
        log = self.folder / f"{name}.log"
        stop = float(re.search(r"^\.tran\s+\S+\s+(\S+)", body, re.MULTILINE).group(1))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            ngspice = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, env=self.environment,
                                       stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, bufsize=1)

            def send(command):
                ngspice.stdin.write(f"{command}\necho {SEGMENT_MARK}\n")
                ngspice.stdin.flush()
                for line in ngspice.stdout:
                    handle.write(line)
                    if line.strip() == SEGMENT_MARK:
                        return
                raise BenchError(f"ngspice ended during '{command}' in {name}; see {log}")

            try:
                send("set noaskquit")
                checkpoint, started = first, False
                while True:
                    last = checkpoint is None or checkpoint >= stop
                    send("delete all")
                    if not last:
                        send(f"stop when v(tick) > {checkpoint:.6e}")
                    send("resume" if started else "run")
                    started = True
                    (self.folder / output).unlink(missing_ok=True)
                    send(f"wrdata {output} {vectors}")
                    handle.flush()
                    failures(log.read_text(errors="replace"), 0, name, log)
                    if not (self.folder / output).is_file():
                        raise BenchError(f"{name} wrote no {output}; see {log}")
                    table = measure.read_wrdata(self.folder / output, names)
                    reached = stop if last else checkpoint
                    if table["time"][-1] < reached * (1 - 1e-9):
                        raise BenchError(f"{name} ended at {table['time'][-1]:.4e} s, short of {reached:.4e} s; "
                                         f"see {log}")
                    if last:
                        break
                    checkpoint = judge(table)
                    if checkpoint is None:
                        break
                    for command in getattr(judge, "commands", []):
                        send(command)
                    if hasattr(judge, "commands"):
                        judge.commands.clear()
                ngspice.stdin.write("quit\n")
                ngspice.stdin.close()
                handle.write(ngspice.stdout.read())
            except BaseException:
                ngspice.kill()
                raise
            finally:
                code = ngspice.wait()
                self.account(name, before)
        failures(log.read_text(errors="replace"), code, name, log)
        return table


SEGMENT_MARK = "@@segment-done"


def failures(text, code, name, log):
    """Raise on a failed ngspice exit or any error line of its log.

    At a checkpoint ngspice reports the pause on a doAnalyses line, and that
    line can repeat an old message of a time step that was cut and retried, so
    a doAnalyses line right after "condition met: stop" is the pause itself.
    """
    lines = text.splitlines()
    bad = [line for number, line in enumerate(lines)
           if line.lstrip().startswith(("Error", "ERROR", "error:")) or "Timestep too small" in line
           or "simulation(s) aborted" in line
           or "doAnalyses: " in line and not (number and "condition met: stop" in lines[number - 1])]
    if code != 0 or bad:
        kind = StallError if any("Timestep too small" in line for line in bad) else BenchError
        raise kind(f"ngspice failed in {name} (exit {code}): {bad[:2]}; see {log}")


def code_nodes(value, bits):
    return " ".join("vdd" if value >> bit & 1 else "0" for bit in reversed(range(bits)))


def oscillator_body(vctrl, band, stop, step, divider, tspc=True):
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vctl vctrl 0 {vctrl:.6f}",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {code_nodes(band, 5)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}",
    ]
    if divider:
        p = CHANNEL["p"]
        lines += [
            "xpresc clk mc q vdd 0 presc",
            f"xcount q {code_nodes(p, 4)} {code_nodes(CHANNEL['s'], 1)} mc fb vdd 0 counter",
            "Cmc mc 0 {cwire}", "Cq q 0 {cwire}", "Cfb fb 0 {cwire}",
        ]
    else:
        lines += ["Cload clk 0 1f"]
    saved = "v(op)-v(on) v(vbn) v(fb)" if divider else "v(op)-v(on) v(vbn)"
    start = f"v(clk)=0 v(xpresc.a)={{vdd}} v(xpresc.b)=0" if divider and tspc else ""
    lines += [
        f".ic v(op)={{vdd/2+0.05}} v(on)={{vdd/2-0.05}} {start}",
        ".option method=trap",
        f".tran 1p {stop:.4g} 0 {step:.4g}",
        ".control", "run", f"wrdata osc.txt {saved}", ".endc",
    ]
    return "\n".join(lines)


def ring_frequency(folder, settle, divider=False):
    """Ring frequency, mean vbn over the same edges, and the table."""
    names = ["diff", "vbn", "fb"] if divider else ["diff", "vbn"]
    table = measure.read_wrdata(folder / "osc.txt", names)
    edges = [edge for edge in measure.crossings(table["time"], table["diff"], 0.0, "rise") if edge >= settle]
    vbn = measure.average(table["time"], table["vbn"], edges[0], edges[-1]) if len(edges) > 1 else None
    return measure.frequency(edges), vbn, table


# ------------------------------------------------------------------------------
# Calibration by the logic
# ------------------------------------------------------------------------------

def band_fit(points, vdd):
    """[c0, ...] of f = sum c_k x^k, x = v / vdd - 0.5, through one to three (vctrl, f) points.

    One point gives a constant, two a line and three a quadratic.
    """
    if not 1 <= len(points) <= 3:
        raise BenchError(f"a band fit takes one to three points, not {len(points)}")
    offsets = [v / vdd - 0.5 for v, _ in points]
    if len(set(offsets)) != len(offsets):
        raise BenchError(f"two points of a band share a control voltage: {points}")
    matrix = [[x ** k for k in range(len(points))] for x in offsets]
    return linear.solve(matrix, [f for _, f in points], BenchError, "the band's points")


def guessed_band(band, middles, target):
    """Mid-window frequency of a band not measured yet, from those that are (band: frequency).

    The period is taken to grow linearly with the code, through the nearest
    measured band on either side, or the two nearest on the one side that
    has any. One measured band gives its own frequency, none the target.
    """
    if not middles:
        return target
    faster = sorted((code for code in middles if code < band), reverse=True)
    slower = sorted(code for code in middles if code > band)
    pair = [faster[0], slower[0]] if faster and slower else (faster or slower)[:2]
    if len(pair) == 1:
        return middles[pair[0]]
    first, second = pair
    period = 1 / middles[first] + (band - first) * (1 / middles[second] - 1 / middles[first]) / (second - first)
    return 1 / period if period > 0 else middles[first]


def calibration_ring(measured, vdd, target):
    """Ring parameters of the calibration run from the points measured so far.

    measured maps (band, share of vdd) to a transistor frequency. A band with
    points is fitted through them, and any other band runs at a constant
    guess. A guess only steers which points the next run asks for, since the
    run that ends the calibration counts measured points alone.
    """
    points = {}
    for (band, level), frequency in sorted(measured.items()):
        points.setdefault(band, []).append([level * vdd, frequency])
    fits = {band: band_fit(band_points, vdd) for band, band_points in points.items()}
    middles = {band: linear.f_ring({"vdd": vdd, "ring": {"fit": {str(band): fit}}}, band, vdd / 2)
               for band, fit in fits.items()}
    ring = {"points": {str(band): band_points for band, band_points in points.items()}, "fit": {}}
    for band in range(BANDS):
        ring["fit"][str(band)] = list(fits[band]) if band in fits else [guessed_band(band, middles, target)]
    return ring


def window_points(windows):
    """(band, share of vdd) of each count window, in order, each once."""
    used = []
    for window in windows:
        try:
            band, level = window["band"], PRESET_LEVELS[window["lvl"]]
        except (KeyError, TypeError):
            raise BenchError(f"count window {window!r} has no band or a preset level outside 00, 01 and 10") from None
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise BenchError(f"count window {window!r} has no band code")
        if (band, level) not in used:
            used.append((band, level))
    return used


def logic_calibration(point, support, n, folder, vdd, target, cold_start, reruns=CAL_RERUNS):
    """The logic's calibration on a ring of transistor points, measured as its count windows ask for them.

    point(band, level) measures one point. Each run goes to the release of
    the loop. Its windows up to the first one on a point not measured yet
    all lie on measured points, so they are those of the final run, and that
    point and the run's other new points of the same band (the gain pair) are
    measured before the next run. The windows after it may follow a guess,
    and their points are left alone. The run that asks for no new point is
    the result. Returns (result of that run, points, runs, CPU seconds of the
    runs).
    """
    measured, runs, cpu = {}, 0, 0.0
    for attempt in range(reruns + 1):
        params = dict(support, ring=calibration_ring(measured, vdd, target))
        result = cold_start(params, n, pathlib.Path(folder) / f"run{attempt:02d}", until="release")
        runs += 1
        cpu += result["cpu_s"]
        used = window_points(result["windows"])
        missing = [key for key in used if key not in measured]
        if not missing:
            if not used:
                raise BenchError(f"the logic's calibration run {attempt} made no count window")
            if result["fail"] or result.get("release_s") is None:
                raise BenchError(f"the logic's calibration fails on the measured points "
                                 f"(band {result['band']}, counts {result['c3']} and {result['c7']}, "
                                 f"{len(used)} windows)")
            return result, measured, runs, cpu
        for band, level in missing:
            if band == missing[0][0]:
                measured[(band, level)] = point(band, level)
    raise BenchError(f"the logic's calibration still asked for new points after {reruns} reruns")


def expected_calibration(count):
    """(band, trim, (c3, c7)) of the calibration rule, from count(band, level, cycles)."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if count(trial, 0.5, SEARCH_CYCLES) >= SEARCH_CYCLES:
            band = trial
    if count(band, 0.5, SEARCH_CYCLES) < SEARCH_CYCLES:
        raise BenchError("band 0 runs below the target at mid window")
    if band < 31 and (abs(count(band + 1, 0.5, SEARCH_CYCLES) - SEARCH_CYCLES)
                      < abs(count(band, 0.5, SEARCH_CYCLES) - SEARCH_CYCLES)):
        band += 1

    # gain counts, with up to two band moves for the 10% margin, and the trim code
    for moves in range(3):
        c3, c7 = count(band, 0.3, GAIN_CYCLES), count(band, 0.7, GAIN_CYCLES)
        low, high = c3 - (c7 - c3) / 8, c7 + (c7 - c3) / 8
        short_high, short_low = high < 1.1 * GAIN_CYCLES, low > 0.9 * GAIN_CYCLES
        if not (short_high or short_low):
            break
        if short_high and short_low or moves == 2 or not 0 <= band + (1 if short_low else -1) <= 31:
            raise BenchError(f"band {band} leaves less than 10% margin (counts {c3}, {c7}): calibration fails")
        band += 1 if short_low else -1
    if c7 <= c3:
        raise BenchError(f"gain counts {c3} at 0.3 vdd and {c7} at 0.7 vdd: the trim rule fails")
    trim = (2 * TRIM_K + c7 - c3) // (2 * (c7 - c3))     # round half up
    if not 1 <= trim <= 31:
        raise BenchError(f"trim code {trim} from counts {c3} and {c7} lies outside 1 to 31")
    return band, trim, (c3, c7)


def support_blocks(sim, corner):
    """Block parameters of the calibration run, from this bench's own block runs.

    The ring is left out, since the calibration fits its own. The divider is
    tried from F_MAX_REACH times the ring's top down, and that top is one
    open-loop run of band 0 at the highest level of the block runs, at half
    this bench's step, instead of a run of every level of the band.
    """
    n = 2 * CHANNEL["p"] + CHANNEL["s"]
    fref = sim.target / n
    vdd = sim.vdd
    sim.run("open_top", oscillator_body(TOP_LEVEL * vdd, 0, SEARCH_RUN[0], sim.step / 2, False), ["osc.txt"])
    top, _, _ = ring_frequency(sim.folder, SEARCH_RUN[1])
    folder = sim.folder / "support"
    folder.mkdir(exist_ok=True)
    os.environ.update(sim.environment)
    before = blocks.children_cpu()
    try:
        block_sim = blocks.Simulator(folder, sim.header, sim.netlist)
        pump, _ = blocks.measure_pump(block_sim, vdd)
        pfd, _ = blocks.measure_pfd(block_sim, vdd, fref)
        div, _, tried = blocks.measure_divider(block_sim, vdd, fref, top)
        filter_values, leak, _ = blocks.measure_filter(block_sim, vdd)
        preset, _ = blocks.measure_preset(block_sim, vdd)
        temperature = blocks.header_temperature(sim.header)
    except blocks.BlockError as error:
        raise BenchError(f"block runs for the calibration: {error}") from None
    Simulator.total_cpu += blocks.children_cpu() - before
    pump["leak_a"] = leak
    (folder / "support.json").write_text(json.dumps({"top_hz": top, "div_tried": [
        {"f_hz": frequency, "counts": counts, "right": right} for frequency, counts, right in tried]}, indent=1) + "\n")
    return {"corner": corner, "vdd": vdd, "fref": fref, "temp": temperature,
            "pump": pump, "pfd": pfd, "div": div, "filter": filter_values, "preset": preset}


# ------------------------------------------------------------------------------
# Open-loop presets
# ------------------------------------------------------------------------------

def presets(sim, target, log, support, cold_start=None):
    vdd = sim.vdd
    measured, bias = {}, {}

    def oscillate(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in measured:
            name = f"open_b{band:02d}_v{int(round(vctrl * 1e4)):04d}"
            sim.run(name, oscillator_body(vctrl, band, SEARCH_RUN[0], sim.step, False), ["osc.txt"])
            frequency, vbn, _ = ring_frequency(sim.folder, SEARCH_RUN[1])
            measured[key] = frequency
            bias[key] = vbn
            log.append({"run": name, "band": band, "vctrl": vctrl, "f_hz": frequency, "vbn": vbn})
        return measured[key]

    def count(band, level, cycles):
        return int(cycles * oscillate(band, level * vdd) / target)

    # band and trim code from the logic
    # The calibration run takes the ring from this bench's open-loop transistor points, vdd and fref
    # from the corner, and the preset, filter, divider, pump and PFD from support_blocks(). The pump
    # and the PFD are held off until release, where the run ends.
    n = 2 * CHANNEL["p"] + CHANNEL["s"]
    calibration, cal_points, runs, cal_cpu = logic_calibration(
        lambda band, level: oscillate(band, level * vdd), support, n, sim.folder / "calibration", vdd, target,
        cold_start or logic_run.cold_start)
    Simulator.total_cpu += cal_cpu
    band, trim, c3, c7 = (calibration[key] for key in ("band", "trim", "c3", "c7"))
    logic_log = {"runs": runs, "cpu_s": cal_cpu, "points": len(cal_points), "windows": calibration["windows"]}
    log.append({"run": "calibration", **logic_log})

    # expected result: the calibration rule on the same transistor counts
    try:
        expected = expected_calibration(count)
    except BenchError as error:
        print(f"loop bench: the calibration rule gives no result ({error}), so the logic's is not checked",
              file=sys.stderr)
        expected = None
    agrees = int(expected is not None and expected[:2] == (band, trim))
    print(f"loop bench: logic band {band}, trim {trim}, counts {c3} and {c7}; calibration rule "
          f"{'fails' if expected is None else f'band {expected[0]}, trim {expected[1]}, counts {expected[2]}'}",
          file=sys.stderr, flush=True)

    # control voltage: secant on the chosen band
    middle = vdd / 2
    points = [(middle, oscillate(band, middle))]
    step = 0.05 * vdd if points[0][1] < target else -0.05 * vdd
    points.append((middle + step, oscillate(band, middle + step)))
    for _ in range(6):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 / target - 1) < TARGET_ERROR / 2:
            break
        if f1 == f0:
            raise BenchError("the ring frequency does not move with vctrl")
        guess = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        guess = min(max(guess, 0.1 * vdd), 0.9 * vdd)
        points.append((guess, oscillate(band, guess)))
    (v0, f0), (v1, f1) = points[-2], points[-1]
    kvco = (f1 - f0) / (v1 - v0)
    vctrl = v1
    fit = sorted((bias[key], frequency) for key, frequency in measured.items() if key[0] == band)

    # divider count and starting error, with up to two corrections on the long run
    for attempt in range(3):
        name = f"open_final{attempt}"
        sim.run(name, oscillator_body(vctrl, band, FINAL_RUN[0], sim.step, True, sim.tspc), ["osc.txt"])
        frequency, final_vbn, table = ring_frequency(sim.folder, FINAL_RUN[1], divider=True)
        fb_edges = [edge for edge in measure.crossings(table["time"], table["fb"], vdd / 2, "rise")
                    if edge >= FINAL_RUN[1]]
        log.append({"run": name, "band": band, "vctrl": vctrl, "f_hz": frequency, "fb_edges": len(fb_edges)})
        if abs(frequency / target - 1) < TARGET_ERROR / 2 or attempt == 2:
            break
        vctrl += (target - frequency) / kvco
    count_ok = 0
    if len(fb_edges) >= 2:
        fb_frequency = measure.frequency(fb_edges)
        count_ok = int(abs(frequency / fb_frequency / n - 1) < 0.01)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "counts": (c3, c7), "trim": trim, "frequency": frequency,
            "error": frequency / target - 1, "count_ok": count_ok, "fit": fit, "vbn": final_vbn,
            "expected": expected, "cal_agrees": agrees, "calibration": logic_log}


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def loop_body(preset, trim, ref_delay, enabled, stop, step, rc_node, tspc=True, batch=True, supply=False):
    """Closed-loop deck. With supply, vdd is a flat PWL for a supply step to alter, and is saved."""
    p, s = CHANNEL["p"], CHANNEL["s"]
    period = 1 / 250e6
    en = (f"Ven ensrc 0 PWL(0 0 {RELEASE:.4g} 0 {RELEASE + EDGE:.4g} {{vdd}})" if enabled
          else "Ven ensrc 0 0")
    v = preset["vctrl"]
    driver = DRIVER_STEPS * step / SOURCE_OHMS
    lines = [
        "Vdd vdd 0 PWL(0 {vdd} 1 {vdd})" if supply else "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {ref_delay:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
        f"Rref refsrc ref {SOURCE_OHMS}",
        f"Cdrvref ref 0 {driver:.4g}",
        en,
        f"Ren ensrc en {SOURCE_OHMS}",
        f"Cdrven en 0 {driver:.4g}",
        f"xtop ref en {code_nodes(trim, 5)} 0 0 0 {code_nodes(preset['band'], 5)} {code_nodes(p, 4)} "
        f"{code_nodes(s, 1)} clk fb win late vctrl vdd 0 cueva",
        "Cspine clk 0 {cspine}",
        "Cref ref 0 {cwire}", "Cen en 0 {cwire}", "Cfb fb 0 {cwire}", "Cwin win 0 {cwire}", "Clate late 0 {cwire}",
        f".ic v(vctrl)={v:.6f} v(xtop.xfilt.{rc_node})={v:.6f} v(xtop.op)={{vdd/2+0.05}} v(xtop.on)={{vdd/2-0.05}}",
        f".ic v(clk)=0 v(xtop.xpresc.a)={{vdd}} v(xtop.xpresc.b)=0" if tspc else "",
        ".option method=trap minbreak=1e-13",
        f".tran 1p {stop:.6g} 0 {step:.4g}",
        f".save {LOOP_VECTORS} v(tick){' v(vdd)' if supply else ''}",
        "",
        "* run clock for checkpoints",
        "* stop when time > t plants a breakpoint, which moves the later time points. A ramp read",
        "* by its value stops the run on its own time points, so segments match the batch run.",
        "Vtick tick 0 PWL(0 0 1 1)",
    ]
    if batch:
        lines += [".control", "run", f"wrdata loop.txt {LOOP_VECTORS}", ".endc"]
    return "\n".join(lines)


def first_feedback(sim, preset, trim, rc_node):
    """First feedback edge and the reference pin's delay, with the PFD held off."""
    # one feedback period after the first edge that may serve, so that edge is always in the run
    stop = RELEASE + FIRST_AFTER + 1 / (sim.target / (2 * CHANNEL["p"] + CHANNEL["s"])) + ALIGN_MARGIN
    sim.run("align", loop_body(preset, trim, 1e-9, False, stop, sim.step, rc_node, sim.tspc), ["loop.txt"])
    table = measure.read_wrdata(sim.folder / "loop.txt", ["ref", "fb", "vctrl", "idd", "clk"])
    half = sim.vdd / 2
    fb = [edge for edge in measure.crossings(table["time"], table["fb"], half, "rise") if edge > RELEASE + FIRST_AFTER]
    ref = measure.crossings(table["time"], table["ref"], half, "rise")
    if not fb or not ref:
        raise BenchError("no feedback or reference edge in the alignment run")
    return fb, ref[0] - 1e-9


def aligned_reference(sim, preset, trim, rc_node):
    """(feedback edge, reference source delay) that puts the reference STEP_PS after that edge."""
    fb, ref_delay = first_feedback(sim, preset, trim, rc_node)
    start = fb[0]
    if start + STEP_PS * 1e-12 - ref_delay < RELEASE + 0.2e-9:
        if len(fb) < 2:
            raise BenchError("the first feedback edge comes before the PFD is enabled, and there is no second")
        start = fb[1]
    return start, start + STEP_PS * 1e-12 - ref_delay


class LockWatch:
    """Checkpoints of the closed-loop run: each one where lock could first be shown.

    A checkpoint lies a share of a period (phase) after a reference edge, so
    that edge's feedback partner is in the data.
    """

    names = ["ref", "fb", "vctrl", "idd", "clk"]

    def __init__(self, first_reference, period, half, phase=0.5):
        self.period = period
        self.half = half
        self.phase = phase
        self.first = first_reference + (LOCK_CYCLES - 1 + phase) * period
        self.checks = 0

    def __call__(self, table):
        """None once the data show lock, else the next checkpoint."""
        self.checks += 1
        ref = measure.crossings(table["time"], table["ref"], self.half, "rise")
        fb = measure.crossings(table["time"], table["fb"], self.half, "rise")
        errors = measure.phase_errors(ref, fb, self.period)
        if len(errors) >= LOCK_CYCLES and agreement.lock(errors, LOCK_BAND, LOCK_CYCLES)[0]:
            return None
        later = agreement.next_lock_cycle(errors, LOCK_BAND, LOCK_CYCLES) - (len(errors) - 1)
        return ref[-1] + (later + self.phase) * self.period


class SupplyStepWatch(LockWatch):
    """Checkpoints of a supply-step run: lock as LockWatch, the step, then STEP_CYCLES reference cycles.

    At the checkpoint that shows lock, the vdd source's PWL is altered to a
    ramp of `step` over SUPPLY_RAMP, beginning SUPPLY_DELAY after the next
    reference edge. The run then ends `phase` of a period after the
    STEP_CYCLES-th reference edge past the ramp's start. No lock shown by
    `limit` ends the run with no step (start stays None). lock_edge is the
    last reference edge of the record that showed lock.
    """

    names = LockWatch.names + ["vdd"]

    def __init__(self, first_reference, period, half, phase, vdd, step, limit):
        super().__init__(first_reference, period, half, phase)
        self.vdd = vdd
        self.step = step
        self.limit = limit
        self.start = None
        self.lock_edge = None
        self.commands = []

    def __call__(self, table):
        if self.start is not None:
            return None
        checkpoint = super().__call__(table)
        if checkpoint is not None:
            return checkpoint if checkpoint < self.limit else None

        # step after the next reference edge
        self.lock_edge = measure.crossings(table["time"], table["ref"], self.half, "rise")[-1]
        self.start = self.lock_edge + self.period + SUPPLY_DELAY
        ramp = [0, self.vdd, self.start, self.vdd, self.start + SUPPLY_RAMP, self.vdd + self.step,
                1, self.vdd + self.step]
        self.commands.append("alter @vdd[pwl] = [ " + " ".join(f"{value:.9e}" for value in ramp) + " ]")
        return self.lock_edge + (STEP_CYCLES + 1 + self.phase) * self.period


def closed_loop(sim, preset, trim, stop, rc_node, aligned=None, supply_step=0.0):
    """Closed loop from the presets, ended once LOCK_CYCLES cycles are held about their mean, or at stop.

    With a supply step, lock must show by stop. The step then follows, and
    the run goes on for STEP_CYCLES reference cycles more.
    """
    start, delay = aligned or aligned_reference(sim, preset, trim, rc_node)
    half = sim.vdd / 2
    period = 1 / 250e6
    run_stop = stop + (STEP_CYCLES + 3) * period if supply_step else stop
    body = loop_body(preset, trim, delay, True, run_stop, sim.step, rc_node, sim.tspc, batch=False,
                     supply=bool(supply_step))
    vectors = LOOP_VECTORS + " v(vdd)" if supply_step else LOOP_VECTORS
    for attempt, phase in enumerate(CHECK_PHASES):
        name = "loop" if attempt == 0 else f"loop_retry{attempt}"
        if supply_step:
            watch = SupplyStepWatch(start + STEP_PS * 1e-12, period, half, phase, sim.vdd, supply_step, stop)
        else:
            watch = LockWatch(start + STEP_PS * 1e-12, period, half, phase)
        try:
            table = sim.run_until(name, body, "loop.txt", vectors, watch.names, watch.first, watch)
            break
        except StallError:
            if attempt == len(CHECK_PHASES) - 1:
                raise
            # Quoting the log here would read as a failure of the whole bench.
            print(f"loop bench: the closed loop stalled (see {sim.folder / name}.log), run again with checkpoints "
                  f"{CHECK_PHASES[attempt + 1]} of a period after the reference edges", file=sys.stderr, flush=True)
    ref = measure.crossings(table["time"], table["ref"], half, "rise")
    fb = measure.crossings(table["time"], table["fb"], half, "rise")
    errors = measure.phase_errors(ref, fb, period)
    step = None
    if supply_step:
        if watch.start is None:
            raise BenchError(f"the loop showed no lock by {stop * 1e6:.3f} us, so the supply step was not applied")
        before = [pair for pair in errors if pair[0] <= watch.lock_edge]
        locked, held, offset = agreement.lock(before, LOCK_BAND, LOCK_CYCLES)
        step = agreement.supply_step(errors, watch.start, offset, LOCK_BAND, LOCK_CYCLES)
        if step["cycles"] != STEP_CYCLES:
            raise BenchError(f"{step['cycles']} reference cycles after the supply step, "
                             f"where {STEP_CYCLES} were expected")
        step.update(start=watch.start, size=supply_step, **applied_step(table, watch.start, sim.vdd, supply_step))
        window_stop = before[-1][0]
    else:
        locked, held, offset = agreement.lock(errors, LOCK_BAND, LOCK_CYCLES)
        window_stop = ref[-1]
    when = errors[held][0] if locked else None
    window_start = window_stop - POWER_CYCLES * period
    current = measure.average(table["time"], table["idd"], window_start, window_stop)
    clk = measure.crossings(table["time"], table["clk"], half, "rise")
    fout = measure.frequency(clk, start=window_start, stop=window_stop)
    with open(sim.folder / "phase_error.csv", "w") as handle:
        handle.write("time_s,error_s\n")
        for moment, error in errors:
            handle.write(f"{moment:.6e},{error:.6e}\n")
    last_error = before[-1][1] if supply_step else errors[-1][1]
    return {"locked": int(locked), "lock_s": when, "offset": offset, "power_w": -current * sim.vdd, "fout": fout,
            "first_error": errors[0][1], "last_error": last_error, "stop": table["time"][-1],
            "errors": errors, "checks": watch.checks, "retries": attempt, "supply_step": step}


def applied_step(table, start, vdd, size):
    """vdd read before the ramp and at the run's end, which must show the altered source."""
    if start - 0.5e-9 < table["time"][0] or table["time"][-1] < start + SUPPLY_RAMP:
        raise BenchError("the run does not span the supply ramp")
    low = measure.value_at(table["time"], table["vdd"], start - 0.5e-9)
    high = table["vdd"][-1]
    if abs(low - vdd) > 1e-4 or abs(high - vdd - size) > 1e-4:
        raise BenchError(f"vdd reads {low:.4f} V before the step and {high:.4f} V at the end, "
                         f"where {vdd:.4f} V and {vdd + size:.4f} V were set")
    return {"vdd_before": low, "vdd_after": high}


def transistor_cycles(sim, preset, trim, rc_node):
    """Ten reference cycles on transistors from the presets: count, correction and power."""
    period = 1 / 250e6
    start, delay = aligned_reference(sim, preset, trim, rc_node)
    stop = start + STEP_PS * 1e-12 + CHECK_CYCLES * period + 0.5e-9
    sim.run("cycles", loop_body(preset, trim, delay, True, stop, sim.step, rc_node, sim.tspc), ["loop.txt"])
    table = measure.read_wrdata(sim.folder / "loop.txt", ["ref", "fb", "vctrl", "idd", "clk"])
    half = sim.vdd / 2
    ref = measure.crossings(table["time"], table["ref"], half, "rise")
    if len(ref) != CHECK_CYCLES + 1:
        raise BenchError(f"{len(ref)} reference edges in the transistor cycles, where {CHECK_CYCLES + 1} were expected")
    fb = measure.crossings(table["time"], table["fb"], half, "rise")
    clk = measure.crossings(table["time"], table["clk"], half, "rise")
    errors = measure.phase_errors(ref, fb, period)
    marks = [min(fb, key=lambda edge: abs(edge - moment)) for moment in ref]
    counts = measure.counts_between(marks, clk)
    n = 2 * CHANNEL["p"] + CHANNEL["s"]

    # vctrl just before the first and the last reference edge, with the pump idle
    before_first = measure.value_at(table["time"], table["vctrl"], ref[0] - 0.2e-9)
    before_last = measure.value_at(table["time"], table["vctrl"], ref[-1] - 0.2e-9)
    corrects = measure.corrects(errors[0][1], errors[-1][1], before_last - before_first)
    current = measure.average(table["time"], table["idd"], ref[0], ref[-1])
    with open(sim.folder / "cycles_error.csv", "w") as handle:
        handle.write("time_s,error_s,ring_cycles\n")
        for (moment, error), count in zip(errors, counts + [""]):
            handle.write(f"{moment:.6e},{error:.6e},{count}\n")
    return {"count_ok": int(all(count == n for count in counts)), "counts": counts,
            "correction_ok": int(corrects), "vctrl_change": before_last - before_first,
            "first_error": errors[0][1], "last_error": errors[-1][1], "power_w": -current * sim.vdd,
            "fout": measure.frequency(clk, start=ref[0], stop=ref[-1]), "stop": stop}


def without_cells(text, names):
    """A netlist with the named subcircuits taken out."""
    kept, skipping = [], False
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def fitted_ring(preset, vdd):
    """The ring stand-in fitted to the open-loop transistor points of the chosen band.

    The stand-in runs f = top * (1 + gain * (vbn / vdd - 0.5)) with its band step
    set to 0, since only the chosen band runs. The slope is a least-squares fit
    over every point of the band, and the line passes through the check run at
    the preset, so the settling run starts at the frequency that run measured.
    """
    points = preset["fit"]
    if len(points) < 2:
        raise BenchError("the chosen band has fewer than two open-loop points to fit")
    mean_vbn = sum(vbn for vbn, _ in points) / len(points)
    mean_f = sum(f for _, f in points) / len(points)
    spread = sum((vbn - mean_vbn) ** 2 for vbn, _ in points)
    if spread == 0:
        raise BenchError("vbn did not move between the open-loop points")
    slope = sum((vbn - mean_vbn) * (f - mean_f) for vbn, f in points) / spread
    vbn1, f1 = preset["vbn"], preset["frequency"]
    top = f1 + slope * (vdd / 2 - vbn1)
    gain = slope * vdd / top
    text = (ROOT / "benches/standins/ring.sp").read_text()
    values = {"top_frequency": f"{top:.6e}", "control_gain": f"{gain:.6f}", "band_step": "0"}
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0] == ".param" and words[1] in values:
            line = f".param {words[1]} = {values[words[1]]}"
        lines.append(line)
    return "\n".join(lines), {"top_hz": top, "gain": gain}


# ------------------------------------------------------------------------------
# Forms of the closed-loop run
# ------------------------------------------------------------------------------

def whole_form(sim, preset, length, rc_node, record, aligned=None, supply_step=0.0):
    """Figures of the whole closed loop on transistors, and of a supply step after lock when one is given."""
    result = closed_loop(sim, preset, preset["trim"], length, rc_node, aligned, supply_step)
    record["result"] = result
    figures = [
        ("form", 1),
        ("locked", result["locked"]),
        ("lock_us", (result["lock_s"] or 0) * 1e6 if result["locked"] else -1),
        ("static_offset_ps", result["offset"] * 1e12),
        ("power_mw", result["power_w"] * 1e3),
        ("fout_ghz", result["fout"] / 1e9),
        ("first_error_ps", result["first_error"] * 1e12),
        ("last_error_ps", result["last_error"] * 1e12),
        ("sim_us", result["stop"] * 1e6),
        ("loop_retries", result["retries"]),
        ("loop_cpu_min", sum(seconds for name, seconds in sim.cpu.items() if name.startswith("loop")) / 60),
    ]
    step = result["supply_step"]
    if step:
        figures += [
            ("supply_step_mv", step["size"] * 1e3),
            ("step_start_us", step["start"] * 1e6),
            ("step_peak_ps", step["peak"] * 1e12),
            ("step_peak_ns", step["peak_after"] * 1e9),
            ("step_locked", int(step["locked"])),
            ("step_lock_ns", (step["held_edge"] - step["start"]) * 1e9 if step["locked"] else -1),
            ("step_offset_ps", step["settled_offset"] * 1e12),
            ("step_cycles", step["cycles"]),
            ("step_vdd_v", step["vdd_after"]),
        ]
    return figures


def two_run_form(sim, preset, length, rc_node, record):
    """Figures of the settling run with a fitted ring and dividers, and ten cycles on transistors."""
    trim = preset["trim"]

    # settling run: transistors but for a fitted ring and the dividers
    settle_folder = sim.folder / "settle"
    settle_folder.mkdir(exist_ok=True)
    ring, fit = fitted_ring(preset, sim.vdd)
    cells = without_cells(sim.netlist.read_text(), SETTLE_STANDINS)
    standin_text = [ring] + [(ROOT / f"benches/standins/{name}.sp").read_text() for name in SETTLE_STANDINS[1:]]
    (settle_folder / "cells.spice").write_text("\n".join([cells] + standin_text) + "\n")
    settle_sim = Simulator(settle_folder, sim.header, settle_folder / "cells.spice", sim.environment, sim.vdd,
                           sim.target, tspc=False)
    settle = closed_loop(settle_sim, preset, trim, length, rc_node)

    # ten reference cycles on transistors alone
    cycles = transistor_cycles(sim, preset, trim, rc_node)
    record.update(settle=settle, fit=fit, cycles=cycles)
    locked = settle["locked"] and cycles["count_ok"] and cycles["correction_ok"]
    return [
        ("form", 2),
        ("locked", int(locked)),
        ("power_mw", cycles["power_w"] * 1e3),
        ("settle_locked", settle["locked"]),
        ("settle_lock_us", (settle["lock_s"] or 0) * 1e6 if settle["locked"] else -1),
        ("settle_static_offset_ps", settle["offset"] * 1e12),
        ("settle_first_error_ps", settle["first_error"] * 1e12),
        ("settle_last_error_ps", settle["last_error"] * 1e12),
        ("settle_fout_ghz", settle["fout"] / 1e9),
        ("settle_sim_us", settle["stop"] * 1e6),
        ("settle_cpu_min", sum(seconds for name, seconds in settle_sim.cpu.items() if name.startswith("loop")) / 60),
        ("fit_top_ghz", fit["top_hz"] / 1e9),
        ("fit_gain", fit["gain"]),
        ("cycles_count_ok", cycles["count_ok"]),
        ("cycles_correction_ok", cycles["correction_ok"]),
        ("cycles_vctrl_change_mv", cycles["vctrl_change"] * 1e3),
        ("cycles_first_error_ps", cycles["first_error"] * 1e12),
        ("cycles_last_error_ps", cycles["last_error"] * 1e12),
        ("cycles_fout_ghz", cycles["fout"] / 1e9),
        ("cycles_sim_us", cycles["stop"] * 1e6),
        ("cycles_cpu_min", sim.cpu["cycles"] / 60),
    ]


def preset_figures(sim, preset):
    """Figures of the open-loop presets."""
    open_cpu = sum(seconds for name, seconds in sim.cpu.items() if name.startswith("open"))
    figures = [
        ("open_cpu_min", open_cpu / 60),
        ("start_err_pct", preset["error"] * 100),
        ("band", preset["band"]),
        ("trim", preset["trim"]),
        ("gain_count_low", preset["counts"][0]),
        ("gain_count_high", preset["counts"][1]),
        ("vctrl_v", preset["vctrl"]),
        ("kvco_ghz_v", preset["kvco"] / 1e9),
        ("count_ok", preset["count_ok"]),
    ]
    if preset["expected"] is not None:
        figures += [("expected_band", preset["expected"][0]), ("expected_trim", preset["expected"][1])]
    figures += [
        ("cal_agrees", preset["cal_agrees"]),
        ("cal_runs", preset["calibration"]["runs"]),
        ("cal_points", preset["calibration"]["points"]),
        ("cal_cpu_min", preset["calibration"]["cpu_s"] / 60),
    ]
    return figures


# ------------------------------------------------------------------------------
# Bench set-up
# ------------------------------------------------------------------------------

def set_channel(n):
    """Divider codes of the channel N = 2P + S."""
    if isinstance(n, bool) or not isinstance(n, int) or n not in linear.CHANNELS:
        raise BenchError(f"the channel ratio must be a whole number from 10 to 20, not {n!r}")
    CHANNEL.update(p=n // 2, s=n % 2)


def setup(corner_name, standins, out):
    """(folder, header, netlist, vdd, environment, target) under signoff, or built from the limits file."""
    if standins - set(LEAVES):
        raise BenchError(f"unknown leaves {sorted(standins - set(LEAVES))}")
    n = 2 * CHANNEL["p"] + CHANNEL["s"]
    if "SIGNOFF_NETLIST" in os.environ:
        if standins:
            raise BenchError("stand-ins are for design runs, never under signoff")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        return folder, header, netlist, vdd, dict(os.environ), n * float(os.environ["SIGNOFF_FREF"])
    corner = local_corner(corner_name)
    tag = corner_name + ("-standin-" + "-".join(sorted(standins)) if standins else "")
    folder = spiceinit((pathlib.Path(out) if out else ROOT / "build/loop" / tag).resolve())
    header = folder / "header.spice"
    header.write_text(local_header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(local_netlist(standins))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return folder, header, netlist, corner["vdd"], environment, n * corner["params"]["fref"]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--n", type=int, default=20, help="channel ratio N = 2P + S, 20 for 5 GHz")
    parser.add_argument("--standin", default="", help="comma-separated leaves to replace by stand-ins, or all")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/loop/CORNER)")
    parser.add_argument("--length-us", type=float, default=0.4, help="closed-loop run length")
    parser.add_argument("--rc-node", default="zero", help="the filter's R-C1 node, for its preset")
    parser.add_argument("--form", choices=["whole", "two"], default="whole",
                        help="whole transistor loop, or the two-run form (fitted ring and dividers, then ten cycles)")
    parser.add_argument("--supply-step", type=float, default=0.0,
                        help="vdd step (V) over 1 ns once lock is held, whole form only")
    options = parser.parse_args()
    if not math.isfinite(options.supply_step):
        raise BenchError(f"the supply step must be a number of volts, not {options.supply_step}")
    if options.supply_step and options.form != "whole":
        raise BenchError("a supply step is run in the whole form only")

    set_channel(options.n)
    standins = set(LEAVES) if options.standin == "all" else {name for name in options.standin.split(",") if name}
    folder, header, netlist, vdd, environment, target = setup(options.corner, standins, options.out)
    sim = Simulator(folder, header, netlist, environment, vdd, target, tspc="presc" not in standins)
    log = []
    preset = presets(sim, target, log, support_blocks(sim, options.corner))
    record = {"corner": options.corner, "n": options.n, "form": options.form, "standins": sorted(standins),
              "preset": preset, "trim": preset["trim"], "open_runs": log}
    if options.form == "whole":
        figures = whole_form(sim, preset, options.length_us * 1e-6, options.rc_node, record,
                             supply_step=options.supply_step)
    else:
        figures = two_run_form(sim, preset, options.length_us * 1e-6, options.rc_node, record)
    figures += preset_figures(sim, preset)
    record["cpu_s"] = sim.cpu
    (folder / "loop.json").write_text(json.dumps(record, indent=1) + "\n")
    figures = [("n", options.n)] + figures + [("start_retries", Simulator.start_retries), ("cpu_min", Simulator.total_cpu / 60)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print("not measured here: step_err_pct (the agreement of model and transistors), which bench loop "
          "(model/cueva_model.py loop) measures", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, agreement.AgreementError, blocks.BlockError, phase_step.SimulationError,
            KeyError) as error:
        print(f"loop bench failed: {error!r}" if isinstance(error, KeyError) else f"loop bench failed: {error}",
              file=sys.stderr)
        sys.exit(1)
