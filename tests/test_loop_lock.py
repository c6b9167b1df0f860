# ------------------------------------------------------------------------------
# test_loop_lock.py  known answers for lock about the static offset
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
from agreement import AgreementError  # noqa: E402

PERIOD = 4e-9
FIRST = 6.5e-9
BAND = 2.5e-12
HELD = 20
PS = 1e-12


def record(values_ps):
    """(reference edge, error) pairs from errors in ps, one a period from FIRST."""
    return [(FIRST + index * PERIOD, value * PS) for index, value in enumerate(values_ps)]


def pull_in():
    """A 100 ps step pulled in over eight cycles, overshooting to +14 ps."""
    return [-100, -80, -60, -40, -20, 0, 10, 14]


def judge(values_ps):
    return agreement.lock(record(values_ps), BAND, HELD)


# ------------------------------------------------------------------------------
# Settled
# ------------------------------------------------------------------------------

def test_settled_with_an_offset_is_locked():
    # +9 ps with a 0.5 ps wiggle: the mean of the last 20 is exactly 9 ps
    locked, start, offset = judge(pull_in() + [9.5, 8.5] * 10)
    assert locked
    assert start == 8
    assert offset == pytest.approx(9 * PS, abs=1e-18)


def test_a_large_offset_is_locked_about_itself():
    locked, start, offset = judge(pull_in() + [40.0] * 20)
    assert locked and start == 8
    assert offset == pytest.approx(40 * PS)


def test_the_held_run_reaches_back_past_the_window():
    # 11.4 ps at index 7 lies within the band of the 10 ps offset, 13 ps at index 6 does not
    values = [-100, -70, -40, -20, -5, 5, 13, 11.4] + [10.0] * 30
    locked, start, offset = judge(values)
    assert locked and start == 7
    assert offset == pytest.approx(10 * PS)


def test_the_band_is_strict():
    inside = [0.0] * 19 + [BAND / PS * 20 / 19 * 0.999]
    outside = [0.0] * 19 + [BAND / PS * 20 / 19 * 1.001]
    assert judge(inside)[0]
    assert not judge(outside)[0]


def test_a_slow_drift_under_the_band_is_locked():
    # 2 band / 19 a cycle spans the whole band about the mean at both ends
    slope = 2 * BAND / PS / (HELD - 1) * 0.99
    assert judge([9 - slope * index for index in range(HELD)])[0]


# ------------------------------------------------------------------------------
# Not settled
# ------------------------------------------------------------------------------

def test_ringing_is_not_locked():
    ringing = [9 + 4 * math.cos(2 * math.pi * index / 24) for index in range(60)]
    locked, start, offset = judge(pull_in() + ringing)
    assert not locked and start is None


def test_slowly_decaying_ringing_is_not_locked():
    ringing = [9 + 20 * math.exp(-index / 40) * math.sin(2 * math.pi * index / 30) for index in range(80)]
    assert not judge(pull_in() + ringing)[0]


def test_a_drift_is_not_locked():
    slope = 2 * BAND / PS / (HELD - 1) * 1.01
    assert not judge([9 - slope * index for index in range(HELD)])[0]
    assert not judge(pull_in() + [14 - 0.5 * index for index in range(40)])[0]


def test_a_slipping_loop_is_not_locked():
    # 0.1% slow: the feedback edge falls 4 ps a cycle further behind and wraps at half a period
    slipping = [((4 * index + 2000) % 4000) - 2000 for index in range(1200)]
    assert not judge(slipping)[0]
    assert not judge(slipping[-HELD:])[0]


def test_one_cycle_off_the_offset_is_not_locked():
    values = pull_in() + [9.0] * 15 + [9 + 3 * BAND / PS] + [9.0] * 4
    assert not judge(values)[0]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[], None, record([9.0] * (HELD - 1))])
def test_missing_errors_fail(errors):
    with pytest.raises(AgreementError):
        agreement.lock(errors, BAND, HELD)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "nine", None, (1, 2)])
def test_a_garbled_error_fails(bad):
    errors = record([9.0] * HELD)
    errors[10] = (errors[10][0], bad)
    with pytest.raises(AgreementError):
        agreement.lock(errors, BAND, HELD)


def test_edges_out_of_order_fail():
    errors = record([9.0] * HELD)
    errors[5], errors[6] = errors[6], errors[5]
    with pytest.raises(AgreementError):
        agreement.lock(errors, BAND, HELD)


def test_a_record_that_is_not_pairs_fails():
    with pytest.raises(AgreementError):
        agreement.lock([9e-12] * HELD, BAND, HELD)


@pytest.mark.parametrize("band, cycles", [(0.0, HELD), (-BAND, HELD), (BAND, 1), (BAND, 20.0), (BAND, True)])
def test_bad_settings_fail(band, cycles):
    with pytest.raises(AgreementError):
        agreement.lock(record([9.0] * HELD), band, cycles)


# ------------------------------------------------------------------------------
# Next cycle at which lock could show
# ------------------------------------------------------------------------------

def test_a_short_record_waits_for_the_whole_window():
    assert agreement.next_lock_cycle(record([-100, -100, -100]), BAND, HELD) == HELD - 1
    assert agreement.next_lock_cycle(record([-100, -80, -60]), BAND, HELD) == HELD + 1


def test_a_settling_record_waits_for_a_window_past_the_pull_in():
    assert agreement.next_lock_cycle(record(pull_in() + [9.0] * 10), BAND, HELD) == 8 + HELD - 1


def test_a_settled_record_is_looked_at_on_the_next_cycle():
    assert agreement.next_lock_cycle(record(pull_in() + [9.0] * 25), BAND, HELD) == 33


def test_an_error_far_off_is_waited_out():
    # the 12 ps at index 20 leaves the window at edge 40
    values = [0.0] * 20 + [12.0] + [0.0] * 5
    assert agreement.next_lock_cycle(record(values), BAND, HELD) == 40


def test_an_error_the_cycles_to_come_could_balance_is_waited_for_less():
    # 4.8 ps at index 10 needs a mean above 2.3 ps, which (4.8 + 2.5 f) / (20 - f) passes
    # from f = 9 cycles to come, so the window ending at edge 28; 5.2 ps must leave the window
    values = [0.0] * 10 + [4.8] + [0.0] * 9
    assert agreement.next_lock_cycle(record(values), BAND, HELD) == 28
    values[10] = 5.2
    assert agreement.next_lock_cycle(record(values), BAND, HELD) == 30


def test_the_next_cycle_never_skips_a_lock():
    # wherever lock first shows, no earlier checkpoint is skipped past it
    values = pull_in() + [14 - 0.2 * index for index in range(30)] + [8.0] * 30
    for last in range(1, len(values)):
        ahead = agreement.next_lock_cycle(record(values[:last]), BAND, HELD)
        first = next(end for end in range(HELD - 1, len(values)) if judge(values[:end + 1])[0])
        assert ahead <= max(first, last)


# ------------------------------------------------------------------------------
# First lock of a longer record
# ------------------------------------------------------------------------------

def test_a_long_record_is_judged_where_a_stopped_run_would_end():
    # a tail falling 0.2 ps a cycle from 14 ps is held within the band from index 3 to 22
    tail = [max(14 - 0.2 * index, 0.0) for index in range(200)]
    end, start, offset = agreement.first_lock(record([-100, -60, -20] + tail), BAND, HELD)
    assert (end, start) == (22, 3)
    assert offset == pytest.approx(sum(tail[:HELD]) / HELD * PS)


def test_first_lock_matches_a_record_cut_there():
    values = pull_in() + [9.5, 8.5] * 30
    end, start, offset = agreement.first_lock(record(values), BAND, HELD)
    assert agreement.lock(record(values[:end + 1]), BAND, HELD) == (True, start, offset)
    assert not agreement.lock(record(values[:end]), BAND, HELD)[0]


def test_a_record_that_never_locks_has_no_first_lock():
    ringing = [9 + 4 * math.cos(2 * math.pi * index / 24) for index in range(100)]
    assert agreement.first_lock(record(pull_in() + ringing), BAND, HELD) is None


def test_first_lock_of_garbled_input_fails():
    errors = record([9.0] * 30)
    errors[3] = (errors[3][0], math.nan)
    with pytest.raises(AgreementError):
        agreement.first_lock(errors, BAND, HELD)
