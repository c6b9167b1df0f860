# ------------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(period, delay, stop, step, high=0.7, edge=10e-12):
    """A trapezoid clock sampled every step."""
    time, value = [], []
    moment = 0.0
    while moment <= stop:
        phase = (moment - delay) % period
        if moment < delay:
            level = 0.0
        elif phase < edge:
            level = high * phase / edge
        elif phase < period / 2:
            level = high
        elif phase < period / 2 + edge:
            level = high * (1 - (phase - period / 2) / edge)
        else:
            level = 0.0
        time.append(moment)
        value.append(level)
        moment += step
    return time, value


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_edges_of_a_known_clock():
    time, value = square(4e-9, 1e-9, 20e-9, 1e-12)
    edges = measure.crossings(time, value, 0.35, "rise")
    assert len(edges) == 5
    assert edges[0] == pytest.approx(1e-9 + 5e-12, abs=0.2e-12)
    assert measure.frequency(edges) == pytest.approx(250e6, rel=1e-6)


def test_falling_edges_are_not_rising_ones():
    time, value = square(4e-9, 1e-9, 20e-9, 1e-12)
    falls = measure.crossings(time, value, 0.35, "fall")
    assert falls[0] == pytest.approx(3e-9 + 5e-12, abs=0.2e-12)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def test_late_feedback_is_positive():
    reference = [4e-9 * k for k in range(1, 6)]
    feedback = [edge + 30e-12 for edge in reference]
    errors = measure.phase_errors(reference, feedback, 4e-9)
    assert [error for _, error in errors] == pytest.approx([30e-12] * 5)


def test_early_feedback_is_negative():
    reference = [4e-9 * k for k in range(1, 6)]
    feedback = [edge - 30e-12 for edge in reference]
    errors = measure.phase_errors(reference, feedback, 4e-9)
    assert [error for _, error in errors] == pytest.approx([-30e-12] * 5)


def test_slipped_cycle_fails():
    reference = [4e-9 * k for k in range(1, 6)]
    feedback = [4e-9 * k for k in range(1, 4)]
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback, 4e-9)


def decaying(count, first, ratio):
    return [(4e-9 * k, first * ratio ** k) for k in range(count)]


def test_lock_found_where_error_enters_window():
    errors = decaying(60, 100e-12, 0.8)
    locked, moment = measure.lock(errors, 10e-12, 20)
    entry = next(k for k in range(60) if 100e-12 * 0.8 ** k < 10e-12)
    assert locked
    assert moment == pytest.approx(4e-9 * entry)


def test_lock_needs_the_full_count_at_the_end():
    errors = decaying(60, 100e-12, 0.8)
    errors[-5] = (errors[-5][0], -12e-12)
    locked, moment = measure.lock(errors, 10e-12, 20)
    assert not locked and moment is None


def test_lock_with_too_few_cycles_fails():
    with pytest.raises(MeasureError):
        measure.lock(decaying(10, 1e-12, 1.0), 10e-12, 20)


# ------------------------------------------------------------------------------
# Power and settling
# ------------------------------------------------------------------------------

def test_average_of_a_ramp_and_a_step():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    ramp = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.average(time, ramp, 0.0, 4.0) == pytest.approx(2.0)
    assert measure.average(time, ramp, 1.5, 3.5) == pytest.approx(2.5)
    step = [0.0, 0.0, 3.0, 3.0, 3.0]
    assert measure.average(time, step, 2.0, 4.0) == pytest.approx(3.0)


def test_average_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def exponential(tau, start, target, stop=10.0, step=1e-3):
    time = [step * k for k in range(int(stop / step) + 1)]
    return time, [target + (start - target) * math.exp(-t / tau) for t in time]


def test_settling_of_an_exponential():
    time, value = exponential(1.0, 0.0, 1.0)
    assert measure.settling_time(time, value, 1.0, 0.005) == pytest.approx(math.log(200), rel=1e-3)


def test_settling_from_above():
    time, value = exponential(1.0, 2.0, 1.0)
    assert measure.settling_time(time, value, 1.0, 0.005) == pytest.approx(math.log(200), rel=1e-3)


def test_unsettled_waveform_fails():
    time, value = exponential(5.0, 0.0, 1.0, stop=10.0)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 1.0, 0.005)


def test_worst_settling_in_both_orders():
    slow = ("slow",) + exponential(2.0, 0.0, 1.0, stop=20.0) + (1.0,)
    fast = ("fast",) + exponential(1.0, 0.0, 1.0, stop=20.0) + (1.0,)
    for order in ([slow, fast], [fast, slow]):
        name, moment = measure.worst_settling(order, 0.005)
        assert name == "slow"
        assert moment == pytest.approx(2.0 * math.log(200), rel=1e-3)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_wrdata_file_is_read_by_columns():
    table = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", ["ref", "fb"])
    assert table["time"] == [0.0, 1e-12, 2e-12]
    assert table["ref"] == [0.0, 0.35, 0.7]
    assert table["fb"] == [0.7, 0.35, 0.0]


def test_missing_wrdata_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["ref"])


def test_garbled_wrdata_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["ref", "fb"])


def test_short_row_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_short_row.txt", ["ref", "fb"])


# ------------------------------------------------------------------------------
# Division and correction
# ------------------------------------------------------------------------------

def test_counts_between_feedback_edges():
    clk = [0.2e-9 * k for k in range(100)]
    fb = [0.0, 4e-9, 8e-9, 11.8e-9]
    assert measure.counts_between(fb, clk) == [20, 20, 19]


def test_counts_need_two_marks():
    with pytest.raises(MeasureError):
        measure.counts_between([1e-9], [0.5e-9, 1.5e-9])


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.value_at([0.0, 2.0], [1.0, 3.0], 2.5)


def test_early_feedback_needs_a_falling_control():
    assert measure.corrects(-100e-12, -60e-12, -0.2e-3)
    assert not measure.corrects(-100e-12, -60e-12, +0.2e-3)


def test_late_feedback_needs_a_rising_control():
    assert measure.corrects(100e-12, 60e-12, 0.2e-3)
    assert not measure.corrects(100e-12, 60e-12, -0.2e-3)


def test_growing_error_is_no_correction():
    assert not measure.corrects(-100e-12, -120e-12, -0.2e-3)
    assert not measure.corrects(100e-12, -120e-12, 0.2e-3)


def test_overshoot_past_zero_still_corrects():
    assert measure.corrects(-100e-12, 15e-12, -0.2e-3)
    assert measure.corrects(100e-12, -15e-12, 0.2e-3)


def test_zero_starting_error_fails():
    with pytest.raises(MeasureError):
        measure.corrects(0.0, 1e-12, 1e-3)
