#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset.py  Icarus reset test of the CUEVA logic
# ------------------------------------------------------------------------------
"""Bench `reset`: every output bit of cueva_ctrl defined from reset through every sequencer state.

Prints unknowns, the output bits that were X or Z at any check of any copy,
state_errors, the states whose reaching differs from what each copy's feedback
must give, gate_errors, the reference edges at which a copy's band was not the
slowest in reset or preset, its gate was open outside LOCKED, or en, cal or open
was high with pd set, and cpu_min.
"""

import argparse
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "sv" / "reset_tb.sv"
RTL = ROOT / "rtl"

OUTPUTS = {
    "prdata":  32,
    "pready":  1,
    "pslverr": 1,
    "en":      1,
    "cal":     1,
    "lvl":     2,
    "b":       5,
    "t":       5,
    "p":       4,
    "s":       1,
    "locked":  1,
    "fail":    1,
    "open":    1,
    "pd":      1,
}
COPIES = ("offset", "aligned", "still")
STATES = ("PRESET", "SEARCH", "GAIN", "RELEASE", "ACQUISITION", "LOCKED", "FAIL", "REACQUISITION")

# states each copy must reach, and no other: feedback 1% off after release,
# feedback on the reference after release with one edge missing after lock,
# feedback held at 0
EXPECTED = {
    "offset":  {"PRESET", "SEARCH", "GAIN", "RELEASE", "ACQUISITION", "FAIL"},
    "aligned": {"PRESET", "SEARCH", "GAIN", "RELEASE", "ACQUISITION", "LOCKED", "REACQUISITION"},
    "still":   {"PRESET", "SEARCH", "GAIN", "FAIL"},
}


class ResetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def whole(word, what, where):
    if not word.isdigit():
        raise ResetError(f"{where}: {what} {word!r} is not a whole number")
    return int(word)


def read_log(path):
    """Unknown bit count of every output, as {copy.name: count}, the states
    reached, as {copy: set of state names}, and the gate errors, as {copy: count}.

    The log must hold one line for each output of each copy, with the width of
    the port table, one line for each state and one gate line for each copy,
    and end with the number of checks made.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ResetError(f"can't read {path}: {error}") from None
    expected = {f"{copy}.{name}": width for copy in COPIES for name, width in OUTPUTS.items()}
    states = {f"{copy}.{state}" for copy in COPIES for state in STATES}
    counts, flags, gates = {}, {}, {}
    samples = None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if samples is not None:
            raise ResetError(f"{where}: line after the end line")
        if len(words) == 2 and words[0] == "end":
            samples = whole(words[1], "check count", where)
            if samples == 0:
                raise ResetError(f"{where}: no checks were made")
            continue
        if len(words) == 3 and words[0] == "gate":
            if words[1] not in COPIES:
                raise ResetError(f"{where}: {words[1]} is not a copy")
            if words[1] in gates:
                raise ResetError(f"{where}: gate line of {words[1]} appears twice")
            gates[words[1]] = whole(words[2], "gate error count", where)
            continue
        if len(words) == 3 and words[0] == "state":
            name = words[1]
            if name not in states:
                raise ResetError(f"{where}: {name} is not a state of a copy")
            if name in flags:
                raise ResetError(f"{where}: {name} appears twice")
            if words[2] not in ("0", "1"):
                raise ResetError(f"{where}: {name} has flag {words[2]!r}, not 0 or 1")
            flags[name] = words[2] == "1"
            continue
        if len(words) != 4 or words[0] != "output":
            raise ResetError(f"{where}: unexpected line {line.strip()[:60]!r}")
        name = words[1]
        width = whole(words[2], "width", where)
        unknown = whole(words[3], "unknown count", where)
        if name not in expected:
            raise ResetError(f"{where}: {name} is not an output of the reset test")
        if name in counts:
            raise ResetError(f"{where}: {name} appears twice")
        if width != expected[name]:
            raise ResetError(f"{where}: {name} is {width} bits wide, not {expected[name]}")
        if unknown > width:
            raise ResetError(f"{where}: {name} has {unknown} unknown bits of {width}")
        counts[name] = unknown
    if samples is None:
        raise ResetError(f"{path}: no end line")
    missing = [name for name in expected if name not in counts]
    missing += sorted(states - set(flags))
    missing += [f"gate {copy}" for copy in COPIES if copy not in gates]
    if missing:
        raise ResetError(f"{path}: no line for {', '.join(missing)}")
    reached = {copy: {state for state in STATES if flags[f"{copy}.{state}"]} for copy in COPIES}
    return counts, reached, gates


def state_errors(reached, expected=EXPECTED):
    """Lines for each state that a copy missed or reached against its expectation."""
    errors = []
    for copy in COPIES:
        for state in STATES:
            if state in expected[copy] and state not in reached[copy]:
                errors.append(f"{copy} never reached {state}")
            elif state not in expected[copy] and state in reached[copy]:
                errors.append(f"{copy} reached {state}")
    return errors


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(command, folder, name):
    with open(folder / f"{name}.txt", "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ResetError(f"{command[0]} exited with {done.returncode}; see {folder / name}.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    arguments = parser.parse_args()
    if not arguments.out:
        raise ResetError("no run folder: give --out or run under signoff")
    folder = pathlib.Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise ResetError(f"no RTL in {RTL}")
    (folder / "reset.log").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "reset_tb", str(TESTBENCH), *map(str, sources)],
        folder, "compile")
    run(["vvp", "-n", "reset.vvp"], folder, "simulate")

    counts, reached, gates = read_log(folder / "reset.log")
    for name, unknown in counts.items():
        if unknown:
            print(f"{name}: {unknown} unknown bits", file=sys.stderr)
    for copy, errors in gates.items():
        if errors:
            print(f"{copy}: {errors} reference edges that break the band, gate or power-down rule",
                  file=sys.stderr)
    for copy in COPIES:
        print(f"{copy}: reached {' '.join(state for state in STATES if state in reached[copy])}", file=sys.stderr)
    errors = state_errors(reached)
    for line in errors:
        print(line, file=sys.stderr)
    print(f"unknowns = {sum(counts.values())}")
    print(f"state_errors = {len(errors)}")
    print(f"gate_errors = {sum(gates.values())}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
