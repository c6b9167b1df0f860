#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fits.py  committed block fits of the model bench
# ------------------------------------------------------------------------------
"""Block fits taken from a model bench run and kept in model/fits/, tied to every file that made them."""

import argparse
import hashlib
import json
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
FITS = ROOT / "model" / "fits"
BLOCKS = ROOT / "blocks"

# measurement code of the model bench's block runs, relative to the project root
MEASUREMENT = ("model/blocks.py", "model/linear.py", "model/cueva_model.py", "benches/measure.py")
CONFIGS = ("signoff/cueva.limits.toml", "signoff/cueva.toml")
KIT_OSDI = "asap7/models/osdi/bsimcmg.osdi"
BENCH = "model"
FAILED = re.compile(r"^(model bench failed|Traceback)", re.MULTILINE)


class FitsError(Exception):
    pass


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# ------------------------------------------------------------------------------
# Checksums
# ------------------------------------------------------------------------------

def checksums(blocks=BLOCKS):
    files = sorted(pathlib.Path(blocks).glob("*.sp"))
    if not files:
        raise FitsError(f"no block files in {blocks}")
    return {path.name: digest(path) for path in files}


def code_checksums(root=ROOT, files=MEASUREMENT):
    sums = {}
    for name in files:
        path = pathlib.Path(root) / name
        if not path.is_file():
            raise FitsError(f"measurement code {name} is missing")
        sums[name] = digest(path)
    return sums


def kit_files(header, kit=None):
    """Kit files that a run's header includes, and the compiled device model, relative to the kit root."""
    kit = pathlib.Path(kit) if kit else pdk_root()
    try:
        text = pathlib.Path(header).read_text()
    except OSError as error:
        raise FitsError(f"no header of the run: {error}") from None
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".lib"):
            if len(words) < 2:
                raise FitsError(f"header line {line!r} names no file")
            path = pathlib.Path(words[1].strip("'\""))
            try:
                names.append(str(path.resolve().relative_to(kit.resolve())))
            except ValueError:
                raise FitsError(f"header includes {path}, which is outside the kit at {kit}") from None
    if not names:
        raise FitsError(f"header {header} includes no model file")
    return sorted(set(names + [KIT_OSDI]))


def kit_checksums(names, kit=None):
    kit = pathlib.Path(kit) if kit else pdk_root()
    sums = {}
    for name in names:
        path = kit / name
        if not path.is_file():
            raise FitsError(f"kit file {name} is missing under {kit}")
        sums[name] = digest(path)
    return sums


# ------------------------------------------------------------------------------
# Run check
# ------------------------------------------------------------------------------

def bench_figures(root=ROOT, configs=CONFIGS, bench=BENCH):
    """Figures of the bench that the sign-off rows read."""
    names = set()
    for name in configs:
        try:
            config = tomllib.loads((pathlib.Path(root) / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FitsError(f"can't read {name}: {error}") from None
        for row in config.get("spec", []):
            figure = row.get("figure", "")
            if figure.startswith(f"{bench}."):
                names.add(figure.split(".", 1)[1])
    if not names:
        raise FitsError(f"no row reads a figure of bench {bench}")
    return sorted(names)


def check_run(run_folder, figures):
    """Raise unless the bench itself ran through: no failure and every figure printed.

    A row that is only missed does not stop the fit, since the run record keeps it.
    """
    log = pathlib.Path(run_folder) / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise FitsError(f"no bench log: {error}") from None
    failure = FAILED.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0]
        raise FitsError(f"the model bench failed in {run_folder}: {line}")
    printed = set()
    for figure, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            if math.isfinite(float(value)):
                printed.add(figure)
        except ValueError:
            pass
    missing = [name for name in figures if name not in printed]
    if missing:
        raise FitsError(f"the model bench in {run_folder} printed no {', '.join(missing)}")


def supply_transfers(run_folder):
    """{"bands": {band: {"f_hz", "k_re_hz_v", "k_im_hz_v"}}} from each band's supply runs of the model bench.

    The logic bench drives its supply step through these, so a run without one,
    or with one that is not a rising table of numbers, writes no fit.
    """
    bands = {}
    for path in sorted(pathlib.Path(run_folder).glob("jitter_b*/supply_runs/supply_transfer.csv")):
        found = re.fullmatch(r"jitter_b(\d+)", path.parent.parent.name)
        if not found:
            raise FitsError(f"{path} is in no band's folder")
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise FitsError(f"can't read {path}: {error}") from None
        if not lines or not lines[0].startswith("f_hz,k_re_hz_v,k_im_hz_v,"):
            raise FitsError(f"{path} has no transfer header")
        columns = {"f_hz": [], "k_re_hz_v": [], "k_im_hz_v": []}
        for number, line in enumerate(lines[1:], 2):
            try:
                values = [float(word) for word in line.split(",")[:3]]
            except ValueError:
                values = []
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise FitsError(f"{path}:{number}: not three numbers in {line[:60]!r}")
            for key, value in zip(columns, values):
                columns[key].append(value)
        frequencies = columns["f_hz"]
        if len(frequencies) < 2 or frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise FitsError(f"{path}: the frequencies of the transfer do not rise from above 0")
        bands[str(int(found.group(1)))] = columns
    if not bands:
        raise FitsError(f"no supply transfer in {run_folder}")
    return {"bands": bands}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def generated_by(name, command):
    run = command or f"signoff sim signoff/cueva.toml model -j 1 at the corner or crossing {name}"
    return f"generated file, do not edit: make fits ran {run}, then python3 model/fits.py write"


def write(run_folder, name, folder=FITS, blocks=BLOCKS, command=None, root=ROOT, kit=None):
    run_folder = pathlib.Path(run_folder)
    source = run_folder / "params.json"
    try:
        params = json.loads(source.read_text())
    except OSError as error:
        raise FitsError(f"no model bench parameters: {error}") from None
    except ValueError as error:
        raise FitsError(f"{source} is not JSON: {error}") from None
    if not isinstance(params, dict) or "ring" not in params:
        raise FitsError(f"{source} holds no block parameters")
    check_run(run_folder, bench_figures(root))
    params["supply"] = supply_transfers(run_folder)

    # A file edited after the run started would be recorded with the wrong checksum.
    started = min(path.stat().st_mtime for path in run_folder.iterdir())
    hashed = sorted(pathlib.Path(blocks).glob("*.sp")) + [pathlib.Path(root) / name for name in MEASUREMENT]
    changed = [path.name for path in hashed if path.is_file() and path.stat().st_mtime > started]
    if changed:
        raise FitsError(f"{', '.join(changed)} changed after the run in {run_folder} started; run it again")

    record = {"generated_by": generated_by(name, command), "name": name, "blocks_sha256": checksums(blocks),
              "code_sha256": code_checksums(root), "kit_sha256": kit_checksums(kit_files(run_folder / "header.spice",
                                                                                       kit), kit),
              "params": params}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    return target


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def compare(name, what, recorded, present):
    for file_name in sorted(set(recorded) | set(present)):
        if file_name not in present:
            raise FitsError(f"fit {name}: {what}{file_name} is gone since the fit was made")
        if file_name not in recorded:
            raise FitsError(f"fit {name}: {what}{file_name} is newer than the fit")
        if recorded[file_name] != present[file_name]:
            raise FitsError(f"fit {name}: {what}{file_name} differs from the one the fit was made on; "
                            "run make fits")


def load(name, folder=FITS, blocks=BLOCKS, root=ROOT, kit=None):
    """Parameters of fit `name`, refused when a block, the measurement code or a kit file differs."""
    path = pathlib.Path(folder) / f"{name}.json"
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise FitsError(f"fit {name}: {error}") from None
    except ValueError as error:
        raise FitsError(f"fit {name}: {path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("params"), dict) or record.get("name") != name \
            or not all(isinstance(record.get(key), dict) and record[key]
                       for key in ("blocks_sha256", "code_sha256", "kit_sha256")):
        raise FitsError(f"fit {name}: {path} lacks its name, checksums or parameters")

    compare(name, "blocks/", record["blocks_sha256"], checksums(blocks))
    compare(name, "", record["code_sha256"], code_checksums(root))
    compare(name, "kit file ", record["kit_sha256"], kit_checksums(record["kit_sha256"], kit))
    return record["params"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["write"])
    parser.add_argument("run_folder")
    parser.add_argument("name")
    parser.add_argument("--command", help="the signoff command that made the run, for the record")
    options = parser.parse_args(argv[1:])
    try:
        target = write(options.run_folder, options.name, command=options.command)
    except FitsError as error:
        print(f"fits: {error}; nothing written", file=sys.stderr)
        return 1
    print(f"fits: wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
