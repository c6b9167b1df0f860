# ------------------------------------------------------------------------------
# test_pfd_window.py  known answers for the PFD lock window reader
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
from blocks import BlockError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
SLOT = 0.5e-9
RAMP = 10e-12
PS = 1e-12

# fine sweeps around a late side of 83 ps and an early side of 97 ps
SWEEP = [0.0] + [step * 4 * PS for step in range(18, 28)] + [0.0] + [-step * 4 * PS for step in range(18, 28)]
LONE = [0.0, "fb_only", "ref_only", 0.0, "ref_only", "fb_only"]


def ramp(points, moment, level):
    """Move a waveform to level, crossing half way at moment."""
    last = points[-1][1]
    points += [(moment - RAMP / 2, last), (moment + RAMP / 2, level)]


def write_run(path, kinds, early, late, lone=160 * PS, win_rises=True, late_sign=1, dip=None, pulse=None):
    """wrdata text of ref, fb, win and late for a PFD with the given windows.

    A pair outside the window clears win its own window after its first
    edge, a pair inside sets it 40 ps after its second edge, and a lone edge
    clears it lone after the edge. dip and pulse name a slot where win drops
    or rises for 30 ps and comes back.
    """
    signals = {name: [(0.0, 0.0)] for name in ("ref", "fb", "win", "late")}
    win = late_level = 0
    for index, (kind, (ref, fb)) in enumerate(zip(kinds, blocks.window_slots(kinds, SLOT))):
        for name, edge in (("ref", ref), ("fb", fb)):
            if edge is not None:
                ramp(signals[name], edge, VDD)
                ramp(signals[name], edge + SLOT / 3, 0.0)
        if ref is not None and fb is not None:
            difference = fb - ref
            first, second = min(ref, fb), max(ref, fb)
            inside = abs(difference) < (late if difference > 0 else early)
            if inside and not win and win_rises:
                ramp(signals["win"], second + 40 * PS, VDD)
                win = 1
            elif not inside and win:
                ramp(signals["win"], first + (late if difference > 0 else early), 0.0)
                win = 0
            if abs(difference) > 0:
                level = int((difference > 0) == (late_sign > 0))
                if level != late_level:
                    ramp(signals["late"], second + 20 * PS, level * VDD)
                    late_level = level
        else:
            edge = ref if ref is not None else fb
            if win:
                ramp(signals["win"], edge + lone, 0.0)
                win = 0
            opens = index > 0 and not isinstance(kinds[index - 1], str)
            level = int(ref is not None)
            if opens and level != late_level:
                ramp(signals["late"], edge + 20 * PS, level * VDD)
                late_level = level
        start = blocks.WINDOW_FIRST + index * SLOT
        if index == dip and win:
            ramp(signals["win"], start + 250 * PS, 0.0)
            ramp(signals["win"], start + 280 * PS, VDD)
        if index == pulse and not win:
            ramp(signals["win"], start + 250 * PS, VDD)
            ramp(signals["win"], start + 280 * PS, 0.0)
    stop = blocks.WINDOW_FIRST + len(kinds) * SLOT
    moments = sorted({moment for points in signals.values() for moment, _ in points} | {stop})

    def level_at(points, moment):
        for (before, low), (after, high) in zip(points, points[1:]):
            if before <= moment <= after:
                return low if after == before else low + (high - low) * (moment - before) / (after - before)
        return points[-1][1]

    lines = []
    for moment in moments:
        words = []
        for name in ("ref", "fb", "win", "late"):
            words += [f"{moment:.9e}", f"{level_at(signals[name], moment):.6e}"]
        lines.append(" ".join(words))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path, kinds):
    return blocks.read_window(path, kinds, VDD, SLOT)


# ------------------------------------------------------------------------------
# Brackets and the window
# ------------------------------------------------------------------------------

def test_late_side_narrower():
    readings = read(CASES / "pfd_window_late_narrow.txt", SWEEP)
    brackets = blocks.window_brackets(readings)
    assert brackets["late"] == pytest.approx((80 * PS, 84 * PS), abs=0.01 * PS)
    assert brackets["early"] == pytest.approx((96 * PS, 100 * PS), abs=0.01 * PS)
    result = blocks.window_result(brackets, [160 * PS])
    assert result["window_s"] == pytest.approx(82 * PS, abs=0.01 * PS)
    assert result["window_late_s"] == pytest.approx(82 * PS, abs=0.01 * PS)
    assert result["window_early_s"] == pytest.approx(98 * PS, abs=0.01 * PS)


def test_early_side_narrower():
    readings = read(CASES / "pfd_window_early_narrow.txt", SWEEP)
    result = blocks.window_result(blocks.window_brackets(readings), [160 * PS])
    assert result["window_s"] == pytest.approx(82 * PS, abs=0.01 * PS)
    assert result["window_early_s"] == pytest.approx(82 * PS, abs=0.01 * PS)
    assert result["window_late_s"] == pytest.approx(98 * PS, abs=0.01 * PS)


def test_pairs_read_their_differences_and_signs():
    readings = read(CASES / "pfd_window_late_narrow.txt", SWEEP)
    pairs = [reading for reading in readings if "difference_s" in reading]
    assert [reading["difference_s"] for reading in pairs] == pytest.approx(SWEEP, abs=0.01 * PS)
    assert [reading["late_end"] for reading in pairs[1:11]] == [1] * 10
    assert [reading["late_end"] for reading in pairs[12:]] == [0] * 10


def test_lone_edges_clear_win():
    kinds = [0.0, 60 * PS, -60 * PS] + LONE
    readings = read(CASES / "pfd_window_lone.txt", kinds)
    assert blocks.lone_falls(readings) == pytest.approx([160 * PS, 160 * PS], abs=0.01 * PS)
    blocks.window_brackets(readings + read(CASES / "pfd_window_late_narrow.txt", SWEEP))


def test_a_lone_edge_beyond_the_bound_fails():
    brackets = {"early": (80 * PS, 84 * PS), "late": (80 * PS, 84 * PS)}
    assert blocks.window_result(brackets, [245 * PS])["window_s"] == pytest.approx(82 * PS)
    with pytest.raises(BlockError, match="lone edge"):
        blocks.window_result(brackets, [247 * PS])
    with pytest.raises(BlockError, match="lone edge"):
        blocks.window_result(brackets, [])


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_win_that_never_rises_fails():
    readings = read(CASES / "pfd_window_never_rises.txt", SWEEP)
    with pytest.raises(BlockError, match="left win low"):
        blocks.window_brackets(readings)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(BlockError):
        read(CASES / "pfd_window_garbled.txt", SWEEP)
    with pytest.raises(BlockError):
        read(tmp_path / "window.txt", SWEEP)


def test_a_file_cut_short_fails(tmp_path):
    lines = (CASES / "pfd_window_late_narrow.txt").read_text().splitlines()
    (tmp_path / "window.txt").write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    with pytest.raises(BlockError):
        read(tmp_path / "window.txt", SWEEP)


def test_late_with_the_wrong_sign_fails(tmp_path):
    write_run(tmp_path / "window.txt", SWEEP, 97 * PS, 83 * PS, late_sign=-1)
    with pytest.raises(BlockError, match="late reads"):
        blocks.window_brackets(read(tmp_path / "window.txt", SWEEP))


def test_a_dip_inside_the_window_fails(tmp_path):
    write_run(tmp_path / "window.txt", SWEEP, 97 * PS, 83 * PS, dip=2)
    with pytest.raises(BlockError, match="dipped"):
        blocks.window_brackets(read(tmp_path / "window.txt", SWEEP))


def test_a_pulse_of_win_after_an_expired_pair_fails(tmp_path):
    write_run(tmp_path / "window.txt", SWEEP, 97 * PS, 83 * PS, pulse=8)
    with pytest.raises(BlockError, match="pulsed"):
        read(tmp_path / "window.txt", SWEEP)


def test_a_side_without_a_pair_outside_fails(tmp_path):
    write_run(tmp_path / "window.txt", SWEEP, 120 * PS, 83 * PS)
    with pytest.raises(BlockError, match="early side"):
        blocks.window_brackets(read(tmp_path / "window.txt", SWEEP))


def test_a_pair_inside_beyond_one_outside_fails(tmp_path):
    kinds = [0.0, 90 * PS, 70 * PS, 80 * PS, 0.0, -90 * PS, -80 * PS, -70 * PS]
    write_run(tmp_path / "window.txt", kinds, 85 * PS, 75 * PS)
    readings = read(tmp_path / "window.txt", kinds)
    readings[1]["win_end"] = 1
    with pytest.raises(BlockError, match="reads inside"):
        blocks.window_brackets(readings)


def test_a_lone_edge_that_leaves_win_high_fails(tmp_path):
    kinds = [0.0] + LONE
    write_run(tmp_path / "window.txt", kinds, 97 * PS, 83 * PS, lone=400 * PS)
    with pytest.raises(BlockError, match="did not fall"):
        blocks.lone_falls(read(tmp_path / "window.txt", kinds))


def test_a_slot_with_a_missing_edge_fails(tmp_path):
    write_run(tmp_path / "window.txt", SWEEP, 97 * PS, 83 * PS)
    with pytest.raises(BlockError, match="was planned"):
        read(tmp_path / "window.txt", SWEEP[:5] + ["ref_only"] + SWEEP[6:])


def test_slot_kinds_are_checked():
    slots = blocks.window_slots([20 * PS, -20 * PS, "ref_only", "fb_only"], SLOT)
    assert slots[0] == pytest.approx((0.4e-9, 0.42e-9))
    assert slots[1] == pytest.approx((0.92e-9, 0.9e-9))
    assert slots[2][0] == pytest.approx(1.4e-9) and slots[2][1] is None
    assert slots[3][0] is None and slots[3][1] == pytest.approx(1.9e-9)
    for kind in ("both", True, 0.3e-9):
        with pytest.raises(BlockError):
            blocks.window_slots([kind], SLOT)
