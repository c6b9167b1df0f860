# ------------------------------------------------------------------------------
# test_reset.py  known answers for the reset test's log reader
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reset  # noqa: E402
from reset import ResetError  # noqa: E402


def log_lines(unknown=None, end="end 3641"):
    unknown = unknown or {}
    lines = [f"output {copy}.{name} {width} {unknown.get(f'{copy}.{name}', 0)}"
             for copy in reset.COPIES for name, width in reset.OUTPUTS.items()]
    return lines + ([end] if end else [])


def write(tmp_path, lines):
    path = tmp_path / "reset.log"
    path.write_text("".join(line + "\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_clean_log_counts_nothing(tmp_path):
    counts = reset.read_log(write(tmp_path, log_lines()))
    assert len(counts) == 24
    assert sum(counts.values()) == 0


def test_unknown_bits_add_up_by_output(tmp_path):
    counts = reset.read_log(write(tmp_path, log_lines({"running.prdata": 3, "still.lvl": 2})))
    assert counts["running.prdata"] == 3
    assert counts["still.lvl"] == 2
    assert counts["still.prdata"] == 0
    assert sum(counts.values()) == 5


def test_one_unknown_output_bit_counts(tmp_path):
    counts = reset.read_log(write(tmp_path, log_lines({"still.en": 1})))
    assert sum(counts.values()) == 1
    assert [name for name, value in counts.items() if value] == ["still.en"]


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

def test_garbled_count_fails(tmp_path):
    lines = log_lines()
    lines[7] = "output running.b 5 x"
    with pytest.raises(ResetError, match="not a whole number"):
        reset.read_log(write(tmp_path, lines))


def test_garbled_line_fails(tmp_path):
    lines = log_lines()
    lines.insert(3, "VCD info: dumping")
    with pytest.raises(ResetError, match="unexpected line"):
        reset.read_log(write(tmp_path, lines))


def test_truncated_log_fails(tmp_path):
    with pytest.raises(ResetError, match="no end line"):
        reset.read_log(write(tmp_path, log_lines()[:10]))


def test_missing_output_fails(tmp_path):
    lines = [line for line in log_lines() if not line.startswith("output still.fail ")]
    with pytest.raises(ResetError, match="no line for still.fail"):
        reset.read_log(write(tmp_path, lines))


def test_wrong_width_fails(tmp_path):
    lines = [line.replace("output running.t 5 0", "output running.t 4 0") for line in log_lines()]
    with pytest.raises(ResetError, match="4 bits wide, not 5"):
        reset.read_log(write(tmp_path, lines))


def test_more_unknown_bits_than_width_fail(tmp_path):
    with pytest.raises(ResetError, match="2 unknown bits of 1"):
        reset.read_log(write(tmp_path, log_lines({"running.cal": 2})))


def test_repeated_output_fails(tmp_path):
    lines = log_lines()
    lines.insert(1, lines[0])
    with pytest.raises(ResetError, match="twice"):
        reset.read_log(write(tmp_path, lines))


def test_no_checks_fail(tmp_path):
    with pytest.raises(ResetError, match="no checks"):
        reset.read_log(write(tmp_path, log_lines(end="end 0")))


def test_line_after_end_fails(tmp_path):
    with pytest.raises(ResetError, match="after the end"):
        reset.read_log(write(tmp_path, log_lines() + ["output running.en 1 0"]))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ResetError, match="can't read"):
        reset.read_log(tmp_path / "reset.log")
