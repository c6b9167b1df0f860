# ------------------------------------------------------------------------------
# test_fits.py  committed fits and their checksums
# ------------------------------------------------------------------------------
import hashlib
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fits  # noqa: E402

PARAMS = {"corner": "tt", "vdd": 0.7, "fref": 250e6, "ring": {"fit": {"0": [5e9, 2e9]}, "points": {}}}
RING = "* ring of nokit\n.subckt ring a b\n.ends\n"
PUMP = "* pump of nokit\n.subckt pump a b\n.ends\n"
LIMITS = '[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 5\n'
PROJECT = '[[spec]]\nname = "bandwidth_low"\nfigure = "model.bw_min_mhz"\nmin = 5\n' \
          '[[spec]]\nname = "spur"\nfigure = "pump.spur_dbc"\nmax = -32\n'
LOG = "model bench: block runs\nbw_min_mhz = 5.29\njitter_ps = 4.53\ncpu_min = 6.1\n"
TRANSFER = "f_hz,k_re_hz_v,k_im_hz_v,vbn_re,vbn_im,vbp_re,vbp_im\n" \
           "1.0e+03,2.5e+08,0.0e+00,0.1,0,0.2,0\n1.0e+06,2.4e+08,-1.0e+07,0.1,0,0.2,0\n"
WRITTEN = dict(PARAMS, supply={"bands": {"6": {"f_hz": [1e3, 1e6], "k_re_hz_v": [2.5e8, 2.4e8],
                                               "k_im_hz_v": [0.0, -1e7]}}})


def setup_tree(tmp_path):
    root = tmp_path / "project"
    blocks = root / "blocks"
    blocks.mkdir(parents=True)
    (blocks / "ring.sp").write_text(RING)
    (blocks / "pump.sp").write_text(PUMP)
    for name in fits.MEASUREMENT:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"# {name} of the test tree\n")
    (root / "signoff").mkdir()
    (root / "signoff/cueva.limits.toml").write_text(LIMITS)
    (root / "signoff/cueva.toml").write_text(PROJECT)

    kit = tmp_path / "kit"
    (kit / "nokit/models").mkdir(parents=True)
    (kit / "nokit/models/corner_tt.pm").write_text("* nokit models\n")
    (kit / fits.KIT_OSDI).parent.mkdir(parents=True)
    (kit / fits.KIT_OSDI).write_bytes(b"\x7fELF nokit")

    run = tmp_path / "run"
    run.mkdir()
    (run / "params.json").write_text(json.dumps(PARAMS))
    (run / "header.spice").write_text(f"* tt\n.include {kit}/nokit/models/corner_tt.pm\n.temp 25\n")
    (run / "command.log").write_text(LOG)
    (run / "jitter_b06/supply_runs").mkdir(parents=True)
    (run / "jitter_b06/supply_runs/supply_transfer.csv").write_text(TRANSFER)

    # the run started after the sources were last written
    for path in list(blocks.iterdir()) + [root / name for name in fits.MEASUREMENT]:
        os.utime(path, (1000, 1000))
    return {"root": root, "blocks": blocks, "kit": kit, "run": run, "folder": tmp_path / "fits"}


def write(tree, name="tt"):
    return fits.write(tree["run"], name, tree["folder"], tree["blocks"],
                      command="signoff sim signoff/cueva.toml model --corner tt", root=tree["root"], kit=tree["kit"])


def load(tree, name="tt"):
    return fits.load(name, tree["folder"], tree["blocks"], root=tree["root"], kit=tree["kit"])


@pytest.fixture
def tree(tmp_path):
    return setup_tree(tmp_path)


@pytest.fixture
def written(tree):
    write(tree)
    return tree


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def test_written_file_holds_name_checksums_params_and_origin(written):
    record = json.loads((written["folder"] / "tt.json").read_text())
    assert record["name"] == "tt"
    assert record["params"] == WRITTEN
    assert record["blocks_sha256"] == {"pump.sp": hashlib.sha256(PUMP.encode()).hexdigest(),
                                       "ring.sp": hashlib.sha256(RING.encode()).hexdigest()}
    assert sorted(record["code_sha256"]) == sorted(fits.MEASUREMENT)
    assert sorted(record["kit_sha256"]) == sorted(["nokit/models/corner_tt.pm", fits.KIT_OSDI])
    assert record["kit_sha256"]["nokit/models/corner_tt.pm"] == hashlib.sha256(b"* nokit models\n").hexdigest()
    assert "make fits" in record["generated_by"]
    assert "signoff sim signoff/cueva.toml model --corner tt" in record["generated_by"]


def test_write_refuses_a_run_without_params(tree):
    (tree["run"] / "params.json").unlink()
    with pytest.raises(fits.FitsError, match="no model bench parameters"):
        write(tree)
    assert not (tree["folder"] / "tt.json").exists()


def test_write_keeps_the_transfer_of_every_band(tree):
    (tree["run"] / "jitter_b11/supply_runs").mkdir(parents=True)
    (tree["run"] / "jitter_b11/supply_runs/supply_transfer.csv").write_text(TRANSFER.replace("2.5e+08", "3.5e+08"))
    bands = json.loads(write(tree).read_text())["params"]["supply"]["bands"]
    assert sorted(bands) == ["11", "6"]
    assert bands["11"]["k_re_hz_v"] == [3.5e8, 2.4e8] and bands["6"]["k_re_hz_v"] == [2.5e8, 2.4e8]


@pytest.mark.parametrize("text", [
    None,                                                          # no transfer at all
    TRANSFER.replace("f_hz,", "freq,"),                            # header
    TRANSFER.replace("-1.0e+07", "abc"),                           # a word in place of a number
    TRANSFER.replace("1.0e+06", "1.0e+02"),                        # frequencies that fall
    TRANSFER.splitlines()[0] + "\n",                               # a header alone
])
def test_write_refuses_a_missing_or_garbled_transfer(tree, text):
    path = tree["run"] / "jitter_b06/supply_runs/supply_transfer.csv"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(fits.FitsError):
        write(tree)
    assert not (tree["folder"] / "tt.json").exists()


def test_write_refuses_garbled_params(tree):
    (tree["run"] / "params.json").write_text('{"ring": [1, 2')
    with pytest.raises(fits.FitsError, match="not JSON"):
        write(tree)


def test_write_refuses_a_block_changed_during_the_run(tree):
    started = (tree["run"] / "params.json").stat().st_mtime
    os.utime(tree["blocks"] / "pump.sp", (started + 60, started + 60))
    with pytest.raises(fits.FitsError, match="pump.sp changed after the run"):
        write(tree)


def test_write_refuses_measurement_code_changed_during_the_run(tree):
    started = (tree["run"] / "params.json").stat().st_mtime
    os.utime(tree["root"] / "model/blocks.py", (started + 60, started + 60))
    with pytest.raises(fits.FitsError, match="blocks.py changed after the run"):
        write(tree)


def test_write_refuses_a_failed_bench(tree):
    (tree["run"] / "command.log").write_text(LOG + "model bench failed: ngspice failed in ring_b07\n")
    with pytest.raises(fits.FitsError, match="ngspice failed in ring_b07"):
        write(tree)
    assert not (tree["folder"] / "tt.json").exists()


def test_write_refuses_a_figure_the_bench_did_not_print(tree):
    (tree["run"] / "command.log").write_text(LOG.replace("jitter_ps = 4.53\n", ""))
    with pytest.raises(fits.FitsError, match="printed no jitter_ps"):
        write(tree)


def test_write_refuses_a_figure_that_is_not_a_number(tree):
    (tree["run"] / "command.log").write_text(LOG.replace("4.53", "nan"))
    with pytest.raises(fits.FitsError, match="printed no jitter_ps"):
        write(tree)


def test_write_takes_a_run_whose_rows_are_only_missed(tree):
    # a jitter of 9 ps misses its row, which the run record keeps
    (tree["run"] / "command.log").write_text(LOG.replace("4.53", "9.0"))
    write(tree)
    assert load(tree) == WRITTEN


def test_write_refuses_a_run_without_its_log_or_header(tree):
    (tree["run"] / "command.log").unlink()
    with pytest.raises(fits.FitsError, match="no bench log"):
        write(tree)
    (tree["run"] / "command.log").write_text(LOG)
    (tree["run"] / "header.spice").unlink()
    with pytest.raises(fits.FitsError, match="no header"):
        write(tree)


def test_write_refuses_a_header_outside_the_kit(tree, tmp_path):
    (tree["run"] / "header.spice").write_text(f".include {tmp_path}/elsewhere.pm\n")
    with pytest.raises(fits.FitsError, match="outside the kit"):
        write(tree)


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def test_load_gives_the_params_when_every_checksum_matches(written):
    assert load(written) == WRITTEN


def test_load_refuses_a_changed_block_and_names_it(written):
    (written["blocks"] / "ring.sp").write_text(RING.replace("a b", "a c"))
    with pytest.raises(fits.FitsError, match=r"blocks/ring\.sp differs"):
        load(written)


@pytest.mark.parametrize("name", fits.MEASUREMENT)
def test_load_refuses_changed_measurement_code(written, name):
    path = written["root"] / name
    path.write_text(path.read_text() + "# one more line\n")
    with pytest.raises(fits.FitsError, match=rf"{name} differs"):
        load(written)


@pytest.mark.parametrize("name", ["nokit/models/corner_tt.pm", fits.KIT_OSDI])
def test_load_refuses_a_changed_kit_file(written, name):
    path = written["kit"] / name
    path.write_bytes(path.read_bytes() + b"\n")
    with pytest.raises(fits.FitsError, match=rf"kit file {name} differs"):
        load(written)


def test_load_refuses_a_missing_kit_file(written):
    (written["kit"] / "nokit/models/corner_tt.pm").unlink()
    with pytest.raises(fits.FitsError, match="corner_tt.pm is missing"):
        load(written)


def test_load_refuses_a_new_block(written):
    (written["blocks"] / "filter.sp").write_text("* filter\n")
    with pytest.raises(fits.FitsError, match=r"blocks/filter\.sp is newer"):
        load(written)


def test_load_refuses_a_removed_block(written):
    (written["blocks"] / "pump.sp").unlink()
    with pytest.raises(fits.FitsError, match=r"blocks/pump\.sp is gone"):
        load(written)


def test_load_refuses_a_missing_fit(written):
    with pytest.raises(fits.FitsError, match="fit ss"):
        load(written, "ss")


def test_load_refuses_a_garbled_fit(written):
    path = written["folder"] / "tt.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(fits.FitsError, match="not JSON"):
        load(written)


@pytest.mark.parametrize("key", ["blocks_sha256", "code_sha256", "kit_sha256"])
def test_load_refuses_a_fit_without_checksums(written, key):
    path = written["folder"] / "tt.json"
    record = json.loads(path.read_text())
    del record[key]
    path.write_text(json.dumps(record))
    with pytest.raises(fits.FitsError, match="lacks"):
        load(written)


def test_load_refuses_a_fit_filed_under_another_name(written):
    (written["folder"] / "tt.json").rename(written["folder"] / "ff.json")
    with pytest.raises(fits.FitsError, match="lacks"):
        load(written, "ff")


def test_command_line_writes_nothing_after_a_failure(tree, capsys):
    assert fits.main(["fits.py", "write", str(tree["run"] / "missing"), "tt"]) == 1
    assert "no model bench parameters" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The project's own fits, in a copy
# ------------------------------------------------------------------------------

def test_a_copy_of_the_project_with_one_hashed_file_changed_refuses_its_fits(tmp_path):
    copy = tmp_path / "copy"
    for name in ["blocks", "model", "benches", "signoff"]:
        shutil.copytree(ROOT / name, copy / name)
    check = ("import sys; sys.path.insert(0, 'model'); import fits\n"
             "try:\n    fits.load('tt')\nexcept fits.FitsError as error:\n    print(error); sys.exit(3)\n")
    assert subprocess.run([sys.executable, "-c", check], cwd=copy).returncode == 0
    measure = copy / "benches/measure.py"
    measure.write_text(measure.read_text().replace("def read_wrdata", "def read_wrdata_renamed", 1))
    done = subprocess.run([sys.executable, "-c", check], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 3
    assert "benches/measure.py differs" in done.stdout
