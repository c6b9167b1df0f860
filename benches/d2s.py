#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# d2s.py  converter duty at 5 GHz under threshold mismatch
# ------------------------------------------------------------------------------
"""Converter duty bench of CUEVA at one corner, run by signoff.

The ring drives the converter at 5 GHz into the spine and the prescaler. The
converter and every stage of the ring carry a delvtrand offset on every device,
drawn for each of 30 fixed seeds, and the duty of the clock is measured for
each seed. The converter is also run at the ring's top frequency.
"""

import json
import math
import os
import pathlib
import random
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

# bench settings
RATIO = 20                     # N of the 5 GHz channel
SEEDS = range(1, 31)
SEARCH_TOLERANCE = 0.5e-2      # open-loop frequency error the search stops at
FREQUENCY_LIMIT = 1e-2         # error allowed at the duty runs
SEARCH_RUN = (3e-9, 1.5e-9)    # run length and the start of its measurement
NOMINAL_SETTLE = 7             # self-bias time constants from the operating point
SEED_SETTLE = 3.5              # self-bias time constants from the nominal state
SELF_BIAS_TAU = 1.6e-9         # converter self-bias at unit resistor and capacitor spreads
DUTY_RUN = (2.1e-9, 0.1e-9)    # from a settled state, at the duty step
COLD_RUN = (20e-9, 18e-9)      # from the operating point, the window at the duty step
TOP_RUN = (3e-9, 1.5e-9)
TOP_LIMIT = 25e9               # highest ring frequency the top run's step serves
FREQUENCY_STEPS = 50           # time steps a cycle
DUTY_STEPS = 100               # seed 1 at tt read 0.009% of duty lower than at 200 steps
FREQUENCY_SPAN = 1.5           # the frequency step serves up to this share above the target
SETTLE_SPAN = 1.2              # the same for the settling runs, whose seeds lie within 6% of the target
MIN_CYCLES = 8
PERIOD_SPREAD = 0.25
STEP_FACTORS = (1.0, 0.9, 0.8)  # step limits tried when the solver stalls
RATIO_TOLERANCE = 0.05         # delvtrand must move |vth| by its own value within this share
CHECK_MODELS = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
STAGE_CELL = "ring_cell"


class BenchError(Exception):
    pass


class SolverError(BenchError):
    pass


# ------------------------------------------------------------------------------
# Duty and statistics
# ------------------------------------------------------------------------------

def cycle_duties(time, value, level, start):
    """(rising edge, high time, period) of every whole cycle after start.

    A cycle runs from one rising crossing of level to the next and must hold
    exactly one falling crossing. Every period must lie within PERIOD_SPREAD
    of the median, since a glitch splits a cycle into two.
    """
    rises = [edge for edge in measure.crossings(time, value, level, "rise") if edge >= start]
    falls = [edge for edge in measure.crossings(time, value, level, "fall") if edge >= start]
    if len(rises) < 2:
        raise measure.MeasureError(f"{len(rises)} rising edges after {start:.4e} s; two or more are needed")
    cycles = []
    for rise, next_rise in zip(rises, rises[1:]):
        inside = [edge for edge in falls if rise < edge < next_rise]
        if len(inside) != 1:
            raise measure.MeasureError(f"{len(inside)} falling edges in the cycle from {rise:.4e} s")
        cycles.append((rise, inside[0] - rise, next_rise - rise))
    periods = sorted(period for _, _, period in cycles)
    middle = periods[len(periods) // 2]
    if periods[0] < (1 - PERIOD_SPREAD) * middle or periods[-1] > (1 + PERIOD_SPREAD) * middle:
        raise measure.MeasureError(f"cycles of {periods[0]:.4e} to {periods[-1]:.4e} s; a glitch or a missed edge")
    return cycles


def duty_percent(cycles, minimum=MIN_CYCLES):
    """Duty in percent over whole cycles: time high over time elapsed."""
    if len(cycles) < minimum:
        raise measure.MeasureError(f"{len(cycles)} whole cycles; {minimum} or more are needed")
    return 100.0 * sum(high for _, high, _ in cycles) / sum(period for _, _, period in cycles)


def duty_drift(cycles):
    """Duty of the second half of the cycles less that of the first half, in percent."""
    half = len(cycles) // 2
    return duty_percent(cycles[half:], 1) - duty_percent(cycles[:half], 1)


def swing(time, value, rises):
    """(lowest peak, highest trough) of value over the whole cycles between rises."""
    if len(rises) < 2:
        raise measure.MeasureError(f"{len(rises)} rising edges; two or more are needed for a swing")
    peaks, troughs = [], []
    for start, stop in zip(rises, rises[1:]):
        inside = [level for moment, level in zip(time, value) if start <= moment < stop]
        if not inside:
            raise measure.MeasureError(f"no sample in the cycle from {start:.4e} s")
        peaks.append(max(inside))
        troughs.append(min(inside))
    return min(peaks), max(troughs)


def duty_statistics(duties):
    """Mean, sigma, worst samples and the judged bounds of {seed: duty in percent}.

    low is the lower of the lowest sample and mean - 3 sigma, high the higher
    of the highest sample and mean + 3 sigma. Sigma is the sample deviation.
    """
    if len(duties) < 2:
        raise measure.MeasureError(f"{len(duties)} samples; two or more are needed for a deviation")
    values = list(duties.values())
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise measure.MeasureError("a duty sample is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    low_seed = min(duties, key=lambda seed: duties[seed])
    high_seed = max(duties, key=lambda seed: duties[seed])
    return {"mean": mean, "sigma": sigma, "low_seed": low_seed, "high_seed": high_seed,
            "min": duties[low_seed], "max": duties[high_seed],
            "low": min(duties[low_seed], mean - 3 * sigma), "high": max(duties[high_seed], mean + 3 * sigma)}


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def cards(lines):
    """Lines grouped into cards, each a first line and its + continuations."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def subcircuit(text, name):
    """(first line index, last line index) of .subckt name ... .ends.

    A definition cut short, with another .subckt or another name's .ends
    before its own, is refused, since its copies would carry the next cell.
    """
    lines = text.split("\n")
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                start = index
        elif keyword == ".subckt":
            raise BenchError(f"subcircuit {name} has no .ends before {words[1] if len(words) > 1 else 'the next'}")
        elif keyword == ".ends":
            if len(words) > 1 and words[1].lower() != name:
                raise BenchError(f"subcircuit {name} ends as {words[1]}")
            return start, index
    if start is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"no subcircuit {name} in the netlist")


def devices(text, name):
    """Device names of a subcircuit, in netlist order. Subcircuit calls are refused."""
    first, last = subcircuit(text, name)
    names = []
    for line in text.split("\n")[first + 1:last]:
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        if words[0][0] in "xX":
            raise BenchError(f"{name} calls {words[0]}, which the mismatch would not reach")
        if words[0][0] in "nN":
            names.append(words[0])
    if not names:
        raise BenchError(f"{name} has no devices")
    return names


def draw_offsets(names, sigma, seed):
    """A normal threshold offset for each device name, drawn in order from a generator seeded with seed."""
    if not sigma > 0:
        raise BenchError(f"sigma must be positive, not {sigma}")
    generator = random.Random(seed)
    return {device: generator.gauss(0.0, sigma) for device in names}


def with_offsets(lines, offsets):
    """Device cards of lines with delvtrand set from offsets, by device name."""
    done, result = set(), []
    for card in cards(lines):
        words = card[0].split()
        if words and words[0] in offsets:
            body, comment = (card[-1].split("$", 1) + [None])[:2]
            body = f"{body.rstrip()} delvtrand={offsets[words[0]]:.6e}"
            card[-1] = body + (f"  ${comment}" if comment is not None else "")
            done.add(words[0])
        result += card
    missing = set(offsets) - done
    if missing:
        raise BenchError(f"no device card for {sorted(missing)}")
    return result


def stage_cell(instance):
    """Name of the private copy of the delay cell for one stage of the ring."""
    return f"{STAGE_CELL}_{instance.lower()}"


def call_body(card):
    """Words of an instance card without its continuation marks and comments."""
    words = []
    for line in card:
        body = line.split("$", 1)[0].split(";", 1)[0]
        words += body.lstrip("+").split()
    return words


def ring_stages(text):
    """Instance names of the delay cells the ring calls, in netlist order."""
    first, last = subcircuit(text, "ring")
    stages = []
    for card in cards(text.split("\n")[first + 1:last]):
        words = call_body(card)
        if not words or words[0][0] not in "xX":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise BenchError(f"the ring's call {words[0]} names no subcircuit")
        if names[-1].lower() == STAGE_CELL:
            stages.append(words[0])
    if not stages:
        raise BenchError(f"the ring calls no {STAGE_CELL}")
    if len({stage.lower() for stage in stages}) != len(stages):
        raise BenchError(f"the ring repeats a stage name among {stages}")
    return stages


def point_call(card, cell):
    """An instance card of the delay cell with its subcircuit name, the last name outside comments, replaced."""
    for index in reversed(range(len(card))):
        line = card[index]
        body = re.split(r"[$;]", line, maxsplit=1)[0]
        matches = list(re.finditer(rf"(?i)(?<=\s){STAGE_CELL}(?=\s|$)", body))
        if matches:
            where = matches[-1]
            card = list(card)
            card[index] = line[:where.start()] + cell + line[where.end():]
            return card
    raise BenchError(f"no {STAGE_CELL} in the call {card[0].split()[0]}")


def mismatched_netlist(text, converter, stages):
    """The netlist with offsets on the converter and on a private copy of the delay cell for every stage.

    converter maps device names of d2s to their offsets in volts, and stages
    maps each stage instance of the ring to the offsets of its devices. Every
    stage the ring calls must be given.
    """
    lines = text.split("\n")
    first, last = subcircuit(text, "d2s")
    lines[first:last + 1] = with_offsets(lines[first:last + 1], converter)
    text = "\n".join(lines)

    # private cells, one a stage
    called = ring_stages(text)
    given = {stage.lower(): offsets for stage, offsets in stages.items()}
    if sorted(given) != sorted(stage.lower() for stage in called):
        raise BenchError(f"offsets given for stages {sorted(stages)}, but the ring calls {called}")
    for cell in {stage_cell(stage) for stage in called}:
        if re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\b", text):
            raise BenchError(f"the netlist already holds a subcircuit {cell}")
    first, last = subcircuit(text, STAGE_CELL)
    copies = []
    for stage in called:
        copy = with_offsets(lines[first:last + 1], given[stage.lower()])
        copy[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){STAGE_CELL}\b", rf"\g<1>{stage_cell(stage)}", copy[0])
        copy[-1] = f".ends {stage_cell(stage)}"
        copies += copy

    # each stage calls its own copy
    first, last = subcircuit(text, "ring")
    result, remaining = lines[:first + 1], set(given)
    for card in cards(lines[first + 1:last]):
        words = call_body(card)
        if words and words[0].lower() in remaining:
            remaining.discard(words[0].lower())
            card = point_call(card, stage_cell(words[0]))
        result += card
    result += lines[last:]
    return "\n".join(result + copies) + "\n"


def flat_names(converter, stages):
    """ngspice's names of the mismatched devices, keyed as (d2s or stage instance, device)."""
    names = {("d2s", device): f"n.xd2s.{device.lower()}" for device in converter}
    for stage, cell_devices in stages.items():
        names.update({(stage, device): f"n.xring.{stage.lower()}.{device.lower()}" for device in cell_devices})
    return names


def read_parameters(log_text, names, parameter):
    """{name: value} of lines '@name[parameter] = value' in an ngspice log, every name present."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(rf"\s*@(\S+)\[{parameter}\]\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"not a number in {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise measure.MeasureError(f"no {parameter} printed for {missing[:3]}")
    return {name: found[name.lower()] for name in names}


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class Simulator:
    def __init__(self, folder, header):
        self.folder = folder
        self.header = header
        self.cpu = {}
        self.retries = []

    def run(self, name, netlist, body, outputs):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* CUEVA d2s bench: {name}\n.include {self.header}\n.include {netlist}\n{body}\n.end\n")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.cpu[name] = self.cpu.get(name, 0.0) + used
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lstrip().startswith(("Error", "ERROR", "error:")) or "Timestep too small" in line
               or "simulation(s) aborted" in line or "doAnalyses: " in line]
        if done.returncode != 0 or bad:
            kind = SolverError if any("Timestep too small" in line for line in bad) else BenchError
            raise kind(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name} wrote no {output}; see {log}")
        return text

    def transient(self, name, netlist, build, step, outputs):
        """A run whose body build(step) makes, retried at a finer step when the time step collapses.

        The solver stalls on single time points that move or vanish with the
        step limit (trap, 4 ps at ff), so a finer limit is tried before the
        bench fails. Every retry is listed and counted in the figures.
        """
        for factor in STEP_FACTORS:
            try:
                return self.run(name, netlist, build(step * factor), outputs)
            except SolverError as error:
                self.retries.append(str(error))
                last = error
        raise last


def code_nodes(value, bits):
    return " ".join("vdd" if value >> bit & 1 else "0" for bit in reversed(range(bits)))


def oscillator_body(vctrl, band, stop, step, measure_from, start=None, extra=""):
    """Replica, ring and converter into the spine and the prescaler, mc held low.

    Without a start state the run begins from an operating point with a kick
    on the ring and the prescaler held in a valid state.
    """
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vctl vctrl 0 {vctrl:.6f}",
        "xrep vctrl vbn vbp vdd 0 replica",
        f"xring vbn vbp {code_nodes(band, 5)} op on vdd 0 ring",
        "xd2s op on clk vdd 0 d2s",
        "xpresc clk 0 q vdd 0 presc",
        "Cspine clk 0 {cspine}",
        "Cvbn vbn 0 {cwire}", "Cvbp vbp 0 {cwire}", "Cop op 0 {cwire}", "Con on 0 {cwire}",
        "Cq q 0 {cwire}",
    ]
    if start is None:
        lines.append(".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05} v(clk)=0 v(xpresc.a)={vdd} v(xpresc.b)=0")
    else:
        lines += [f".ic v({node})={value:.6f}" for node, value in sorted(start.items())]
    lines += [
        ".option method=trap",
        f".tran {step:.4g} {stop:.4g} {measure_from:.4g} {step:.4g}",
        ".control", "run",
        "wrdata osc.txt v(clk) v(op)-v(on) v(q)",
        extra,
        ".endc",
    ]
    return "\n".join(lines)


def read_oscillator(folder, start):
    """Frequency of the ring from start on, and the table."""
    table = measure.read_wrdata(folder / "osc.txt", ["clk", "diff", "q"])
    edges = [edge for edge in measure.crossings(table["time"], table["diff"], 0.0, "rise") if edge >= start]
    return measure.frequency(edges), table


def read_state(path, skip):
    """Node voltages at the last time point of a wrdata file written with vector names."""
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: no state rows")
    names, values = rows[0], rows[-1]
    if len(names) != len(values):
        raise measure.MeasureError(f"{path}: {len(values)} values under {len(names)} names")
    state = {}
    for name, value in zip(names[1:], values[1:]):
        if "#" in name or name.lower() in skip:
            continue
        try:
            state[name.lower()] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: not a number for {name}") from None
        if not math.isfinite(state[name.lower()]):
            raise measure.MeasureError(f"{path}: {name} is not finite")
    if not state:
        raise measure.MeasureError(f"{path}: no node voltages")
    return state


# ------------------------------------------------------------------------------
# Checks and searches
# ------------------------------------------------------------------------------

def delvtrand_ratios(sim, netlist, sigma):
    """Shift of |vth| per volt of delvtrand for each model, from an operating point.

    A positive delvtrand lowers |vth| of either type, so the ratio is the fall
    of |vth| over the value given.
    """
    lines = ["Vdd vdd 0 {vdd}", "Vhalf half 0 {vdd/2}"]
    prints = []
    for index, model in enumerate(CHECK_MODELS):
        rail = "0" if model.startswith("n") else "vdd"
        lines.append(f"Nref{index} half half {rail} {rail} {model} nfin=2 l=20n")
        lines.append(f"Nvar{index} half half {rail} {rail} {model} nfin=2 l=20n delvtrand={sigma:.6e}")
        prints += [f"@nref{index}[vth]", f"@nvar{index}[vth]"]
    lines += [".control", "op", "print " + " ".join(prints), ".endc"]
    text = sim.run("delvtrand", netlist, "\n".join(lines), [])
    count = range(len(CHECK_MODELS))
    names = [f"nref{index}" for index in count] + [f"nvar{index}" for index in count]
    vth = read_parameters(text, names, "vth")
    return {model: (abs(vth[f"nref{index}"]) - abs(vth[f"nvar{index}"])) / sigma
            for index, model in enumerate(CHECK_MODELS)}


def search(sim, netlist, target, vdd, log):
    """Band and vctrl that put the ring at the target, as the loop bench's presets find them."""
    measured = {}

    def oscillate(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in measured:
            step = 1 / (FREQUENCY_STEPS * FREQUENCY_SPAN * target)
            for attempt in range(2):
                name = f"search_b{band:02d}_v{int(round(vctrl * 1e4)):04d}_{attempt}"
                build = lambda limit: oscillator_body(vctrl, band, SEARCH_RUN[0], limit, SEARCH_RUN[1])  # noqa: E731
                sim.transient(name, netlist, build, step, ["osc.txt"])
                frequency, _ = read_oscillator(sim.folder, SEARCH_RUN[1])
                if frequency * FREQUENCY_STEPS * step <= 1:
                    break
                step = 1 / (FREQUENCY_STEPS * frequency * 1.2)
            measured[key] = frequency
            log.append((name, band, vctrl, frequency))
        return measured[key]

    # band: successive approximation at mid window
    middle = vdd / 2
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if oscillate(trial, middle) >= target:
            band = trial
    if oscillate(band, middle) < target:
        raise BenchError(f"band 0 runs at {oscillate(0, middle) / 1e9:.3f} GHz at mid window, below the target")
    if band < 31 and abs(oscillate(band + 1, middle) - target) < abs(oscillate(band, middle) - target):
        band += 1

    # control voltage: secant on the chosen band
    points = [(middle, oscillate(band, middle))]
    step = 0.05 * vdd if points[0][1] < target else -0.05 * vdd
    points.append((middle + step, oscillate(band, middle + step)))
    for _ in range(6):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 / target - 1) < SEARCH_TOLERANCE:
            break
        if f1 == f0:
            raise BenchError("the ring frequency does not move with vctrl")
        guess = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        guess = min(max(guess, 0.1 * vdd), 0.9 * vdd)
        points.append((guess, oscillate(band, guess)))
    vctrl, frequency = points[-1]
    if abs(frequency / target - 1) >= SEARCH_TOLERANCE:
        raise BenchError(f"the search ended {100 * (frequency / target - 1):+.2f}% from the target")
    return band, vctrl


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def seed_offsets(converter, stages, cell_devices, sigma, seed):
    """Offsets of one seed as (converter, {stage: offsets}), drawn in netlist order, the converter first."""
    keys = [("d2s", device) for device in converter]
    keys += [(stage, device) for stage in stages for device in cell_devices]
    drawn = draw_offsets([f"{owner}.{device}" for owner, device in keys], sigma, seed)
    converter_offsets = {device: drawn[f"d2s.{device}"] for device in converter}
    stage_offsets = {stage: {device: drawn[f"{stage}.{device}"] for device in cell_devices} for stage in stages}
    return converter_offsets, stage_offsets


def seed_netlist(folder, text, converter, stages, cell_devices, sigma, seed):
    """The seed's netlist file and its offsets, keyed by ngspice's device names."""
    converter_offsets, stage_offsets = seed_offsets(converter, stages, cell_devices, sigma, seed)
    cells = folder / f"cells_seed{seed:02d}.spice"
    cells.write_text(mismatched_netlist(text, converter_offsets, stage_offsets))
    names = flat_names(converter_offsets, stage_offsets)
    offsets = {names[("d2s", device)]: value for device, value in converter_offsets.items()}
    for stage, values in stage_offsets.items():
        offsets.update({names[(stage, device)]: value for device, value in values.items()})
    return cells, offsets


def settled_state(sim, name, cells, preset, length, start):
    """Node voltages at the end of a run at the frequency step.

    The converter's self-bias takes several nanoseconds to settle, so that
    part of each run is taken at the coarser step. A limit of 1 / (50 f)
    stalled the solver at ff in most seeds, and 1 / (60 f) seldom does.
    """
    band, vctrl, target, _ = preset
    step = 1 / (FREQUENCY_STEPS * SETTLE_SPAN * target)
    save = "set wr_vecnames\nset wr_singlescale\nwrdata state.txt all"
    build = lambda limit: oscillator_body(vctrl, band, length, limit, length - 5 * step, start, save)  # noqa: E731
    sim.transient(name, cells, build, step, ["state.txt"])
    return read_state(sim.folder / "state.txt", {"vdd", "vctrl"})


def duty_run(sim, name, cells, preset, run, start, offsets):
    """Duty cycles and ring frequency of one run, with the offsets checked against ngspice's own."""
    band, vctrl, target, vdd = preset
    show = "print " + " ".join(f"@{device}[delvtrand]" for device in offsets) if offsets else ""
    build = lambda limit: oscillator_body(vctrl, band, run[0], limit, run[1], start, show)  # noqa: E731
    log_text = sim.transient(name, cells, build, 1 / (DUTY_STEPS * target), ["osc.txt"])
    held = {}
    if offsets:
        held = read_parameters(log_text, list(offsets), "delvtrand")
        wrong = [device for device in offsets
                 if not math.isclose(held[device], offsets[device], rel_tol=1e-5, abs_tol=1e-12)]
        if wrong:
            raise BenchError(f"{name}: ngspice holds other offsets on {wrong[:3]}")
    frequency, table = read_oscillator(sim.folder, run[1])

    # even count, since the prescaler loads alternate cycles differently
    cycles = cycle_duties(table["time"], table["clk"], vdd / 2, run[1])
    return cycles[:len(cycles) // 2 * 2], frequency, held


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigma = float(os.environ["SIGNOFF_SIGMA_VTH"])
    target = RATIO * float(os.environ["SIGNOFF_FREF"])
    spread = float(os.environ["SIGNOFF_RES_SPREAD"]) * float(os.environ["SIGNOFF_CAP_SPREAD"])
    seed_settle = SEED_SETTLE * SELF_BIAS_TAU * spread
    nominal_settle = NOMINAL_SETTLE * SELF_BIAS_TAU * spread
    sim = Simulator(folder, header)

    # model check
    ratios = delvtrand_ratios(sim, netlist, sigma)
    if any(abs(ratio - 1) > RATIO_TOLERANCE for ratio in ratios.values()):
        raise BenchError(f"delvtrand does not shift |vth| by its value: {ratios}")

    # ring preset and nominal runs, whose settled state starts every seed
    log = []
    band, vctrl = search(sim, netlist, target, vdd, log)
    preset = (band, vctrl, target, vdd)
    start = settled_state(sim, "nominal_settle", netlist, preset, nominal_settle, None)
    cycles, frequency, _ = duty_run(sim, "nominal", netlist, preset, DUTY_RUN, start, {})
    if abs(frequency / target - 1) >= FREQUENCY_LIMIT:
        raise BenchError(f"the nominal run is {100 * (frequency / target - 1):+.2f}% from the target")
    nominal = duty_percent(cycles)

    # seeds
    text = netlist.read_text()
    converter, cell_devices, stages = devices(text, "d2s"), devices(text, STAGE_CELL), ring_stages(text)
    mismatched = len(converter) + len(stages) * len(cell_devices)
    duties, drifts, frequencies, distinct, held_all, files = {}, {}, {}, [], [], {}
    for seed in SEEDS:
        files[seed], offsets = seed_netlist(folder, text, converter, stages, cell_devices, sigma, seed)
        if len(offsets) != mismatched:
            raise BenchError(f"seed {seed} names {len(offsets)} devices, where {mismatched} carry offsets")
        settled = settled_state(sim, f"seed{seed:02d}_settle", files[seed], preset, seed_settle, start)
        cycles, frequencies[seed], held = duty_run(sim, f"seed{seed:02d}", files[seed], preset, DUTY_RUN, settled,
                                                   offsets)
        if frequencies[seed] > SETTLE_SPAN * target:
            raise BenchError(f"seed {seed} runs at {frequencies[seed] / 1e9:.3f} GHz, beyond the settling step")
        duties[seed] = duty_percent(cycles)
        drifts[seed] = duty_drift(cycles)
        distinct.append(len(set(held.values())))
        held_all += held.values()
    statistics = duty_statistics(duties)

    # worst seed again from a cold start, settled at the frequency step up to its window
    worst = max(duties, key=lambda seed: abs(duties[seed] - 50))
    stop, begin = COLD_RUN
    lead = DUTY_RUN[1]
    cold = settled_state(sim, "cold_settle", files[worst], preset, begin - lead, None)
    cycles, _, _ = duty_run(sim, "cold", files[worst], preset, (stop - begin + lead, lead), cold, {})
    start_difference = duty_percent(cycles) - duties[worst]

    # ring's top frequency: code 0, vctrl at vdd
    top_step = 1 / (FREQUENCY_STEPS * TOP_LIMIT)
    sim.transient("top", netlist, lambda limit: oscillator_body(vdd, 0, TOP_RUN[0], limit, TOP_RUN[1]), top_step,
                  ["osc.txt"])
    top, table = read_oscillator(folder, TOP_RUN[1])
    if top > TOP_LIMIT:
        raise BenchError(f"the top run at {top / 1e9:.2f} GHz needs a step under {1 / (FREQUENCY_STEPS * top):.3g} s")
    clk_rises = measure.crossings(table["time"], table["clk"], vdd / 2, "rise")
    top_clk = measure.frequency(clk_rises)
    peak, trough = swing(table["time"], table["clk"], clk_rises)

    # a prescaler that stops counting gives no q edges, which is a result rather than a fault
    q_rises = measure.crossings(table["time"], table["q"], vdd / 2, "rise")
    counts = measure.counts_between(q_rises, clk_rises) if len(q_rises) >= 3 else [0]

    figures = [
        ("duty_low_pct", statistics["low"]),
        ("duty_high_pct", statistics["high"]),
        ("duty_mean_pct", statistics["mean"]),
        ("duty_sigma_pct", statistics["sigma"]),
        ("duty_min_pct", statistics["min"]),
        ("duty_min_seed", statistics["low_seed"]),
        ("duty_max_pct", statistics["max"]),
        ("duty_max_seed", statistics["high_seed"]),
        ("duty_nominal_pct", nominal),
        ("drift_max_pct", max(abs(value) for value in drifts.values())),
        ("start_seed", worst),
        ("start_diff_pct", abs(start_difference)),
        ("freq_ghz", frequency / 1e9),
        ("seed_freq_min_ghz", min(frequencies.values()) / 1e9),
        ("seed_freq_max_ghz", max(frequencies.values()) / 1e9),
        ("band", band),
        ("vctrl_v", vctrl),
        ("search_runs", len(log)),
        ("seeds", len(duties)),
        ("mismatch_devices", mismatched),
        ("mismatch_stages", len(stages)),
        ("mismatch_distinct", min(distinct)),
        ("mismatch_repeats", mismatched - min(distinct)),
        ("mismatch_sigma_mv", math.sqrt(sum(value ** 2 for value in held_all) / len(held_all)) * 1e3),
        ("delvtrand_ratio_min", min(ratios.values())),
        ("delvtrand_ratio_max", max(ratios.values())),
        ("top_ghz", top / 1e9),
        ("top_clk_ghz", top_clk / 1e9),
        ("top_count_ok", int(all(count == 2 for count in counts))),
        ("top_peak_pct", peak / vdd * 100),
        ("top_trough_pct", trough / vdd * 100),
        ("solver_retries", len(sim.retries)),
        ("cpu_min", sum(sim.cpu.values()) / 60),
    ]
    record = {"band": band, "vctrl": vctrl, "search": log, "duty_pct": duties, "drift_pct": drifts,
              "frequency_hz": frequencies, "cold_start_pct": duties[worst] + start_difference,
              "top_counts": counts, "retries": sim.retries, "cpu_s": sim.cpu}
    (folder / "d2s.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"d2s bench failed: {error}", file=sys.stderr)
        sys.exit(1)
