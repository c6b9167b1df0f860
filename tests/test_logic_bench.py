# ------------------------------------------------------------------------------
# test_logic_bench.py  known answers for the logic bench's measurements
# ------------------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import linear  # noqa: E402
import logic  # noqa: E402
import logic_run  # noqa: E402
import phase_step  # noqa: E402
from phase_step import SimulationError  # noqa: E402

VDD = 0.7
RESET_S = 20e-9
RELEASE_S = 4.2e-6
LOCK_S = 4.7e-6


def marks_text(rows, spine=None):
    """Mark lines; spine maps a mark's index to its (fastest Hz, time, cycles, pair peak), none elsewhere."""
    lines = []
    for index, (time, kind, low, high) in enumerate(rows):
        fastest, moment, cycles, peak = (spine or {}).get(index, (0.0, 0.0, 0, 0.0))
        lines += [f"mark_time {time:.15e}", f"mark_kind {kind}", f"span_min {low}", f"span_max {high}",
                  f"spine_max_hz {fastest}", f"spine_at {moment}", f"spine_cycles {cycles}", f"pair_peak {peak}"]
    return lines


def window_text(windows):
    lines = []
    for start, band, level, cycles, count in windows:
        lines += [f"window_start {start}", f"window_band {band}", f"window_lvl {level}",
                  f"window_cycles {cycles}", f"window_count {count}"]
    return lines


def reads(counts=(109, 164), result=(7, 12, 0), status=5 << 8 | 1, ratio=10):
    c3, c7 = counts
    band, trim, moves = result
    values = {
        "read_ratio": ratio, "read_status": status, "read_result": band | trim << 8 | moves << 16,
        "read_counts": c3 | c7 << 16, "read_search": 60 | 8 << 16,
        "out_en": 1, "out_cal": 0, "out_p": 10, "out_s": 0, "out_b": band, "out_t": trim, "out_locked": 1,
        "out_fail": 0, "out_open": 1, "out_pd": 0, "out_valid": 1, "end_cycles": 1242,
    }
    return [f"{name} {value}" for name, value in values.items()]


# vctrl falls to 0.20 V before release and rises to 0.40 V after it, and the spans after release
# hold 0.33 V (least, second span) and 0.38 V (most, first span), so the order of spans matters.
ROWS = [
    (RESET_S, logic_run.RESET, 0.0, 0.0),
    (RELEASE_S, logic_run.RELEASE, 0.20, 0.49),
    (LOCK_S, logic_run.LOCK, 0.34, 0.38),
    (5.0e-6, logic_run.FINISH, 0.33, 0.36),
]
WINDOWS = [(4e-7, 16, 0, 64, 33), (6.76e-7, 8, 0, 64, 60), (2.388e-6, 7, 1, 128, 109), (3.26e-6, 7, 2, 128, 164)]


def write_log(path, lines, end=True):
    text = "\n".join(lines + (["end 5e-06"] if end else [])) + "\n"
    path.write_text(text)
    return path


def summary_of(tmp_path, lines, end=True):
    log = phase_step.read_log(write_log(tmp_path / "edges.txt", lines, end))
    return logic_run.summary(log, 1.5)


def test_summary_gives_lock_time_from_reset_release(tmp_path):
    result = summary_of(tmp_path, marks_text(ROWS) + window_text(WINDOWS) + reads())
    assert result["lock_us"] == pytest.approx(4.68, abs=1e-9)
    assert result["locked"] and not result["fail"]
    assert result["release_s"] == pytest.approx(RELEASE_S)
    assert (result["band"], result["trim"], result["c3"], result["c7"]) == (7, 12, 109, 164)
    assert result["state"] == 5 and result["status_locked"] == 1 and result["tries"] == 0


def test_vctrl_range_starts_at_release(tmp_path):
    result = summary_of(tmp_path, marks_text(ROWS) + window_text(WINDOWS) + reads())
    assert result["vctrl_min_v"] == pytest.approx(0.33)
    assert result["vctrl_max_v"] == pytest.approx(0.38)


def test_vctrl_range_picks_extremes_in_either_order(tmp_path):
    rows = [ROWS[0], ROWS[1], (LOCK_S, logic_run.LOCK, 0.33, 0.36), (5.0e-6, logic_run.FINISH, 0.34, 0.38)]
    result = summary_of(tmp_path, marks_text(rows) + window_text(WINDOWS) + reads())
    assert (result["vctrl_min_v"], result["vctrl_max_v"]) == (pytest.approx(0.33), pytest.approx(0.38))


def test_windows_are_read_in_order(tmp_path):
    result = summary_of(tmp_path, marks_text(ROWS) + window_text(WINDOWS) + reads())
    assert [window["band"] for window in result["windows"]] == [16, 8, 7, 7]
    assert [window["lvl"] for window in result["windows"]] == [0, 0, 1, 2]
    assert result["windows"][3] == {"start_s": 3.26e-6, "band": 7, "lvl": 2, "cycles": 128, "count": 164}


def test_register_fields_are_split(tmp_path):
    windows = [(1e-6, 31, 1, 128, 1000), (2e-6, 31, 2, 128, 3)]
    result = summary_of(tmp_path, marks_text(ROWS) + window_text(windows)
                        + reads(counts=(1000, 3), result=(31, 1, 2), status=0x36, ratio=0x19))
    assert (result["c3"], result["c7"]) == (1000, 3)
    assert (result["band"], result["trim"], result["moves"]) == (31, 1, 2)
    assert (result["ratio_p"], result["ratio_s"]) == (9, 1)
    assert (result["status_fail"], result["ratio_error"], result["tries"]) == (1, 1, 3)


@pytest.mark.parametrize("lines, end", [
    (marks_text(ROWS) + reads(), False),                                 # no end line
    (marks_text(ROWS) + reads() + ["mark_time"], True),                  # garbled line
    (marks_text(ROWS) + reads()[1:], True),                              # no RATIO read
    (marks_text(ROWS[:-1]) + reads(), True),                             # no finish mark
    (marks_text(ROWS) + window_text(WINDOWS)[:-1] + reads(), True),      # window cut short
    (marks_text(ROWS) + window_text([(0.0, 7, 3, 128, 1)]) + reads(), True),
    (marks_text(ROWS) + window_text([(0.0, 7, 0, 32, 1)]) + reads(), True),
    (marks_text([ROWS[0], (1e-9, logic_run.LOCK, 0.3, 0.3), ROWS[3]]) + reads(), True),
    (marks_text([ROWS[0], ROWS[2], ROWS[1], ROWS[3]]) + reads(), True),  # marks out of order
    (marks_text(ROWS) + reads() + ["read_ratio 10"], True),              # read twice
    (marks_text(ROWS) + reads(), True),                                  # released without a window
    (marks_text(ROWS) + window_text(WINDOWS) + reads(counts=(109, 165)), True),   # probe against COUNTS
    (marks_text(ROWS) + window_text(WINDOWS[:3]) + reads(counts=(108, 164)), True),
])
def test_bad_logs_fail(tmp_path, lines, end):
    with pytest.raises(SimulationError):
        summary_of(tmp_path, lines, end)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError):
        phase_step.read_log(tmp_path / "edges.txt")


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

WINDOW_PARAMS = {"pfd": {"reset_s": 44e-12, "window_s": 78e-12}}


def test_channel_sets_the_ratio_word():
    assert logic_run.settings_for(20, {}, WINDOW_PARAMS)["ratio"] == 10
    assert logic_run.settings_for(13, {}, WINDOW_PARAMS)["ratio"] == 6 | 1 << 4
    assert logic_run.settings_for(13, {"ratio": 4}, WINDOW_PARAMS)["ratio"] == 4


@pytest.mark.parametrize("n, options", [(9, {}), (21, {}), (True, {}), (15, {"colour": 1})])
def test_bad_options_fail(n, options):
    with pytest.raises(SimulationError):
        logic_run.settings_for(n, options, WINDOW_PARAMS)


def test_the_window_comes_from_the_parameters():
    assert logic_run.settings_for(20, {}, WINDOW_PARAMS)["window_s"] == 78e-12
    assert logic_run.settings_for(20, {"window_s": 110e-12}, WINDOW_PARAMS)["window_s"] == 110e-12


@pytest.mark.parametrize("pfd", [{"reset_s": 44e-12}, {"reset_s": 44e-12, "window_s": 0.0},
                                 {"reset_s": 44e-12, "window_s": "78p"}])
def test_parameters_without_a_window_fail(pfd):
    with pytest.raises(SimulationError):
        logic_run.settings_for(20, {}, {"pfd": pfd})
    with pytest.raises(SimulationError):
        logic_run.settings_for(20, {"window_s": 110e-12}, {"pfd": pfd})


def test_a_phase_step_without_a_window_fails(tmp_path):
    with pytest.raises(SimulationError, match="window_s"):
        phase_step.phase_step({"pfd": {"reset_s": 44e-12}}, 20, 0, 16, 0.35, 100e-12, 1e-6, tmp_path)
    assert not (tmp_path / "params.svh").exists()


def test_changes_touch_a_copy_only():
    params = {"fref": 250e6, "div": {"f_max_hz": 15e9}}
    moved = logic_run.changed(params, {"fref": 200e6, "div.f_max_hz": 4e9})
    assert (moved["fref"], moved["div"]["f_max_hz"]) == (200e6, 4e9)
    assert (params["fref"], params["div"]["f_max_hz"]) == (250e6, 15e9)
    with pytest.raises(SimulationError):
        logic_run.changed(params, {"div.f_min_hz": 1.0})


def test_unserved_band_runs_at_its_least_point():
    params = {"ring": {"fit": {str(band): [5e9] for band in range(22)},
                       "points": {"22": [[0.49, 2.6e9], [0.525, 2.5e9]]}, "unserved": [22]}}
    assert phase_step._ceiling(params, 22) == 2.5e9
    params["ring"]["points"]["22"] = []
    with pytest.raises(SimulationError):
        phase_step._ceiling(params, 22)


# ------------------------------------------------------------------------------
# Judgements
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, inside", [
    (0.18, 0.52, True), (0.17, 0.52, False), (0.18, 0.53, False), (0.09, 0.26, False), (0.36, 1.04, False),
    (None, 0.3, False),
])
def test_window(low, high, inside):
    assert logic.in_window(low, high, VDD) is inside


# 760 / 41 = 18.54, 760 / 80 = 9.5 (half up to 10), 760 / 304 = 2.5 (half up to 3, where round() gives 2),
# 760 / 25 = 30.4 and 760 / 24 = 31.67 (32, outside 1 to 31), 760 / 1520 = 0.5 (half up to 1) and
# 760 / 1521 = 0.4997 (0), 760 / 14 = 54.3, and no difference at all.
@pytest.mark.parametrize("c3, c7, code", [
    (100, 141, 19), (100, 180, 10), (0, 304, 3), (100, 125, 30), (100, 124, None), (0, 1520, 1), (0, 1521, None),
    (100, 114, None), (120, 120, None), (141, 100, None),
])
def test_trim_rule(c3, c7, code):
    assert logic.trim_rule(c3, c7) == code


def test_near_threshold_flags_edges_one_count_away():
    clear = [{"band": 16, "cycles": 64, "lvl": 0, "count": 33}, {"band": 7, "cycles": 64, "lvl": 0, "count": 66},
             {"band": 8, "cycles": 64, "lvl": 0, "count": 60},
             {"band": 7, "cycles": 128, "lvl": 1, "count": 109}, {"band": 7, "cycles": 128, "lvl": 2, "count": 164}]
    assert logic.near_threshold(clear) == []
    trial = [dict(clear[0], count=63)] + clear[1:]
    assert len(logic.near_threshold(trial)) == 1
    tie = clear[:1] + [dict(clear[1], count=67), dict(clear[2], count=62)] + clear[3:]
    assert len(logic.near_threshold(tie)) == 1
    # 9 x 141 - 143 = 1126 is one short of 1127 and one C3 edge turns it
    margin = clear[:3] + [dict(clear[3], count=142), dict(clear[4], count=141)]
    assert len(logic.near_threshold(margin)) == 1


def ramp_params():
    """One band running at 5 GHz + 4 GHz x (vctrl / vdd - 0.5): 4.2 GHz at 0.3 vdd, 5.8 GHz at 0.7 vdd."""
    return {"vdd": VDD, "fref": 250e6, "ring": {"fit": {"0": [5e9, 4e9]}, "points": {}}}


def test_range_end_high():
    # 128 (9 x 5.8 - 4.2) / f = 1127 at f = 5.45 GHz
    top = logic.range_end(ramp_params(), 0, top=True)
    assert top == pytest.approx(128 * 48.0e9 / 1127, rel=0.01)


def test_range_end_low():
    # 128 (9 x 4.2 - 5.8) / f = 921 at f = 4.45 GHz
    bottom = logic.range_end(ramp_params(), 0, top=False)
    assert bottom == pytest.approx(128 * 32.0e9 / 921, rel=0.01)


def test_range_end_needs_a_rising_band():
    params = ramp_params()
    params["ring"]["fit"]["0"] = [5e9, -40e9]
    with pytest.raises(logic.BenchError):
        logic.range_end(params, 0, top=True)


def test_release_counts_spread_over_one_period():
    counts = logic.release_counts(20)
    assert len(set(counts)) == 8 and counts[0] == 0 and counts[4] == 10
    assert all(0 <= count < 20 for count in counts)
    assert counts == sorted(counts)
    assert logic.release_counts(10)[4] == 5


def test_final_pairs_take_the_last_pair_of_each_try():
    def gain(lvl, count):
        return {"cycles": 128, "lvl": lvl, "count": count}

    search = {"cycles": 64, "lvl": 0, "count": 60}
    windows = [search, search, gain(1, 100), gain(2, 123), gain(1, 113), gain(2, 135), gain(1, 127), gain(2, 115),
               search, gain(1, 101), gain(2, 99), search, gain(1, 90)]
    assert logic.final_pairs(windows) == [(127, 115), (101, 99)]
    assert logic.final_pairs([search, gain(2, 99), gain(1, 90)]) == []


def test_tries_count_first_trials():
    first = {"band": 16, "cycles": 64, "lvl": 0, "count": 10}
    other = {"band": 0, "cycles": 128, "lvl": 1, "count": 90}
    assert logic.tries_seen({"windows": [first, other, first, other, first, other]}) == 3
    assert logic.tries_seen({"windows": [other]}) == 0
    # a search that keeps band 15 counts band 16 again as the next slower code
    search = [first, dict(first, band=8, count=70), dict(first, band=12, count=70), dict(first, band=14, count=70),
              dict(first, band=15, count=66), dict(first, band=16, count=60), other]
    assert logic.tries_seen({"windows": search + search}) == 2


def test_cycles_to_loss_takes_the_first_loss_after_the_start():
    period = 4e-9
    assert logic.cycles_to_loss([8.0e-6, 8.5e-6], 8.0e-6 - 3 * period, period) == pytest.approx(3.0)
    assert logic.cycles_to_loss([8.5e-6, 8.0e-6], 8.0e-6 - 3 * period, period) == pytest.approx(3.0)
    assert logic.cycles_to_loss([7.0e-6, 8.0e-6], 7.5e-6, period) == pytest.approx(125.0)
    assert logic.cycles_to_loss([7.0e-6], 7.5e-6, period) is None
    assert logic.cycles_to_loss([], 7.5e-6, period) is None


def test_cycles_to_loss_needs_a_period():
    with pytest.raises(logic.BenchError):
        logic.cycles_to_loss([8.0e-6], 7.0e-6, 0.0)


def test_error_labels():
    assert logic.error_label(0.01) == "plus1"
    assert logic.error_label(-0.002) == "minus0.2"
    assert logic.error_label(0.001) == "plus0.1"
    assert len({logic.error_label(error) for error in logic.OPEN_ERRORS}) == len(logic.OPEN_ERRORS)


def test_open_errors_cross_the_widest_window_within_the_lock_hold():
    # 0.1% of 4 ns is 4 ps a cycle, 256 ps over 64 cycles against 220 ps across a window of 110 ps
    assert min(abs(error) for error in logic.OPEN_ERRORS) * 4e-9 * logic.LOCK_HOLD > 2 * logic.WINDOW_WIDE
    assert {error > 0 for error in logic.OPEN_ERRORS} == {True, False}


@pytest.mark.parametrize("shares, worst", [
    ({10: 0.30, 11: 0.72}, 11), ({10: 0.72, 11: 0.30}, 10), ({10: 0.60, 11: 0.30}, 11), ({10: 0.30, 11: 0.60}, 10),
])
def test_nearest_end(shares, worst):
    assert logic.nearest_end(shares) == worst


def test_slowest_lock():
    assert logic.slowest([(4.7, "a"), (9.4, "b")]) == (9.4, "b")
    assert logic.slowest([(9.4, "b"), (4.7, "a")]) == (9.4, "b")
    with pytest.raises(logic.BenchError):
        logic.slowest([])


def test_span_while_the_reference_is_stopped(tmp_path):
    rows = ROWS[:3] + [(5.0e-6, logic_run.REF_STOP, 0.33, 0.36), (6.0e-6, logic_run.REF_START, 0.30, 0.34),
                       (7.0e-6, logic_run.FINISH, 0.20, 0.50)]
    result = summary_of(tmp_path, marks_text(rows) + window_text(WINDOWS) + reads())
    assert logic.span_between(result, logic_run.REF_STOP, logic_run.REF_START) == (0.30, 0.34)
    assert (result["vctrl_min_v"], result["vctrl_max_v"]) == (0.20, 0.50)
    plain = summary_of(tmp_path, marks_text(ROWS) + window_text(WINDOWS) + reads())
    assert logic.span_between(plain, logic_run.REF_STOP, logic_run.REF_START) == (None, None)


# ------------------------------------------------------------------------------
# Span case and listed misses
# ------------------------------------------------------------------------------

def test_margin_ends():
    # D = 64, so each end reaches 8 counts beyond its own count
    assert logic.margin_ends(100, 164) == (pytest.approx(92 / 128), pytest.approx(172 / 128))
    assert logic.margin_ends(164, 100) == (pytest.approx(172 / 128), pytest.approx(92 / 128))


@pytest.mark.parametrize("target, fref, n", [(3.067e9, 250e6, 12), (3.2e9, 250e6, 13), (3.067e9, 153e6, 20)])
def test_nearest_channel(target, fref, n):
    assert logic.nearest_channel(target, fref) == n


@pytest.mark.parametrize("target, fref", [(3.067e9, 125e6), (2.3e9, 250e6)])
def test_nearest_channel_outside_the_channels_fails(target, fref):
    with pytest.raises(logic.BenchError):
        logic.nearest_channel(target, fref)


LISTED = {"band_centre": "counts too short"}


def test_listed_miss_is_not_a_failure():
    results = [("band_centre", False, {}), ("band_span_edge", True, {})]
    assert logic.tally(results, LISTED) == ([], ["band_centre"])
    assert logic.tally(results[::-1], LISTED) == ([], ["band_centre"])
    assert logic.status("band_centre", False, LISTED) == "MISS (listed)"


def test_listed_pass_is_a_failure():
    results = [("band_span_edge", True, {}), ("band_centre", True, {})]
    assert logic.tally(results, LISTED) == (["band_centre"], [])
    assert logic.status("band_centre", True, LISTED) == "pass"


def test_unlisted_miss_is_a_failure():
    results = [("band_centre", False, {}), ("band_span_edge", False, {})]
    assert logic.tally(results, LISTED) == (["band_span_edge"], ["band_centre"])
    assert logic.tally(results[::-1], LISTED) == (["band_span_edge"], ["band_centre"])
    assert logic.status("band_span_edge", False, LISTED) == "MISS"


def test_unknown_listed_name_fails():
    results = [("band_span_edge", True, {})]
    with pytest.raises(logic.BenchError):
        logic.tally(results, LISTED)
    assert logic.tally(results, LISTED, complete=False) == ([], [])


def test_committed_list_names_a_reason():
    assert set(logic.LISTED_MISSES) == set()
    assert all(reason and "\n" not in reason for reason in logic.LISTED_MISSES.values())


def test_listed_miss_prints_its_reason(tmp_path, capsys):
    bench = logic.Bench({}, tmp_path, listed=LISTED)
    bench.record("band_centre", False, {"band": 8})
    bench.record("band_span_edge", False, {"band": 14})
    lines = capsys.readouterr().err.splitlines()
    assert "MISS (listed)" in lines[0] and "band=8" in lines[0]
    assert lines[1].split() == ["listed:", "counts", "too", "short"]
    assert "MISS (listed)" not in lines[2] and " MISS " in lines[2]


# ------------------------------------------------------------------------------
# Rule replay on the logic's own counts
# ------------------------------------------------------------------------------

def search_windows(trials, here=None, above=None, gains=()):
    """Windows of one try: trials as (band, count), then the extra counts and gain pairs."""
    windows = [{"cycles": 64, "band": band, "lvl": 0, "count": count} for band, count in trials]
    if here is not None:
        windows.append({"cycles": 64, "band": here[0], "lvl": 0, "count": here[1]})
    if above is not None:
        windows.append({"cycles": 64, "band": above[0], "lvl": 0, "count": above[1]})
    for band, (c3, c7) in gains:
        windows += [{"cycles": 128, "band": band, "lvl": 1, "count": c3},
                    {"cycles": 128, "band": band, "lvl": 2, "count": c7}]
    return windows


# trials of b4..b0: 16 kept (70), 24 no (50), 20 no (58), 18 kept (66), 19 no (62)
TRIALS = [(16, 70), (24, 50), (20, 58), (18, 66), (19, 62)]


def test_replay_keeps_the_nearer_code_either_way():
    # here 66 (2 off), above 62 (2 off): a tie keeps the faster code
    assert logic.replay_band(search_windows(TRIALS, above=(19, 62), gains=((18, (110, 160)),))) == 18
    # above 63 is nearer than here 66
    windows = search_windows(TRIALS[:4] + [(19, 63)], above=(19, 63), gains=((19, (110, 160)),))
    assert logic.replay_band(windows) == 19
    # here 66 is nearer than above 61
    windows = search_windows(TRIALS[:4] + [(19, 61)], above=(19, 61), gains=((18, (110, 160)),))
    assert logic.replay_band(windows) == 18


def test_replay_follows_margin_moves_and_their_sign():
    # C7 short at the high end (9 x 125 - 100 = 1025 < 1127): one code faster
    windows = search_windows(TRIALS, above=(19, 62), gains=((18, (100, 125)), (17, (110, 160))))
    assert logic.replay_band(windows) == 17
    # C3 long at the low end (9 x 120 - 170 = 910 keeps, 9 x 125 - 170 = 955 does not): one code slower
    windows = search_windows(TRIALS, above=(19, 62), gains=((18, (125, 170)), (19, (110, 160))))
    assert logic.replay_band(windows) == 19


def test_replay_fails_where_the_rule_fails():
    windows = search_windows(TRIALS, above=(19, 62), gains=((18, (100, 125)), (17, (100, 125)), (16, (100, 125))))
    assert logic.replay_band(windows) is None


def test_replay_takes_the_last_try():
    first = search_windows(TRIALS, above=(19, 62), gains=((18, (100, 125)), (17, (100, 125)), (16, (100, 125))))
    second = search_windows(TRIALS[:4] + [(19, 63)], above=(19, 63), gains=((19, (110, 160)),))
    assert logic.replay_band(first + second) == 19


def test_replay_rejects_a_log_out_of_order():
    windows = search_windows(TRIALS, above=(20, 62))
    with pytest.raises(logic.Divergence):
        logic.replay_band(windows)
    windows = search_windows(TRIALS, above=(19, 62), gains=((17, (110, 160)),))
    with pytest.raises(logic.Divergence):
        logic.replay_band(windows)
    windows = search_windows(TRIALS, above=(19, 62), gains=((18, (110, 160)),))
    windows[-1]["lvl"] = 1
    with pytest.raises(logic.BenchError):
        logic.replay_band(windows)
    with pytest.raises(logic.BenchError):
        logic.replay_band([])


def test_replay_counts_code_zero_when_no_bit_is_kept():
    trials = [(16, 40), (8, 50), (4, 55), (2, 60), (1, 62)]
    windows = search_windows(trials, here=(0, 67), above=(1, 62), gains=((1, (110, 160)),))
    assert logic.replay_band(windows) == 1
    windows = search_windows(trials, here=(0, 65), above=(1, 62), gains=((0, (110, 160)),))
    assert logic.replay_band(windows) == 0


# ------------------------------------------------------------------------------
# Counts against the fit
# ------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def count_case(settled=True):
    """Count windows of a made-up channel; settled makes the preset ladder settle at once."""
    case = json.loads((CASES / "logic_count_windows.json").read_text())
    if settled:
        case["params"]["preset"]["r_ohm"] = 1e-3
    return case["params"], case["n"], case["windows"]


def test_counts_known_answer():
    # 64 x 2.5 / 5 = 32 (unserved band 22 at its least point), 64 x 5.0 / 5 = 64 at 0.35 V,
    # 128 x 4.2 / 5 = 107.52 at 0.21 V and 128 x 5.83 / 5 = 149.248 at the ladder's 0.49525 V
    params, n, windows = count_case()
    assert [logic.fit_count(params, n, window) for window in windows] == pytest.approx([32, 64, 107.52, 149.248])
    worst, slips = logic.count_slips(params, n, windows)
    assert worst == pytest.approx(150 - 149.248)
    assert slips == []


@pytest.mark.parametrize("count, slipped", [(64, False), (63, False), (65, False), (62, True), (66, True)])
def test_search_count_one_edge_either_way(count, slipped):
    params, n, windows = count_case()
    windows[1]["count"] = count
    worst, slips = logic.count_slips(params, n, windows)
    assert bool(slips) is slipped
    assert worst == pytest.approx(count - 64 if abs(count - 64) >= 1 else 150 - 149.248)


@pytest.mark.parametrize("index, count", [(0, 34), (0, 30), (2, 109), (2, 105), (3, 148), (3, 152)])
def test_count_two_edges_off_fails(index, count):
    # 148 lies within one edge of the 148.48 of the nominal 0.7 vdd, but 1.25 from the ladder's level
    params, n, windows = count_case()
    windows[index]["count"] = count
    assert len(logic.count_slips(params, n, windows)[1]) == 1


@pytest.mark.parametrize("change", [
    lambda windows: windows[1].pop("count"),
    lambda windows: windows[1].update(count="64"),
    lambda windows: windows[1].update(count=64.5),
    lambda windows: windows[1].update(count=-1),
    lambda windows: windows[1].update(lvl=3),
    lambda windows: windows[1].update(cycles=128),
    lambda windows: windows[2].update(cycles=64),
    lambda windows: windows[1].update(band=32),
    lambda windows: windows[1].update(band=8),
    lambda windows: windows.__setitem__(1, None),
    lambda windows: windows.pop(3),
    lambda windows: windows.clear(),
])
def test_garbled_window_record_fails(change):
    params, n, windows = count_case()
    change(windows)
    with pytest.raises(logic.BenchError):
        logic.count_slips(params, n, windows)


def preset_residue(params, start, level, first, last, step=1e-10):
    """Mean of vctrl less level over [first, last], by RK4 on the two filter nodes tied to the ladder."""
    r, c1, c2 = (params["filter"][key] for key in ("r_ohm", "c1_f", "c2_f"))
    g = 1 / params["preset"]["r_ohm"]

    def derivative(state):
        v, z = state
        return [((z - v) / r - g * (v - level)) / c2, ((v - z) / r - g * (z - level)) / c1]

    times = [first + (last - first) * (k + 0.5) / 400 for k in range(400)]
    return sum(v for v, _ in rk4(derivative, [start, start], 0.0, times, step)) / 400 - level


def rk4(derivative, state, start, times, step):
    moment, out = start, []
    for target in times:
        while moment < target - 1e-18:
            h = min(step, target - moment)
            k1 = derivative(state)
            k2 = derivative([s + h / 2 * k for s, k in zip(state, k1)])
            k3 = derivative([s + h / 2 * k for s, k in zip(state, k2)])
            k4 = derivative([s + h * k for s, k in zip(state, k3)])
            state = [s + h / 6 * (a + 2 * b + 2 * c + d) for s, a, b, c, d in zip(state, k1, k2, k3, k4)]
            moment += h
        out.append(state)
    return out


@pytest.mark.parametrize("start, level", [(0.35, 0.21), (0.21, 0.49525), (0.49525, 0.21)])
def test_preset_settling_against_the_filter_equations(start, level):
    params, _, _ = count_case(settled=False)
    first, last = 90 / 250e6, 218 / 250e6
    residue = logic.settling(params, start, level, first, last)
    assert residue == pytest.approx(preset_residue(params, start, level, first, last), rel=2e-3)
    # the ladder pulls towards its level, so the residue keeps the sign of the step, and is small
    assert 0 < residue / (start - level) < 0.05


def test_gain_counts_take_the_preset_settling():
    # band 7 gains 4 GHz over 0.7 V, so 128 x (4e9 / 0.7) x residue / 5e9 edges above the settled count
    params, n, windows = count_case(settled=False)
    first, last = 90 / 250e6, 218 / 250e6
    low = 107.52 + 128 * 4e9 / 0.7 * logic.settling(params, 0.35, 0.21, first, last) / 5e9
    high = 149.248 + 128 * 4e9 / 0.7 * logic.settling(params, 0.21, 0.49525, first, last) / 5e9
    counts = [logic.fit_count(params, n, window, start) for window, start in zip(windows, [None, 0, 0, 1])]
    assert counts == pytest.approx([32, 64, low, high])
    assert low > 107.52 and high < 149.248
    # a count read without the settling in mind is the settled one
    assert logic.fit_count(params, n, windows[2]) == pytest.approx(107.52)


@pytest.mark.parametrize("change", [
    lambda params: params["filter"].pop("c2_f"),
    lambda params: params["filter"].update(r_ohm=0.0),
    lambda params: params["preset"].update(r_ohm="2k2"),
])
def test_settling_needs_the_filter(change):
    params, n, windows = count_case(settled=False)
    change(params)
    with pytest.raises(logic.BenchError):
        logic.count_slips(params, n, windows)


def test_counts_need_the_ladder_level():
    params, n, windows = count_case()
    del params["preset"]["levels_v"]["0.7"]
    with pytest.raises(logic.BenchError):
        logic.count_slips(params, n, windows)
    with pytest.raises(logic.BenchError):
        logic.count_slips(params, n, None)


# ------------------------------------------------------------------------------
# Loop after a temperature change
# ------------------------------------------------------------------------------

def test_loop_limits_from_the_specification():
    assert logic.loop_limits() == (5e6, 15e6, 1.5)


@pytest.mark.parametrize("name", ["logic_limits_missing.toml", "logic_limits_unit.toml", "no_such_limits.toml"])
def test_loop_limits_missing_or_garbled_fail(name):
    with pytest.raises(logic.BenchError):
        logic.loop_limits(CASES / name)


def test_reachable_codes(monkeypatch):
    # K is fixed here so that the answer does not move with the rule's constant. The nominal counts
    # 107 and 148 give D = 39 to 43 one edge either way, and 600 / D gives codes 15 and 14. A ladder
    # level of 0.518 V at 0.7 vdd gives 128 x 5.96 / 5 = 152.58, so D = 43 to 47 and codes 14 and 13.
    monkeypatch.setattr(linear, "TRIM_K", 600)
    params, n, _ = count_case()
    params["preset"]["levels_v"]["0.7"] = 0.518
    assert logic.reachable_codes(params, 7, n) == [13, 14, 15]
    params["preset"]["levels_v"]["0.7"] = 0.49
    assert logic.reachable_codes(params, 7, n) == [14, 15]


def test_flat_band_reaches_no_code(monkeypatch):
    # D of -1 to 3 gives no code within 1 to 31
    monkeypatch.setattr(linear, "TRIM_K", 600)
    params, n, _ = count_case()
    params["ring"]["fit"]["7"] = [5e9, 0.05e9]
    assert logic.reachable_codes(params, 7, n) == []


def test_after_change_takes_band_and_code_from_the_first_fit(monkeypatch):
    monkeypatch.setattr(linear, "TRIM_K", 600)
    first, n, _ = count_case()
    second = {"corner": "second"}
    calls = []
    monkeypatch.setattr(logic.cueva_model, "calibrated_band", lambda params, channel: 7 if params is first else 9)

    def judged(params, channel, band, code):
        calls.append((params["corner"], channel, band, code))
        return 1e6 * code, 0.1 * code

    monkeypatch.setattr(linear, "bandwidth_peaking", judged)
    rows = logic.after_change(first, second, n)
    assert calls == [("second", 20, 7, 14), ("second", 20, 7, 15)]
    assert [(row["code"], row["bw_hz"], row["peaking_db"]) for row in rows] == [(14, 14e6, pytest.approx(1.4)),
                                                                                 (15, 15e6, pytest.approx(1.5))]
    first["ring"]["fit"]["7"] = [5e9, 0.05e9]
    with pytest.raises(linear.ModelError):
        logic.after_change(first, second, n)


def test_loop_worst_either_order():
    rows = [{"n": 14, "band": 19, "code": 13, "bw_hz": 3.8e6, "peaking_db": 1.6},
            {"n": 17, "band": 16, "code": 15, "bw_hz": 5.9e6, "peaking_db": 1.1},
            {"n": 11, "band": 25, "code": 13, "bw_hz": 3.9e6, "peaking_db": 1.7}]
    for order in (rows, rows[::-1]):
        narrowest, widest, highest = logic.loop_worst(order)
        assert (narrowest["n"], widest["n"], highest["n"]) == (14, 17, 11)
    with pytest.raises(logic.BenchError):
        logic.loop_worst([])


# ------------------------------------------------------------------------------
# Model tick
# ------------------------------------------------------------------------------

def test_counted_cases_take_the_coarse_tick(tmp_path, monkeypatch):
    calls = []

    def cold_start(params, n, folder, **options):
        calls.append(options)
        return {"spine_hz": 5.05e9, "spine_cycles": 40}

    monkeypatch.setattr(logic_run, "cold_start", cold_start)
    bench = logic.Bench({}, tmp_path)
    bench.run_counted("open_plus1", {"fref": 250e6}, 20, open_error=0.01)
    bench.run("cold_tt_n20", {"fref": 250e6}, 20)
    assert calls[0]["tick_s"] == pytest.approx(200e-12, rel=1e-12) and calls[0]["open_error"] == 0.01
    assert "tick_s" not in calls[1]
    assert logic_run.TICK_S == pytest.approx(50e-12, rel=1e-12)


def test_spine_is_judged_only_where_the_ring_closes_the_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "cold_start", lambda params, n, folder, **options: {"spine_hz": 5.05e9,
                                                                                      "spine_cycles": 40})
    bench = logic.Bench({}, tmp_path)
    bench.run("open_plus1", {"fref": 250e6}, 20, open_error=0.01)
    bench.run("aligned_jitter", {"fref": 250e6}, 20, fb_direct=1)
    bench.run("cold_tt_n20", {"fref": 250e6}, 20)
    bench.run("band_centre", {"fref": 250e6}, 20, changes={"fref": 252.5e6})
    assert [name for _, name in bench.spine] == ["cold_tt_n20", "band_centre"]
    assert bench.spine[0][0] == pytest.approx(0.01) and bench.spine[1][0] == pytest.approx(0.0)


def test_cold_start_passes_its_tick_to_the_model(tmp_path, monkeypatch):
    ticks = []

    def simulate(params, top, sources, settings, folder, tick_s, bands=None):
        ticks.append(tick_s)
        return phase_step.read_log(write_log(tmp_path / "edges.txt", marks_text(ROWS) + window_text(WINDOWS) + reads())), 1.0

    monkeypatch.setattr(phase_step, "simulate", simulate)
    params = {"corner": "tt", "pfd": {"reset_s": 44e-12, "window_s": 70e-12}}
    logic_run.cold_start(params, 20, tmp_path / "default")
    logic_run.cold_start(params, 20, tmp_path / "coarse", tick_s=200e-12)
    assert ticks == [logic_run.TICK_S, 200e-12]


def fit_params():
    return json.loads((ROOT / "model" / "fits" / "tt.json").read_text())["params"]


def test_header_carries_the_tick():
    assert "`define CUEVA_TICK_S         2.0000000000000001e-10" in phase_step.params_header(fit_params(), 200e-12)
    assert "`define CUEVA_TICK_S         5.0000000000000002e-11" in phase_step.params_header(fit_params(), 50e-12)


@pytest.mark.parametrize("tick", [0.0, -50e-12, float("nan"), "50ps"])
def test_garbled_tick_fails(tick):
    with pytest.raises(SimulationError, match="tick_s"):
        phase_step.params_header(fit_params(), tick)


# ------------------------------------------------------------------------------
# Spine, gate and pair figures
# ------------------------------------------------------------------------------

# the gate passed 400 cycles up to lock and 1300 after it, the fastest at 5.05 GHz after the action
SPINE = {2: (5.02e9, 4.6e-6, 400, 30e-12), 3: (5.05e9, 4.9e-6, 1300, 2e-9)}


def test_spine_spans_follow_the_marks(tmp_path):
    result = summary_of(tmp_path, marks_text(ROWS, SPINE) + window_text(WINDOWS) + reads())
    assert result["spine_hz"] == 5.05e9 and result["spine_at"] == 4.9e-6
    assert result["spine_cycles"] == 1700
    assert logic_run.pair_peak(result["spans"], LOCK_S) == 2e-9
    assert logic_run.pair_peak(result["spans"], RELEASE_S, LOCK_S) == 30e-12


def test_spine_takes_the_fastest_span_in_either_order(tmp_path):
    swapped = {2: (5.05e9, 4.6e-6, 400, 0.0), 3: (5.02e9, 4.9e-6, 1300, 0.0)}
    result = summary_of(tmp_path, marks_text(ROWS, swapped) + window_text(WINDOWS) + reads())
    assert (result["spine_hz"], result["spine_at"]) == (5.05e9, 4.6e-6)


@pytest.mark.parametrize("spine", [
    {3: (-1.0, 4.9e-6, 10, 0.0)},            # negative frequency
    {3: (5e9, 4.9e-6, 1, 0.0)},              # a frequency from a single edge
    {3: (5e9, 4.0e-6, 10, 0.0)},             # fastest cycle before its span
    {3: (5e9, 4.9e-6, 2.5, 0.0)},            # part of a cycle
    {3: (5e9, 4.9e-6, 10, -1e-12)},          # negative pair difference
])
def test_garbled_spine_spans_fail(tmp_path, spine):
    with pytest.raises(SimulationError):
        summary_of(tmp_path, marks_text(ROWS, spine) + window_text(WINDOWS) + reads())


def test_spine_lines_must_match_the_marks(tmp_path):
    lines = [line for line in marks_text(ROWS) if not line.startswith("spine_at")] + ["spine_at 0"] * 3
    with pytest.raises(SimulationError):
        summary_of(tmp_path, lines + window_text(WINDOWS) + reads())


def test_pair_peak_needs_a_span_after_its_start(tmp_path):
    result = summary_of(tmp_path, marks_text(ROWS, SPINE) + window_text(WINDOWS) + reads())
    with pytest.raises(SimulationError):
        logic_run.pair_peak(result["spans"], 5.0e-6)


def test_spine_share_over_the_channel():
    assert logic.spine_share({"spine_hz": 5.1e9, "spine_cycles": 900}, 20, 250e6) == pytest.approx(0.02)
    assert logic.spine_share({"spine_hz": 5.1e9, "spine_cycles": 900}, 10, 500e6) == pytest.approx(0.02)
    assert logic.spine_share({"spine_hz": 2.45e9, "spine_cycles": 900}, 10, 250e6) == pytest.approx(-0.02)
    assert logic.spine_share({"spine_hz": 0.0, "spine_cycles": 1}, 20, 250e6) is None


@pytest.mark.parametrize("result, n, fref", [
    ({"spine_hz": 5e9}, 20, 250e6),
    ({"spine_hz": "5e9", "spine_cycles": 10}, 20, 250e6),
    ({"spine_hz": float("nan"), "spine_cycles": 10}, 20, 250e6),
    ({"spine_hz": 0.0, "spine_cycles": 10}, 20, 250e6),
    ({"spine_hz": 5e9, "spine_cycles": 10}, 21, 250e6),
    ({"spine_hz": 5e9, "spine_cycles": 10}, 20, 0.0),
])
def test_garbled_spine_figures_fail(result, n, fref):
    with pytest.raises(logic.BenchError):
        logic.spine_share(result, n, fref)


def test_fastest_spine_in_either_order():
    assert logic.fastest_spine([(0.004, "slip_added"), (None, "range_top_beyond"), (0.011, "ref_added")]) \
        == (0.011, "ref_added")
    assert logic.fastest_spine([(0.011, "ref_added"), (0.004, "slip_added")]) == (0.011, "ref_added")
    assert logic.fastest_spine([(-0.001, "a"), (-0.003, "b")]) == (-0.001, "a")
    with pytest.raises(logic.BenchError):
        logic.fastest_spine([(None, "range_top_beyond")])


def test_loss_bound():
    # two windows of 110 ps on a 4 ns period, then 4.5 cycles
    assert logic.loss_bound(110e-12, 4e-9) == pytest.approx(4.555)
    assert logic.loss_bound(70e-12, 4e-9) == pytest.approx(4.535)
    for window, period in ((0.0, 4e-9), (110e-12, 0.0), (110e-12, -4e-9)):
        with pytest.raises(logic.BenchError):
            logic.loss_bound(window, period)


def test_gate_bound():
    assert logic.gate_bound_ps(110e-12, 5e9) == pytest.approx(420.0)
    assert logic.gate_bound_ps(70e-12, 2.5e9) == pytest.approx(540.0)


def test_after_and_restart():
    assert logic.after([1.0, 3.0, 2.0], 1.5) == 2.0
    assert logic.after([1.0], 1.5) is None
    result = {"windows": [{"start_s": 1e-6}, {"start_s": 9e-6}]}
    assert logic.restarted_after(result, 5e-6) and not logic.restarted_after(result, 9e-6)


# ------------------------------------------------------------------------------
# Two band moves and the supply step
# ------------------------------------------------------------------------------

def counts_of(table):
    return lambda params, band, n: table[band]


@pytest.mark.parametrize("here, there", [((100, 150), (96, 144)), ((94, 162), (90, 155)), ((109, 164), (105, 158))])
def test_move_edges_move_the_band_away_and_back(monkeypatch, here, there):
    monkeypatch.setattr(linear, "counts", counts_of({7: here, 8: there}))
    edges = logic.move_edges({"ring": {}}, 7, 20)
    assert edges is not None
    for d3 in (-1, 0, 1):
        for d7 in (-1, 0, 1):
            # slower at the low end alone, then faster at the high end alone
            assert logic._margin_state(here[0] + d3 + edges, here[1] + d7) == (False, True)
            assert logic._margin_state(there[0] + d3, there[1] + d7 - edges) == (True, False)
    shy = edges - logic.MOVE_MARGIN - 1
    assert any(logic._margin_state(here[0] + d3 + shy, here[1] + d7) != (False, True)
               or logic._margin_state(there[0] + d3, there[1] + d7 - shy) != (True, False)
               for d3 in (-1, 0, 1) for d7 in (-1, 0, 1))


def test_move_edges_refuse_a_band_that_cant_move_and_return(monkeypatch):
    # a difference this small leaves no room between the two thresholds
    monkeypatch.setattr(linear, "counts", counts_of({7: (126, 130), 8: (122, 126), 30: (100, 150)}))
    assert logic.move_edges({"ring": {}}, 7, 20) is None
    assert logic.move_edges({"ring": {}}, 31, 20) is None
    assert logic.move_edges({"ring": {"unserved": [31]}}, 30, 20) is None


def flat_supply(band=8, k=5e8):
    return {"corner": "tt", "fref": 250e6,
            "supply": {"bands": {str(band): {"f_hz": [1e3, 1e10], "k_re_hz_v": [k, k], "k_im_hz_v": [0.0, 0.0]}}}}


def test_supply_samples_reach_the_static_share():
    samples = logic.supply_samples(flat_supply(), 8, 20, 0.02)
    assert all(span == pytest.approx(0.25e-9) for span, _ in samples)
    assert samples[-1][1] == pytest.approx(0.002, rel=1e-4)
    assert logic.supply_samples(flat_supply(), 8, 10, -0.02)[-1][1] == pytest.approx(-0.004, rel=1e-4)


@pytest.mark.parametrize("params", [
    flat_supply(band=7),
    {"corner": "tt", "fref": 250e6},
    {"corner": "tt", "fref": 250e6, "supply": {"bands": {"8": {"f_hz": [1e3, 1e10], "k_re_hz_v": [5e8],
                                                                "k_im_hz_v": [0.0, 0.0]}}}},
    {"corner": "tt", "fref": 250e6, "supply": {"bands": {"8": {"f_hz": [1e10, 1e3], "k_re_hz_v": [5e8, 5e8],
                                                                "k_im_hz_v": [0.0, 0.0]}}}},
    dict(flat_supply(), fref=0.0),
])
def test_a_missing_or_garbled_supply_transfer_fails(params):
    with pytest.raises(logic.BenchError):
        logic.supply_samples(params, 8, 20, 0.02)


def test_supply_text_and_its_checks():
    assert logic_run.supply_text([(0.25e-9, 0.001), (0.25e-9, 0.002)]) == \
        "2.500000000e-10 1.000000000e-03\n2.500000000e-10 2.000000000e-03\n"
    for samples in ([], [(0.25e-9,)], [(0.0, 0.001)], [(0.25e-9, 0.7)], [("0.25n", 0.001)], None):
        with pytest.raises(SimulationError):
            logic_run.supply_text(samples)


@pytest.mark.parametrize("errors, expected", [
    ({12: 0.01, 15: -0.045, 19: 0.03}, 15),
    ({12: -0.01, 15: 0.03, 19: 0.045}, 19),
])
def test_two_move_channel_takes_the_largest_release_error_either_way(monkeypatch, errors, expected):
    bands = {n: 30 - n for n in linear.CHANNELS}
    monkeypatch.setattr(logic, "release_error", lambda params, n: (errors.get(n, 0.0), bands[n]))
    monkeypatch.setattr(logic.cueva_model, "search_ends", lambda params, n: {bands[n]})
    monkeypatch.setattr(logic.cueva_model, "reachable_bands", lambda params, n: [bands[n]])
    monkeypatch.setattr(logic, "move_edges", lambda params, band, n: 20 + n if n in errors else None)
    assert logic.two_move_channel({}) == (expected, bands[expected], 20 + expected)


def test_two_move_channel_skips_a_channel_that_may_end_in_two_bands(monkeypatch):
    monkeypatch.setattr(logic, "release_error", lambda params, n: (0.05 if n == 15 else 0.01, 10))
    monkeypatch.setattr(logic.cueva_model, "search_ends", lambda params, n: {10, 11} if n == 15 else {10})
    monkeypatch.setattr(logic.cueva_model, "reachable_bands", lambda params, n: [10])
    monkeypatch.setattr(logic, "move_edges", lambda params, band, n: 25)
    assert logic.two_move_channel({})[0] != 15
    monkeypatch.setattr(logic, "move_edges", lambda params, band, n: None)
    with pytest.raises(logic.BenchError):
        logic.two_move_channel({})


# ------------------------------------------------------------------------------
# Analog top's pins
# ------------------------------------------------------------------------------

def test_top_pins_are_the_connected_ports():
    # clk_valid is a port that only a capacitor touches, so no block drives it
    pins = logic.top_pins(ROOT / "tests" / "cases" / "top_pins.sp")
    assert pins == ["ref", "en", "win", "late", "fb", "vdd", "vss"]
    assert logic.hookup(pins) == {"tie_win": 0, "tie_late": 0, "tie_valid": 1}


def test_top_without_window_ties_every_input():
    assert logic.hookup(["ref", "fb", "clk"]) == {"tie_win": 1, "tie_late": 1, "tie_valid": 1}


@pytest.mark.parametrize("path, name", [("top_pins_open.sp", "cueva"), ("top_pins.sp", "nocell"),
                                        ("missing.sp", "cueva")])
def test_top_pins_fail_on_a_broken_top(path, name):
    with pytest.raises(logic.BenchError):
        logic.top_pins(ROOT / "tests" / "cases" / path, name)


def held(locks, losses=(), en_falls=(), fail=False, en=1, locked=1):
    return {"locked": bool(locks), "locks": list(locks), "losses": list(losses), "en_falls": list(en_falls),
            "fail": fail, "end": {"en": en, "locked": locked}}


def test_lock_held_only_with_en_high_to_the_end():
    assert logic.held_after_lock(held([5e-6], en_falls=[1e-6]))
    assert not logic.held_after_lock(held([5e-6], en_falls=[1e-6, 6e-6]))
    assert not logic.held_after_lock(held([5e-6], losses=[7e-6]))
    assert not logic.held_after_lock(held([]))
    assert not logic.held_after_lock(held([5e-6], fail=True))
    assert not logic.held_after_lock(held([5e-6], en=0))
    assert not logic.held_after_lock(held([5e-6], locked=0))
