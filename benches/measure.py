# ------------------------------------------------------------------------------
# measure.py  edge, phase, power and settling measurements
# ------------------------------------------------------------------------------
"""Measurements on waveforms that ngspice writes with wrdata.

Every function raises MeasureError when its input can't give an answer, so a
bench never prints a figure from a missing, short or garbled waveform.
"""

import math
import pathlib
import re
import subprocess


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file as {name: [values]} plus "time".

    wrdata writes a time column ahead of every vector, so a file of k vectors
    has 2k columns. The time columns must agree.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {2 * len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        if any(row[2 * index] != row[0] for row in rows):
            raise MeasureError(f"{path}: the time column of {name} differs from the first")
        table[name] = [row[2 * index + 1] for row in rows]
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return table


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value must be equal lists of two or more points")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before >= 0 > after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def frequency(edges, start=None, stop=None):
    """Mean frequency from rising edges between start and stop."""
    chosen = [edge for edge in edges if (start is None or edge >= start) and (stop is None or edge <= stop)]
    if len(chosen) < 2:
        raise MeasureError(f"{len(chosen)} edges in the window; two or more are needed")
    return (len(chosen) - 1) / (chosen[-1] - chosen[0])


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def phase_errors(reference, feedback, period):
    """(reference edge, feedback edge minus reference edge) for each reference edge.

    The nearest feedback edge within half a period is taken. Positive means the
    feedback edge is late. A reference edge with no feedback edge that near is
    an error, since the loop has then slipped or stopped.
    """
    if period <= 0:
        raise MeasureError("the period must be positive")
    if not reference or not feedback:
        raise MeasureError("no reference or no feedback edges")
    errors = []
    for edge in reference:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        if abs(nearest - edge) >= period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4e} s")
        errors.append((edge, nearest - edge))
    return errors


def lock(errors, tolerance, cycles):
    """(locked, time of lock) where the phase error stays within tolerance to the end.

    Locked when the last `cycles` or more errors all lie within tolerance. The
    time of lock is the reference edge that starts the final run inside the
    window, or None.
    """
    if cycles < 1 or tolerance <= 0:
        raise MeasureError("cycles and tolerance must be positive")
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} reference cycles; at least {cycles} are needed to judge lock")
    start = len(errors)
    while start > 0 and abs(errors[start - 1][1]) < tolerance:
        start -= 1
    held = len(errors) - start
    if held < cycles:
        return False, None
    return True, errors[start][0]


# ------------------------------------------------------------------------------
# Power and settling
# ------------------------------------------------------------------------------

def average(time, value, start, stop):
    """Time average of value from start to stop (trapezoids, interpolated ends)."""
    if not stop > start:
        raise MeasureError("the window must have stop after start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    points = [(start, value_at(time, value, start))] + [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, value_at(time, value, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settling_time(time, value, target, tolerance, start=0.0):
    """Time from start until value last enters target ± tolerance and stays."""
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if abs(value[-1] - target) > tolerance:
        raise MeasureError(f"the waveform ends {value[-1] - target:+.4g} from its target, outside ±{tolerance:.4g}")
    last_out = None
    for index in range(len(time)):
        if time[index] >= start and abs(value[index] - target) > tolerance:
            last_out = index
    if last_out is None:
        return 0.0
    before, after = value[last_out] - target, value[last_out + 1] - target
    edge = tolerance if before > 0 else -tolerance
    share = (before - edge) / (before - after) if before != after else 1.0
    moment = time[last_out] + share * (time[last_out + 1] - time[last_out])
    return moment - start


def worst_settling(waveforms, tolerance, start=0.0):
    """(name, time) of the slowest of several (name, time, value, target) waveforms."""
    if not waveforms:
        raise MeasureError("no waveform to judge")
    times = [(name, settling_time(time, value, target, tolerance, start)) for name, time, value, target in waveforms]
    return max(times, key=lambda item: item[1])


# ------------------------------------------------------------------------------
# Division and correction
# ------------------------------------------------------------------------------

def counts_between(marks, edges):
    """Number of edges in each interval [mark k, mark k+1) of consecutive marks."""
    if len(marks) < 2:
        raise MeasureError(f"{len(marks)} marks; two or more are needed to count between them")
    return [sum(1 for edge in edges if start <= edge < stop) for start, stop in zip(marks, marks[1:])]


def value_at(time, value, moment):
    """Value interpolated at moment, which must lie inside the waveform."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4e} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return value[index - 1] + share * (value[index] - value[index - 1])
    return value[-1]


def corrects(first_error, last_error, control_change):
    """True when the control moves with the sign that cancels the phase error, and the error shrinks.

    A late feedback edge (positive error) needs a faster ring, so the control
    must rise. An underdamped loop may carry the error past zero, so only its
    size is compared.
    """
    if first_error == 0:
        raise MeasureError("a zero starting error has no sign to correct")
    return control_change * first_error > 0 and abs(last_error) < abs(first_error)


# ------------------------------------------------------------------------------
# Replica reference start
# ------------------------------------------------------------------------------

REFERENCE_NODES = ("x", "y", "vgn", "vgp", "vgf", "vcas", "vcg", "vs", "vref")
REFERENCE_RANGE = (0.05, 0.75)   # volts, inside the rails: a node at a rail means the loop did not start


def reference_deck(header, netlist, vdd):
    """Replica alone at a DC point, printing its reference loop's nodes."""
    return "\n".join([
        "* CUEVA replica reference operating point",
        f".include {header}", f".include {netlist}",
        f"Vdd vdd 0 {vdd:.6g}", f"Vctl vctrl 0 {vdd / 2:.6g}",
        "xrep vctrl vbn vbp vdd 0 replica",
        "Cbn vbn 0 1f", "Cbp vbp 0 1f",
        ".control", "op", "print " + " ".join(f"v(xrep.{node})" for node in REFERENCE_NODES), ".endc", ".end", ""])


def read_reference(text):
    """{node: volts} of the reference loop from the log of reference_deck."""
    levels = {}
    for node in REFERENCE_NODES:
        found = re.findall(rf"^\s*v\(xrep\.{node}\)\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} values of v(xrep.{node}) in the log, where one was expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"v(xrep.{node}) reads {found[0]!r}, not a number") from None
        if not REFERENCE_RANGE[0] < value < REFERENCE_RANGE[1]:
            raise MeasureError(f"v(xrep.{node}) = {value:.4g} V lies outside {REFERENCE_RANGE} V, "
                               "so the reference did not start")
        levels[node] = value
    return levels


def reference_start(folder, header, netlist, vdd, prefix="", environment=None):
    """.ic terms that start the replica's reference loop at its own operating point.

    Decks that hold the ring and dividers with .ic miss their operating point
    unless the reference loop is given its state, and a guessed level would
    leave the loop settling for microseconds during the run. A short operating
    point of the replica alone gives the levels, since the reference does not
    depend on vctrl or the ring.
    """
    folder = pathlib.Path(folder)
    deck = folder / "reference_op.sp"
    deck.write_text(reference_deck(header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "reference_op.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the replica's operating point failed (exit {done.returncode}); see {folder}/reference_op.log")
    levels = read_reference(done.stdout)
    return " ".join(f"v({prefix}xrep.{node})={value:.6f}" for node, value in levels.items())
