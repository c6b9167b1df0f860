# ------------------------------------------------------------------------------
# test_loop_supply_step.py  known answers for the loop's supply-step run
# ------------------------------------------------------------------------------
import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from agreement import AgreementError  # noqa: E402

PERIOD = 4e-9
FIRST = 10e-9
VDD = 0.7
EDGE = 10e-12
PS = 1e-12
BAND = loop.LOCK_BAND
HELD = loop.LOCK_CYCLES
OFFSET = 14.0                  # ps, static offset at lock
LOCKED = 20                    # cycles held at the offset before the step
START = FIRST + (LOCKED - 0.75) * PERIOD


def edge_trains(errors_ps):
    """Reference edges every period from FIRST, and feedback edges displaced by errors_ps."""
    reference = [FIRST + index * PERIOD for index in range(len(errors_ps))]
    feedback = [edge + error * PS for edge, error in zip(reference, errors_ps)]
    return reference, feedback


def response(after_ps, settled_ps=OFFSET + 4, settled_cycles=20):
    """Errors at lock, then after_ps about OFFSET once the step has begun, then held at settled_ps."""
    return [OFFSET] * LOCKED + [OFFSET + value for value in after_ps] + [settled_ps] * settled_cycles


def step(errors_ps, start=START, offset=OFFSET * PS):
    errors = measure.phase_errors(*edge_trains(errors_ps), PERIOD)
    return agreement.supply_step(errors, start, offset, BAND, HELD)


RISE = [0, 60, 180, 310, 260, 150, 70, 30, 10, 3]


# ------------------------------------------------------------------------------
# Peak about the offset
# ------------------------------------------------------------------------------

def test_a_known_peak_about_the_offset():
    result = step(response(RISE))
    assert result["peak"] == pytest.approx(310 * PS, abs=1e-16)
    assert result["peak_edge"] == pytest.approx(FIRST + (LOCKED + 3) * PERIOD, abs=1e-15)
    assert result["peak_after"] == pytest.approx(3.75 * PERIOD, abs=1e-15)
    assert result["cycles"] == len(RISE) + 20


def test_a_negative_peak_keeps_its_sign():
    result = step(response([-value for value in RISE], settled_ps=OFFSET - 4))
    assert result["peak"] == pytest.approx(-310 * PS, abs=1e-16)
    assert result["peak_after"] == pytest.approx(3.75 * PERIOD, abs=1e-15)


def test_the_peak_is_taken_about_the_offset_given():
    # the same record about an offset of 0 ps reads 14 ps larger
    result = step(response(RISE), offset=0.0)
    assert result["peak"] == pytest.approx(324 * PS, abs=1e-16)


@pytest.mark.parametrize("after, peak, index", [
    ([0, 200, 40, -250, -60, 0], -250, 3),
    ([0, -200, -40, 250, 60, 0], 250, 3),
    ([0, 250, 40, -200, -60, 0], 250, 1),
    ([0, -250, -40, 200, 60, 0], -250, 1),
])
def test_the_larger_of_unequal_peaks_wins_in_either_order(after, peak, index):
    result = step(response(after))
    assert result["peak"] == pytest.approx(peak * PS, abs=1e-16)
    assert result["peak_after"] == pytest.approx((index + 0.75) * PERIOD, abs=1e-15)


def test_equal_peaks_go_to_the_earlier_edge():
    result = step(response([0, 120, 0, -120, 0]))
    assert result["peak"] == pytest.approx(120 * PS, abs=1e-16)
    assert result["peak_after"] == pytest.approx(1.75 * PERIOD, abs=1e-15)


def test_errors_before_the_step_are_not_the_peak():
    errors = [-100, -60, -20, 10] + response(RISE)
    result = step(errors, start=START + 4 * PERIOD)
    assert result["peak"] == pytest.approx(310 * PS, abs=1e-16)


# ------------------------------------------------------------------------------
# Lock after the step
# ------------------------------------------------------------------------------

def test_lock_after_the_step_and_its_settled_offset():
    result = step(response(RISE))
    assert result["locked"]
    assert result["settled_offset"] == pytest.approx((OFFSET + 4) * PS, abs=1e-16)
    # +3 ps about 14 lies within 2 ps of the settled 18 ps, +10 does not
    assert result["held_edge"] == pytest.approx(FIRST + (LOCKED + 9) * PERIOD, abs=1e-15)


def test_ringing_after_the_step_is_no_lock():
    ringing = RISE + [40 * math.cos(2 * math.pi * index / 6) * math.exp(-index / 40) for index in range(30)]
    result = step(response(ringing, settled_cycles=0))
    assert not result["locked"]
    assert result["held_edge"] is None
    assert result["peak"] == pytest.approx(310 * PS, abs=1e-16)


def test_a_slow_return_is_no_lock():
    drift = [OFFSET + 30 - 0.5 * index for index in range(HELD)]
    result = step(response(RISE, settled_cycles=0) + drift)
    assert not result["locked"]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_a_slip_in_the_edge_trains_fails():
    reference, feedback = edge_trains(response(RISE))
    del feedback[LOCKED + 3]
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, feedback, PERIOD)


def test_too_few_cycles_after_the_step_fail():
    with pytest.raises(AgreementError):
        step(response(RISE[:HELD - 1], settled_cycles=0))


def test_a_record_that_starts_after_the_step_fails():
    with pytest.raises(AgreementError):
        step(response(RISE), start=FIRST - PERIOD)


@pytest.mark.parametrize("errors", [[], None, [14e-12] * 40])
def test_missing_or_bare_records_fail(errors):
    with pytest.raises(AgreementError):
        agreement.supply_step(errors, START, OFFSET * PS, BAND, HELD)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "ten", None])
def test_a_garbled_error_fails(bad):
    errors = measure.phase_errors(*edge_trains(response(RISE)), PERIOD)
    errors[LOCKED + 2] = (errors[LOCKED + 2][0], bad)
    with pytest.raises(AgreementError):
        agreement.supply_step(errors, START, OFFSET * PS, BAND, HELD)


def test_edges_out_of_order_fail():
    errors = measure.phase_errors(*edge_trains(response(RISE)), PERIOD)
    errors[LOCKED + 2], errors[LOCKED + 3] = errors[LOCKED + 3], errors[LOCKED + 2]
    with pytest.raises(AgreementError):
        agreement.supply_step(errors, START, OFFSET * PS, BAND, HELD)


@pytest.mark.parametrize("start, offset", [
    (math.nan, OFFSET * PS), (None, OFFSET * PS), ("late", OFFSET * PS), (START, math.nan), (START, None),
])
def test_a_garbled_start_or_offset_fails(start, offset):
    errors = measure.phase_errors(*edge_trains(response(RISE)), PERIOD)
    with pytest.raises(AgreementError):
        agreement.supply_step(errors, start, offset, BAND, HELD)


@pytest.mark.parametrize("band, cycles", [(0.0, HELD), (BAND, 1), (BAND, 12.0)])
def test_bad_settings_fail(band, cycles):
    errors = measure.phase_errors(*edge_trains(response(RISE)), PERIOD)
    with pytest.raises(AgreementError):
        agreement.supply_step(errors, START, OFFSET * PS, band, cycles)


# ------------------------------------------------------------------------------
# Checkpoints of the step run
# ------------------------------------------------------------------------------

def square(edges, stop):
    """Piecewise-linear clock crossing VDD/2 rising exactly at each edge."""
    time, value = [0.0], [0.0]
    for edge in edges:
        time += [edge - EDGE, edge + EDGE, edge + PERIOD / 2 - EDGE, edge + PERIOD / 2 + EDGE]
        value += [0.0, VDD, VDD, 0.0]
    time.append(max(stop, time[-1]) + PERIOD)
    value.append(0.0)
    return time, value


def table(errors_ps, stop):
    reference, feedback = edge_trains(errors_ps)
    ref_time, ref_value = square(reference, stop)
    fb_time, fb_value = square(feedback, stop)
    time = sorted({moment for moment in ref_time + fb_time if moment < stop} | {stop})
    return {"time": time,
            "ref": [measure.value_at(ref_time, ref_value, moment) for moment in time],
            "fb": [measure.value_at(fb_time, fb_value, moment) for moment in time]}


def watch(phase=0.5, size=0.02, limit=1e-6):
    return loop.SupplyStepWatch(FIRST, PERIOD, VDD / 2, phase, VDD, size, limit)


def judged(judge, errors_ps, phase=0.5):
    return judge(table(errors_ps, FIRST + (len(errors_ps) - 1 + phase) * PERIOD))


def ramp_of(command):
    assert command.startswith("alter @vdd[pwl] = [ ") and command.endswith(" ]")
    return [float(value) for value in re.findall(r"\S+", command[len("alter @vdd[pwl] = [ "):-2])]


def test_no_step_before_lock():
    judge = watch()
    errors = [-100, -60] + [OFFSET] * 5
    assert judged(judge, errors) == pytest.approx(loop.LockWatch(FIRST, PERIOD, VDD / 2)(
        table(errors, FIRST + 6.5 * PERIOD)), abs=1e-15)
    assert judge.start is None and judge.commands == []


@pytest.mark.parametrize("phase", loop.CHECK_PHASES)
@pytest.mark.parametrize("size", [0.02, -0.03])
def test_lock_sets_the_ramp_after_the_next_reference_edge(phase, size):
    judge = watch(phase, size)
    errors = [-100, -60, -20] + [OFFSET] * HELD
    lock_edge = FIRST + (len(errors) - 1) * PERIOD
    checkpoint = judged(judge, errors, phase)
    assert judge.lock_edge == pytest.approx(lock_edge, abs=1e-15)
    assert judge.start == pytest.approx(lock_edge + PERIOD + loop.SUPPLY_DELAY, abs=1e-15)
    assert judge.start > lock_edge + phase * PERIOD
    [command] = judge.commands
    assert ramp_of(command) == pytest.approx([0, VDD, judge.start, VDD, judge.start + loop.SUPPLY_RAMP,
                                              VDD + size, 1, VDD + size], abs=1e-15)

    # exactly STEP_CYCLES reference edges after the ramp's start, then the end
    assert checkpoint == pytest.approx(lock_edge + (loop.STEP_CYCLES + 1 + phase) * PERIOD, abs=1e-15)
    edges = [lock_edge + index * PERIOD for index in range(loop.STEP_CYCLES + 3)]
    assert sum(judge.start < edge < checkpoint for edge in edges) == loop.STEP_CYCLES
    judge.commands.clear()
    assert judged(judge, errors + [OFFSET] * (loop.STEP_CYCLES + 2), phase) is None
    assert judge.commands == []


def test_no_lock_by_the_limit_applies_no_step():
    judge = watch(limit=FIRST + 10 * PERIOD)
    assert judged(judge, [-100, -80, -60]) is None
    assert judge.start is None and judge.commands == []


# ------------------------------------------------------------------------------
# Deck, alter and the applied step
# ------------------------------------------------------------------------------

def test_only_the_step_deck_has_a_vdd_ramp_source():
    preset = {"vctrl": 0.35, "band": 8}
    plain = loop.loop_body(preset, 15, 1e-9, True, 1e-7, 4e-12, "zero", batch=False)
    supply = loop.loop_body(preset, 15, 1e-9, True, 1e-7, 4e-12, "zero", batch=False, supply=True)
    assert "Vdd vdd 0 {vdd}\n" in plain and "v(vdd)" not in plain
    assert "Vdd vdd 0 PWL(0 {vdd} 1 {vdd})\n" in supply and re.search(r"^\.save .*v\(vdd\)", supply, re.M)


RC_BODY = """Vdd vdd 0 PWL(0 0.7 1 0.7)
R1 vdd b 1k
C1 b 0 1p
.option method=trap
.tran 1p 2e-08 0 4e-12
.save v(vdd) v(b) v(tick)
Vtick tick 0 PWL(0 0 1 1)
"""


class Altering:
    def __init__(self):
        self.commands = []
        self.calls = 0

    def __call__(self, table):
        self.calls += 1
        if self.calls == 1:
            self.commands.append("alter @vdd[pwl] = [ 0 0.7 6e-09 0.7 7e-09 0.72 1 0.72 ]")
            return 12e-9
        return None


def test_the_judges_alter_reaches_ngspice_once(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path)}
    sim = loop.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", environment, VDD, 5e9)
    judge = Altering()
    data = sim.run_until("paused", RC_BODY, "paused.txt", "v(vdd) v(b)", ["vdd", "b"], 5.1e-9, judge)
    assert judge.calls == 2 and judge.commands == []
    assert measure.value_at(data["time"], data["vdd"], 5.9e-9) == pytest.approx(0.7, abs=1e-9)
    assert measure.value_at(data["time"], data["vdd"], 6.5e-9) == pytest.approx(0.71, abs=1e-4)
    assert data["vdd"][-1] == pytest.approx(0.72, abs=1e-9)
    assert loop.applied_step(data, 6e-9, 0.7, 0.02) == pytest.approx({"vdd_before": 0.7, "vdd_after": 0.72})
    with pytest.raises(loop.BenchError):
        loop.applied_step(data, 6e-9, 0.7, 0.03)
    with pytest.raises(loop.BenchError):
        loop.applied_step(data, 6e-9, 0.71, 0.01)
    with pytest.raises(loop.BenchError):
        loop.applied_step(data, 11.5e-9, 0.7, 0.02)
