# ------------------------------------------------------------------------------
# test_d2s.py  known answers for the converter duty bench
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import d2s  # noqa: E402
from d2s import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def clock(period, duty, stop, step=0.5e-12, delay=50e-12, high=0.7, edge=10e-12, change=None):
    """A trapezoid clock sampled every step; change = (time, new duty) switches the duty there."""
    time, value = [], []
    for index in range(int(stop / step) + 1):
        moment = index * step
        share = change[1] if change and moment >= change[0] else duty
        phase = (moment - delay) % period
        if moment < delay:
            level = 0.0
        elif phase < edge:
            level = high * phase / edge
        elif phase < share * period:
            level = high
        elif phase < share * period + edge:
            level = high * (1 - (phase - share * period) / edge)
        else:
            level = 0.0
        time.append(moment)
        value.append(level)
    return time, value


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_forty_percent_reads_forty():
    time, value = clock(200e-12, 0.40, 4e-9)
    cycles = d2s.cycle_duties(time, value, 0.35, 1e-9)
    assert d2s.duty_percent(cycles) == pytest.approx(40.0, abs=0.05)


def test_sixty_percent_reads_sixty():
    time, value = clock(200e-12, 0.60, 4e-9)
    cycles = d2s.cycle_duties(time, value, 0.35, 1e-9)
    assert d2s.duty_percent(cycles) == pytest.approx(60.0, abs=0.05)


def test_short_high_time_is_not_doubled():
    time, value = clock(200e-12, 0.25, 4e-9)
    cycles = d2s.cycle_duties(time, value, 0.35, 1e-9)
    assert d2s.duty_percent(cycles) == pytest.approx(25.0, abs=0.05)
    assert [period for _, _, period in cycles] == pytest.approx([200e-12] * len(cycles), abs=0.1e-12)


def test_cycles_before_the_start_are_left_out():
    time, value = clock(200e-12, 0.30, 6e-9, change=(3e-9, 0.45))
    cycles = d2s.cycle_duties(time, value, 0.35, 3.1e-9)
    assert d2s.duty_percent(cycles) == pytest.approx(45.0, abs=0.05)
    early = d2s.cycle_duties(time, value, 0.35, 0.0)
    assert d2s.duty_percent(early[:10]) == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("frequency", [4.8e9, 5.2e9])
def test_duty_run_holds_enough_cycles_near_the_target(frequency):
    stop, start = d2s.DUTY_RUN
    time, value = clock(1 / frequency, 0.48, stop, step=1e-12, delay=0.0)
    cycles = d2s.cycle_duties(time, value, 0.35, start)
    even = cycles[:len(cycles) // 2 * 2]
    assert d2s.duty_percent(even) == pytest.approx(48.0, abs=0.05)


def test_drift_has_the_sign_of_the_change():
    time, value = clock(200e-12, 0.48, 4e-9, change=(2e-9, 0.50))
    cycles = d2s.cycle_duties(time, value, 0.35, 0.0)
    assert d2s.duty_drift(cycles) > 1.5
    time, value = clock(200e-12, 0.50, 4e-9, change=(2e-9, 0.48))
    cycles = d2s.cycle_duties(time, value, 0.35, 0.0)
    assert d2s.duty_drift(cycles) < -1.5


def test_too_few_cycles_fail():
    time, value = clock(200e-12, 0.5, 1e-9)
    cycles = d2s.cycle_duties(time, value, 0.35, 0.0)
    with pytest.raises(MeasureError):
        d2s.duty_percent(cycles)


def test_flat_output_fails():
    time = [1e-12 * index for index in range(2000)]
    with pytest.raises(MeasureError):
        d2s.cycle_duties(time, [0.7] * len(time), 0.35, 0.0)


def test_glitch_inside_a_cycle_fails():
    time, value = clock(200e-12, 0.5, 2e-9)
    for index, moment in enumerate(time):
        if 1.10e-9 <= moment <= 1.11e-9:
            value[index] = 0.0
    with pytest.raises(MeasureError):
        d2s.cycle_duties(time, value, 0.35, 0.0)


def test_swing_of_a_short_clock():
    time, value = clock(200e-12, 0.5, 2e-9, high=0.6)
    value = [level + 0.02 for level in value]
    rises = [edge for edge in d2s.measure.crossings(time, value, 0.35, "rise")]
    peak, trough = d2s.swing(time, value, rises)
    assert peak == pytest.approx(0.62)
    assert trough == pytest.approx(0.02)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_bounds_from_three_sigma():
    result = d2s.duty_statistics({1: 49.0, 2: 51.0})
    assert result["mean"] == pytest.approx(50.0)
    assert result["sigma"] == pytest.approx(math.sqrt(2))
    assert result["low"] == pytest.approx(50 - 3 * math.sqrt(2))
    assert result["high"] == pytest.approx(50 + 3 * math.sqrt(2))


@pytest.mark.parametrize("first, second", [(48.0, 52.0), (52.0, 48.0)])
def test_worst_seeds_in_either_order(first, second):
    result = d2s.duty_statistics({1: first, 2: second, 3: 50.0})
    assert result["min"] == 48.0 and result["max"] == 52.0
    assert result["low_seed"] == (1 if first < second else 2)
    assert result["high_seed"] == (2 if first < second else 1)


@pytest.mark.parametrize("outlier", [53.0, 47.0])
def test_a_sample_beyond_three_sigma_is_the_bound(outlier):
    duties = {seed: 50.0 for seed in range(1, 30)}
    duties[30] = outlier
    result = d2s.duty_statistics(duties)
    if outlier > 50:
        assert result["mean"] + 3 * result["sigma"] < outlier
        assert result["high"] == outlier and result["high_seed"] == 30
    else:
        assert result["mean"] - 3 * result["sigma"] > outlier
        assert result["low"] == outlier and result["low_seed"] == 30


def test_one_sample_fails():
    with pytest.raises(MeasureError):
        d2s.duty_statistics({1: 50.0})


def test_nan_sample_fails():
    with pytest.raises(MeasureError):
        d2s.duty_statistics({1: 50.0, 2: float("nan")})


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_each_device_draws_its_own_offset():
    names = [f"device{index}" for index in range(29)]
    offsets = d2s.draw_offsets(names, 0.01, 7)
    assert set(offsets) == set(names)
    assert len(set(offsets.values())) == len(names)


def test_a_seed_repeats_and_seeds_differ():
    names = [f"device{index}" for index in range(29)]
    assert d2s.draw_offsets(names, 0.01, 3) == d2s.draw_offsets(names, 0.01, 3)
    assert d2s.draw_offsets(names, 0.01, 3) != d2s.draw_offsets(names, 0.01, 4)


def test_offsets_have_the_sigma_asked_for():
    names = [f"device{index}" for index in range(4000)]
    values = list(d2s.draw_offsets(names, 0.01, 1).values())
    mean = sum(values) / len(values)
    rms = math.sqrt(sum(value ** 2 for value in values) / len(values))
    assert abs(mean) < 0.001
    assert rms == pytest.approx(0.01, rel=0.05)


def test_zero_sigma_fails():
    with pytest.raises(BenchError):
        d2s.draw_offsets(["a"], 0.0, 1)


def cases_netlist():
    return (CASES / "d2s_cells.spice").read_text()


def test_offsets_land_on_the_converter_and_the_last_stage_alone():
    text = cases_netlist()
    converter = {"Nup": 0.011, "Ndn": -0.007}
    stage = {"Nin1": 0.003, "Nin2": -0.004, "Ntail": 0.005}
    result = d2s.mismatched_netlist(text, converter, stage)
    lines = result.split("\n")
    assert any(line.startswith("Nup ") and "delvtrand=1.100000e-02" in line and "$ pull-up" in line for line in lines)
    assert any(line.startswith("Ndn ") and "delvtrand=-7.000000e-03" in line for line in lines)
    assert any(line.startswith("+ l=20n delvtrand=-4.000000e-03") for line in lines)

    # the shared cell keeps no offset, the private copy holds them all
    first, last = d2s.subcircuit(result, "ring_cell")
    assert not any("delvtrand" in line for line in lines[first:last + 1])
    first, last = d2s.subcircuit(result, d2s.MISMATCH_CELL)
    assert sum("delvtrand" in line for line in lines[first:last + 1]) == 3

    # only the last stage takes the copy
    first, last = d2s.subcircuit(result, "ring")
    calls = [line.split() for line in lines[first + 1:last] if line.startswith("X")]
    assert [call[-1] for call in calls] == ["ring_cell", d2s.MISMATCH_CELL]


def test_last_stage_is_x4_of_the_project_ring():
    text = "\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in ["ring", "d2s"])
    converter = d2s.devices(text, "d2s")
    stage = d2s.devices(text, "ring_cell")
    assert len(stage) == 7
    result = d2s.mismatched_netlist(text, {name: 0.001 for name in converter}, {name: 0.002 for name in stage})
    stages = ("X1", "X2", "X3", "X4")
    calls = [line.split() for line in result.split("\n") if line.split()[:1] and line.split()[0] in stages]
    assert {call[0]: call[-1] for call in calls} == {"X1": "ring_cell", "X2": "ring_cell", "X3": "ring_cell",
                                                     "X4": d2s.MISMATCH_CELL}
    first, last = d2s.subcircuit(result, "d2s")
    assert sum("delvtrand" in line for line in result.split("\n")[first:last + 1]) == len(converter)


def test_missing_converter_fails():
    text = cases_netlist()
    first, last = d2s.subcircuit(text, "d2s")
    without = "\n".join(text.split("\n")[:first])
    with pytest.raises(BenchError):
        d2s.devices(without, "d2s")


def test_subcircuit_call_in_the_converter_fails():
    text = cases_netlist().replace("Ndn   out", "Xinv  out bias vdd vss inverter\nNdn   out")
    with pytest.raises(BenchError):
        d2s.devices(text, "d2s")


def test_ring_without_its_last_stage_fails():
    text = cases_netlist().replace("X4    s1p", "X9    s1p")
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(text, {"Nup": 0.001, "Ndn": 0.001}, {"Nin1": 0.001, "Nin2": 0.001, "Ntail": 0.001})


def test_offset_for_an_absent_device_fails():
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(cases_netlist(), {"Nup": 0.001, "Nmissing": 0.001}, {"Nin1": 0.001})


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_offsets_read_back_from_the_log():
    text = (CASES / "d2s_delvtrand.log").read_text()
    held = d2s.read_parameters(text, ["n.xd2s.nup", "n.xd2s.ndn"], "delvtrand")
    assert held == {"n.xd2s.nup": pytest.approx(1.288185e-02), "n.xd2s.ndn": pytest.approx(-7.64544e-03)}


def test_offset_missing_from_the_log_fails():
    text = (CASES / "d2s_delvtrand.log").read_text()
    with pytest.raises(MeasureError):
        d2s.read_parameters(text, ["n.xd2s.nup", "n.xd2s.nother"], "delvtrand")


def test_garbled_offset_fails():
    text = (CASES / "d2s_delvtrand_garbled.log").read_text()
    with pytest.raises(MeasureError):
        d2s.read_parameters(text, ["n.xd2s.nup", "n.xd2s.ndn"], "delvtrand")


def test_state_is_the_last_row_without_internal_nodes():
    state = d2s.read_state(CASES / "d2s_state.txt", {"vdd"})
    assert state == {"clk": pytest.approx(0.69), "xd2s.bias": pytest.approx(0.34), "op": pytest.approx(0.25)}


def test_garbled_state_fails():
    with pytest.raises(MeasureError):
        d2s.read_state(CASES / "d2s_state_garbled.txt", {"vdd"})


def test_missing_state_fails():
    with pytest.raises((MeasureError, OSError)):
        d2s.read_state(CASES / "d2s_no_such_state.txt", {"vdd"})


# ------------------------------------------------------------------------------
# Solver retries
# ------------------------------------------------------------------------------

class Stalling(d2s.Simulator):
    """A simulator whose first runs stall, or fail otherwise, without ngspice."""

    def __init__(self, stalls, error=d2s.SolverError):
        super().__init__(pathlib.Path("."), pathlib.Path("header.spice"))
        self.stalls, self.error, self.steps = stalls, error, []

    def run(self, name, netlist, body, outputs):
        self.steps.append(float(body))
        if len(self.steps) <= self.stalls:
            raise self.error(f"stall {len(self.steps)}")
        return "done"


def test_stalled_run_is_retried_at_a_finer_step():
    sim = Stalling(1)
    assert sim.transient("run", "cells", lambda step: f"{step}", 1e-12, []) == "done"
    assert sim.steps == pytest.approx([1e-12, 0.9e-12])
    assert len(sim.retries) == 1


def test_run_that_stalls_at_every_step_fails():
    sim = Stalling(len(d2s.STEP_FACTORS))
    with pytest.raises(d2s.SolverError):
        sim.transient("run", "cells", lambda step: f"{step}", 1e-12, [])
    assert len(sim.steps) == len(d2s.STEP_FACTORS)


def test_other_failures_are_not_retried():
    sim = Stalling(1, BenchError)
    with pytest.raises(BenchError):
        sim.transient("run", "cells", lambda step: f"{step}", 1e-12, [])
    assert len(sim.steps) == 1
