# ------------------------------------------------------------------------------
# test_tuning.py  known answers for the tuning bench measurements
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402
from tuning import TuningError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GHZ = 1e9


def chirp(pieces, step=2e-12):
    """A differential sine through (duration, frequency) pieces, phase kept continuous."""
    time, value = [], []
    moment, phase = 0.0, 0.0
    for duration, frequency in pieces:
        end = moment + duration
        while moment < end - step / 2:
            time.append(moment)
            value.append(0.3 * math.sin(2 * math.pi * phase))
            moment += step
            phase += frequency * step
    return time, value


def table_of(*rows):
    return [[low * GHZ, middle * GHZ, high * GHZ] for low, middle, high in rows]


# three bands whose overlaps, steps and spans are worked by hand
BANDS = table_of((10.0, 12.0, 14.0), (8.0, 9.5, 11.0), (6.5, 7.5, 8.5))


# ------------------------------------------------------------------------------
# Frequency per window
# ------------------------------------------------------------------------------

def test_each_window_reads_its_own_frequency():
    time, value = chirp([(4e-9, 5 * GHZ), (4e-9, 2.5 * GHZ)])
    first, second = tuning.window_frequencies(time, value, [(1e-9, 3.9e-9), (5e-9, 7.9e-9)])
    assert first == pytest.approx(5 * GHZ, rel=1e-4)
    assert second == pytest.approx(2.5 * GHZ, rel=1e-4)


def test_inverted_signal_gives_the_same_frequency():
    time, value = chirp([(4e-9, 5 * GHZ)])
    inverted = [-sample for sample in value]
    assert tuning.window_frequencies(time, inverted, [(0.5e-9, 3.9e-9)])[0] == pytest.approx(5 * GHZ, rel=1e-4)


def test_window_with_too_few_cycles_fails():
    time, value = chirp([(4e-9, 1 * GHZ)])
    with pytest.raises(TuningError):
        tuning.window_frequencies(time, value, [(0.1e-9, 2.5e-9)])


def test_window_outside_the_waveform_fails():
    time, value = chirp([(4e-9, 5 * GHZ)])
    with pytest.raises(TuningError):
        tuning.window_frequencies(time, value, [(3e-9, 5e-9)])


def test_flat_waveform_fails():
    time = [k * 1e-12 for k in range(4000)]
    with pytest.raises(TuningError):
        tuning.window_frequencies(time, [0.1] * len(time), [(0.5e-9, 3.5e-9)])


def test_creep_has_the_sign_of_the_change():
    time, value = chirp([(2e-9, 5 * GHZ), (2e-9, 5.05 * GHZ)])
    assert tuning.creep(time, value, 0.0, 3.99e-9) == pytest.approx(0.01, rel=0.05)
    time, value = chirp([(2e-9, 5.05 * GHZ), (2e-9, 5 * GHZ)])
    assert tuning.creep(time, value, 0.0, 3.99e-9) == pytest.approx(-0.0099, rel=0.05)


# ------------------------------------------------------------------------------
# Overlap
# ------------------------------------------------------------------------------

def test_overlap_of_hand_worked_bands():
    # [10, 14] and [8, 11] share 1 of the narrower 3; [8, 11] and [6.5, 8.5] share 0.5 of 2
    assert tuning.overlaps(BANDS) == pytest.approx([1 / 3, 0.25])


def test_swapped_pair_reads_negative():
    swapped = [BANDS[0], BANDS[2], BANDS[1]]
    result = tuning.overlaps(swapped)
    assert result[0] == pytest.approx(-0.75)     # gap of 1.5 under the narrower 2
    assert result[1] == pytest.approx(-0.25)     # touching, but out of order
    assert tuning.worst(result) == (0, pytest.approx(-0.75))


def test_bands_that_do_not_touch_read_negative():
    apart = table_of((10.0, 12.0, 14.0), (6.0, 7.0, 8.0))
    assert tuning.overlaps(apart) == pytest.approx([-1.0])


def test_nested_band_is_out_of_order():
    nested = table_of((8.0, 11.0, 14.0), (9.0, 10.0, 11.0))
    assert tuning.overlaps(nested) == pytest.approx([-1.0])


def test_overlap_uses_the_narrower_span():
    wide = table_of((10.0, 12.0, 14.0), (6.0, 9.0, 12.0))
    assert tuning.overlaps(wide) == pytest.approx([0.5])


def test_worst_overlap_in_both_orders():
    assert tuning.worst([0.4, 0.2, 0.3]) == (1, 0.2)
    assert tuning.worst([0.2, 0.4, 0.3]) == (0, 0.2)
    assert tuning.worst([0.3, 0.4, 0.2]) == (2, 0.2)


def test_worst_of_nothing_fails():
    with pytest.raises(TuningError):
        tuning.worst([])


# ------------------------------------------------------------------------------
# Step over span
# ------------------------------------------------------------------------------

def test_step_span_and_asymmetry_by_hand():
    first, second = tuning.step_over_span(BANDS)
    step, span, asymmetry, margin = first
    assert step == pytest.approx(12.0 / 9.5 - 1)
    assert span == pytest.approx(4.0 / 12.0)
    assert asymmetry == pytest.approx(0.0)
    assert margin == pytest.approx(4.0 / 24.0 - 1 / 64 - (12.0 / 9.5 - 1))

    step, span, asymmetry, margin = second
    assert step == pytest.approx(9.5 / 7.5 - 1)
    assert span == pytest.approx(3.0 / 9.5)
    assert asymmetry == pytest.approx(0.0)


def test_asymmetry_is_positive_for_either_bend():
    compressed_top = table_of((8.0, 10.0, 11.5), (7.0, 9.0, 10.0))
    compressed_bottom = table_of((8.5, 10.0, 12.0), (7.0, 9.0, 10.0))
    for table in (compressed_top, compressed_bottom):
        step, span, asymmetry, margin = tuning.step_over_span(table)[0]
        assert asymmetry == pytest.approx(0.5 / 20)
        assert span == pytest.approx(0.35)
        assert step == pytest.approx(10.0 / 9.0 - 1)
        assert margin == pytest.approx(0.175 - 1 / 64 - 0.025 - 1 / 9)


def test_span_is_not_halved_or_doubled():
    narrow = table_of((9.0, 10.0, 11.0), (8.0, 9.0, 10.0))
    wide = table_of((8.0, 10.0, 12.0), (7.0, 9.0, 11.0))
    assert tuning.step_over_span(narrow)[0][1] == pytest.approx(0.2)
    assert tuning.step_over_span(wide)[0][1] == pytest.approx(0.4)
    assert tuning.step_over_span(wide)[0][3] - tuning.step_over_span(narrow)[0][3] == pytest.approx(0.1)


def test_largest_step_over_span_in_both_orders():
    big_first = table_of((10.0, 12.0, 14.0), (8.0, 9.5, 11.0), (6.5, 8.0, 9.5))
    big_last = table_of((10.0, 12.0, 14.0), (9.0, 11.0, 13.0), (6.5, 8.0, 9.5))
    for table, index in ((big_first, 0), (big_last, 1)):
        rules = tuning.step_over_span(table)
        worst_index, _ = tuning.worst([-step / span for step, span, _, _ in rules])
        assert worst_index == index
        assert tuning.worst([rule[3] for rule in rules])[0] == index


def test_band_that_does_not_rise_fails():
    with pytest.raises(TuningError):
        tuning.step_over_span(table_of((10.0, 12.0, 11.0), (8.0, 9.0, 10.0)))


def test_missing_frequency_fails():
    with pytest.raises(TuningError):
        tuning.step_over_span([[10 * GHZ, 12 * GHZ, 14 * GHZ], [8 * GHZ, 9 * GHZ]])


def test_one_code_is_too_few():
    with pytest.raises(TuningError):
        tuning.overlaps(table_of((10.0, 12.0, 14.0)))


def test_garbled_frequency_fails():
    with pytest.raises(TuningError):
        tuning.overlaps([[10 * GHZ, "12x", 14 * GHZ], [8 * GHZ, 9 * GHZ, 10 * GHZ]])


# ------------------------------------------------------------------------------
# Run schedule
# ------------------------------------------------------------------------------

def test_settle_after_a_ramp_follows_the_plate_time_constant():
    levels, windows, stop = tuning.schedule([0.25, 0.5, 0.75], [2 * GHZ, 2.5 * GHZ, 3 * GHZ], 0.7, plate_tau=2e-9)
    assert [start for start, _ in levels] == pytest.approx([0.0, 5.4e-9, 10.4e-9])
    assert [vctrl for _, vctrl in levels] == pytest.approx([0.175, 0.35, 0.525])
    assert windows == [pytest.approx((3.2e-9, 5.2e-9)), pytest.approx((8.6e-9, 10.2e-9)),
                       pytest.approx((13.6e-9, 13.6e-9 + 4 / 3 * 1e-9))]
    assert stop == pytest.approx(windows[-1][1])


def test_plate_time_constant_sets_every_level():
    short = tuning.schedule([0.25, 0.75], [5 * GHZ, 8 * GHZ], 0.7, plate_tau=1e-9)[1]
    long = tuning.schedule([0.25, 0.75], [5 * GHZ, 8 * GHZ], 0.7, plate_tau=2e-9)[1]
    assert long[0][0] - short[0][0] == pytest.approx(1.6e-9)
    assert long[1][0] - short[1][0] == pytest.approx(3.2e-9)


def test_fast_ring_keeps_the_shortest_window():
    _, windows, _ = tuning.schedule([0.25], [40 * GHZ], 0.7, plate_tau=1e-9)
    assert windows[0][1] - windows[0][0] == pytest.approx(0.2e-9)


def test_slow_ring_settles_for_whole_cycles():
    levels, windows, _ = tuning.schedule([0.25, 0.5], [0.5 * GHZ, 0.6 * GHZ], 0.7, plate_tau=1e-9)
    assert windows[0][0] == pytest.approx(4e-9)
    assert windows[1][0] - levels[1][0] == pytest.approx(2 / 0.6 * 1e-9)


def test_slow_corner_bound_follows_the_top_frequency():
    # 8 GHz at the top gives 6.25 ps, not 3.1 or 12.5
    assert tuning.step_bound(8 * GHZ) == pytest.approx(6.25e-12)
    assert tuning.step_bound(5 * GHZ) == pytest.approx(10e-12)


def test_fast_corners_keep_the_4ps_bound():
    assert tuning.step_bound(13.05 * GHZ) == 4e-12
    assert tuning.step_bound(20.6 * GHZ) == 4e-12


def test_slower_ring_never_gets_a_shorter_bound():
    tops = [6 * GHZ, 8 * GHZ, 12.5 * GHZ, 13 * GHZ, 21 * GHZ]
    bounds = [tuning.step_bound(top) for top in tops]
    assert bounds == sorted(bounds, reverse=True)


@pytest.mark.parametrize("top", [None, "fast", 0.0, -8e9, float("nan"), float("inf")])
def test_missing_or_garbled_top_frequency_fails(top):
    with pytest.raises(TuningError):
        tuning.step_bound(top)


def test_next_code_follows_the_last_ratio():
    table = [[10 * GHZ, 12 * GHZ, 14 * GHZ], [9 * GHZ, 11 * GHZ, 13 * GHZ]]
    expected, fastest = tuning.next_code(table)
    assert expected == pytest.approx([8.1 * 0.97 * GHZ, 11 * 11 / 12 * 0.97 * GHZ, 13 * 13 / 14 * 0.97 * GHZ])
    assert fastest == pytest.approx(13 * 13 / 14 * 1.02 * GHZ)


def test_code_after_the_first_is_taken_slow_for_windows_and_fast_for_the_step():
    expected, fastest = tuning.next_code([[10 * GHZ, 12 * GHZ, 14 * GHZ]])
    assert expected == pytest.approx([8.5 * GHZ, 10.2 * GHZ, 11.9 * GHZ])
    assert fastest == pytest.approx(14 * GHZ)


def test_window_of_the_schedule_holds_a_cycle_in_each_half():
    # the bench expects each code a little slower than it runs
    for frequency in (0.7 * GHZ, 2.3 * GHZ, 9.1 * GHZ):
        time, value = chirp([(12e-9, frequency)])
        _, windows, _ = tuning.schedule([0.25], [0.99 * frequency], 0.7, plate_tau=1e-9)
        tuning.window_frequencies(time, value, windows)
        tuning.creep(time, value, *windows[0])


def test_balanced_start_pulls_only_the_second_stage_apart():
    line = tuning.start_conditions(0.356)
    assert "v(xring.s2p)=0.406000" in line and "v(xring.s2n)=0.306000" in line
    for node in ("op", "on", "xring.s1p", "xring.s1n", "xring.s3p", "xring.s3n"):
        assert f"v({node})=0.356000" in line
    assert tuning.start_conditions(None) == ".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05}"


def test_balance_is_read_from_the_log():
    text = "Doing analysis\nv(op) = 3.5604202063e-01\nv(on) = 3.5604202062e-01\n"
    assert tuning.read_balance(text, "balance") == pytest.approx(0.356042)


@pytest.mark.parametrize("text", ["v(op) = 0.356\n", "v(op) = 0.40\nv(on) = 0.30\n", "no operating point\n"])
def test_missing_or_unbalanced_operating_point_fails(text):
    with pytest.raises(tuning.TuningError):
        tuning.read_balance(text, "balance")


def test_run_cut_short_is_a_stall():
    time, _ = chirp([(4e-9, 5 * GHZ)])
    tuning.check_end(time, time[-1], "whole")
    tuning.check_end(time, float(f"{time[-1]:.9g}") * (1 + 4e-9), "rounded in the deck")
    with pytest.raises(tuning.StallError):
        tuning.check_end(time[:len(time) // 2], time[-1], "cut")
    with pytest.raises(tuning.StallError):
        tuning.check_end([], 1e-9, "empty")


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_of_a_slowing_ring_is_negative():
    time, value = chirp([(20e-9, 5 * GHZ), (10e-9, 4.99 * GHZ)])
    result = tuning.drift(time, value, early=(9e-9, 11e-9), late=(22e-9, 29.9e-9))
    assert result == pytest.approx(-0.002, rel=0.02)


def test_drift_of_a_speeding_ring_is_positive():
    time, value = chirp([(20e-9, 4.99 * GHZ), (10e-9, 5 * GHZ)])
    result = tuning.drift(time, value, early=(9e-9, 11e-9), late=(22e-9, 29.9e-9))
    assert result == pytest.approx(0.002004, rel=0.02)


def test_drift_needs_the_late_window():
    time, value = chirp([(20e-9, 5 * GHZ)])
    with pytest.raises(TuningError):
        tuning.drift(time, value, early=(9e-9, 11e-9), late=(130e-9, 150e-9))


def test_drift_point_takes_the_nearer_of_two_codes():
    table = table_of((4.4, 5.4, 6.4), (4.1, 5.1, 6.1), (3.7, 4.6, 5.5))
    assert tuning.drift_point(table, 5 * GHZ) == (1, pytest.approx(0.475))
    table = table_of((4.4, 5.4, 6.4), (4.3, 5.3, 6.3), (4.0, 4.9, 5.8))
    assert tuning.drift_point(table, 5 * GHZ) == (2, pytest.approx(0.5 + 0.25 / 9))


def test_drift_point_follows_a_bent_curve():
    # 5.5 + 1.25 x - 0.25 x^2 = 5 at x = (1.25 - sqrt(2.0625)) / 0.5
    table = table_of((4.0, 5.5, 6.5), (3.0, 4.0, 4.5))
    code, share = tuning.drift_point(table, 5.0 * GHZ)
    assert (code, share) == (0, pytest.approx(0.5 + 0.25 * (1.25 - math.sqrt(2.0625)) / 0.5))
    code, share = tuning.drift_point(table, 4.0 * GHZ)
    assert (code, share) == (1, pytest.approx(0.5))


def test_drift_point_out_of_reach_fails():
    with pytest.raises(TuningError):
        tuning.drift_point(table_of((3.0, 4.0, 4.5), (2.0, 3.0, 3.5)), 5 * GHZ)


# ------------------------------------------------------------------------------
# Per-code table
# ------------------------------------------------------------------------------

def test_table_survives_a_round_trip(tmp_path):
    path = tmp_path / "tuning.csv"
    tuning.write_table(path, BANDS)
    assert tuning.read_table(path) == [pytest.approx(row, rel=1e-6) for row in BANDS]
    lines = path.read_text().splitlines()
    assert lines[1].split(",")[4] == f"{(12.0 / 9.5 - 1) * 100:.4f}"
    assert lines[-1].endswith(",,,,")


def test_table_from_the_cases_is_read():
    table = tuning.read_table(CASES / "tuning_three_codes.csv")
    assert tuning.overlaps(table) == pytest.approx([1 / 3, 0.25])


def test_garbled_table_fails():
    with pytest.raises(TuningError):
        tuning.read_table(CASES / "tuning_garbled.csv")


def test_table_with_a_missing_code_fails():
    with pytest.raises(TuningError):
        tuning.read_table(CASES / "tuning_missing_code.csv")


def test_missing_table_fails():
    with pytest.raises(TuningError):
        tuning.read_table(CASES / "no_such_table.csv")


# ------------------------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------------------------

def test_steps_stay_inside_the_supply_range():
    assert tuning.supply_steps(0.7) == pytest.approx([0.735, 0.665])
    assert tuning.supply_steps(0.665) == pytest.approx([0.69825])
    assert tuning.supply_steps(0.735) == pytest.approx([0.69825])


@pytest.mark.parametrize("vdd", [0.75, 0.6, None, "0.7 V", float("nan")])
def test_supply_outside_the_range_or_garbled_fails(vdd):
    with pytest.raises(TuningError):
        tuning.supply_steps(vdd)


def test_sensitivity_of_hand_worked_steps():
    # 5.002 to 5.225 GHz for 0.700 to 0.735 V
    assert tuning.supply_sensitivity(5.002 * GHZ, 5.225 * GHZ, 0.7, 0.735) == pytest.approx(0.8916, abs=1e-4)
    # a ring that slows when vdd falls reads positive, one that speeds up negative
    assert tuning.supply_sensitivity(5 * GHZ, 4.9 * GHZ, 0.7, 0.665) == pytest.approx(0.4)
    assert tuning.supply_sensitivity(5 * GHZ, 5.1 * GHZ, 0.7, 0.665) == pytest.approx(-0.4)


@pytest.mark.parametrize("before, after, vdd, end", [
    (None, 5 * GHZ, 0.7, 0.735), (5 * GHZ, "fast", 0.7, 0.735), (0.0, 5 * GHZ, 0.7, 0.735),
    (5 * GHZ, 5 * GHZ, 0.7, 0.7), (5 * GHZ, float("inf"), 0.7, 0.735)])
def test_missing_or_garbled_step_fails(before, after, vdd, end):
    with pytest.raises(TuningError):
        tuning.supply_sensitivity(before, after, vdd, end)


def test_largest_keeps_the_sign_in_both_orders():
    assert tuning.largest([0.3, -0.5]) == (1, -0.5)
    assert tuning.largest([-0.5, 0.3]) == (0, -0.5)
    assert tuning.largest([0.5, -0.3]) == (0, 0.5)
    assert tuning.largest([-0.3, 0.5]) == (1, 0.5)
    with pytest.raises(TuningError):
        tuning.largest([])


def test_plan_holds_vdd_through_the_drift_windows():
    plan = tuning.supply_plan(0.7, 250e6, 151e-9)
    assert all(offset == 0.0 for moment, offset in plan["points"] if moment <= 151e-9)
    assert [end for end, _, _ in plan["steps"]] == pytest.approx([0.735, 0.665])
    assert [peak for peak, _, _ in plan["ripples"]] == [0.010, 0.001]
    assert plan["stop"] == plan["steps"][-1][2][1]
    assert [moment for moment, _ in plan["points"]] == sorted(moment for moment, _ in plan["points"])
    assert max(offset for _, offset in plan["points"]) == pytest.approx(0.035)
    assert min(offset for _, offset in plan["points"]) == pytest.approx(-0.035)


def test_deck_writes_supply_points_as_offsets_from_vdd():
    plan = tuning.supply_plan(0.735, 250e6, 151e-9)
    body = tuning.oscillator_body(15, [(0.0, 0.37)], 3.8e-12, plan["stop"], "drift.txt", supply=plan["points"])
    source = next(line for line in body.splitlines() if line.startswith("Vdd "))
    assert source.startswith("Vdd vdd 0 PWL(0 {vdd} 1.51e-07 {vdd} ")
    assert "{vdd-0.03675}" in source and "{vdd+0.01}" in source and "{vdd+0.001}" in source
    assert "Vdd vdd 0 {vdd}" in tuning.oscillator_body(15, [(0.0, 0.37)], 3.8e-12, 1e-9, "drift.txt")


# ------------------------------------------------------------------------------
# Supply ripple sideband
# ------------------------------------------------------------------------------

def modulated_edges(frequency, ripple, beta, count, start=0.0, phase=0.7):
    """Rising edges of a ring whose phase carries beta sin(2 pi ripple t + phase)."""
    edges = []
    for index in range(count):
        moment = index / frequency
        for _ in range(40):
            moment = (index - beta / (2 * math.pi) * math.sin(2 * math.pi * ripple * moment + phase)) / frequency
        edges.append(start + moment)
    return edges


@pytest.mark.parametrize("beta, dbc", [(0.1, -26.02), (0.0125, -44.08)])
def test_sideband_of_a_known_modulation(beta, dbc):
    # two and a half ripple cycles, fitted over the first two
    result, fitted = tuning.ripple_sideband(modulated_edges(5.02 * GHZ, 250e6, beta, 50, start=151e-9), 250e6)
    assert fitted == pytest.approx(beta, rel=2e-3)
    assert result == pytest.approx(dbc, abs=0.02)


def test_sideband_does_not_depend_on_the_ripple_phase():
    for phase in (0.0, 1.6, 3.0):
        edges = modulated_edges(4.7 * GHZ, 250e6, 0.05, 60, phase=phase)
        assert tuning.ripple_sideband(edges, 250e6)[0] == pytest.approx(-32.04, abs=0.02)


def test_unmodulated_ring_has_no_sideband():
    assert tuning.ripple_sideband(modulated_edges(5.02 * GHZ, 250e6, 0.0, 50), 250e6)[0] < -150


def test_train_short_of_whole_ripple_cycles_fails():
    with pytest.raises(TuningError):
        tuning.ripple_sideband(modulated_edges(5 * GHZ, 250e6, 0.1, 35), 250e6)


def test_train_with_a_missing_edge_fails():
    edges = modulated_edges(5 * GHZ, 250e6, 0.1, 50)
    with pytest.raises(TuningError):
        tuning.ripple_sideband(edges[:20] + edges[21:], 250e6)


@pytest.mark.parametrize("edges, ripple", [
    (None, 250e6), ([], 250e6), ([1e-9, "x", 3e-9], 250e6), ([3e-9, 2e-9, 1e-9], 250e6),
    ([k * 0.2e-9 for k in range(60)], None), ([k * 0.2e-9 for k in range(60)], -250e6),
    ([k * 0.2e-9 for k in range(60)] + [float("nan")], 250e6), ([k * 1e-9 for k in range(60)], 500e6)])
def test_missing_or_garbled_train_fails(edges, ripple):
    with pytest.raises(TuningError):
        tuning.ripple_sideband(edges, ripple)


# ------------------------------------------------------------------------------
# Supply figures from a waveform
# ------------------------------------------------------------------------------

def supply_waveform(plan, vdd, frequency, linear, square, start=140e-9, step=2e-12):
    """op - on of a ring at f (1 + linear x + square x^2), x = vdd(t) / vdd - 1, along the plan's PWL."""
    points = [(moment, vdd + offset) for moment, offset in plan["points"]]
    points.append((plan["stop"] + 1e-9, points[-1][1]))
    time, value = [], []
    moment, phase, index = start, 0.0, 0
    while moment <= plan["stop"] + step:
        while points[index + 1][0] < moment:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        x = (v0 + (v1 - v0) * (moment - t0) / (t1 - t0)) / vdd - 1
        time.append(moment)
        value.append(0.3 * math.sin(2 * math.pi * phase))
        phase += frequency * (1 + linear * x + square * x * x) * step
        moment += step
    return time, value


def test_figures_of_a_ring_that_follows_its_supply():
    plan = tuning.supply_plan(0.7, 250e6, 151e-9)
    time, value = supply_waveform(plan, 0.7, 5 * GHZ, 0.5, 2.0)
    steps, ripples = tuning.supply_figures(time, value, plan, 0.7, 250e6)

    # 0.5 + 2 x for the step up, 0.5 - 2 x for the step down
    assert [step[0] for step in steps] == pytest.approx([0.735, 0.665])
    assert [step[3] for step in steps] == pytest.approx([0.6, 0.4], abs=2e-3)
    assert tuning.largest([step[3] for step in steps]) == (0, pytest.approx(0.6, abs=2e-3))
    assert max(abs(creep) for step in steps for creep in step[4]) < 1e-4

    # beta = 0.5 f peak / (vdd fm), about 0.143 rad at 10 mV and 0.0143 at 1 mV
    assert [peak for peak, _, _ in ripples] == [0.010, 0.001]
    assert [dbc for _, dbc, _ in ripples] == pytest.approx([-22.92, -42.92], abs=0.1)


def test_worst_step_of_a_ring_bent_the_other_way():
    plan = tuning.supply_plan(0.7, 250e6, 151e-9)
    time, value = supply_waveform(plan, 0.7, 5 * GHZ, -0.5, 2.0)
    steps, _ = tuning.supply_figures(time, value, plan, 0.7, 250e6)
    assert [step[3] for step in steps] == pytest.approx([-0.4, -0.6], abs=2e-3)
    assert tuning.largest([step[3] for step in steps]) == (1, pytest.approx(-0.6, abs=2e-3))


def test_figures_need_the_whole_plan():
    plan = tuning.supply_plan(0.665, 250e6, 151e-9)
    time, value = supply_waveform(plan, 0.665, 5 * GHZ, 0.5, 0.0)
    cut = next(index for index, moment in enumerate(time) if moment > plan["steps"][0][2][0])
    with pytest.raises(TuningError):
        tuning.supply_figures(time[:cut], value[:cut], plan, 0.665, 250e6)


# ------------------------------------------------------------------------------
# Balance on the replica's own bias
# ------------------------------------------------------------------------------

def test_replica_bias_is_read_in_either_order():
    assert tuning.read_bias("v(vbn) = 3.916229e-01\nv(vbp) = 3.308772e-01\n", "b", 0.735) == \
        pytest.approx((0.3916229, 0.3308772))
    assert tuning.read_bias("v(vbp) = 0.2949315\nv(vbn) = 0.3934330\n", "b", 0.7) == pytest.approx((0.393433, 0.2949315))


@pytest.mark.parametrize("text", ["v(vbn) = 0.39\n", "v(vbn) = 0.39\nv(vbp) = 0.3x\n", "",
                                  "v(vbn) = 0.39\nv(vbp) = 0.80\n", "v(vbn) = -0.01\nv(vbp) = 0.33\n"])
def test_missing_garbled_or_railed_replica_bias_fails(text):
    with pytest.raises(tuning.TuningError):
        tuning.read_bias(text, "b", 0.735)


def scripted(monkeypatch, stalls, prints):
    sim = tuning.Simulator(pathlib.Path("."), "header.spice", "cells.spice", 0.735)
    bodies = {}

    def ngspice(name, body):
        bodies[name] = body
        if name in stalls:
            raise tuning.StallError(f"ngspice stalled in {name}")
        return prints[name]

    monkeypatch.setattr(sim, "ngspice", ngspice)
    return sim, bodies


def test_balance_falls_back_to_the_replica_bias(monkeypatch):
    sim, bodies = scripted(monkeypatch, {"balance_top"}, {
        "balance_top_replica": "v(vbn) = 0.3916229\nv(vbp) = 0.3308772\n",
        "balance_top_held": "v(op) = 0.565253\nv(on) = 0.565253\n"})
    assert sim.balance("balance_top", 0.735) == pytest.approx(0.565253)
    assert sim.held_balances == 1
    held = bodies["balance_top_held"]
    assert "xrep " not in held and "Vbn vbn 0 0.3916229" in held and "Vbp vbp 0 0.3308772" in held


def test_balance_without_a_stall_runs_once(monkeypatch):
    sim, bodies = scripted(monkeypatch, set(), {"balance_top": "v(op) = 0.5343\nv(on) = 0.5343\n"})
    assert sim.balance("balance_top", 0.7) == pytest.approx(0.5343)
    assert sim.held_balances == 0 and set(bodies) == {"balance_top"}


def test_a_stall_of_the_held_point_too_fails(monkeypatch):
    sim, _ = scripted(monkeypatch, {"balance_top", "balance_top_held"},
                      {"balance_top_replica": "v(vbn) = 0.39\nv(vbp) = 0.33\n"})
    with pytest.raises(tuning.StallError):
        sim.balance("balance_top", 0.735)
