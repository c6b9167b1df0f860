# ------------------------------------------------------------------------------
# test_div.py  known answers for the divider count and schedule
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import div  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 0.2e-9
DELAY = 45e-12                 # ring edge to feedback edge


def train(ratios, lead=7, tail=30, extra=None):
    """Ring edges and the feedback edges of an ideal divider, with windows.

    Each ratio runs for three intervals, and its window opens at the first
    feedback edge of its own. extra maps a feedback edge's index to ring cycles
    added to the interval that it ends, so 1 is a pulse dropped by the divider
    and -1 a count ended one cycle soon. Later edges move with it.
    """
    extra = extra or {}
    ring_index, marks, windows = lead, [], []
    for n in ratios:
        for interval in range(3):
            marks.append(ring_index)
            if interval == 0:
                windows.append([ring_index * PERIOD + DELAY, None, n])
            ring_index += n
    marks.append(ring_index)
    for index, window in enumerate(windows[:-1]):
        window[1] = windows[index + 1][0] - PERIOD / 2
    windows[-1][1] = marks[-1] * PERIOD + DELAY + PERIOD / 2
    feedback, shift = [], 0
    for index, mark in enumerate(marks):
        shift += extra.get(index, 0)
        feedback.append((mark + shift) * PERIOD + DELAY)
    ring = [k * PERIOD for k in range(ring_index + tail)]
    return ring, feedback, [tuple(window) for window in windows]


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def test_right_counts_have_no_error():
    ring, feedback, windows = train([20, 11, 13])
    results = div.judge_counts(ring, feedback, windows)
    assert [result["ok"] for result in results] == [True] * 3
    assert [result["counts"] for result in results] == [[20, 20], [11, 11], [13, 13]]


def test_a_window_judges_no_more_than_asked():
    ring, feedback, windows = train([20, 11])
    results = div.judge_counts(ring, feedback, windows, most=1)
    assert [result["counts"] for result in results] == [[20], [11]]


def test_one_dropped_pulse_is_one_error():
    ring, feedback, windows = train([20, 11, 13], extra={4: 1})
    results = div.judge_counts(ring, feedback, windows)
    assert [result["ok"] for result in results] == [True, False, True]
    assert results[1]["counts"] == [12, 11]
    assert results[1]["worst"] == 12
    assert sum(not result["ok"] for result in results) == 1


def test_a_ring_edge_lost_from_the_train_fails():
    ring, feedback, windows = train([20, 11, 13])
    del ring[40]
    with pytest.raises(MeasureError):
        div.judge_counts(ring, feedback, windows)


def test_short_and_long_intervals_are_both_caught():
    for extra in ({4: -1}, {5: 1}):
        ring, feedback, windows = train([20, 11, 13], extra=extra)
        results = div.judge_counts(ring, feedback, windows)
        assert [result["ok"] for result in results] == [True, False, True]


def test_short_then_long_fails_in_both_orders():
    for extra, counts in (({4: -1, 5: 1}, [10, 12]), ({4: 1, 5: -1}, [12, 10])):
        ring, feedback, windows = train([20, 11, 13], extra=extra)
        results = div.judge_counts(ring, feedback, windows)
        assert results[1]["counts"] == counts
        assert not results[1]["ok"]
        assert results[1]["worst"] == 10


def test_worst_is_the_furthest_in_both_orders():
    for extra, counts in (({4: 2, 5: -1}, [13, 10]), ({4: -1, 5: 2}, [10, 13])):
        ring, feedback, windows = train([20, 11, 13], extra=extra)
        results = div.judge_counts(ring, feedback, windows)
        assert results[1]["counts"] == counts
        assert results[1]["worst"] == 13


def test_settling_interval_is_not_judged():
    ring, feedback, windows = train([20, 11, 13], extra={3: 1})
    results = div.judge_counts(ring, feedback, windows)
    assert [result["ok"] for result in results] == [True] * 3


def test_window_without_a_whole_interval_is_an_error():
    ring, feedback, windows = train([20, 11, 13])
    start, _, n = windows[1]
    windows[1] = (start, start + 5 * PERIOD, n)
    results = div.judge_counts(ring, feedback, windows)
    assert results[1] == {"n": 11, "counts": [], "worst": None, "ok": False}


def test_stopped_divider_is_an_error_in_every_later_window():
    ring, feedback, windows = train([20, 11, 13])
    results = div.judge_counts(ring, feedback[:4], windows)
    assert [result["ok"] for result in results] == [True, False, False]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_ring_edges_fail():
    _, feedback, windows = train([20])
    with pytest.raises(MeasureError):
        div.judge_counts([], feedback, windows)


def test_ring_stopping_before_the_interval_ends_fails():
    ring, feedback, windows = train([20, 11], tail=0)
    with pytest.raises(MeasureError):
        div.judge_counts(ring[:85], feedback, windows)


def test_feedback_out_of_order_fails():
    ring, feedback, windows = train([20, 11])
    feedback[2], feedback[3] = feedback[3], feedback[2]
    with pytest.raises(MeasureError):
        div.judge_counts(ring, feedback, windows)


def test_nan_edge_fails():
    ring, feedback, windows = train([20, 11])
    ring[10] = float("nan")
    with pytest.raises(MeasureError):
        div.judge_counts(ring, feedback, windows)


def test_garbled_window_fails():
    ring, feedback, windows = train([20, 11])
    for bad in ([(1e-9, 0.5e-9, 20)], [(0.0, 1e-9, 20.5)], [(0.0, 1e-9)], [windows[1], windows[0]], []):
        with pytest.raises(MeasureError):
            div.judge_counts(ring, feedback, bad)


def test_edges_from_a_written_waveform():
    table = measure.read_wrdata(CASES / "div_two_ratios.txt", ["diff", "fb"])
    ring = measure.crossings(table["time"], table["diff"], 0.0, "rise")
    feedback = measure.crossings(table["time"], table["fb"], 0.35, "rise")
    results = div.judge_counts(ring, feedback, [(0.0, 2.5e-9, 3), (2.5e-9, 5.2e-9, 4)])
    assert [result["counts"] for result in results] == [[3, 3], [5, 4]]
    assert [result["ok"] for result in results] == [True, False]
    assert results[1]["worst"] == 5


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "div_garbled.txt", ["diff", "fb"])


# ------------------------------------------------------------------------------
# Ratios and schedule
# ------------------------------------------------------------------------------

def test_every_valid_ratio_is_run_once():
    valid = {(p, s) for p in range(5, 11) for s in (0, 1) if div.valid(p, s)}
    assert len(valid) == 11
    assert sorted(div.RATIOS) == sorted(valid)
    assert sorted(2 * p + s for p, s in div.RATIOS) == list(range(10, 21))


def test_invalid_ratios_are_refused():
    assert not div.valid(10, 1) and not div.valid(4, 1) and not div.valid(11, 0)
    with pytest.raises(div.BenchError):
        div.settling_cycles((9, 1), (10, 1))


def test_settling_of_a_one_way_step_is_the_longer_ratio():
    assert div.settling_cycles((6, 1), (7, 1)) == 15
    assert div.settling_cycles((7, 1), (6, 0)) == 15
    assert div.settling_cycles((5, 0), (5, 1)) == 11


def test_settling_of_a_crossing_step_allows_every_mix():
    # 01011 to 10001 can load p = 13 with s = 1
    assert div.settling_cycles((5, 1), (8, 1)) == 27
    assert div.settling_cycles((8, 1), (5, 1)) == 27
    # 00111 to 01000 can load 0, which runs on into the next count
    assert div.settling_cycles((7, 1), (8, 0)) == 31


def test_schedule_holds_the_settling_and_one_whole_interval():
    windows, stop = div.schedule([(10, 0), (5, 0)], PERIOD, start=1e-9, margin=0.0)
    assert windows[0][0] == pytest.approx(1e-9)
    assert windows[1][0] - windows[0][0] == pytest.approx((31 + 20) * PERIOD + div.EDGE + PERIOD)
    assert stop - windows[1][0] == pytest.approx((30 + 10) * PERIOD + div.EDGE + PERIOD)


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def surveyed(codes, base=0.1e-9, step=25e-12):
    """Frequencies of a ring whose period grows by step a band code."""
    return {code: 1 / (base + step * code) for code in codes}


def test_band_periods_are_interpolated_between_surveyed_codes():
    mid = surveyed([0, 4, 8, 12, 16])
    frequency, gain = div.band_model(mid, [(0.4, 3.0e9), (0.6, 3.6e9)], 0.7, 2.6e9)
    assert sorted(frequency) == list(range(13))
    assert 1 / frequency[7] == pytest.approx(0.1e-9 + 7 * 25e-12)
    assert gain == pytest.approx(math.log(1.2) / 0.14)


def test_nearest_band_and_its_control_voltage():
    frequency, gain = div.band_model(surveyed([0, 4, 8, 12, 16]), [(0.4, 3.0e9), (0.6, 3.6e9)], 0.7, 2.5e9)
    band, vctrl, expected = div.choose(3.5e9, frequency, gain, 0.7)
    assert band == 7
    assert vctrl == pytest.approx(0.35 + math.log(3.5e9 * (0.1e-9 + 7 * 25e-12)) / gain)
    assert expected == pytest.approx(3.5e9)


def test_survey_that_stays_above_the_lowest_channel_fails():
    mid = surveyed([0, 4, 8, 12])
    mid[16] = None
    with pytest.raises(div.BenchError):
        div.band_model(mid, [(0.4, 3.0e9), (0.6, 3.6e9)], 0.7, 2.5e9)


def test_ring_that_slows_with_vctrl_fails():
    with pytest.raises(div.BenchError):
        div.band_model(surveyed([0, 4, 8, 12, 16]), [(0.4, 3.6e9), (0.6, 3.0e9)], 0.7, 2.5e9)
