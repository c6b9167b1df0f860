# ------------------------------------------------------------------------------
# test_model_blocks.py  known answers for the model's block measurements
# ------------------------------------------------------------------------------
import math
import os
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import cueva_model  # noqa: E402
import linear  # noqa: E402
from blocks import BlockError, StallError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
FREF = 250e6


def edges_of(periods, start=1e-9):
    """Rising edges that follow each other by the given periods."""
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def pulse_train(width, period, count, edge=4e-12, step=1e-12, first=0.2e-9):
    """High pulses of the given width at vdd/2, trapezoid edges, sampled every step."""
    time, value = [], []
    moment = 0.0
    stop = first + count * period
    while moment <= stop:
        phase = (moment - first) % period if moment >= first else period
        if phase < edge:
            level = phase / edge
        elif phase < width:
            level = 1.0
        elif phase < width + edge:
            level = 1.0 - (phase - width) / edge
        else:
            level = 0.0
        time.append(moment)
        value.append(VDD * level)
        moment += step
    return time, value


# ------------------------------------------------------------------------------
# Frequency over a window
# ------------------------------------------------------------------------------

def test_window_reads_its_own_frequency():
    edges = edges_of([200e-12] * 10 + [400e-12] * 10)
    assert blocks.window_frequency(edges, 1e-9, 3.0e-9) == pytest.approx(5e9, rel=1e-9)
    assert blocks.window_frequency(edges, 3.1e-9, 7.0e-9) == pytest.approx(2.5e9, rel=1e-9)


def test_window_counts_whole_cycles_only():
    # edges at 1.0, 1.2 ... 2.0 ns: a window to 2.15 ns still holds five whole cycles
    edges = edges_of([200e-12] * 5)
    assert blocks.window_frequency(edges, 0.95e-9, 2.15e-9) == pytest.approx(5e9, rel=1e-9)


def test_window_with_too_few_cycles_fails():
    with pytest.raises(BlockError):
        blocks.window_frequency(edges_of([200e-12] * 10), 1.05e-9, 1.35e-9)


@pytest.mark.parametrize("edges", [
    [1e-9, 1.2e-9, 1.1e-9, 1.4e-9],
    [1e-9, float("nan"), 1.4e-9],
    [1e-9, "1.2e-9x", 1.4e-9],
])
def test_garbled_edges_fail(edges):
    with pytest.raises(BlockError):
        blocks.window_frequency(edges, 0.5e-9, 2e-9)


def test_creep_has_the_sign_of_the_change():
    rising = edges_of([202e-12, 201e-12, 200e-12])
    falling = edges_of([200e-12, 201e-12, 202e-12])
    assert blocks.creep(rising, 0, 1) == pytest.approx(202 / 200 - 1, rel=1e-9)
    assert blocks.creep(falling, 0, 1) == pytest.approx(200 / 202 - 1, rel=1e-9)


def test_creep_needs_two_cycles():
    with pytest.raises(BlockError):
        blocks.creep(edges_of([200e-12]), 0, 1)


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def test_pulse_widths_read_back():
    time, value = pulse_train(40e-12, 4e-9, 3)
    widths = blocks.pulse_widths(time, value, VDD / 2)
    assert widths == pytest.approx([40e-12] * 3, abs=0.1e-12)


def test_inverted_pulses_are_not_read_as_pulses():
    time, value = pulse_train(40e-12, 4e-9, 3)
    widths = blocks.pulse_widths(time, [VDD - sample for sample in value], VDD / 2)
    assert min(widths) > 3.9e-9


def test_flat_waveform_has_no_pulse():
    time = [k * 1e-12 for k in range(1000)]
    with pytest.raises(BlockError):
        blocks.pulse_widths(time, [0.0] * len(time), VDD / 2)


def test_unequal_lists_fail():
    with pytest.raises(MeasureError):
        blocks.pulse_widths([0.0, 1e-12, 2e-12], [0.0, 0.7], VDD / 2)


# ------------------------------------------------------------------------------
# Divider delay and counts
# ------------------------------------------------------------------------------

def test_delay_runs_from_the_clock_edge_through_the_divided_clock():
    clock = edges_of([200e-12] * 30, start=0.1e-9)
    divided = [edge + 25e-12 for edge in clock[::2]]
    feedback = [divided[4] + 24e-12, divided[9] + 24e-12]
    assert blocks.feedback_delays(clock, divided, feedback) == pytest.approx([49e-12, 49e-12], abs=1e-18)


def test_feedback_before_any_clock_fails():
    with pytest.raises(BlockError):
        blocks.feedback_delays([1e-9, 2e-9], [1.1e-9], [0.5e-9])


def test_unsorted_feedback_fails():
    with pytest.raises(BlockError):
        blocks.feedback_delays([1e-9, 2e-9], [1.1e-9, 2.1e-9], [2.2e-9, 1.2e-9])


def test_intervals_that_hold_n_count_right():
    clock = edges_of([100e-12] * 60, start=0.05e-9)
    feedback = [0.08e-9 + k * 1.1e-9 for k in range(5)]
    counts = blocks.interval_counts(clock, feedback, skip=1)
    assert counts == [11, 11, 11]
    assert blocks.counts_right(counts, 11)
    assert not blocks.counts_right(counts, 10)
    assert not blocks.counts_right(counts, 22)


def test_one_long_interval_does_not_count_right():
    clock = edges_of([100e-12] * 60, start=0.05e-9)
    feedback = [0.08e-9, 1.18e-9, 2.28e-9, 3.48e-9, 4.58e-9]
    assert blocks.interval_counts(clock, feedback, skip=1) == [11, 12, 11]
    assert not blocks.counts_right([11, 12, 11], 11)


def test_too_few_intervals_do_not_count_right():
    clock = edges_of([100e-12] * 60, start=0.05e-9)
    feedback = [0.08e-9, 1.18e-9, 2.28e-9]
    assert not blocks.counts_right(blocks.interval_counts(clock, feedback, skip=1), 11)
    assert blocks.interval_counts(clock, feedback[:2], skip=1) == []


def test_ratio_must_be_a_whole_number():
    with pytest.raises(BlockError):
        blocks.counts_right([11, 11, 11], 11.0)


# ------------------------------------------------------------------------------
# Tuning fit of a band
# ------------------------------------------------------------------------------

LEVEL_VOLTS = [level * VDD for level in (0.25, 0.3, 0.5, 0.7, 0.75)]


def polynomial(coefficients, vdd=VDD):
    return lambda v: sum(c * (v / vdd - 0.5) ** k for k, c in enumerate(coefficients))


def test_quadratic_through_three_points():
    # f = 5 + 4x - 2x^2 GHz with x = v / 0.7 - 0.5: 0.21 V -> 4.12, 0.35 V -> 5.00, 0.49 V -> 5.72
    points = [(0.21, 4.12e9), (0.35, 5.0e9), (0.49, 5.72e9)]
    assert blocks.tuning_fit(points, VDD, 2) == pytest.approx([5e9, 4e9, -2e9], rel=1e-9)


def test_cubic_recovered_exactly_by_the_quartic():
    # 5 - 3x + 80x^3 GHz at the five levels: 4.50, 4.96, 5.00, 5.04 and 5.50 GHz
    curve = polynomial([5e9, -3e9, 0.0, 80e9])
    points = [(v, curve(v)) for v in LEVEL_VOLTS]
    assert [f for _, f in points] == pytest.approx([4.5e9, 4.96e9, 5.0e9, 5.04e9, 5.5e9], rel=1e-12)
    fit = blocks.tuning_fit(points, VDD)
    assert len(fit) == blocks.FIT_DEGREE + 1 == 5
    assert fit[:4] == pytest.approx([5e9, -3e9, 0.0, 80e9], rel=1e-9, abs=1.0)
    assert fit[4] == pytest.approx(0.0, abs=1.0)


def test_quartic_passes_through_every_level():
    curve = polynomial([5e9, 8e9, 10e9, -60e9, -200e9])
    values = [4.1e9, 4.25e9, 5.18e9, 6.41e9, 6.61e9]
    fit = blocks.tuning_fit(list(zip(LEVEL_VOLTS, values)), VDD)
    assert [polynomial(fit)(v) for v in LEVEL_VOLTS] == pytest.approx(values, rel=1e-12)
    assert blocks.tuning_fit([(v, curve(v)) for v in LEVEL_VOLTS], VDD) == \
        pytest.approx([5e9, 8e9, 10e9, -60e9, -200e9], rel=1e-9)


def test_cubic_least_squares_over_seven_points():
    curve = polynomial([3e9, 2.5e9, 1e9, 20e9])
    volts = [0.175, 0.21, 0.28, 0.35, 0.42, 0.49, 0.525]
    noise = [0.2e6, -0.4e6, 0.2e6, -0.4e6, 0.2e6, -0.4e6, 0.2e6]
    fit = blocks.tuning_fit([(v, curve(v) + e) for v, e in zip(volts, noise)], VDD, 3)
    assert fit == pytest.approx([3e9, 2.5e9, 1e9, 20e9], rel=0.01)


def test_falling_curve_keeps_its_sign():
    points = [(0.21, 5.72e9), (0.35, 5.0e9), (0.49, 4.12e9)]
    assert blocks.tuning_fit(points, VDD, 2)[1] == pytest.approx(-4e9, rel=1e-9)


def test_fit_is_in_shares_of_vdd():
    # With vdd taken as 1.4 V the same points give 6.5 + 4x - 8x^2 GHz, centred on 0.7 V.
    points = [(0.21, 4.12e9), (0.35, 5.0e9), (0.49, 5.72e9)]
    assert blocks.tuning_fit(points, 2 * VDD, 2) == pytest.approx([6.5e9, 4e9, -8e9], rel=1e-9)


@pytest.mark.parametrize("points, degree", [
    ([(0.21, 4.12e9), (0.35, 5.0e9)], 2),
    ([(0.21, 4.12e9), (0.21, 4.2e9), (0.35, 5.0e9)], 2),
    ([(0.21, 4.12e9), (0.35, float("nan")), (0.49, 5.72e9)], 2),
    ([(0.21, 4.12e9), (0.35, "5.0e9x"), (0.49, 5.72e9)], 2),
    ([(0.21, 4.12e9), (0.35, 0.0), (0.49, 5.72e9)], 2),
    ([(0.21, 4.12e9), (0.35,), (0.49, 5.72e9)], 2),
    ([(0.21, 4.12e9), (0.35, 5.0e9), (0.49, 5.72e9), (0.525, 5.9e9)], 4),
    ([(0.21, 4.12e9), (0.35, 5.0e9), (0.49, 5.72e9)], 0),
    ([(0.21, 4.12e9), (0.35, 5.0e9), (0.49, 5.72e9)], 2.0),
])
def test_bad_ring_points_fail(points, degree):
    with pytest.raises(BlockError):
        blocks.tuning_fit(points, VDD, degree)


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------

def synthetic(r, c1, c2, points=71):
    frequencies = [1e3 * 10 ** (k / 10) for k in range(points)]
    return frequencies, [blocks.rc_impedance(r, c1, c2, f) for f in frequencies]


def test_rc_impedance_known_values():
    # low end: 1 / (j w (C1 + C2)), high end: 1 / (j w C2), mid band real part R (C1 / (C1 + C2))^2
    low = blocks.rc_impedance(6e3, 48e-12, 1.2e-12, 1e3)
    high = blocks.rc_impedance(6e3, 48e-12, 1.2e-12, 10e9)
    assert low.imag == pytest.approx(-1 / (2 * math.pi * 1e3 * 49.2e-12), rel=1e-6)
    assert low.real == pytest.approx(6e3 * (48 / 49.2) ** 2, rel=1e-4)
    assert high.imag == pytest.approx(-1 / (2 * math.pi * 10e9 * 1.2e-12), rel=1e-4)


@pytest.mark.parametrize("r, c1, c2", [(6e3, 48e-12, 1.2e-12), (3e3, 48e-12, 1.2e-12), (6e3, 24e-12, 2.4e-12)])
def test_filter_fit_recovers_its_values(r, c1, c2):
    fitted = blocks.filter_fit(*synthetic(r, c1, c2))
    assert fitted[:3] == pytest.approx((r, c1, c2), rel=1e-5)
    assert fitted[3] < 1e-6


def test_filter_fit_of_the_case_file():
    r, c1, c2, rms = blocks.filter_fit(*blocks.read_impedance(CASES / "model_blocks_impedance.txt"))
    assert (r, c1, c2) == pytest.approx((6e3, 48e-12, 1.2e-12), rel=1e-5)


def test_filter_fit_fails_on_a_shape_it_can_not_hold():
    frequencies, impedances = synthetic(6e3, 48e-12, 1.2e-12)
    bent = [z * (1 + 0.3j * math.log10(f / 1e3) / 7) for f, z in zip(frequencies, impedances)]
    with pytest.raises(BlockError):
        blocks.filter_fit(frequencies, bent)


@pytest.mark.parametrize("change", ["short", "nan", "order", "resistor", "lengths", "text"])
def test_filter_fit_fails_on_bad_input(change):
    frequencies, impedances = synthetic(6e3, 48e-12, 1.2e-12)
    if change == "short":
        frequencies, impedances = frequencies[:5], impedances[:5]
    elif change == "nan":
        impedances[10] = complex(float("nan"), 0)
    elif change == "order":
        frequencies[10], frequencies[11] = frequencies[11], frequencies[10]
    elif change == "resistor":
        impedances = [complex(6e3, 0)] * len(frequencies)
    elif change == "lengths":
        impedances = impedances[:-1]
    else:
        impedances[3] = "12+3j x"
    with pytest.raises(BlockError):
        blocks.filter_fit(frequencies, impedances)


@pytest.mark.parametrize("name", ["model_blocks_impedance_garbled.txt", "model_blocks_missing.txt"])
def test_garbled_or_missing_impedance_file_fails(name):
    with pytest.raises(BlockError):
        blocks.read_impedance(CASES / name)


# ------------------------------------------------------------------------------
# Thevenin level and worst pickers
# ------------------------------------------------------------------------------

def test_thevenin_from_two_points():
    # V = 0.35 + 1500 I
    first, second = (-10e-6, 0.335), (10e-6, 0.365)
    assert blocks.thevenin(first, second) == pytest.approx((0.35, 1500.0), rel=1e-9)
    assert blocks.thevenin(second, first) == pytest.approx((0.35, 1500.0), rel=1e-9)
    assert blocks.thevenin((0.0, 0.21), (20e-6, 0.23)) == pytest.approx((0.21, 1000.0), rel=1e-9)


@pytest.mark.parametrize("first, second", [
    ((-10e-6, 0.365), (10e-6, 0.335)),
    ((10e-6, 0.335), (10e-6, 0.365)),
    ((-10e-6, float("nan")), (10e-6, 0.365)),
    ((-10e-6,), (10e-6, 0.365)),
])
def test_bad_thevenin_points_fail(first, second):
    with pytest.raises(BlockError):
        blocks.thevenin(first, second)


def test_largest_in_both_orders():
    pairs = [("0.3", 1707.0), ("0.7", 2206.0), ("0.5", 1904.0)]
    assert blocks.largest(pairs) == ("0.7", 2206.0)
    assert blocks.largest(list(reversed(pairs))) == ("0.7", 2206.0)


def test_largest_by_size_keeps_the_sign():
    pairs = [(1, -62e-12), (16, 8e-12)]
    assert blocks.largest(pairs, abs) == (1, -62e-12)
    assert blocks.largest(list(reversed(pairs)), abs) == (1, -62e-12)


@pytest.mark.parametrize("pairs", [[], [("a", float("nan"))], [("a", "1.0")]])
def test_largest_of_nothing_fails(pairs):
    with pytest.raises(BlockError):
        blocks.largest(pairs)


# ------------------------------------------------------------------------------
# Control block output
# ------------------------------------------------------------------------------

def test_pump_currents_read_back():
    values = blocks.read_echo(CASES / "model_blocks_pump.txt", 2, 4)
    assert values[("up", "4")][1] == pytest.approx(6.24106e-6)
    assert values[("dn", "0")][1] == pytest.approx(-1.24871e-6)


@pytest.mark.parametrize("name", ["model_blocks_pump_garbled.txt", "model_blocks_pump_short.txt",
                                  "model_blocks_missing.txt"])
def test_garbled_short_or_missing_pump_file_fails(name):
    with pytest.raises(BlockError):
        blocks.read_echo(CASES / name, 2, 4)


def pump_sweeps(path, vdd=VDD, levels=None, current=None, drop=None):
    """Echoed pump sweeps: up at code k and level s is 1.25 uA k (1.5 - s), dn 1.2 uA k (0.5 + s).

    current(direction, code, share) replaces the value of the sweeps, and drop leaves one line out.
    """
    levels = blocks.PUMP_LEVELS if levels is None else levels
    lines = []
    for direction in ("up", "dn"):
        for code in range(32):
            if (direction, code) == drop:
                continue
            values = []
            for share in levels:
                if current:
                    value = current(direction, code, share)
                elif direction == "up":
                    value = 1.25e-6 * code * (1.5 - share) + 1e-9
                else:
                    value = -1.2e-6 * code * (0.5 + share) - 1e-9
                values.append(value)
            lines.append(" ".join([direction, str(code)] + [f"{share * vdd:.9g}" for share in levels]
                                  + [f"{value:.6E}" for value in values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pump_table_reads_every_code_at_every_level(tmp_path):
    table, idle = blocks.read_pump(pump_sweeps(tmp_path / "pump.txt"), VDD)
    assert table["codes"] == list(range(1, 32))
    assert table["levels_v"] == pytest.approx([share * VDD for share in blocks.PUMP_LEVELS], abs=1e-12)
    assert blocks.PUMP_LEVELS[0] == 0.25 and blocks.PUMP_LEVELS[-1] == 0.75
    assert len(table["up_a"]) == len(table["dn_a"]) == len(blocks.PUMP_LEVELS)

    # 0.25 vdd is the first row, code 1 the first column, dn turned positive
    assert table["up_a"][0][0] == pytest.approx(1.25e-6 * 1.25 + 1e-9, rel=1e-6)
    assert table["dn_a"][0][0] == pytest.approx(1.2e-6 * 0.75 + 1e-9, rel=1e-6)
    assert table["up_a"][-1][30] == pytest.approx(1.25e-6 * 31 * 0.75 + 1e-9, rel=1e-6)
    assert table["dn_a"][-1][30] == pytest.approx(1.2e-6 * 31 * 1.25 + 1e-9, rel=1e-6)
    assert idle["up"][0] == pytest.approx(1e-9, rel=1e-6)
    assert idle["dn"][0] == pytest.approx(-1e-9, rel=1e-6)

    # the table is the linear model's, and 0.5 vdd lies on a level
    params = {"vdd": VDD, "pump": table}
    assert linear.pump_current(params, 16, 0.5 * VDD) == pytest.approx(16 * (1.25e-6 + 1.2e-6) / 2 + 1e-9, rel=1e-6)
    assert linear.pump_current(params, 16, 0.525 * VDD) == pytest.approx(
        16 * (1.25e-6 * 0.975 + 1.2e-6 * 1.025) / 2 + 1e-9, rel=1e-6)


def test_pump_table_at_a_lower_supply(tmp_path):
    table, _ = blocks.read_pump(pump_sweeps(tmp_path / "pump.txt", vdd=0.665), 0.665)
    assert table["levels_v"][0] == pytest.approx(0.16625, abs=1e-12)
    with pytest.raises(BlockError):
        blocks.read_pump(pump_sweeps(tmp_path / "pump.txt", vdd=0.665), VDD)


def wrong_way(direction, code, share):
    value = 1.25e-6 * code + 1e-9
    return -value if direction == "up" and code == 9 and share == 0.6 else value if direction == "up" else -value


def falling(direction, code, share):
    value = 1.25e-6 * (30 if code == 31 and share == 0.3 else code) + 1e-9
    return value if direction == "up" else -value


@pytest.mark.parametrize("change", [
    {"drop": ("dn", 17)},
    {"levels": blocks.PUMP_LEVELS[:-1]},
    {"levels": blocks.PUMP_LEVELS[:5] + (0.51,) + blocks.PUMP_LEVELS[6:]},
    {"current": wrong_way},
    {"current": falling},
])
def test_pump_table_with_a_sweep_missing_or_wrong_fails(tmp_path, change):
    with pytest.raises(BlockError):
        blocks.read_pump(pump_sweeps(tmp_path / "pump.txt", **change), VDD)


def test_garbled_or_missing_pump_sweeps_fail(tmp_path):
    path = pump_sweeps(tmp_path / "pump.txt")
    path.write_text(path.read_text().replace("E-06", "x-06", 1))
    with pytest.raises(BlockError):
        blocks.read_pump(path, VDD)
    path = pump_sweeps(tmp_path / "pump.txt")
    blocks.read_pump(path, VDD)
    path.write_text(path.read_text() + "up 40 " + " ".join(["0.35"] * 22) + "\n")
    with pytest.raises(BlockError):
        blocks.read_pump(path, VDD)
    with pytest.raises(BlockError):
        blocks.read_pump(tmp_path / "absent.txt", VDD)


def shift_rows():
    """Code 16 at 0.21 V gains 8% over 0.5 vdd and at 0.4725 V loses 17.5%, code 8 is flat."""
    params = {"vdd": VDD, "pump": {"codes": [8, 16], "levels_v": [0.175, 0.35, 0.525],
                                   "up_a": [[8e-6, 23e-6], [8e-6, 20e-6], [8e-6, 16e-6]],
                                   "dn_a": [[8e-6, 21e-6], [8e-6, 20e-6], [8e-6, 14e-6]]}}
    rows = [{"n": 12, "band": 9, "code": 16, "vctrl": 0.21},
            {"n": 18, "band": 4, "code": 16, "vctrl": 0.4725},
            {"n": 20, "band": 3, "code": 8, "vctrl": 0.5}]
    return params, rows


def test_pump_shift_is_the_largest_change_in_either_order():
    # 0.21 V is 1/5 up from 0.175 V: (22.4 + 20.8) / 2 = 21.6 uA against 20 uA, +8%.
    # 0.4725 V is 7/10 up from 0.35 V: (17.2 + 15.8) / 2 = 16.5 uA, -17.5%.
    params, rows = shift_rows()
    for order in (rows, rows[::-1]):
        shift, row = cueva_model.pump_shift(params, order)
        assert shift == pytest.approx(-0.175, rel=1e-9)
        assert row["n"] == 18
    shift, row = cueva_model.pump_shift(params, [rows[0], rows[2]])
    assert (shift, row["n"]) == (pytest.approx(0.08, rel=1e-9), 12)


def test_pump_shift_without_rows_or_beyond_the_span_fails():
    params, rows = shift_rows()
    with pytest.raises(linear.ModelError):
        cueva_model.pump_shift(params, [])
    with pytest.raises(linear.ModelError, match="outside"):
        cueva_model.pump_shift(params, rows + [{"n": 10, "band": 20, "code": 16, "vctrl": 0.53}])


def test_repeated_label_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("leak 1e-12\nleak 2e-12\n")
    with pytest.raises(BlockError):
        blocks.read_echo(path, 1, 1)


# ------------------------------------------------------------------------------
# Ring run order and schedule
# ------------------------------------------------------------------------------

def test_gray_order_flips_one_bit_a_step():
    codes = blocks.gray_order(16, 16)
    assert sorted(codes) == list(range(16, 32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


@pytest.mark.parametrize("first, count", [(4, 8), (0, 6), (3, 1 << 0 | 2)])
def test_unaligned_gray_block_fails(first, count):
    with pytest.raises(BlockError):
        blocks.gray_order(first, count)


def test_every_band_and_level_is_run_once():
    points = blocks.ring_points(8, 16)
    assert sorted(points) == sorted((band, level) for band in range(8, 16) for level in blocks.LEVELS)
    assert [level for _, level in points[::8]] == [0.25, 0.3, 0.5, 0.7, 0.75]


def test_levels_rise_and_each_level_change_turns_at_most_one_bit():
    points = blocks.ring_points(16, 32)
    forward = blocks.gray_order(16, 16)
    for index in range(0, len(points), 16):
        level = points[index][1]
        bands = [band for band, _ in points[index:index + 16]]
        assert bands == (forward if level < blocks.QUIET_LEVEL else forward[::-1])
    levels = [level for _, level in points[::16]]
    assert levels == sorted(levels)
    for k in range(15, len(points) - 1, 16):
        assert bin(points[k][0] ^ points[k + 1][0]).count("1") <= 1


def test_large_capacitor_out_settles_longest():
    # b2 out at 0.3 vdd, b3 in and out with level changes, b2 out at 0.7 vdd, b0 out at 0.3 vdd
    points = [(4, 0.3), (0, 0.3), (8, 0.25), (0, 0.3), (4, 0.7), (0, 0.7), (1, 0.3), (0, 0.3)]
    schedule, _ = blocks.ring_schedule(points, [1e9] * len(points), start_settle=2e-9)
    settles = [start - change for change, start, _ in schedule]
    small, big = blocks.OFF_TAUS * blocks.PLATE_TAU, blocks.BIG_OFF_TAUS * blocks.PLATE_TAU
    assert settles == pytest.approx([2e-9, big, blocks.LEVEL_SETTLE, big, blocks.LEVEL_SETTLE, blocks.BAND_SETTLE,
                                     blocks.LEVEL_SETTLE, small], rel=1e-12)
    assert big > small > blocks.LEVEL_SETTLE > blocks.BAND_SETTLE


def test_schedule_settles_by_the_kind_of_change():
    # on at 0.3 vdd, off at 0.3 vdd, off at 0.7 vdd after a level change, then off at 0.7 vdd
    points = [(0, 0.3), (1, 0.3), (0, 0.3), (0, 0.7), (1, 0.7), (0, 0.7)]
    schedule, stop = blocks.ring_schedule(points, [1e9] * len(points), start_settle=2e-9)
    window = blocks.WINDOW_CYCLES / 1e9
    settles = [start - change for change, start, _ in schedule]
    assert settles == pytest.approx([2e-9, blocks.BAND_SETTLE, blocks.OFF_TAUS * blocks.PLATE_TAU,
                                     blocks.LEVEL_SETTLE, blocks.BAND_SETTLE, blocks.BAND_SETTLE], rel=1e-12)
    assert all(end - start == pytest.approx(window) for _, start, end in schedule)
    assert stop == pytest.approx(sum(settles) + len(points) * window)


def test_switching_out_settles_by_the_plate_time_constant():
    points = [(1, 0.25), (0, 0.25), (4, 0.25), (0, 0.25)]
    for tau in (0.8e-9, 1.225e-9, 1.8e-9):
        schedule, _ = blocks.ring_schedule(points, [1e9] * len(points), start_settle=2e-9, tau=tau)
        settles = [start - change for change, start, _ in schedule]
        assert settles[1] == pytest.approx(blocks.OFF_TAUS * tau, rel=1e-12)
        assert settles[2] == pytest.approx(blocks.BAND_SETTLE, rel=1e-12)
        assert settles[3] == pytest.approx(blocks.BIG_OFF_TAUS * tau, rel=1e-12)


def test_plate_time_constant_follows_the_spreads(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp 25\n.param res_spread=1.2\n.param cap_spread=1.2\n")
    assert blocks.plate_tau(header) == pytest.approx(blocks.PLATE_TAU * 1.44, rel=1e-12)
    header.write_text("* ff\n.temp 25\n.param res_spread=1.2\n")
    with pytest.raises(BlockError):
        blocks.plate_tau(header)
    header.write_text("* ff\n.param res_spread=fast\n.param cap_spread=1\n")
    with pytest.raises(BlockError):
        blocks.plate_tau(header)


def test_band_estimate_follows_the_previous_block():
    # periods 1 / f = (a + code) / 80e9 with a = 4: band 8 at 6.667 GHz, band 15 at 4.211 GHz
    measured = {(8, 0.5): (80e9 / 12, 0), (15, 0.5): (80e9 / 19, 0)}
    assert blocks.band_estimate(measured, (8, 15), 31, 0.5) == pytest.approx(80e9 / 35, rel=1e-9)


def test_level_ratio_comes_from_the_slowest_band_measured():
    # band 15 gives 0.8 at 0.3 vdd, band 8 would give 0.6
    measured = {(8, 0.3): (3e9, 0), (8, 0.7): (5e9, 0), (15, 0.3): (2e9, 0), (15, 0.7): (2.5e9, 0)}
    assert blocks.level_ratio(measured, 0.3) == pytest.approx(0.8, rel=1e-12)
    assert blocks.level_ratio(measured, 0.5) == pytest.approx(0.78 / 0.9, rel=1e-12)
    assert blocks.level_ratio({}, 0.25) == pytest.approx(0.65 / 0.9, rel=1e-12)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models\n.temp 125\n.param vdd=0.665\n")
    assert blocks.header_temperature(header) == 125.0
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(BlockError):
        blocks.header_temperature(header)


# ------------------------------------------------------------------------------
# Simulator log checks
# ------------------------------------------------------------------------------

def fake_ngspice(folder, log, output=True, status=0):
    """An ngspice stand-in on PATH that prints log and writes out.txt."""
    binary = folder / "bin"
    binary.mkdir(exist_ok=True)
    script = binary / "ngspice"
    write = "echo '0 1 1e-12 2' > out.txt\n" if output else ""
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\n{write}exit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{binary}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("log, output, status, error", [
    ("threads=1\nNo. of Data Rows : 4", True, 0, None),
    ("threads=1\nTimestep too small; time = 1e-9", True, 0, StallError),
    ("threads=1\ntran simulation(s) aborted", True, 0, BlockError),
    ("threads=1\nError: unknown subckt: pfdx", True, 0, BlockError),
    ("threads=\nNo. of Data Rows : 4", True, 0, BlockError),
    ("threads=1", False, 0, BlockError),
    ("threads=1", True, 1, BlockError),
])
def test_every_log_is_read(tmp_path, monkeypatch, log, output, status, error):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log, output, status))
    sim = blocks.Simulator(tmp_path, "header.spice", "cells.spice")
    if error is None:
        sim.run("deck", "", ["out.txt"], 1e-9)
        assert sim.records[0]["run"] == "deck"
    else:
        with pytest.raises(error):
            sim.run("deck", "", ["out.txt"], 1e-9)


# ------------------------------------------------------------------------------
# Band in which calibration ends
# ------------------------------------------------------------------------------

def ladder(top=10e9, offset=6.0, span=0.45):
    """Ring fit of 32 bands, periods growing as offset + code, each spanning `span` over the window."""
    fit, points = {}, {}
    for band in range(32):
        middle = top * offset / (offset + band)
        fit[str(band)] = [middle, span * middle / 0.5, 0.0]
        points[str(band)] = [[share * VDD, middle * (1 + span * (share - 0.5) / 0.5)] for share in (0.3, 0.5, 0.7)]
    return {"vdd": VDD, "fref": FREF, "ring": {"fit": fit, "points": points}}


def test_calibration_ends_in_the_nearer_band():
    # At N = 20 the search count is floor(64 * 10e9 * 6 / (6 + b) / 5e9) = floor(768 / (6 + b)):
    # 64 at b = 6, 59 at b = 7, so the search ends on 6 and keeps it.
    params = ladder()
    assert cueva_model.search_count(params, 6, 20) == 64
    assert cueva_model.search_count(params, 7, 20) == 59
    assert cueva_model.calibrated_band(params, 20) == 6
    assert 6 in linear.served_bands(params, 20)


def test_calibration_moves_a_band_short_of_margin():
    # Band 6 is made to bend over at the top: 5.02 + 3x - 8x^2 GHz counts 64 at 0.5 vdd, so the
    # search ends there, but C3 = 104 and C7 = 135 give E_high = 138.9 < 140.8. The band is
    # moved one code faster, to band 5 (5.45 GHz at 0.5 vdd, C3 = 114, C7 = 164).
    params = ladder()
    fit = [5.02e9, 3e9, -8e9]
    params["ring"]["fit"]["6"] = fit
    params["ring"]["points"]["6"] = [[v, fit[0] + fit[1] * (v / VDD - 0.5) + fit[2] * (v / VDD - 0.5) ** 2]
                                     for v in (0.21, 0.35, 0.49)]
    assert cueva_model.search_count(params, 6, 20) == 64
    assert linear.counts(params, 6, 20) == (104, 135)
    assert cueva_model.calibrated_band(params, 20) == 5


def ladder_with_unserved(**shape):
    """The ladder with every band out of reach measured at 0.7 and 0.75 vdd only, as the bench leaves it."""
    params = ladder(**shape)
    span = shape.get("span", 0.45)
    unserved = []
    for band in range(32):
        middle = params["ring"]["fit"][str(band)][0]
        quiet = [[share * VDD, middle * (1 + span * (share - 0.5) / 0.5)] for share in (0.7, 0.75)]
        if linear.out_of_reach(quiet[0][1], FREF):
            unserved.append(band)
            params["ring"]["points"][str(band)] = quiet
            del params["ring"]["fit"][str(band)]
    params["ring"]["unserved"] = unserved
    return params


def test_bands_out_of_reach_leave_calibration_unchanged():
    # f at 0.7 vdd is 70.8 / (6 + b) GHz, under 2.441 GHz from band 23 on
    params = ladder_with_unserved()
    assert params["ring"]["unserved"] == list(range(23, 32))
    assert cueva_model.search_count(params, 24, 10) == 60
    for n in linear.CHANNELS:
        assert cueva_model.calibrated_band(params, n) == cueva_model.calibrated_band(ladder(), n)
        assert linear.served_bands(params, n) == linear.served_bands(ladder(), n)


def test_calibration_that_depends_on_a_band_out_of_reach_fails():
    # bands 20 to 22 count 70 at N = 10, so the search ends on 22, and band 23 bounds its own count
    # by 62 only: 64 - 62 = 2 is less than 70 - 64 = 6, so its count could lie nearer 64
    params = ladder_with_unserved()
    for band in range(20, 23):
        params["ring"]["fit"][str(band)] = [2.75e9, 1e9, 0.0]
    assert cueva_model.search_count(params, 22, 10) == 70
    assert cueva_model.search_count(params, 23, 10) == 62
    with pytest.raises(linear.ModelError):
        cueva_model.calibrated_band(params, 10)


def test_calibration_that_can_not_succeed_fails():
    # a band span of 5% can never keep 10% margin at both ends
    with pytest.raises(linear.ModelError):
        cueva_model.calibrated_band(ladder(span=0.05), 20)
