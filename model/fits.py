#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fits.py  committed block fits of the model bench
# ------------------------------------------------------------------------------
"""Block fits taken from a model bench run and kept in model/fits/, tied to the blocks that made them."""

import argparse
import hashlib
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FITS = ROOT / "model" / "fits"
BLOCKS = ROOT / "blocks"


class FitsError(Exception):
    pass


def checksums(blocks=BLOCKS):
    files = sorted(pathlib.Path(blocks).glob("*.sp"))
    if not files:
        raise FitsError(f"no block files in {blocks}")
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def generated_by(name, command):
    run = command or f"signoff sim signoff/cueva.toml model -j 1 at the corner or crossing {name}"
    return f"generated file, do not edit: make fits ran {run}, then python3 model/fits.py write"


def write(run_folder, name, folder=FITS, blocks=BLOCKS, command=None):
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

    # A block edited after the run started would be recorded with the wrong checksum.
    started = min(path.stat().st_mtime for path in run_folder.iterdir())
    changed = [path.name for path in sorted(pathlib.Path(blocks).glob("*.sp")) if path.stat().st_mtime > started]
    if changed:
        raise FitsError(f"{', '.join(changed)} changed after the run in {run_folder} started; run it again")

    record = {"generated_by": generated_by(name, command), "name": name, "blocks_sha256": checksums(blocks),
              "params": params}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.json"
    target.write_text(json.dumps(record, indent=1) + "\n")
    return target


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(name, folder=FITS, blocks=BLOCKS):
    """Parameters of fit `name`, refused when any block differs from the one that made it."""
    path = pathlib.Path(folder) / f"{name}.json"
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise FitsError(f"fit {name}: {error}") from None
    except ValueError as error:
        raise FitsError(f"fit {name}: {path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("params"), dict) \
            or not isinstance(record.get("blocks_sha256"), dict) or record.get("name") != name:
        raise FitsError(f"fit {name}: {path} lacks its name, checksums or parameters")

    recorded = record["blocks_sha256"]
    present = checksums(blocks)
    for file_name in sorted(set(recorded) | set(present)):
        if file_name not in present:
            raise FitsError(f"fit {name}: blocks/{file_name} is gone since the fit was made")
        if file_name not in recorded:
            raise FitsError(f"fit {name}: blocks/{file_name} is newer than the fit")
        if recorded[file_name] != present[file_name]:
            raise FitsError(f"fit {name}: blocks/{file_name} differs from the one the fit was made on; "
                            "run make fits")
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
        print(f"fits: {error}", file=sys.stderr)
        return 1
    print(f"fits: wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
