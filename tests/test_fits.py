# ------------------------------------------------------------------------------
# test_fits.py  committed fits and their block checksums
# ------------------------------------------------------------------------------
import hashlib
import json
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import fits  # noqa: E402

PARAMS = {"corner": "tt", "vdd": 0.7, "fref": 250e6, "ring": {"fit": {"0": [5e9, 2e9]}, "points": {}}}
RING = "* ring of nokit\n.subckt ring a b\n.ends\n"
PUMP = "* pump of nokit\n.subckt pump a b\n.ends\n"


def setup_tree(tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "ring.sp").write_text(RING)
    (blocks / "pump.sp").write_text(PUMP)
    run = tmp_path / "run"
    run.mkdir()
    (run / "params.json").write_text(json.dumps(PARAMS))

    # the run started after the blocks were last written
    for path in blocks.iterdir():
        os.utime(path, (1000, 1000))
    return blocks, run, tmp_path / "fits"


def written(tmp_path, name="tt"):
    blocks, run, folder = setup_tree(tmp_path)
    fits.write(run, name, folder, blocks, command="signoff sim signoff/cueva.toml model --corner tt")
    return blocks, folder


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def test_written_file_holds_name_checksums_params_and_origin(tmp_path):
    _, folder = written(tmp_path)
    record = json.loads((folder / "tt.json").read_text())
    assert record["name"] == "tt"
    assert record["params"] == PARAMS
    assert record["blocks_sha256"] == {"pump.sp": hashlib.sha256(PUMP.encode()).hexdigest(),
                                       "ring.sp": hashlib.sha256(RING.encode()).hexdigest()}
    assert "make fits" in record["generated_by"]
    assert "signoff sim signoff/cueva.toml model --corner tt" in record["generated_by"]


def test_write_refuses_a_run_without_params(tmp_path):
    blocks, run, folder = setup_tree(tmp_path)
    (run / "params.json").unlink()
    (run / "command.log").write_text("")
    with pytest.raises(fits.FitsError, match="no model bench parameters"):
        fits.write(run, "tt", folder, blocks)
    assert not (folder / "tt.json").exists()


def test_write_refuses_garbled_params(tmp_path):
    blocks, run, folder = setup_tree(tmp_path)
    (run / "params.json").write_text('{"ring": [1, 2')
    with pytest.raises(fits.FitsError, match="not JSON"):
        fits.write(run, "tt", folder, blocks)


def test_write_refuses_a_block_changed_during_the_run(tmp_path):
    blocks, run, folder = setup_tree(tmp_path)
    started = (run / "params.json").stat().st_mtime
    os.utime(blocks / "pump.sp", (started + 60, started + 60))
    with pytest.raises(fits.FitsError, match="pump.sp changed after the run"):
        fits.write(run, "tt", folder, blocks)


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def test_load_gives_the_params_when_every_checksum_matches(tmp_path):
    blocks, folder = written(tmp_path)
    assert fits.load("tt", folder, blocks) == PARAMS


def test_load_refuses_a_changed_block_and_names_it(tmp_path):
    blocks, folder = written(tmp_path)
    (blocks / "ring.sp").write_text(RING.replace("a b", "a c"))
    with pytest.raises(fits.FitsError, match=r"blocks/ring\.sp differs"):
        fits.load("tt", folder, blocks)


def test_load_refuses_a_new_block(tmp_path):
    blocks, folder = written(tmp_path)
    (blocks / "filter.sp").write_text("* filter\n")
    with pytest.raises(fits.FitsError, match=r"blocks/filter\.sp is newer"):
        fits.load("tt", folder, blocks)


def test_load_refuses_a_removed_block(tmp_path):
    blocks, folder = written(tmp_path)
    (blocks / "pump.sp").unlink()
    with pytest.raises(fits.FitsError, match=r"blocks/pump\.sp is gone"):
        fits.load("tt", folder, blocks)


def test_load_refuses_a_missing_fit(tmp_path):
    blocks, folder = written(tmp_path)
    with pytest.raises(fits.FitsError, match="fit ss"):
        fits.load("ss", folder, blocks)


def test_load_refuses_a_garbled_fit(tmp_path):
    blocks, folder = written(tmp_path)
    (folder / "tt.json").write_text((folder / "tt.json").read_text()[:-40])
    with pytest.raises(fits.FitsError, match="not JSON"):
        fits.load("tt", folder, blocks)


def test_load_refuses_a_fit_without_checksums(tmp_path):
    blocks, folder = written(tmp_path)
    record = json.loads((folder / "tt.json").read_text())
    del record["blocks_sha256"]
    (folder / "tt.json").write_text(json.dumps(record))
    with pytest.raises(fits.FitsError, match="lacks"):
        fits.load("tt", folder, blocks)


def test_load_refuses_a_fit_filed_under_another_name(tmp_path):
    blocks, folder = written(tmp_path)
    (folder / "tt.json").rename(folder / "ff.json")
    with pytest.raises(fits.FitsError, match="lacks"):
        fits.load("ff", folder, blocks)


def test_command_line_writes_and_reports(tmp_path, capsys):
    blocks, run, folder = setup_tree(tmp_path)
    assert fits.main(["fits.py", "write", str(run / "missing"), "tt"]) == 1
    assert "no model bench parameters" in capsys.readouterr().err
