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


def copy_offsets(text, cell):
    """{device: delvtrand} of the cards in one subcircuit of text."""
    first, last = d2s.subcircuit(text, cell)
    held = {}
    for card in d2s.cards(text.split("\n")[first + 1:last]):
        body = " ".join(line.split("$")[0] for line in card)
        if "delvtrand=" in body:
            held[card[0].split()[0]] = float(body.split("delvtrand=")[1].split()[0])
    return held


def ring_calls(text):
    first, last = d2s.subcircuit(text, "ring")
    return {words[0]: [word for word in words if "=" not in word][-1]
            for words in (d2s.call_body(card) for card in d2s.cards(text.split("\n")[first + 1:last]))
            if words and words[0][0] in "xX"}


def test_every_stage_gets_its_own_copy():
    text = cases_netlist()
    converter = {"Nup": 0.011, "Ndn": -0.007}
    stages = {"X1": {"Nin1": 0.003, "Nin2": -0.004, "Ntail": 0.005},
              "X4": {"Nin1": -0.006, "Nin2": 0.008, "Ntail": -0.002}}
    result = d2s.mismatched_netlist(text, converter, stages)
    lines = result.split("\n")
    assert any(line.startswith("Nup ") and "delvtrand=1.100000e-02" in line and "$ pull-up" in line for line in lines)
    assert any(line.startswith("Ndn ") and "delvtrand=-7.000000e-03" in line for line in lines)
    assert any(line.startswith("+ l=20n delvtrand=-4.000000e-03") for line in lines)
    assert any(line.startswith("+ l=20n delvtrand=8.000000e-03") for line in lines)

    # the shared cell keeps no offset, each copy holds its own stage's
    assert copy_offsets(result, "ring_cell") == {}
    assert copy_offsets(result, "ring_cell_x1") == pytest.approx(stages["X1"])
    assert copy_offsets(result, "ring_cell_x4") == pytest.approx(stages["X4"])
    assert ring_calls(result) == {"X1": "ring_cell_x1", "X4": "ring_cell_x4"}


def project_netlist():
    text = "\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in ["ring", "d2s"])
    return text, d2s.devices(text, "d2s"), d2s.ring_stages(text), d2s.devices(text, "ring_cell")


def test_every_stage_of_the_project_ring_is_mismatched():
    text, converter, stages, cell_devices = project_netlist()
    assert stages == ["X1", "X2", "X3", "X4"]
    converter_offsets, stage_offsets = d2s.seed_offsets(converter, stages, cell_devices, 0.01, 1)
    result = d2s.mismatched_netlist(text, converter_offsets, stage_offsets)

    calls = {stage: cell for stage, cell in ring_calls(result).items() if cell.startswith("ring_cell")}
    assert calls == {stage: f"ring_cell_{stage.lower()}" for stage in stages}
    assert copy_offsets(result, "ring_cell") == {}
    for stage in stages:
        assert copy_offsets(result, f"ring_cell_{stage.lower()}") == pytest.approx(stage_offsets[stage], rel=1e-6)
    assert copy_offsets(result, "d2s") == pytest.approx(converter_offsets, rel=1e-6)

    # every device of the seed its own value
    values = list(converter_offsets.values()) + [value for offsets in stage_offsets.values()
                                                 for value in offsets.values()]
    assert len(values) == len(converter) + 4 * len(cell_devices)
    assert len(set(values)) == len(values)


def test_seed_offsets_are_drawn_in_netlist_order():
    converter, stages = d2s.seed_offsets(["Nup", "Ndn"], ["X1", "X4"], ["Nin1", "Nin2", "Ntail"], 0.01, 1)
    assert converter == pytest.approx({"Nup": 1.2881848e-02, "Ndn": 1.4494456e-02})
    assert stages["X1"] == pytest.approx({"Nin1": 6.633581e-04, "Nin2": -7.645437e-03, "Ntail": -1.0921732e-02})
    assert stages["X4"] == pytest.approx({"Nin1": 3.133452e-04, "Nin2": -1.0221032e-02, "Ntail": -1.4368294e-02})


def test_stage_names_follow_ngspice():
    names = d2s.flat_names({"Nup": 0.001}, {"X1": {"Nin1": 0.001}, "X4": {"Nin1": 0.002, "Ntail": 0.003}})
    assert names == {("d2s", "Nup"): "n.xd2s.nup", ("X1", "Nin1"): "n.xring.x1.nin1",
                     ("X4", "Nin1"): "n.xring.x4.nin1", ("X4", "Ntail"): "n.xring.x4.ntail"}


def test_every_seed_writes_a_copy_for_every_stage(tmp_path):
    text, converter, stages, cell_devices = project_netlist()
    assert (len(converter), len(cell_devices)) == (22, 7)
    for seed in d2s.SEEDS:
        cells, offsets = d2s.seed_netlist(tmp_path, text, converter, stages, cell_devices, 0.01, seed)
        result = cells.read_text()
        assert cells.name == f"cells_seed{seed:02d}.spice"
        assert len(offsets) == 50 and len(set(offsets.values())) == 50
        assert {name: cell for name, cell in ring_calls(result).items() if name in stages} == {
            "X1": "ring_cell_x1", "X2": "ring_cell_x2", "X3": "ring_cell_x3", "X4": "ring_cell_x4"}
        assert copy_offsets(result, "ring_cell") == {}
        for stage in stages:
            held = copy_offsets(result, f"ring_cell_{stage.lower()}")
            assert held == pytest.approx({device: offsets[f"n.xring.{stage.lower()}.{device.lower()}"]
                                          for device in cell_devices}, rel=1e-6)
        assert copy_offsets(result, "d2s") == pytest.approx(
            {device: offsets[f"n.xd2s.{device.lower()}"] for device in converter}, rel=1e-6)


def test_first_seed_draws_the_converter_then_the_stages():
    _, converter, stages, cell_devices = project_netlist()
    converter_offsets, stage_offsets = d2s.seed_offsets(converter, stages, cell_devices, 0.01, 1)
    drawn = d2s.draw_offsets([f"n{index}" for index in range(50)], 0.01, 1)
    values = list(drawn.values())
    assert list(converter_offsets.values()) == values[:22]
    assert list(stage_offsets["X1"].values()) == values[22:29]
    assert list(stage_offsets["X4"].values()) == values[43:50]
    assert stage_offsets["X1"]["Nin1"] == pytest.approx(values[22])


def test_two_seeds_differ_on_every_device(tmp_path):
    text, converter, stages, cell_devices = project_netlist()
    first_cells, first = d2s.seed_netlist(tmp_path, text, converter, stages, cell_devices, 0.01, 1)
    second_cells, second = d2s.seed_netlist(tmp_path, text, converter, stages, cell_devices, 0.01, 2)
    assert first_cells != second_cells and first_cells.read_text() != second_cells.read_text()
    assert set(first) == set(second)
    assert all(first[name] != second[name] for name in first)


def test_continued_call_is_pointed_at_its_copy():
    text = (CASES / "d2s_ring_calls.spice").read_text()
    assert d2s.ring_stages(text) == ["Xa", "Xb", "xc"]
    offsets = {stage: {"Nin1": 0.001 * index, "Nin2": -0.001 * index}
               for index, stage in enumerate(["Xa", "Xb", "xc"], 1)}
    result = d2s.mismatched_netlist(text, {"Nup": 0.002}, offsets)
    assert ring_calls(result) == {"Xa": "ring_cell_xa", "Xb": "ring_cell_xb", "xc": "ring_cell_xc",
                                  "Xload": "load_cell"}
    assert "+ vbn vdd vss ring_cell_xb  $ stage b, not a ring_cell copy" in result
    assert "xc    sbp sbn op  on  vbn vdd vss ring_cell_xc ; ring_cell of stage c" in result
    for index, stage in enumerate(["xa", "xb", "xc"], 1):
        assert copy_offsets(result, f"ring_cell_{stage}") == pytest.approx({"Nin1": 0.001 * index,
                                                                            "Nin2": -0.001 * index})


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


def stage_offsets(stages):
    return {stage: {"Nin1": 0.001, "Nin2": 0.002, "Ntail": 0.003} for stage in stages}


def test_stage_left_without_offsets_fails():
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(cases_netlist(), {"Nup": 0.001, "Ndn": 0.002}, stage_offsets(["X1"]))


def test_offsets_for_a_stage_the_ring_lacks_fail():
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(cases_netlist(), {"Nup": 0.001, "Ndn": 0.002}, stage_offsets(["X1", "X4", "X9"]))


def test_ring_without_delay_cells_fails():
    text = cases_netlist().replace("vdd vss ring_cell\n", "vdd vss other_cell\n")
    with pytest.raises(BenchError):
        d2s.ring_stages(text)


def test_missing_ring_fails():
    text = cases_netlist().replace(".subckt ring ", ".subckt notring ")
    with pytest.raises(BenchError):
        d2s.ring_stages(text)


def test_call_without_a_subcircuit_fails():
    text = cases_netlist().replace("X4    s1p s1n op  on  vbn vbp vdd vss ring_cell", "X4")
    with pytest.raises(BenchError):
        d2s.ring_stages(text)


def test_repeated_stage_name_fails():
    text = cases_netlist().replace("X4    s1p", "X1    s1p")
    with pytest.raises(BenchError):
        d2s.ring_stages(text)


def test_copy_name_already_taken_fails():
    text = cases_netlist() + "\n.subckt ring_cell_x4 a b\n.ends ring_cell_x4\n"
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(text, {"Nup": 0.001, "Ndn": 0.002}, stage_offsets(["X1", "X4"]))


@pytest.mark.parametrize("garble", ["empty", "no ends", "wrong ends", "nested"])
def test_garbled_delay_cell_fails(garble):
    text = cases_netlist()
    if garble == "empty":
        text = ""
    elif garble == "no ends":
        text = text.replace(".ends ring_cell\n", "")
    elif garble == "wrong ends":
        text = text.replace(".ends ring_cell\n", ".ends ring_band\n")
    else:
        text = text.replace("Ctail tail vss {cwire}\n", ".subckt inner a b\n")
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(text, {"Nup": 0.001, "Ndn": 0.002}, stage_offsets(["X1", "X4"]))


def test_offset_for_an_absent_device_fails():
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(cases_netlist(), {"Nup": 0.001, "Nmissing": 0.001}, stage_offsets(["X1", "X4"]))
    stages = stage_offsets(["X1", "X4"])
    stages["X4"]["Nmissing"] = 0.004
    with pytest.raises(BenchError):
        d2s.mismatched_netlist(cases_netlist(), {"Nup": 0.001, "Ndn": 0.002}, stages)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_offsets_read_back_from_the_log():
    text = (CASES / "d2s_delvtrand.log").read_text()
    held = d2s.read_parameters(text, ["n.xd2s.nup", "n.xd2s.ndn"], "delvtrand")
    assert held == {"n.xd2s.nup": pytest.approx(1.288185e-02), "n.xd2s.ndn": pytest.approx(-7.64544e-03)}


def test_stage_offsets_read_back_from_the_log():
    text = (CASES / "d2s_delvtrand_stages.log").read_text()
    names = ["n.xring.x1.nin1", "n.xring.x4.nin1", "n.xring.x4.ntail"]
    held = d2s.read_parameters(text, names, "delvtrand")
    assert held == {"n.xring.x1.nin1": pytest.approx(6.633581e-04), "n.xring.x4.nin1": pytest.approx(3.133452e-04),
                    "n.xring.x4.ntail": pytest.approx(-1.436829e-02)}
    with pytest.raises(MeasureError):
        d2s.read_parameters(text, names + ["n.xring.x2.nin1"], "delvtrand")
    with pytest.raises(MeasureError):
        d2s.read_parameters(text.replace("3.133452e-04", "3.13345?e-04"), names, "delvtrand")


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
