# ------------------------------------------------------------------------------
# test_pump.py  known answers for the pump bench measurements
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402
from pump import BenchError, CalibrationError  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF


def sampled(function, stop, steps_per_cycle=200):
    """Samples of function on an uneven grid, finer in the first quarter of each cycle."""
    time, moment = [], 0.0
    while moment <= stop:
        time.append(moment)
        phase = (moment % PERIOD) / PERIOD
        moment += PERIOD / steps_per_cycle * (0.3 if phase < 0.25 else 1.4)
    return time, [function(t) for t in time]


# ------------------------------------------------------------------------------
# Fourier component over whole cycles
# ------------------------------------------------------------------------------

def test_sinusoid_amplitude_reads_back():
    amplitude = 1e-3

    def wave(t):
        return 0.35 + amplitude * math.sin(2 * math.pi * FREF * t + 0.7)

    time, value = sampled(wave, 10 * PERIOD)
    found = pump.fourier_amplitude(time, value, FREF, 3.3 * PERIOD, 4)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_ramp_is_removed_before_the_component():
    amplitude = 50e-6

    def wave(t):
        return 0.2 + 2e3 * t + amplitude * math.cos(2 * math.pi * FREF * t)

    time, value = sampled(wave, 10 * PERIOD)
    found = pump.fourier_amplitude(time, value, FREF, 2 * PERIOD, 5)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_second_harmonic_is_not_the_fundamental():
    def wave(t):
        return 1e-3 * math.sin(4 * math.pi * FREF * t)

    time, value = sampled(wave, 10 * PERIOD)
    assert pump.fourier_amplitude(time, value, FREF, 2 * PERIOD, 4) < 1e-5


def test_spike_train_fundamental():
    # a 1 mV, 40 ps rectangle each cycle has a fundamental of 2 mV x sin(pi d)/pi, d = 40 ps / 4 ns
    width = 40e-12
    time, value = [], []
    for cycle in range(10):
        start = cycle * PERIOD
        for moment, level in [(start, 0.0), (start + 1e-12, 1e-3), (start + width - 1e-12, 1e-3),
                              (start + width, 0.0)]:
            time.append(moment)
            value.append(level)
    time.append(10 * PERIOD)
    value.append(0.0)
    duty = width / PERIOD
    expected = 2 * 1e-3 * math.sin(math.pi * duty) / math.pi * (1 - 1e-12 / width)
    found = pump.fourier_amplitude(time, value, FREF, 2 * PERIOD - 1e-9, 6)
    assert found == pytest.approx(expected, rel=0.01)


def test_fourier_window_outside_the_waveform_fails():
    time, value = sampled(lambda t: 0.0, 4 * PERIOD)
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(time, value, FREF, PERIOD, 4)


def test_fourier_needs_whole_cycles_and_samples():
    time, value = sampled(lambda t: 0.0, 8 * PERIOD)
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(time, value, FREF, PERIOD, 2.5)
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(time, value, FREF, PERIOD, 1)
    with pytest.raises(MeasureError):
        pump.fourier_amplitude([], [], FREF, 0.0, 2)
    with pytest.raises(MeasureError):
        pump.fourier_amplitude(time, value[:-1], FREF, PERIOD, 4)


# ------------------------------------------------------------------------------
# Spur and worst channel
# ------------------------------------------------------------------------------

def test_spur_of_a_known_modulation():
    # beta = 9 GHz/V x 50 uV / 250 MHz = 1.8e-3, spur = 20 log10(0.9e-3)
    assert pump.spur_dbc(9e9, 50e-6, FREF) == pytest.approx(-60.915, abs=0.01)
    assert pump.spur_dbc(9e9, 100e-6, FREF) == pytest.approx(-60.915 + 6.021, abs=0.01)


def test_spur_needs_positive_inputs():
    with pytest.raises(MeasureError):
        pump.spur_dbc(9e9, 0.0, FREF)
    with pytest.raises(MeasureError):
        pump.spur_dbc(-9e9, 50e-6, FREF)


def test_worst_is_the_highest_in_either_order():
    results = [(12, -61.0), (17, -48.5)]
    assert pump.worst(results) == (17, -48.5)
    assert pump.worst(list(reversed(results))) == (17, -48.5)


def test_worst_fails_on_nothing_or_garbage():
    with pytest.raises(MeasureError):
        pump.worst([])
    with pytest.raises(MeasureError):
        pump.worst([(10, -50.0), (11, float("nan"))])
    with pytest.raises(MeasureError):
        pump.worst([(10, "-50")])


# ------------------------------------------------------------------------------
# Charge against offset
# ------------------------------------------------------------------------------

def pulses(charges, edges, width=50e-12):
    """Rectangular current pulses of the given charges, one after each edge."""
    time, value = [0.0], [0.0]
    for charge, edge in zip(charges, edges):
        level = charge / width
        time += [edge, edge + 1e-13, edge + width - 1e-13, edge + width]
        value += [0.0, level, level, 0.0]
    time.append(edges[-1] + PERIOD)
    value.append(0.0)
    return time, value


def test_charge_per_cycle_known_pulses():
    edges = [1e-9 + k * PERIOD for k in range(4)]
    wanted = [0.2e-15, -0.5e-15, 0.0, 1.0e-15]
    time, current = pulses(wanted, edges)
    found = pump.charges(time, current, edges, PERIOD)
    assert found == pytest.approx(wanted, abs=0.005e-15)


def test_charge_needs_edges_inside_the_waveform():
    time, current = pulses([1e-15], [1e-9])
    with pytest.raises(MeasureError):
        pump.charges(time, current, [], PERIOD)
    with pytest.raises(MeasureError):
        pump.charges(time, current, [0.1e-9], PERIOD)


def linear_pump(gain, zero=0.0, dead=0.0, step=1.0):
    """(offset, charge) of a pump with a dead zone of ±dead and a gain step of `step` within ±5 ps."""
    points = []
    for offset_ps in [-50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50]:
        x = offset_ps * 1e-12 - zero
        if abs(x) <= dead:
            charge = 0.0
        else:
            effective = x - math.copysign(dead, x)
            charge = gain * (effective * step if abs(x) <= 5e-12 else 5e-12 * step * math.copysign(1, x)
                             + (x - 5e-12 * math.copysign(1, x)))
        points.append((offset_ps * 1e-12, charge))
    return points


def test_gain_ratio_of_a_clean_pump_is_one():
    assert pump.gain_ratio(linear_pump(20e-6), 5e-12, 50e-12) == pytest.approx(1.0, abs=1e-9)


def test_dead_zone_reads_near_zero():
    assert pump.gain_ratio(linear_pump(20e-6, dead=6e-12), 5e-12, 50e-12) < 0.05


def test_gain_step_near_zero_reads_far_from_one():
    assert pump.gain_ratio(linear_pump(20e-6, step=2.0), 5e-12, 50e-12) > 1.6


def test_swapped_offset_sign_is_caught():
    swapped = [(-offset, charge) for offset, charge in linear_pump(20e-6)]
    with pytest.raises(MeasureError):
        pump.gain_ratio(swapped, 5e-12, 50e-12)
    with pytest.raises(MeasureError):
        pump.zero_offset([point for point in swapped if abs(point[0]) <= 5e-12])


def test_zero_offset_of_a_leaky_pump():
    points = [(x, charge) for x, charge in linear_pump(20e-6, zero=1.5e-12) if abs(x) <= 5e-12]
    assert pump.zero_offset(points) == pytest.approx(1.5e-12, abs=1e-15)
    points = [(x, charge) for x, charge in linear_pump(20e-6, zero=-0.8e-12) if abs(x) <= 5e-12]
    assert pump.zero_offset(points) == pytest.approx(-0.8e-12, abs=1e-15)


def test_charge_gain_needs_both_sides():
    with pytest.raises(MeasureError):
        pump.charge_gain([(1e-12, 1e-17), (5e-12, 5e-17)], 5e-12)
    with pytest.raises(MeasureError):
        pump.line([(1e-12, 1e-17)])


def test_end_points_a_few_fs_out_still_count():
    # a pump with twice the gain within ±5 ps, so dropping an end point moves the ratio
    points = linear_pump(20e-6, step=2.0)
    expected = pump.gain_ratio(points, 5e-12, 50e-12)
    for end in (0, -1):
        for near in (3, 7):
            moved = list(points)
            x, charge = moved[end]
            moved[end] = (x * (1 + 4e-5), charge)
            x, charge = moved[near]
            moved[near] = (x * (1 + 4e-4), charge)
            assert pump.gain_ratio(moved, 5e-12, 50e-12) == pytest.approx(expected, rel=1e-3)


def test_next_offset_out_of_the_span_is_left_out():
    points = linear_pump(20e-6, step=2.0)
    inner = [point for point in points if abs(point[0]) <= 5e-12]
    assert pump.charge_gain(points, 5e-12) == pytest.approx(pump.line(inner)[0], rel=1e-9)


# ------------------------------------------------------------------------------
# Band choice and trim rule
# ------------------------------------------------------------------------------

def lookup(table):
    def count(code):
        return table[code]
    return count


def test_count_drops_fractions():
    assert pump.count(5.0e9, 5.0e9, 64) == 64
    assert pump.count(4.999e9, 5.0e9, 64) == 63
    assert pump.count(5.5e9, 5.0e9, 128) == 140
    with pytest.raises(BenchError):
        pump.count(0.0, 5.0e9, 64)


def test_band_search_ends_on_slowest_code_that_reaches():
    # counts fall by 3 a code: code 12 counts 64, code 13 counts 61
    table = {code: 100 - 3 * code for code in range(32)}
    assert pump.band_choice(lookup(table)) == 12


def test_band_search_keeps_the_nearer_slower_code():
    # code 12 counts 70 and code 13 counts 62: 13 is nearer to 64
    table = {code: 130 - 5 * code for code in range(32)}
    assert pump.band_choice(lookup(table)) == 13


def test_band_search_tie_keeps_the_faster_code():
    table = {code: 64 + 2 * (12 - code) for code in range(32)}
    table[12], table[13] = 66, 62
    assert pump.band_choice(lookup(table)) == 12


def test_band_search_from_code_zero():
    # no trial code reaches the target, so code 0 is compared with code 1
    table = {code: 60 - code for code in range(32)}
    assert pump.band_choice(lookup(table)) == 0


def test_band_search_missing_or_garbled_count_fails():
    table = {code: 100 - 3 * code for code in range(32)}
    del table[13]
    with pytest.raises(KeyError):
        pump.band_choice(lookup(table))
    table = {code: 100.5 - 3 * code for code in range(32)}
    with pytest.raises(BenchError):
        pump.band_choice(lookup(table))


def test_trim_rounds_half_up():
    assert pump.trim_code(110, 150) == 19      # 760 / 40 = 19
    assert pump.trim_code(100, 141) == 19      # 760 / 41 = 18.54
    assert pump.trim_code(100, 180) == 10      # 760 / 80 = 9.5
    assert pump.trim_code(100, 404) == 3       # 760 / 304 = 2.5, where round() gives 2
    assert pump.trim_code(100, 125) == 30      # 760 / 25 = 30.4, the largest code the rule gives
    assert pump.trim_code(0, 1520) == 1        # 760 / 1520 = 0.5


def test_trim_fails_on_no_difference():
    with pytest.raises(CalibrationError):
        pump.trim_code(130, 130)
    with pytest.raises(CalibrationError):
        pump.trim_code(131, 130)


def test_trim_fails_outside_the_code_range():
    with pytest.raises(CalibrationError):
        pump.trim_code(120, 140)               # 760 / 20 = 38
    with pytest.raises(CalibrationError):
        pump.trim_code(100, 124)               # 760 / 24 = 31.67, so 32
    with pytest.raises(CalibrationError):
        pump.trim_code(0, 1521)                # 760 / 1521 = 0.4997, so 0


def test_calibration_without_a_move():
    # 760 / 40 = 19
    assert pump.calibrate(12, lookup({12: (110, 150)})) == (12, 19, 0)


def test_calibration_moves_faster_when_the_top_is_short():
    # band 12: E_high = 136 + 36 / 8 = 140.5 < 140.8
    assert pump.calibrate(12, lookup({12: (100, 136), 11: (110, 150)})) == (11, 19, 1)


def test_calibration_moves_slower_when_the_bottom_is_short():
    # band 12: E_low = 122 - 40 / 8 = 117 > 115.2
    assert pump.calibrate(12, lookup({12: (122, 162), 13: (110, 150)})) == (13, 19, 1)


def test_calibration_margin_just_held_and_just_missed():
    # E_high = 136 + 39 / 8 = 140.875 holds (760 / 39 = 19.49); 136 + 38 / 8 = 140.75 is short
    assert pump.calibrate(12, lookup({12: (97, 136)})) == (12, 19, 0)
    assert pump.calibrate(12, lookup({12: (98, 136), 11: (110, 150)})) == (11, 19, 1)


def test_calibration_fails_when_both_ends_are_short():
    with pytest.raises(CalibrationError):
        pump.calibrate(12, lookup({12: (125, 135)}))


def test_calibration_fails_after_two_moves():
    table = {12: (100, 136), 11: (100, 136), 10: (100, 136)}
    with pytest.raises(CalibrationError):
        pump.calibrate(12, lookup(table))


def test_calibration_missing_counts_fail():
    with pytest.raises(KeyError):
        pump.calibrate(12, lookup({12: (100, 136)}))


# ------------------------------------------------------------------------------
# Locked point on the band's curve
# ------------------------------------------------------------------------------

def test_locked_point_on_a_known_curve():
    def curve(v):
        return 4e9 + 9e9 * (v - 0.35) + 2e9 * (v - 0.35) ** 2

    points = [(v, curve(v)) for v in (0.21, 0.35, 0.49)]
    vctrl, gain = pump.locked_point(points, 4.5e9, 0.175, 0.525)
    assert curve(vctrl) == pytest.approx(4.5e9, rel=1e-9)
    assert gain == pytest.approx(9e9 + 4e9 * (vctrl - 0.35), rel=1e-9)


def test_locked_point_outside_the_window_or_falling_fails():
    points = [(0.21, 4e9), (0.35, 4.5e9), (0.49, 5e9)]
    with pytest.raises(BenchError):
        pump.locked_point(points, 6e9, 0.175, 0.525)
    with pytest.raises(BenchError):
        pump.locked_point([(v, -f) for v, f in points], -4.5e9, 0.175, 0.525)
    with pytest.raises(BenchError):
        pump.locked_point(points[:2], 4.2e9, 0.175, 0.525)


# ------------------------------------------------------------------------------
# Start state of the PFD runs
# ------------------------------------------------------------------------------

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SPUR_VECTORS = ["vctrl", "zero", "up", "dn"]
VDD_SS = 0.665


def start_table(name):
    return measure.read_wrdata(CASES / name, SPUR_VECTORS)


def test_idle_start_passes():
    pump.idle_start(start_table("pump_start_idle.txt"), VDD_SS, "spur_n20")


def test_metastable_start_fails():
    # both flip-flops midway leave up and dn at vdd
    with pytest.raises(BenchError, match="up starts at 0.665"):
        pump.idle_start(start_table("pump_start_metastable.txt"), VDD_SS, "spur_n20")


def test_either_output_high_fails():
    for high, low in (("up", "dn"), ("dn", "up")):
        table = start_table("pump_start_idle.txt")
        table[high] = [0.07] + table[high][1:]
        with pytest.raises(BenchError, match=f"{high} starts"):
            pump.idle_start(table, VDD_SS, "charge_n12")
        table[high] = [0.06] + table[high][1:]
        pump.idle_start(table, VDD_SS, "charge_n12")


def test_start_without_outputs_fails():
    table = start_table("pump_start_idle.txt")
    del table["dn"]
    with pytest.raises(BenchError, match="no dn waveform"):
        pump.idle_start(table, VDD_SS, "spur_n20")
    table = start_table("pump_start_idle.txt")
    table["up"] = []
    with pytest.raises(BenchError, match="no up waveform"):
        pump.idle_start(table, VDD_SS, "spur_n20")


def test_cut_start_file_fails():
    with pytest.raises(MeasureError):
        start_table("pump_start_cut.txt")


def test_preset_names_every_node():
    line = pump.preset({"vctrl": 0.348037, "xfilt.zero": 0.348037} | pump.PFD_IDLE | pump.PFD_STACKS
                       | pump.FILTER_STACKS)
    assert line.startswith(".ic v(vctrl)=0.348037 v(xfilt.zero)=0.348037 ")
    for node in ("xpfd.qu", "xpfd.qd", "xpfd.rst", "xpfd.umy", "xpfd.dmy", "xpfd.bothx",
                 "xfilt.high1", "xfilt.low1", "xfilt.low2"):
        assert f" v({node})=0 " in line + " "


# ------------------------------------------------------------------------------
# Next-stage loads
# ------------------------------------------------------------------------------

def instance(deck, name):
    """Words of the instance line that starts with name."""
    for text in deck.splitlines():
        words = text.split()
        if words and words[0] == name:
            return words
    raise AssertionError(f"no {name} in the deck")


def test_ring_runs_drive_the_converter_spine_and_prescaler():
    deck = pump.Ring(None, VDD_SS, []).body(5, 0.3, 4e-12, 0.33)
    assert instance(deck, "xring")[-5:] == ["op", "on", "vdd", "0", "ring"]
    assert instance(deck, "xd2s") == ["xd2s", "op", "on", "clk", "vdd", "0", "d2s"]
    assert instance(deck, "xpresc")[1] == "clk" and instance(deck, "xpresc")[-1] == "presc"
    assert instance(deck, "Cspine") == ["Cspine", "clk", "0", "{cspine}"]
    assert "Cconv" not in deck


def test_spur_run_loads_vbn_and_vbp_with_the_ring():
    deck = pump.spur_body(14, 9, 0.35, 1e-12, VDD_SS, FREF)
    replica = instance(deck, "xrep")
    ring = instance(deck, "xring")
    assert replica[1:4] == ["vctrl", "vbn", "vbp"]
    assert ring[1:3] == ["vbn", "vbp"] and ring[-1] == "ring"
    # band 9 on b4..b0, and both outputs on one node
    assert ring[3:8] == ["0", "vdd", "0", "0", "vdd"]
    assert ring[8] == ring[9] and ring[8] not in ("op", "on", "0", "vdd")


def test_spur_run_has_no_source_on_the_bias_nets():
    deck = pump.spur_body(14, 9, 0.35, 1e-12, VDD_SS, FREF)
    sources = [text.split() for text in deck.splitlines() if text[:1] in "VvIiEeGgBb"]
    assert sources and all(not {"vbn", "vbp"} & set(words[1:3]) for words in sources)
    assert [words[0] for words in sources if "vctrl" in words[1:3]] == []


# ------------------------------------------------------------------------------
# Run lengths and step bounds
# ------------------------------------------------------------------------------

def tran(deck):
    """(stop, maximum step) of the deck's .tran line."""
    words = next(text for text in deck.splitlines() if text.startswith(".tran")).split()
    return float(words[2]), float(words[4])


def test_ring_level_settles_from_the_start_then_is_measured():
    assert pump.ring_window() == pytest.approx((pump.RING_SETTLE, pump.RING_SETTLE + pump.RING_WINDOW))


def test_ring_run_ends_with_its_window_at_a_held_level():
    deck = pump.Ring(None, VDD_SS, []).body(5, 0.7, 4e-12, 0.33)
    assert tran(deck) == pytest.approx((pump.ring_window()[1], 4e-12))
    assert instance(deck, "Vctl") == ["Vctl", "vctrl", "0", f"{0.7 * VDD_SS:.6f}"]


def start_voltages(deck):
    line = next(text for text in deck.splitlines() if text.startswith(".ic"))
    return dict(word[2:].split(")=") for word in line.split()[1:])


def test_ring_starts_balanced_with_the_second_stage_pulled_apart():
    voltages = start_voltages(pump.Ring(None, VDD_SS, []).body(5, 0.3, 4e-12, 0.33))
    balanced = ["op", "on", "xring.s1p", "xring.s1n", "xring.s3p", "xring.s3n"]
    assert {node: float(voltages[node]) for node in balanced} == pytest.approx(dict.fromkeys(balanced, 0.33))
    assert float(voltages["xring.s2p"]) == pytest.approx(0.38)
    assert float(voltages["xring.s2n"]) == pytest.approx(0.28)
    assert voltages["xpresc.a"] == "{vdd}" and voltages["xpresc.b"] == "0" and voltages["clk"] == "0"


def test_balance_of_a_printed_operating_point():
    text = "Circuit: x\nv(op) = 3.550714e-01\nv(on) = 3.550720e-01\n"
    assert pump.read_balance(text, "ring_op_30") == pytest.approx(0.3550717, abs=1e-9)
    assert pump.read_balance("v(on) = 0.3\nv(op) = 0.3006\n", "ring_op_30") == pytest.approx(0.3003)


def test_replica_bias_of_a_printed_operating_point_in_either_order():
    assert pump.read_bias("v(vbn) = 3.916229e-01\nv(vbp) = 3.308772e-01\n", "replica_op_50", 0.735) == \
        pytest.approx((0.3916229, 0.3308772))
    assert pump.read_bias("v(vbp) = 0.2949315\nv(vbn) = 0.3934330\n", "replica_op_50", 0.7) == \
        pytest.approx((0.3934330, 0.2949315))


@pytest.mark.parametrize("text", ["v(vbn) = 0.39\n", "v(vbn) = 0.39\nv(vbp) = 0.3x\n", "",
                                  "v(vbn) = 0.39\nv(vbp) = 0.80\n", "v(vbn) = -0.01\nv(vbp) = 0.33\n"])
def test_missing_garbled_or_railed_replica_bias_fails(text):
    with pytest.raises(BenchError):
        pump.read_bias(text, "replica_op_50", 0.735)


class ScriptedSimulator:
    """Simulator whose runs print from a script; a name in `stalls` stalls."""

    def __init__(self, folder, stalls, prints):
        self.folder = folder
        self.stalls = stalls
        self.prints = prints
        self.decks = {}

    def run(self, name, body, outputs):
        self.decks[name] = body
        if name in self.stalls:
            raise pump.StallError(f"ngspice stalled in {name}")
        (self.folder / f"{name}.log").write_text(self.prints[name])


def test_balance_falls_back_to_the_replica_bias_when_the_whole_point_stalls(tmp_path):
    sim = ScriptedSimulator(tmp_path, {"ring_op_50"}, {
        "replica_op_50": "v(vbn) = 0.3916229\nv(vbp) = 0.3308772\n",
        "ring_op_50_held": "v(op) = 0.565253\nv(on) = 0.565253\n",
    })
    ring = pump.Ring(sim, 0.735, [])
    assert ring.balance(0.5) == pytest.approx(0.565253)
    assert ring.held_balances == 1
    held = sim.decks["ring_op_50_held"]
    assert "xrep " not in held and "Vbn vbn 0 0.3916229" in held and "Vbp vbp 0 0.3308772" in held


def test_balance_of_the_whole_point_needs_no_replica_run(tmp_path):
    sim = ScriptedSimulator(tmp_path, set(), {"ring_op_50": "v(op) = 0.5343\nv(on) = 0.5343\n"})
    ring = pump.Ring(sim, 0.7, [])
    assert ring.balance(0.5) == pytest.approx(0.5343)
    assert ring.held_balances == 0 and set(sim.decks) == {"ring_op_50"}


def test_a_stall_of_the_held_point_too_fails(tmp_path):
    sim = ScriptedSimulator(tmp_path, {"ring_op_50", "ring_op_50_held"},
                            {"replica_op_50": "v(vbn) = 0.39\nv(vbp) = 0.33\n"})
    with pytest.raises(pump.StallError):
        pump.Ring(sim, 0.735, []).balance(0.5)


def test_unbalanced_operating_point_fails_either_way():
    for text in ("v(op) = 0.40\nv(on) = 0.30\n", "v(op) = 0.30\nv(on) = 0.40\n"):
        with pytest.raises(BenchError, match="not balanced"):
            pump.read_balance(text, "ring_op_30")


def test_missing_or_garbled_operating_point_fails():
    with pytest.raises(BenchError, match="no operating point"):
        pump.read_balance("v(op) = 0.35\n", "ring_op_30")
    with pytest.raises(BenchError, match="no operating point"):
        pump.read_balance("", "ring_op_30")
    with pytest.raises(BenchError, match="can't read"):
        pump.read_balance("v(op) = 0.35\nv(on) = 0.3.5\n", "ring_op_30")


def test_zero_charge_search_window_fits_ahead_of_the_first_edge():
    earliest = pump.FIRST_EDGE + min(pump.SEARCH_PS) * 1e-12 - PERIOD / 4
    assert pump.SETTLE_CYCLES == 0 and earliest > 0


def test_spur_run_lasts_its_settling_and_measured_cycles():
    deck = pump.spur_body(14, 9, 0.35, 1e-12, VDD_SS, FREF)
    cycles = pump.SPUR_SETTLE_CYCLES + pump.SPUR_CYCLES
    assert tran(deck) == pytest.approx((pump.FIRST_EDGE + cycles * PERIOD, pump.SPUR_STEP))


# ------------------------------------------------------------------------------
# Ring runs after a stalled time point
# ------------------------------------------------------------------------------

class StallingSimulator:
    """Stalls the first `stalls` runs, then writes a ring at `frequency`."""

    def __init__(self, folder, stalls, frequency):
        self.folder = folder
        self.stalls = stalls
        self.frequency = frequency
        self.steps = []
        self.operating_points = []

    def run(self, name, body, outputs):
        if ".tran" not in body:
            self.operating_points.append(name)
            (self.folder / f"{name}.log").write_text("v(op) = 3.3e-01\nv(on) = 3.3e-01\n")
            return
        self.steps.append(float(body.split(".tran 1p ")[1].split()[2]))
        if len(self.steps) <= self.stalls:
            raise pump.StallError(f"ngspice stalled in {name}")
        stop = float(body.split(".tran 1p ")[1].split()[0])
        moments = [k * 1e-12 for k in range(int(stop / 1e-12))]
        rows = [f"{t:.6e} {math.sin(2 * math.pi * self.frequency * t):.6e}" for t in moments]
        (self.folder / "ring.txt").write_text("\n".join(rows) + "\n")


def test_stalled_ring_run_reruns_at_a_shorter_step(tmp_path):
    sim = StallingSimulator(tmp_path, 2, 3.1e9)
    ring = pump.Ring(sim, VDD_SS, [])
    ring.measured[(16, 0.5)] = 3.0e9
    assert ring.frequency(20, 0.5) == pytest.approx(3.1e9, rel=1e-3)
    # 6.3 ps planned, held to the cap, then shrunk twice
    assert sim.steps == pytest.approx([4e-12, 3.2e-12, 2.56e-12], rel=1e-3, abs=0)
    assert ring.retries == 2


def test_later_ring_runs_start_from_the_step_that_ran_clean(tmp_path):
    sim = StallingSimulator(tmp_path, 1, 3.1e9)
    ring = pump.Ring(sim, VDD_SS, [])
    ring.measured[(16, 0.5)] = 3.0e9
    ring.frequency(20, 0.5)
    ring.frequency(21, 0.5)
    assert sim.steps == pytest.approx([4e-12, 3.2e-12, 3.2e-12], rel=1e-3, abs=0)
    assert ring.retries == 1


def test_first_ring_run_starts_at_the_step_cap(tmp_path):
    sim = StallingSimulator(tmp_path, 0, 3.1e9)
    ring = pump.Ring(sim, VDD_SS, [])
    assert ring.frequency(16, 0.5) == pytest.approx(3.1e9, rel=1e-3)
    assert sim.steps == pytest.approx([4e-12], rel=1e-3, abs=0)
    assert ring.retries == 0


def test_first_ring_run_too_fast_for_the_cap_reruns_finer(tmp_path):
    # 7 GHz gets 36 steps a cycle at 4 ps, under the 40 accepted
    sim = StallingSimulator(tmp_path, 0, 7.0e9)
    ring = pump.Ring(sim, VDD_SS, [])
    assert ring.frequency(16, 0.5) == pytest.approx(7.0e9, rel=1e-3)
    assert sim.steps[0] == pytest.approx(4e-12, rel=1e-3)
    assert sim.steps[1] == pytest.approx(1 / (50 * 7.0e9 * 1.05), rel=2e-3)
    assert ring.retries == 1


def test_operating_point_runs_once_a_level(tmp_path):
    sim = StallingSimulator(tmp_path, 0, 3.1e9)
    ring = pump.Ring(sim, VDD_SS, [])
    ring.sweep(16, [0.3, 0.7, 0.5])
    ring.sweep(17, [0.3, 0.7, 0.5])
    assert sim.operating_points == ["ring_op_30", "ring_op_50", "ring_op_70"]
    assert len(sim.steps) == 6 and ring.balances == pytest.approx({0.3: 0.33, 0.5: 0.33, 0.7: 0.33})


def test_ring_run_that_always_stalls_fails(tmp_path):
    ring = pump.Ring(StallingSimulator(tmp_path, 99, 3.1e9), VDD_SS, [])
    with pytest.raises(BenchError, match="no accepted run"):
        ring.frequency(20, 0.5)


def test_missing_cells_are_named():
    text = ".subckt ring vbn vbp b4 b3 b2 b1 b0 op on vdd vss\n.ends\n.SUBCKT D2S ip in out vdd vss\n.ends\n"
    assert pump.missing_cells(text, ["ring", "d2s"]) == []
    assert pump.missing_cells(text, ["ring", "d2s", "presc"]) == ["presc"]
    assert pump.missing_cells("* ring d2s presc\n", ["ring", "presc"]) == ["ring", "presc"]
    assert pump.missing_cells("", ["pump"]) == ["pump"]


def test_netlist_without_the_converter_fails_before_any_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in pump.CELLS if cell != "d2s"))
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"),
                        ("SIGNOFF_VDD", VDD_SS), ("SIGNOFF_FREF", FREF)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(sys, "argv", ["pump.py"])
    with pytest.raises(BenchError, match="no d2s"):
        pump.main()
    assert list(tmp_path.glob("*.sp")) == []


# ------------------------------------------------------------------------------
# Reference held on a second start
# ------------------------------------------------------------------------------

HELD_BODY = "xrep vctrl vbn vbp vdd 0 replica\n.ic v(vctrl)=0.35\n.tran 1p 1e-9"


def scripted_runs(monkeypatch, failures):
    """Simulator whose runs fail with the listed messages in turn, then pass."""
    sim = pump.Simulator(pathlib.Path("."), "header.spice", "cells.spice", {}, 0.735)
    bodies = []

    def run_once(name, body, outputs):
        bodies.append((name, body))
        if len(bodies) <= len(failures):
            raise pump.StallError(failures[len(bodies) - 1])

    monkeypatch.setattr(sim, "run_once", run_once)
    monkeypatch.setattr(pump.measure, "reference_start", lambda *args, **kwargs: "v(xrep.x)=0.30989")
    return sim, bodies


def test_a_deck_without_a_starting_point_runs_again_with_the_reference_held(monkeypatch):
    sim, bodies = scripted_runs(monkeypatch, ["ngspice stalled in spur_n10: Error: Transient op failed"])
    sim.run("spur_n10", HELD_BODY, ["spur.txt"])
    assert [name for name, _ in bodies] == ["spur_n10", "spur_n10_held"]
    assert bodies[1][1].endswith("\n.ic v(xrep.x)=0.30989") and sim.held_starts == 1


@pytest.mark.parametrize("failures, body", [
    (["ngspice stalled in spur_n10: Timestep too small; time = 3e-9"], HELD_BODY),
    (["ngspice stalled in x: Error: Transient op failed"], "xrep vctrl vbn vbp vdd 0 replica\n.tran 1p 1e-9"),
    (["ngspice stalled in x: Error: Transient op failed"], "Vdd vdd 0 0.7\n.ic v(a)=0\n.tran 1p 1e-9"),
    (["ngspice stalled in x: Error: Transient op failed", "ngspice stalled in x_held: Error: Transient op failed"],
     HELD_BODY),
])
def test_a_later_stall_a_deck_without_the_replica_or_a_second_stall_fails(monkeypatch, failures, body):
    sim, bodies = scripted_runs(monkeypatch, failures)
    with pytest.raises(pump.StallError):
        sim.run("x", body, [])
