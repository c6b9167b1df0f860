# ------------------------------------------------------------------------------
# test_model_agreement.py  known answers for the phase-step comparison
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
from agreement import AgreementError  # noqa: E402

PERIOD = 4e-9
STEP = 100e-12


def decaying(cycles, scale=1.0, rate=0.05, start=6e-9):
    """-step * scale * exp(-rate k) at reference edge k."""
    return [(start + k * PERIOD, -STEP * scale * math.exp(-rate * k)) for k in range(cycles)]


# ------------------------------------------------------------------------------
# Step error
# ------------------------------------------------------------------------------

def test_identical_runs_agree():
    share, cycle = agreement.step_error(decaying(60), decaying(60), STEP, PERIOD)
    assert share == 0.0
    assert cycle == 0


def test_known_difference_and_its_cycle():
    # model decays at 0.05 a cycle, transistors at 0.10: the difference
    # exp(-0.05k) - exp(-0.1k) peaks at k = ln 2 / 0.05 = 13.86, and at
    # k = 14 it is exp(-0.7) - exp(-1.4) = 0.496585 - 0.246597 = 0.249988
    share, cycle = agreement.step_error(decaying(60, rate=0.05), decaying(60, rate=0.10), STEP, PERIOD)
    assert cycle == 14
    assert share == pytest.approx(0.249988, abs=1e-5)


def test_difference_is_unsigned_and_either_order():
    forward = agreement.step_error(decaying(60, rate=0.05), decaying(60, rate=0.10), STEP, PERIOD)
    backward = agreement.step_error(decaying(60, rate=0.10), decaying(60, rate=0.05), STEP, PERIOD)
    assert forward == backward


def test_share_scales_with_the_step():
    # the same 12.5 ps difference is a quarter of a 50 ps step, an eighth of 100 ps
    model = [(k * PERIOD, -STEP if k == 0 else 0.0) for k in range(20)]
    transistors = [(k * PERIOD, -STEP if k == 0 else (12.5e-12 if k == 7 else 0.0)) for k in range(20)]
    assert agreement.step_error(model, transistors, STEP, PERIOD) == (pytest.approx(0.125), 7)
    half = [(moment, -STEP / 2 if k == 0 else value) for k, (moment, value) in enumerate(transistors)]
    half_model = [(moment, -STEP / 2 if k == 0 else value) for k, (moment, value) in enumerate(model)]
    assert agreement.step_error(half_model, half, STEP / 2, PERIOD) == (pytest.approx(0.25), 7)


def test_worst_picked_wherever_it_lies():
    base = [(k * PERIOD, -STEP if k == 0 else 0.0) for k in range(30)]
    early = [(moment, value + (20e-12 if k == 3 else 0.0) + (10e-12 if k == 25 else 0.0))
             for k, (moment, value) in enumerate(base)]
    late = [(moment, value + (10e-12 if k == 3 else 0.0) + (20e-12 if k == 25 else 0.0))
            for k, (moment, value) in enumerate(base)]
    assert agreement.step_error(base, early, STEP, PERIOD) == (pytest.approx(0.2), 3)
    assert agreement.step_error(base, late, STEP, PERIOD) == (pytest.approx(0.2), 25)


def test_a_run_with_the_wrong_sign_of_step_fails():
    flipped = [(moment, -value) for moment, value in decaying(40)]
    with pytest.raises(AgreementError):
        agreement.step_error(decaying(40), flipped, STEP, PERIOD)


def test_a_short_model_run_fails():
    with pytest.raises(AgreementError):
        agreement.step_error(decaying(30), decaying(40), STEP, PERIOD)


@pytest.mark.parametrize("broken", [
    [],
    [(0.0, "x")],
    [(0.0, -STEP), (0.0, 0.0)],
    [(0.0, -STEP), (PERIOD, float("nan"))],
    [(0.0,)],
])
def test_garbled_records_fail(broken):
    with pytest.raises(AgreementError):
        agreement.step_error(decaying(10), broken, STEP, PERIOD)


# ------------------------------------------------------------------------------
# Settling and run length
# ------------------------------------------------------------------------------

def test_settling_cycle_of_a_known_decay():
    # 100 exp(-0.05k) falls below 10 ps at k > ln 10 / 0.05 = 46.05, so at k = 47
    assert agreement.settled(decaying(100), 10e-12, 20) == 47


def test_settling_needs_the_held_cycles():
    assert agreement.settled(decaying(60), 10e-12, 20) is None
    assert agreement.settled(decaying(67), 10e-12, 20) == 47


def test_settling_restarts_after_a_late_excursion():
    errors = decaying(100)
    errors[80] = (errors[80][0], -11e-12)
    assert agreement.settled(errors, 10e-12, 10) == 81


def test_run_length():
    assert agreement.run_length(6e-9, 47, 20, 10, PERIOD) == pytest.approx(6e-9 + 77 * PERIOD)
    with pytest.raises(AgreementError):
        agreement.run_length(6e-9, None, 20, 10, PERIOD)
    with pytest.raises(AgreementError):
        agreement.run_length(6e-9, 47, 0, 10, PERIOD)
