# ------------------------------------------------------------------------------
# test_model_sv.py  known answers for the SystemVerilog loop model
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import linear  # noqa: E402
import measure  # noqa: E402
import phase_step  # noqa: E402
from phase_step import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7
FREF = 250e6
TICK = 1e-12
LOCK_BAND = 16
LOCK_V = 0.35                  # band 16 runs at exactly 5 GHz here
STEP = 100e-12


def loop_params():
    """Made-up values near the real loop: Kvco 9 GHz/V at 5 GHz, 15 uA at code 15."""
    fit = {str(band): [5e9 * (1 - 0.02 * (band - LOCK_BAND)), 6.3e9 * (1 - 0.02 * (band - LOCK_BAND)), -0.5e9]
           for band in range(32)}
    return {
        "corner": "tt", "vdd": VDD, "fref": FREF, "temp": 25,
        "ring": {"points": {}, "fit": fit},
        "pump": {"codes": list(range(1, 32)), "levels_v": [0.175, 0.35, 0.525],
                 "up_a": [[1e-6 * code for code in range(1, 32)]] * 3,
                 "dn_a": [[1e-6 * code for code in range(1, 32)]] * 3, "leak_a": 0.0},
        "pfd": {"reset_s": 40e-12, "window_s": 110e-12},
        "div": {"delay_s": 45e-12, "f_max_hz": 20e9, "f_max_bound": "measured"},
        "filter": {"r_ohm": 6e3, "c1_f": 48e-12, "c2_f": 1.2e-12},
        "preset": {"r_ohm": 1e3, "levels_v": {"0.3": 0.21, "0.5": 0.35, "0.7": 0.49}},
    }


def fitted(params, band, v):
    x = min(max(v, 0.0), params["vdd"]) / params["vdd"] - 0.5
    return sum(c * x ** k for k, c in enumerate(params["ring"]["fit"][str(band)]))


def run_case(params, name, settings, folder):
    log, _ = phase_step.simulate(params, f"model_sv_{name}_tb", [CASES / f"model_sv_{name}_tb.sv"],
                                 settings, folder)
    return log


def rk4(derivative, state, start, times, step):
    """States at each of times from an ODE solved with fixed steps."""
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


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band, vctrl", [(16, 0.35), (0, 0.6), (31, 0.1), (8, 0.9), (24, -0.2)])
def test_free_running_frequency_follows_the_fit(tmp_path, band, vctrl):
    params = loop_params()
    edges = phase_step.free_run(params, band, vctrl, 20e-9, tmp_path)
    expected = fitted(params, band, vctrl)
    assert measure.frequency(edges) == pytest.approx(expected, rel=1e-4)


# 5 - 3 x + 80 x^3 (GHz) at 0.21 V (x = -0.2): 5 + 0.6 - 0.64 = 4.96 GHz, and at 0.63 V (x = +0.4):
# 5 - 1.2 + 5.12 = 8.92 GHz. The quintic adds 100 x^5 (-0.032 and +1.024 GHz).
@pytest.mark.parametrize("fit, vctrl, expected", [
    ([5e9, -3e9, 0.0, 80e9], 0.21, 4.96e9),
    ([5e9, -3e9, 0.0, 80e9], 0.63, 8.92e9),
    ([5e9, -3e9, 0.0, 80e9, 0.0, 100e9], 0.21, 4.928e9),
    ([5e9, -3e9, 0.0, 80e9, 0.0, 100e9], 0.63, 9.944e9),
    ([3e9], 0.63, 3e9),
])
def test_free_running_frequency_follows_a_longer_fit(tmp_path, fit, vctrl, expected):
    params = loop_params()
    params["ring"]["fit"]["5"] = fit
    edges = phase_step.free_run(params, 5, vctrl, 20e-9, tmp_path)
    assert measure.frequency(edges) == pytest.approx(expected, rel=1e-4)


def test_short_fits_are_padded_with_zeros():
    params = loop_params()
    params["ring"]["fit"]["5"] = [5e9, -3e9, 0.0, 80e9]
    values = phase_step.model_values(params)
    assert values["FIT_TERMS"] == phase_step.FIT_TERMS == linear.FIT_TERMS == 6
    assert len(values["FIT"]) == 32 * 6
    assert values["FIT"][30:36] == [5e9, -3e9, 0.0, 80e9, 0.0, 0.0]
    assert values["FIT"][36:42] == params["ring"]["fit"]["6"] + [0.0, 0.0, 0.0]
    assert "`define CUEVA_FIT_TERMS      6" in phase_step.params_header(params)


def spike_shift(params, tmp_path, shape, height, width, fraction):
    """Phase moved by a spike that starts fraction of a cycle after a rising edge, in cycles."""
    f0 = fitted(params, LOCK_BAND, LOCK_V)
    first = TICK + 0.5 / f0
    start = first + (10 + fraction) / f0
    settings = {"band": LOCK_BAND, "vctrl_v": LOCK_V, "start_s": start, "shape": shape, "height_v": height,
                "width_s": width, "stop_s": start + 20 / f0}
    edges = run_case(params, "spike", settings, tmp_path)["clk"]
    before = [edge for edge in edges if edge < start][-1]
    after = [edge for edge in edges if edge > start + width + 3 * TICK]
    assert len(after) > 10
    shifts = [f0 * (before + round((edge - before) * f0) / f0 - edge) for edge in after]
    assert max(shifts) - min(shifts) < 2e-5
    return sum(shifts) / len(shifts)


def exact_shift(params, shape, height, width):
    f0 = fitted(params, LOCK_BAND, LOCK_V)
    if shape == 0:
        return (fitted(params, LOCK_BAND, LOCK_V + height) - f0) * width
    steps = [2 * height * (1 - abs((k + 0.5) / 10 - 1)) for k in range(20)]
    return sum((fitted(params, LOCK_BAND, LOCK_V + level) - f0) * width / 20 for level in steps)


def test_spike_moves_the_phase_by_its_area(tmp_path):
    params = loop_params()
    x = LOCK_V / VDD - 0.5
    kvco = sum(k * c * x ** (k - 1) for k, c in enumerate(params["ring"]["fit"][str(LOCK_BAND)]) if k) / VDD
    area = 0.05 * 20e-12
    rectangle = spike_shift(params, tmp_path / "rectangle", 0, 0.05, 20e-12, 0.2)
    triangle = spike_shift(params, tmp_path / "triangle", 1, 0.05, 20e-12, 0.2)
    assert rectangle == pytest.approx(kvco * area, rel=0.02)
    assert triangle == pytest.approx(kvco * area, rel=0.02)
    assert rectangle == pytest.approx(exact_shift(params, 0, 0.05, 20e-12), rel=2e-3)
    assert triangle == pytest.approx(exact_shift(params, 1, 0.05, 20e-12), rel=2e-3)
    assert triangle == pytest.approx(rectangle, rel=0.01)


def test_a_spike_is_not_a_period_jump(tmp_path):
    params = loop_params()
    early = spike_shift(params, tmp_path / "early", 0, 0.05, 20e-12, 0.05)
    late = spike_shift(params, tmp_path / "late", 0, 0.05, 20e-12, 0.8)
    assert early > 0
    assert late == pytest.approx(early, rel=2e-3)


def test_a_falling_spike_slows_the_ring(tmp_path):
    params = loop_params()
    shift = spike_shift(params, tmp_path, 0, -0.05, 20e-12, 0.3)
    assert shift == pytest.approx(exact_shift(params, 0, -0.05, 20e-12), rel=2e-3)
    assert shift < 0


# ------------------------------------------------------------------------------
# Divider and PFD
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [10, 15, 20])
def test_divider_counts_n_ring_edges(tmp_path, n):
    params = loop_params()
    settings = {"band": LOCK_BAND, "vctrl_v": LOCK_V, "p": n // 2, "s": n % 2, "stop_s": 6 * n * 200e-12}
    log = run_case(params, "div", settings, tmp_path)
    assert len(log["fb"]) >= 5
    assert measure.counts_between(log["fb"], log["clk"]) == [n] * (len(log["fb"]) - 1)
    for edge in log["fb"]:
        ring = max(clk for clk in log["clk"] if clk < edge)
        assert edge - ring == pytest.approx(params["div"]["delay_s"], abs=2e-15)


def test_divider_drops_edges_above_its_highest_frequency(tmp_path):
    params = loop_params()
    params["div"]["f_max_hz"] = 4e9
    settings = {"band": LOCK_BAND, "vctrl_v": LOCK_V, "p": 10, "s": 0, "stop_s": 12 * 20 * 200e-12}
    log = run_case(params, "div", settings, tmp_path)
    assert measure.counts_between(log["fb"], log["clk"]) == [40] * (len(log["fb"]) - 1)


def pfd_widths(params, tmp_path, offset, en=1, window=110e-12, skip=0, cycles=3):
    settings = {"en": en, "first_s": 1e-9, "offset_s": offset, "stop_s": 1e-9 + cycles / FREF + 1e-9,
                "window_s": window, "skip": skip}
    log = run_case(params, "pfd", settings, tmp_path)
    widths = {}
    for name in ("up", "dn"):
        rises, falls = log.get(f"{name}_rise", []), log.get(f"{name}_fall", [])
        assert len(rises) == len(falls)
        widths[name] = [fall - rise for rise, fall in zip(rises, falls)]
    return widths, log


@pytest.mark.parametrize("offset, up, dn", [(30e-12, 70e-12, 40e-12), (-30e-12, 40e-12, 70e-12)])
def test_pfd_pulse_widths(tmp_path, offset, up, dn):
    params = loop_params()
    widths, log = pfd_widths(params, tmp_path, offset)
    assert len(widths["up"]) == len(log["ref"]) == 4
    assert widths["up"] == pytest.approx([up] * 4, abs=2e-15)
    assert widths["dn"] == pytest.approx([dn] * 4, abs=2e-15)


def test_pfd_held_in_reset_when_disabled(tmp_path):
    widths, log = pfd_widths(loop_params(), tmp_path, 30e-12, en=0)
    assert len(log["ref"]) == 4
    assert widths == {"up": [], "dn": []}
    assert "win_rise" not in log and log["win_at"] == [0.0] * 3


# The window is on the difference of the two edges: 40 ps lies inside 50 ps, though each pulse
# is 40 ps longer than the difference with the 40 ps reset, and 60 ps lies outside.
@pytest.mark.parametrize("offset, window, inside, late", [
    (40e-12, 50e-12, True, 1.0), (-40e-12, 50e-12, True, 0.0),
    (60e-12, 50e-12, False, 1.0), (-60e-12, 50e-12, False, 0.0),
    (60e-12, 110e-12, True, 1.0), (-100e-12, 110e-12, True, 0.0),
])
def test_pfd_window_on_the_edge_difference(tmp_path, offset, window, inside, late):
    _, log = pfd_widths(loop_params(), tmp_path, offset, window=window)
    assert log["win_at"] == [1.0 if inside else 0.0] * 3
    assert log["late_at"] == [late] * 3
    if inside:
        # win rises at the second edge of the first pair
        first = 1e-9 + max(offset, 0.0)
        assert log["win_rise"] == pytest.approx([first], abs=2e-15)
    else:
        assert "win_rise" not in log


def test_pfd_window_falls_without_a_clock_when_an_edge_is_missing(tmp_path):
    # feedback pulse 2 is missing: win falls 50 ps after that cycle's reference edge, stays low for
    # the pair that closes a whole period late, and rises again at the next pair's feedback edge
    _, log = pfd_widths(loop_params(), tmp_path, 20e-12, window=50e-12, skip=2, cycles=6)
    references = log["ref"]
    assert log["win_fall"] == pytest.approx([references[2] + 50e-12], abs=2e-15)
    assert log["win_rise"] == pytest.approx([references[0] + 20e-12, references[4] + 20e-12], abs=2e-15)
    assert log["win_at"] == [1.0, 1.0, 0.0, 0.0, 1.0, 1.0]
    assert log["late_at"] == [1.0] * 6


# ------------------------------------------------------------------------------
# Output gate and spine monitor
# ------------------------------------------------------------------------------

GATE = {"period_s": 200e-12, "open_s": 1.03e-9, "win_s": 0.52e-9, "win_low_s": 0.71e-9, "win_again_s": 0.29e-9,
        "stop_s": 3.1e-9}


def gate_log(tmp_path, short_at=-1, short_s=190e-12):
    return run_case(loop_params(), "gate", dict(GATE, short_at=short_at, short_s=short_s), tmp_path)


def test_gate_passes_whole_high_phases_only(tmp_path):
    # open rises inside a high phase and win inside a low one, so the first edge out is at 1.6 ns; win
    # falls inside the high phase from 2.2 ns, which still passes whole, and rises again at 2.55 ns
    log = gate_log(tmp_path)
    assert log["rise"] == pytest.approx([1.6e-9, 1.8e-9, 2.0e-9, 2.2e-9, 2.6e-9, 2.8e-9, 3.0e-9], abs=2e-15)
    assert log["fall"] == pytest.approx([1.7e-9, 1.9e-9, 2.1e-9, 2.3e-9, 2.7e-9, 2.9e-9], abs=2e-15)


# A short cycle shifts every later edge by 10 ps. The gate is open from the rise at 1.6 ns (1.59 ns
# after an earlier short cycle) to 2.3 ns, and again from 2.6 ns.
@pytest.mark.parametrize("short_at, fastest, at", [
    (-1, 1 / 200e-12, None),        # every cycle equal
    (8, 1 / 190e-12, 1.79e-9),      # a short cycle while open, from 1.6 to 1.79 ns
    (13, 1 / 190e-12, 2.79e-9),     # the same after the gate has closed and opened again
    (12, 1 / 200e-12, None),        # a short cycle while the gate is closed is not seen
    (2, 1 / 200e-12, None),         # nor one before it opens
])
def test_spine_monitor_takes_the_fastest_passed_cycle(tmp_path, short_at, fastest, at):
    log = gate_log(tmp_path, short_at)
    assert log["fastest"] == [pytest.approx(fastest, rel=1e-6)]
    if at is not None:
        assert log["fastest_at"] == [pytest.approx(at, abs=2e-15)]
    assert log["cycles"] == [float(len(log["rise"]))]


# ------------------------------------------------------------------------------
# Pump, filter and preset
# ------------------------------------------------------------------------------

def filter_reference(params, current, level, preset, start, times):
    r, c1, c2 = (params["filter"][key] for key in ("r_ohm", "c1_f", "c2_f"))
    g = 1 / params["preset"]["r_ohm"] if preset else 0.0

    def derivative(state):
        v, z = state
        return [(current - (v - z) / r - g * (v - level)) / c2, ((v - z) / r - g * (z - level)) / c1]

    return rk4(derivative, [start, start], 0.0, times, 2e-12)


FILTER_CASES = [
    # up, dn, code, cal, lvl, start, current, level
    (1, 0, 15, 0, 0, 0.35, 15e-6, None),
    (0, 1, 7, 0, 0, 0.35, -5.6e-6, None),
    (1, 1, 15, 0, 0, 0.35, 3e-6, None),
    (1, 0, 0, 0, 0, 0.35, 0.0, None),
    (0, 0, 15, 1, 0, 0.20, 0.0, 0.35),
    (0, 0, 15, 1, 1, 0.35, 0.0, 0.21),
    (0, 0, 15, 1, 2, 0.35, 0.0, 0.49),
    (0, 0, 15, 1, 3, 0.30, 0.0, None),
]


@pytest.mark.parametrize("up, dn, code, cal, lvl, start, current, level", FILTER_CASES)
def test_pump_filter_and_preset(tmp_path, up, dn, code, cal, lvl, start, current, level):
    params = loop_params()
    params["pump"]["dn_a"] = [[0.8e-6 * code for code in range(1, 32)]] * 3
    settings = {"up": up, "dn": dn, "code": code, "cal": cal, "lvl": lvl, "start_v": start,
                "sample_s": 2e-9, "samples": 20}
    log = run_case(params, "filter", settings, tmp_path)
    times = [2e-9 * (k + 1) for k in range(20)]
    reference = filter_reference(params, current, level or 0.0, level is not None, start, times)
    assert log["vctrl"] == pytest.approx([v for v, _ in reference], abs=10e-6)
    assert log["node"] == pytest.approx([z for _, z in reference], abs=10e-6)


def sloped_pump(params, falling=False):
    """Code 15 up at 18, 15 and 10 uA and dn at 12, 15 and 16 uA at 0.21, 0.35 and 0.49 V, other codes alike."""
    levels, up, dn = [0.21, 0.35, 0.49], [18e-6, 15e-6, 10e-6], [12e-6, 15e-6, 16e-6]
    rows = [([a * code / 15 for code in range(1, 32)], [b * code / 15 for code in range(1, 32)]) for a, b in zip(up, dn)]
    order = slice(None, None, -1) if falling else slice(None)
    params["pump"].update(levels_v=levels[order], up_a=[row[0] for row in rows][order],
                          dn_a=[row[1] for row in rows][order])
    return params


# Halfway up the first interval (0.28 V) up gives 16.5 uA and dn 13.5 uA, three quarters up the
# second (0.455 V) up gives 11.25 uA and dn 15.75 uA. Beyond the span the end level's current holds.
SLOPED_CASES = [
    (1, 0, 0.28, 16.5e-6), (0, 1, 0.28, -13.5e-6), (1, 0, 0.455, 11.25e-6), (0, 1, 0.455, -15.75e-6),
    (1, 0, 0.35, 15e-6), (1, 0, 0.60, 10e-6), (0, 1, 0.10, -12e-6),
]


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("up, dn, start, current", SLOPED_CASES)
def test_pump_current_follows_vctrl(tmp_path, up, dn, start, current, falling):
    params = sloped_pump(loop_params(), falling)
    settings = {"up": up, "dn": dn, "code": 15, "cal": 0, "lvl": 0, "start_v": start, "sample_s": 2e-9,
                "samples": 20}
    log = run_case(params, "filter", settings, tmp_path)
    reference = filter_reference(params, current, 0.0, False, start, [2e-9 * (k + 1) for k in range(20)])
    assert log["vctrl"] == pytest.approx([v for v, _ in reference], abs=10e-6)


def test_leakage_charges_vctrl(tmp_path):
    params = loop_params()
    params["pump"]["leak_a"] = 1e-6
    settings = {"up": 0, "dn": 0, "code": 15, "cal": 0, "lvl": 0, "start_v": 0.35, "sample_s": 2e-9, "samples": 20}
    log = run_case(params, "filter", settings, tmp_path)
    reference = filter_reference(params, 1e-6, 0.0, False, 0.35, [2e-9 * (k + 1) for k in range(20)])
    assert log["vctrl"] == pytest.approx([v for v, _ in reference], abs=10e-6)
    assert log["vctrl"][-1] > 0.35 + 5e-3


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def linear_errors(params, band, code, vctrl0, errors, n=20):
    """Phase error of the continuous-time loop at each reference edge, from the first error."""
    up, dn = params["pump"]["up_a"][0][code - 1], params["pump"]["dn_a"][0][code - 1]
    leak = params["pump"]["leak_a"]
    r, c_1, c_2 = (params["filter"][key] for key in ("r_ohm", "c1_f", "c2_f"))

    def derivative(state):
        error, v, z = state
        f = fitted(params, band, v)
        current = FREF * (up if error > 0 else dn) * error + leak
        return [(n * FREF - f) / f, (current - (v - z) / r) / c_2, (v - z) / r / c_1]

    times = [moment for moment, _ in errors]
    states = rk4(derivative, [errors[0][1], vctrl0, vctrl0], times[0], times, 10e-12)
    return [state[0] for state in states]


def test_phase_step_settles(tmp_path):
    params = loop_params()
    errors = phase_step.phase_step(params, 20, LOCK_BAND, 15, LOCK_V, STEP, 0.8e-6, tmp_path)
    assert errors[0][1] == pytest.approx(-STEP, abs=1e-12)
    assert errors[1][1] == pytest.approx(-STEP, abs=10e-12)
    locked, _ = measure.lock(errors, 1e-12, 20)
    assert locked
    assert len(errors) == pytest.approx(0.8e-6 * FREF, abs=1)

    # against the continuous-time loop, loosely while the pump pulses are wide
    reference = linear_errors(params, LOCK_BAND, 15, LOCK_V, errors)
    gaps = [abs(error - expected) for (_, error), expected in zip(errors, reference)]
    assert max(gaps) < 8e-12
    assert max(gaps[25:]) < 0.3e-12


def test_leakage_offsets_the_locked_phase(tmp_path):
    params = loop_params()
    params["pump"]["leak_a"] = 150e-9
    errors = phase_step.phase_step(params, 20, LOCK_BAND, 15, LOCK_V, 0.0, 0.3e-6, tmp_path)
    reference = linear_errors(params, LOCK_BAND, 15, LOCK_V, errors)
    gaps = [abs(error - expected) for (_, error), expected in zip(errors, reference)]
    assert max(gaps) < 0.5e-12
    assert errors[-1][1] < -10e-12


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def without_band(params):
    del params["ring"]["fit"]["7"]


def negative_capacitance(params):
    params["filter"]["c1_f"] = -48e-12


def short_pump_table(params):
    params["pump"]["up_a"] = params["pump"]["up_a"][:-1]


def short_pump_row(params):
    params["pump"]["dn_a"] = [row[:-1] for row in params["pump"]["dn_a"]]


def pump_without_levels(params):
    del params["pump"]["levels_v"]


def text_in_a_value(params):
    params["pfd"]["reset_s"] = "40p"


def missing_level(params):
    del params["preset"]["levels_v"]["0.7"]


def stray_band(params):
    params["ring"]["fit"]["32"] = [1e9, 1e9, 0.0]


def seven_coefficients(params):
    params["ring"]["fit"]["7"] = [5e9, 6e9, 0.0, 0.0, 0.0, 0.0, 1e9]


def no_coefficients(params):
    params["ring"]["fit"]["7"] = []


def text_coefficient(params):
    params["ring"]["fit"]["7"][1] = "6.3e9"


def coefficients_as_a_dict(params):
    params["ring"]["fit"]["7"] = {"c0": 5e9, "c1": 6.3e9}


@pytest.mark.parametrize("garble", [without_band, negative_capacitance, short_pump_table, short_pump_row,
                                    pump_without_levels, text_in_a_value,
                                    missing_level, stray_band, seven_coefficients, no_coefficients,
                                    text_coefficient, coefficients_as_a_dict])
def test_garbled_parameters_fail(tmp_path, garble):
    params = loop_params()
    garble(params)
    with pytest.raises(SimulationError):
        phase_step.phase_step(params, 20, LOCK_BAND, 15, LOCK_V, STEP, 20e-9, tmp_path)
    assert not (tmp_path / "model.vvp").exists()


def test_a_static_band_needs_only_its_own_fit(tmp_path):
    full = phase_step.phase_step(loop_params(), 20, LOCK_BAND, 15, LOCK_V, STEP, 60e-9, tmp_path / "full")
    params = loop_params()
    params["ring"]["fit"] = {str(LOCK_BAND): params["ring"]["fit"][str(LOCK_BAND)]}
    alone = phase_step.phase_step(params, 20, LOCK_BAND, 15, LOCK_V, STEP, 60e-9, tmp_path / "alone",
                                  only_band=True)
    assert alone == full


def test_a_static_band_without_its_fit_fails(tmp_path):
    params = loop_params()
    del params["ring"]["fit"][str(LOCK_BAND)]
    with pytest.raises(SimulationError):
        phase_step.phase_step(params, 20, LOCK_BAND, 15, LOCK_V, STEP, 20e-9, tmp_path, only_band=True)


@pytest.mark.parametrize("n, band, code", [(21, 16, 15), (9, 16, 15), (20, 32, 15), (20, 16, -1), (20.0, 16, 15)])
def test_codes_out_of_range_fail(tmp_path, n, band, code):
    with pytest.raises(SimulationError):
        phase_step.phase_step(loop_params(), n, band, code, LOCK_V, STEP, 20e-9, tmp_path)


@pytest.mark.parametrize("name", ["model_sv_log_garbled.txt", "model_sv_log_cut.txt", "model_sv_absent.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(SimulationError):
        phase_step.read_log(CASES / name)


@pytest.mark.parametrize("name", ["unknown", "fatal"])
def test_compile_and_run_errors_fail(tmp_path, name):
    with pytest.raises(SimulationError):
        run_case(loop_params(), name, {"stop_s": 1e-9}, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        phase_step.free_run(loop_params(), LOCK_BAND, LOCK_V, 1e-9, tmp_path)
