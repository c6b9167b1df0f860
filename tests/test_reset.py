# ------------------------------------------------------------------------------
# test_reset.py  known answers for the reset test's log reader
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reset  # noqa: E402
from reset import ResetError  # noqa: E402


def log_lines(unknown=None, end="end 3641", reached=None, gates=None):
    unknown = unknown or {}
    gates = gates or {}
    reached = reset.EXPECTED if reached is None else reached
    lines = [f"output {copy}.{name} {width} {unknown.get(f'{copy}.{name}', 0)}"
             for copy in reset.COPIES for name, width in reset.OUTPUTS.items()]
    lines += [f"gate {copy} {gates.get(copy, 0)}" for copy in reset.COPIES]
    lines += [f"state {copy}.{state} {int(state in reached[copy])}"
              for copy in reset.COPIES for state in reset.STATES]
    return lines + ([end] if end else [])


def write(tmp_path, lines):
    path = tmp_path / "reset.log"
    path.write_text("".join(line + "\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_clean_log_counts_nothing(tmp_path):
    counts, reached, gates = reset.read_log(write(tmp_path, log_lines()))
    assert len(counts) == 42
    assert sum(counts.values()) == 0
    assert reached == reset.EXPECTED
    assert gates == {"offset": 0, "aligned": 0, "still": 0}


def test_gate_errors_are_read_by_copy(tmp_path):
    _, _, gates = reset.read_log(write(tmp_path, log_lines(gates={"aligned": 7, "still": 1})))
    assert gates == {"offset": 0, "aligned": 7, "still": 1}


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if line != "gate still 0"],             # missing
    lambda lines: lines[:1] + ["gate aligned 0"] + lines[1:],                      # twice
    lambda lines: [line.replace("gate offset 0", "gate offset x") for line in lines],
    lambda lines: [line.replace("gate offset 0", "gate other 0") for line in lines],
])
def test_garbled_gate_lines_fail(tmp_path, change):
    with pytest.raises(ResetError):
        reset.read_log(write(tmp_path, change(log_lines())))


def test_unknown_bits_add_up_by_output(tmp_path):
    counts, _, _ = reset.read_log(write(tmp_path, log_lines({"offset.prdata": 3, "still.lvl": 2})))
    assert counts["offset.prdata"] == 3
    assert counts["still.lvl"] == 2
    assert counts["still.prdata"] == 0
    assert sum(counts.values()) == 5


def test_one_unknown_output_bit_counts(tmp_path):
    counts, _, _ = reset.read_log(write(tmp_path, log_lines({"still.en": 1})))
    assert sum(counts.values()) == 1
    assert [name for name, value in counts.items() if value] == ["still.en"]


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

def test_states_are_read_by_copy(tmp_path):
    reached = {"offset": {"PRESET", "SEARCH"}, "aligned": {"LOCKED"}, "still": set()}
    _, read, _ = reset.read_log(write(tmp_path, log_lines(reached=reached)))
    assert read == reached


def test_expected_states_give_no_error():
    assert reset.state_errors(reset.EXPECTED) == []


def test_a_state_not_reached_is_an_error():
    reached = {copy: set(states) for copy, states in reset.EXPECTED.items()}
    reached["aligned"].discard("LOCKED")
    reached["offset"].discard("RELEASE")
    assert reset.state_errors(reached) == ["offset never reached RELEASE", "aligned never reached LOCKED"]


def test_a_state_reached_against_the_feedback_is_an_error():
    reached = {copy: set(states) for copy, states in reset.EXPECTED.items()}
    reached["offset"].add("LOCKED")
    reached["aligned"].add("FAIL")
    assert reset.state_errors(reached) == ["offset reached LOCKED", "aligned reached FAIL"]


def test_missing_state_line_fails(tmp_path):
    lines = [line for line in log_lines() if not line.startswith("state aligned.LOCKED ")]
    with pytest.raises(ResetError, match="no line for aligned.LOCKED"):
        reset.read_log(write(tmp_path, lines))


def test_garbled_state_flag_fails(tmp_path):
    lines = [line.replace("state still.GAIN 1", "state still.GAIN x") for line in log_lines()]
    with pytest.raises(ResetError, match="not 0 or 1"):
        reset.read_log(write(tmp_path, lines))


def test_unknown_state_fails(tmp_path):
    lines = log_lines()
    lines.insert(40, "state offset.IDLE 1")
    with pytest.raises(ResetError, match="offset.IDLE is not a state"):
        reset.read_log(write(tmp_path, lines))


def test_repeated_state_fails(tmp_path):
    lines = log_lines()
    lines.insert(40, "state still.FAIL 1")
    with pytest.raises(ResetError, match="still.FAIL appears twice"):
        reset.read_log(write(tmp_path, lines))


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

def test_garbled_count_fails(tmp_path):
    lines = log_lines()
    lines[7] = "output offset.b 5 x"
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
    lines = [line.replace("output aligned.t 5 0", "output aligned.t 4 0") for line in log_lines()]
    with pytest.raises(ResetError, match="4 bits wide, not 5"):
        reset.read_log(write(tmp_path, lines))


def test_more_unknown_bits_than_width_fail(tmp_path):
    with pytest.raises(ResetError, match="2 unknown bits of 1"):
        reset.read_log(write(tmp_path, log_lines({"aligned.cal": 2})))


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
        reset.read_log(write(tmp_path, log_lines() + ["output offset.en 1 0"]))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ResetError, match="can't read"):
        reset.read_log(tmp_path / "reset.log")
