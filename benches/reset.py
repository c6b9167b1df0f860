#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset.py  Icarus reset test of the CUEVA logic
# ------------------------------------------------------------------------------
"""Bench `reset`: every output bit of cueva_ctrl defined in and after reset.

Prints unknowns, the output bits that were X or Z at any check of either copy
(feedback running, feedback held still), and cpu_min.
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
}
COPIES = ("running", "still")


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
    """Unknown bit count of every output, as {copy.name: count}.

    The log must hold one line for each output of each copy, with the width of
    the port table, and end with the number of checks made.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ResetError(f"can't read {path}: {error}") from None
    expected = {f"{copy}.{name}": width for copy in COPIES for name, width in OUTPUTS.items()}
    counts = {}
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
    if missing:
        raise ResetError(f"{path}: no line for {', '.join(missing)}")
    return counts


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

    counts = read_log(folder / "reset.log")
    for name, unknown in counts.items():
        if unknown:
            print(f"{name}: {unknown} unknown bits", file=sys.stderr)
    print(f"unknowns = {sum(counts.values())}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
