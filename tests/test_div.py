# ------------------------------------------------------------------------------
# test_div.py  known answers for the divider count and sequence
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


def test_feedback_edges_astride_a_ring_edge_count_whole_cycles():
    # fb half a picosecond after a ring edge, then half a picosecond before one,
    # in both orders: a plain count of edges would give 19 for the first and 21 for the second
    ring = [k * PERIOD for k in range(80)]
    for early, late in ((0.5e-12, -0.5e-12), (-0.5e-12, 0.5e-12)):
        feedback = [5 * PERIOD + early, 25 * PERIOD + late, 45 * PERIOD + early]
        results = div.judge_counts(ring, feedback, [(4 * PERIOD, 50 * PERIOD, 20)])
        assert results[0]["counts"] == [20, 20]
        assert results[0]["ok"]


def test_feedback_moved_half_a_ring_cycle_is_refused():
    ring = [k * PERIOD for k in range(80)]
    feedback = [5 * PERIOD + DELAY, 25 * PERIOD + DELAY + PERIOD / 2, 45 * PERIOD + DELAY]
    with pytest.raises(MeasureError, match="whole count"):
        div.judge_counts(ring, feedback, [(4 * PERIOD, 50 * PERIOD, 20)])


def test_interval_ending_just_past_the_last_ring_edge_is_counted():
    # an aborted run can end a fraction of a cycle after the last ring edge
    ring = [k * PERIOD for k in range(46)]
    feedback = [5 * PERIOD + DELAY, 25 * PERIOD + DELAY, 45 * PERIOD + DELAY]
    results = div.judge_counts(ring, feedback, [(4 * PERIOD, 50 * PERIOD, 20)])
    assert results[0]["counts"] == [20, 20]


def test_feedback_before_the_first_ring_edge_fails():
    ring = [k * PERIOD for k in range(10, 80)]
    feedback = [5 * PERIOD + DELAY, 25 * PERIOD + DELAY, 45 * PERIOD + DELAY]
    with pytest.raises(MeasureError):
        div.judge_counts(ring, feedback, [(4 * PERIOD, 50 * PERIOD, 20)])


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


def stepped_train(ratios, lead=7, tail=30, extra=None, fall=4):
    """Ring and feedback edges of an ideal divider that reads its code at each fb edge.

    Each ratio runs for one interval. Its code arrives fall ring cycles after
    the fb edge that starts the interval before, so the next code always
    changes inside an interval. Windows run from that change plus EDGE to the
    next change. extra is as in train.
    """
    extra = extra or {}
    marks, ring_index = [], lead
    for n in ratios:
        marks.append(ring_index)
        ring_index += n
    marks.append(ring_index)
    changes = [0.0] + [(mark + fall) * PERIOD + DELAY for mark in marks[:len(ratios) - 1]]
    ends = changes[1:] + [(ring_index + fall) * PERIOD + DELAY]
    windows = [(change + div.EDGE, end, n) for change, end, n in zip(changes, ends, ratios)]
    feedback, shift = [], 0
    for index, mark in enumerate(marks):
        shift += extra.get(index, 0)
        feedback.append((mark + shift) * PERIOD + DELAY)
    ring = [k * PERIOD for k in range(ring_index + tail)]
    return ring, feedback, windows


def test_interval_starting_in_its_window_is_judged_through_the_next_change():
    ring, feedback, windows = stepped_train([20, 11, 13])
    results = div.judge_counts(ring, feedback, windows, whole=False)
    assert [result["counts"] for result in results] == [[20], [11], [13]]
    assert [result["ok"] for result in results] == [True] * 3
    whole = div.judge_counts(ring, feedback, windows)
    assert [result["counts"] for result in whole] == [[], [], [13]]


def test_code_arriving_after_the_fb_edge_moves_every_count_one_window_on():
    ring, feedback, windows = stepped_train([20, 11, 13], fall=-2)
    results = div.judge_counts(ring, feedback, windows, whole=False)
    assert [result["counts"] for result in results] == [[], [20], [11, 13]]
    assert [result["ok"] for result in results] == [False] * 3


def test_short_and_long_single_intervals_are_both_caught():
    for extra, count in (({2: -1}, 10), ({2: 1}, 12)):
        ring, feedback, windows = stepped_train([20, 11, 13], extra=extra)
        results = div.judge_counts(ring, feedback, windows, whole=False)
        assert [result["counts"] for result in results] == [[20], [count], [13]]
        assert [result["ok"] for result in results] == [True, False, True]
        assert results[1]["worst"] == count


def test_first_fb_edge_three_cycles_in_is_judged_from_the_start_window():
    ring, feedback, windows = stepped_train([13, 20], lead=3, tail=1)
    windows[0] = (div.START_CYCLES * PERIOD, *windows[0][1:])
    results = div.judge_counts(ring, feedback, windows, whole=False)
    assert [result["counts"] for result in results] == [[13], [20]]


def test_first_fb_edge_before_the_start_window_leaves_the_first_ratio_unjudged():
    ring, feedback, windows = stepped_train([13, 20], lead=1)
    windows[0] = (div.START_CYCLES * PERIOD, *windows[0][1:])
    results = div.judge_counts(ring, feedback, windows, whole=False)
    assert results[0] == {"n": 13, "counts": [], "worst": None, "ok": False}


def test_stopped_divider_leaves_later_windows_without_an_interval():
    ring, feedback, windows = stepped_train([20, 11, 13])
    results = div.judge_counts(ring, feedback[:3], windows, whole=False)
    assert [result["ok"] for result in results] == [True, True, False]
    assert results[2]["counts"] == []


def test_ring_stopping_inside_the_last_interval_fails():
    ring, feedback, windows = stepped_train([20, 11], tail=0)
    with pytest.raises(MeasureError):
        div.judge_counts(ring[:30], feedback, windows, whole=False)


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
# Ratios and sequence
# ------------------------------------------------------------------------------

def test_every_valid_ratio_is_run_once():
    valid = {(p, s) for p in range(5, 11) for s in (0, 1) if div.valid(p, s)}
    assert len(valid) == 11
    assert sorted(div.RATIOS) == sorted(valid)
    assert sorted(2 * p + s for p, s in div.RATIOS) == list(range(10, 21))


def test_case_plan_is_the_42_cases():
    plan = div.case_plan()
    cases = [(channel, p, s) for channel, ratios in plan for p, s in ratios]
    every = [(channel, p, s) for channel in (10, 20, div.TOP) for p, s in div.RATIOS]
    own = [(n, n // 2, n % 2) for n in range(11, 20)]
    assert len(cases) == 42
    assert sorted(cases, key=str) == sorted(every + own, key=str)
    assert [channel for channel, _ in plan] == list(range(10, 21)) + [div.TOP]


def test_every_ratio_at_the_lowest_and_5_ghz_channels_and_the_top():
    plan = dict(div.case_plan())
    for channel in (10, 20, div.TOP):
        assert plan[channel] == div.RATIOS
    for n in range(11, 20):
        assert plan[n] == [(n // 2, n % 2)]
        assert 2 * plan[n][0][0] + plan[n][0][1] == n


def test_channel_without_a_valid_ratio_is_refused():
    with pytest.raises(div.BenchError):
        div.case_plan(channels=range(20, 22))


def case_rows(plan, counts=None):
    """Rows of a bench whose every case counted right, counts[k] replacing row k's."""
    counts = counts or {}
    rows = []
    for channel, ratios in plan:
        for p, s in ratios:
            found = counts.get(len(rows), [2 * p + s])
            rows.append({"channel": channel, "p": p, "s": s, "n": 2 * p + s,
                         "counts": " ".join(str(count) for count in found),
                         "ok": int(bool(found) and all(count == 2 * p + s for count in found))})
    return rows


def test_right_case_rows_are_accepted_with_and_without_a_miss():
    plan = div.case_plan()
    div.check_cases(case_rows(plan), plan)
    rows = case_rows(plan, {3: [13], 12: []})
    div.check_cases(rows, plan)
    assert [row["ok"] for row in rows].count(0) == 2


def test_missing_or_extra_case_row_fails():
    plan = div.case_plan()
    rows = case_rows(plan)
    for bad in (rows[:-1], rows[1:], rows + rows[-1:], rows[:12] + rows[13:] + rows[12:13]):
        with pytest.raises(div.BenchError):
            div.check_cases(bad, plan)


def test_case_row_on_the_wrong_channel_fails():
    plan = div.case_plan()
    rows = case_rows(plan)
    rows[11]["channel"], rows[12]["channel"] = rows[12]["channel"], rows[11]["channel"]
    with pytest.raises(div.BenchError):
        div.check_cases(rows, plan)


def test_garbled_case_row_fails():
    plan = div.case_plan()
    for change in ({"counts": "13 x"}, {"n": 14}, {"ok": 0}, {"ok": 2}):
        rows = case_rows(plan)
        rows[5].update(change)
        with pytest.raises(div.BenchError):
            div.check_cases(rows, plan)
    rows = case_rows(plan, {5: [12]})
    rows[5]["ok"] = 1
    with pytest.raises(div.BenchError):
        div.check_cases(rows, plan)
    rows = case_rows(plan)
    del rows[5]["counts"]
    with pytest.raises(div.BenchError):
        div.check_cases(rows, plan)


def test_invalid_ratios_are_refused():
    assert not div.valid(10, 1) and not div.valid(4, 1) and not div.valid(11, 0)
    with pytest.raises(div.BenchError):
        div.sequence_states([(9, 1), (10, 1)])
    with pytest.raises(div.BenchError):
        div.sequence_states([])


def test_sequence_holds_each_ratio_for_one_interval_and_ends_in_the_last():
    assert div.sequence_states([(6, 1), (10, 0)]).splitlines() == [
        "0 0s 1s 1s 0s 1s 0s 0 -> 1",
        "1 1s 0s 1s 0s 0s 0s 0 -> 2",
        "2 1s 0s 1s 0s 0s 1s 0 -> 2",
    ]


def test_sequence_of_one_ratio_holds_it_in_the_last_state():
    assert div.sequence_states([(9, 1)]).splitlines() == [
        "0 1s 0s 0s 1s 1s 0s 0 -> 1",
        "1 1s 0s 0s 1s 1s 1s 0 -> 1",
    ]


def test_run_limit_holds_start_up_and_one_interval_of_each_ratio():
    limit = div.run_limit([(10, 0), (5, 0)], PERIOD, margin=0.0)
    assert limit == pytest.approx((div.START_CYCLES + 3 * div.START_COUNT + 30 + 6) * PERIOD)
    assert div.run_limit([(10, 0)], PERIOD, margin=0.1) == pytest.approx(
        1.1 * div.run_limit([(10, 0)], PERIOD, margin=0.0))
    with pytest.raises(div.BenchError):
        div.run_limit([(10, 0)], 0.0)


# ------------------------------------------------------------------------------
# Code sequence
# ------------------------------------------------------------------------------

def code_waveform(words, changes, step=5e-12, end=3e-9, skew=None):
    """Sampled code bits that move from words[k] to words[k+1] at changes[k].

    skew maps a bit to a delay of its own edge, which leaves a mixed word on
    the way.
    """
    skew = skew or {}
    time = [index * step for index in range(int(round(end / step)) + 1)]
    bits = []
    for bit in range(len(words[0])):
        column = []
        for moment in time:
            word = words[0]
            for index, change in enumerate(changes):
                if moment >= change + skew.get(bit, 0.0):
                    word = words[index + 1]
            column.append(0.7 * word[bit])
        bits.append(column)
    return time, bits


def test_code_changes_are_dated_and_read():
    words = [(0, 1, 1, 0, 1), (0, 1, 1, 1, 1), (0, 1, 1, 0, 0)]
    time, bits = code_waveform(words, [1e-9, 2e-9])
    changes = div.code_changes(time, bits, 0.35)
    assert [word for _, word in changes] == words
    assert [moment for moment, _ in changes] == pytest.approx([0.0, 1e-9, 2e-9], abs=5e-12)


def test_mixed_word_inside_an_edge_is_not_a_change():
    words = [(0, 1, 1, 0, 1), (1, 0, 0, 0, 1)]
    time, bits = code_waveform(words, [1e-9], skew={0: 10e-12})
    changes = div.code_changes(time, bits, 0.35)
    assert [word for _, word in changes] == words
    assert changes[1][0] == pytest.approx(1e-9, abs=5e-12)


def test_code_still_moving_at_the_end_fails():
    time, bits = code_waveform([(0, 1, 1, 0, 1), (0, 1, 1, 1, 1)], [3e-9 - 5e-12])
    with pytest.raises(MeasureError):
        div.code_changes(time, bits, 0.35)


def test_garbled_code_waveform_fails():
    time, bits = code_waveform([(0, 1, 1, 0, 1), (0, 1, 1, 1, 1)], [1e-9])
    with pytest.raises(MeasureError):
        div.code_changes(time, [column[:-1] for column in bits], 0.35)
    with pytest.raises(MeasureError):
        div.code_changes(time, [], 0.35)


def test_windows_follow_the_changes():
    ratios = [(6, 1), (7, 1), (6, 0)]
    changes = [(0.0, (0, 1, 1, 0, 1)), (4e-9, (0, 1, 1, 1, 1)), (9e-9, (0, 1, 1, 0, 0))]
    windows = div.ratio_windows(changes, ratios, 0.5e-9, 14e-9)
    assert windows == [(0.5e-9, 4e-9, 13), (4e-9 + div.EDGE, 9e-9, 15), (9e-9 + div.EDGE, 14e-9, 12)]


def test_stalled_sequence_leaves_the_later_ratios_unjudged():
    ratios = [(6, 1), (7, 1), (6, 0)]
    windows = div.ratio_windows([(0.0, (0, 1, 1, 0, 1)), (4e-9, (0, 1, 1, 1, 1))], ratios, 0.5e-9, 14e-9)
    assert [window[2] for window in windows] == [13, 15]


def test_code_out_of_sequence_fails():
    ratios = [(6, 1), (7, 1), (6, 0)]
    full = [(0.0, (0, 1, 1, 0, 1)), (4e-9, (0, 1, 1, 1, 1)), (9e-9, (0, 1, 1, 0, 0))]
    for changes in ([(0.0, (0, 1, 1, 0, 1)), (4e-9, (0, 1, 1, 0, 0))],
                    [(0.0, (0, 1, 1, 1, 1))],
                    full + [(12e-9, (0, 1, 1, 0, 1))]):
        with pytest.raises(MeasureError):
            div.ratio_windows(changes, ratios, 0.5e-9, 14e-9)


def test_aborted_run_keeps_the_windows_an_fb_edge_closed():
    windows = [(0.5e-9, 4e-9, 13), (4.02e-9, 9e-9, 15), (9.02e-9, 10e-9, 12)]
    feedback = [1e-9, 3.5e-9, 7.5e-9, 9.5e-9]
    assert div.closed_windows(windows, True, feedback) == windows[:2]
    assert div.closed_windows(windows, True, feedback[:3]) == windows[:1]
    assert div.closed_windows(windows, False, feedback[:3]) == windows
    assert div.closed_windows(windows, True, []) == []


def test_aborted_run_never_keeps_the_last_window_reached():
    windows = [(0.5e-9, 4e-9, 13), (4.02e-9, 9e-9, 15)]
    assert div.closed_windows(windows, True, [1e-9, 3.5e-9, 7.5e-9, 9e-9]) == windows[:1]
    assert div.closed_windows(windows[:1], True, [1e-9, 3.5e-9, 4e-9]) == []


# ------------------------------------------------------------------------------
# Simulator log
# ------------------------------------------------------------------------------

STOPPED = """No. of Data Rows : 16853
1 : condition met: stop  when v(done) > 0.35
doAnalyses: Too many iterations without convergence

run simulation interrupted
"""


def test_requested_stop_is_not_an_error():
    assert div.log_errors(STOPPED) == []
    assert div.log_errors(STOPPED.replace("Too many iterations without convergence", "pause requested")) == []


def test_stop_numbered_after_saved_vectors_is_not_an_error():
    assert div.log_errors(STOPPED.replace("1 : condition met", "11: condition met")) == []
    assert div.log_errors(STOPPED.replace("1 : condition met", "11: condition not met")) != []


def test_same_message_without_the_stop_is_an_error():
    text = STOPPED.replace("1 : condition met: stop  when v(done) > 0.35\n", "")
    assert div.log_errors(text) == ["doAnalyses: Too many iterations without convergence"]


def test_failed_operating_point_is_told_from_a_time_step_abort():
    start = ['doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xpresc.ab"',
             "run simulation(s) aborted"]
    assert div.failure_kind(["Error: Transient op failed, timestep too small"] + start) is div.OperatingPointFailure
    assert div.failure_kind(start) is div.OperatingPointFailure
    later = ['doAnalyses: TRAN:  Timestep too small; time = 1.94e-09, timestep = 1e-23: trouble with node "xrep.vref"',
             "run simulation(s) aborted"]
    assert div.failure_kind(later) is div.SolverAbort
    assert div.failure_kind(["Error: incomplete or empty netlist"]) is div.BenchError
    assert div.failure_kind([]) is div.BenchError


def test_solver_abort_is_an_error():
    text = ('doAnalyses: TRAN:  Timestep too small; time = 1.94e-09, timestep = 1e-23: trouble with node "xrep.vref"\n'
            "run simulation(s) aborted\n")
    assert len(div.log_errors(text)) == 2
    assert div.log_errors("Error: incomplete or empty netlist\n") == ["Error: incomplete or empty netlist"]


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
