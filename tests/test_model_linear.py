# ------------------------------------------------------------------------------
# test_model_linear.py  known answers for the linear loop model
# ------------------------------------------------------------------------------
import copy
import json
import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import linear  # noqa: E402
from linear import ModelError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7
FREF = 250e6


def case(name):
    with open(CASES / f"model_linear_{name}.json") as handle:
        return json.load(handle)


def one_band(fit, volts=(0.0, 0.35, 0.7)):
    params = case("known")
    params["ring"]["fit"] = {"0": list(fit)}
    params["ring"]["points"] = {"0": [[v, 0.0] for v in volts]}
    return params


def second_order(icp, kvco, n, r, c1):
    """Closed-form -3 dB frequency and peaking of the type-II loop with C2 = 0 and no delay.

    G(s) = Icp Kvco (1 + s R C1) / (N C1 s^2), so G/(1+G) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    with wn^2 = Icp Kvco / (N C1) and zeta = wn R C1 / 2. With u = (w / wn)^2,

        |H|^2 = (1 + 4 zeta^2 u) / ((1 - u)^2 + 4 zeta^2 u)

    |H|^2 = 1/2 gives u^2 - 2 (1 + 2 zeta^2) u - 1 = 0, so
    u3 = (1 + 2 zeta^2) + sqrt((1 + 2 zeta^2)^2 + 1).
    d|H|^2/du = 0 gives 4 zeta^2 u^2 + 2 u - 2 = 0, so the peak is at
    u* = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2).
    """
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = wn * r * c1 / 2
    a = 1 + 2 * zeta * zeta
    bandwidth = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    u = (math.sqrt(1 + 8 * zeta * zeta) - 1) / (4 * zeta * zeta)
    peak_squared = (1 + 4 * zeta * zeta * u) / ((1 - u) ** 2 + 4 * zeta * zeta * u)
    return bandwidth, 10 * math.log10(peak_squared)


# Known case: fit f = 3.75 GHz + 3.0 GHz x, so Kvco = 3.0e9 / 0.7 = 4.2857 GHz/V at every vctrl.
# Code 16 gives (21 + 19) / 2 = 20 uA and code 8 gives (10.5 + 9.5) / 2 = 10 uA.
# R = 6 kohm, C1 = 48 pF, C2 = 0, tau = 0.
#
#   N = 20, 20 uA: wn^2 = 20e-6 * 4.2857e9 / (20 * 48e-12) = 8.929e13, wn = 9.449e6 rad/s
#                  zeta = 9.449e6 * 6e3 * 48e-12 / 2 = 1.3607
#                  1 + 2 zeta^2 = 4.7029, u3 = 4.7029 + sqrt(4.7029^2 + 1) = 9.511
#                  f3 = 9.449e6 * sqrt(9.511) / (2 pi) = 4.638 MHz, peaking 0.765 dB
#   N = 20, 10 uA: wn = 6.682e6 rad/s, zeta = 0.9621, f3 = 2.577 MHz, peaking 1.326 dB
#   N = 10, 20 uA: wn = 1.3363e7 rad/s, zeta = 1.9243, f3 = 8.736 MHz, peaking 0.427 dB
KVCO_KNOWN = 3.0e9 / VDD
KNOWN = {
    (20, 16): (4.638e6, 0.765),
    (20, 8): (2.577e6, 1.326),
    (10, 16): (8.736e6, 0.427),
}


# ------------------------------------------------------------------------------
# Ring fit
# ------------------------------------------------------------------------------

def test_ring_fit_and_its_slope():
    # x = +0.2 at 0.49 V: 5 + 4 * 0.2 - 2 * 0.04 = 5.72 GHz, slope (4 - 0.8) / 0.7 GHz/V
    # x = -0.2 at 0.21 V: 5 - 0.8 - 0.08 = 4.12 GHz, slope (4 + 0.8) / 0.7 GHz/V
    params = one_band([5e9, 4e9, -2e9])
    assert linear.f_ring(params, 0, 0.49) == pytest.approx(5.72e9, rel=1e-12)
    assert linear.f_ring(params, "0", 0.21) == pytest.approx(4.12e9, rel=1e-12)
    assert linear.kvco(params, 0, 0.49) == pytest.approx(3.2e9 / VDD, rel=1e-12)
    assert linear.kvco(params, 0, 0.21) == pytest.approx(4.8e9 / VDD, rel=1e-12)


def test_operating_point_takes_the_rising_root():
    # 5.5 + x - 10 x^2 = 5 (GHz) has roots x = (1 +- sqrt(21)) / 20 = -0.1791 and +0.2791.
    # Only x = -0.1791 rises, at v = 0.7 * (0.5 - 0.1791) = 0.2246 V.
    params = one_band([5.5e9, 1e9, -10e9])
    vctrl = linear.operating_vctrl(params, 0, 20)
    assert vctrl == pytest.approx(VDD * (0.5 + (1 - math.sqrt(21)) / 20), rel=1e-9)
    assert vctrl == pytest.approx(0.2246, abs=1e-4)
    assert linear.f_ring(params, 0, vctrl) == pytest.approx(20 * FREF, rel=1e-12)


def test_cubic_fit_and_its_slope():
    # x = +0.2 at 0.49 V: 5 + 0.8 - 0.08 + 0.2 * 0.008 = 5.7216 GHz, slope (4 - 0.8 + 0.6 * 0.04) / 0.7 GHz/V
    params = one_band([5e9, 4e9, -2e9, 0.2e9])
    assert linear.f_ring(params, 0, 0.49) == pytest.approx(5.7216e9, rel=1e-12)
    assert linear.kvco(params, 0, 0.49) == pytest.approx(3.224e9 / VDD, rel=1e-12)
    assert linear.kvco(params, 0, 0.21) == pytest.approx(4.824e9 / VDD, rel=1e-12)


def test_operating_point_takes_the_lowest_rising_root_of_a_cubic():
    # 5 - 3 x + 80 x^3 = 5 (GHz) at x = 0 (falling) and x = +-sqrt(3 / 80) = +-0.19365 (rising).
    params = one_band([5e9, -3e9, 0.0, 80e9])
    vctrl = linear.operating_vctrl(params, 0, 20)
    assert vctrl == pytest.approx(VDD * (0.5 - math.sqrt(3 / 80)), rel=1e-9)
    assert linear.kvco(params, 0, vctrl) == pytest.approx(6e9 / VDD, rel=1e-9)


def test_operating_point_outside_the_fitted_range_fails():
    params = one_band([5e9, 4e9, -2e9], volts=(0.21, 0.35, 0.49))
    assert linear.operating_vctrl(params, 0, 20) == pytest.approx(0.35, rel=1e-12)
    with pytest.raises(ModelError):
        linear.operating_vctrl(params, 0, 10)


def test_operating_point_on_a_falling_curve_fails():
    with pytest.raises(ModelError):
        linear.operating_vctrl(one_band([5e9, -4e9, 0.0]), 0, 20)


# ------------------------------------------------------------------------------
# Gain counts and trim rule
# ------------------------------------------------------------------------------

def test_counts_drop_the_fraction():
    # f(0.21 V) = 5.15 - 0.85 = 4.30 GHz, 128 * 4.30 / 5.0 = 110.08 -> 110
    # f(0.49 V) = 5.15 + 0.85 = 6.00 GHz, 128 * 6.00 / 5.0 = 153.6  -> 153 (rounding would give 154)
    # At N = 10 the counts double before the floor: 220.16 -> 220 and 307.2 -> 307.
    params = one_band([5.15e9, 4.25e9, 0.0])
    assert linear.counts(params, 0, 20) == (110, 153)
    assert linear.counts(params, 0, 10) == (220, 307)


@pytest.mark.parametrize("c3, c7, code", [
    (108, 164, 14),     # 760 / 56 = 13.571
    (115, 161, 17),     # 760 / 46 = 16.522
    (100, 180, 10),     # 760 / 80 = 9.5
    (0, 304, 3),        # 760 / 304 = 2.5, half up where round() gives 2
    (100, 125, 30),     # 760 / 25 = 30.4, the largest code the rule gives
    (0, 1520, 1),       # 760 / 1520 = 0.5
])
def test_trim_code(c3, c7, code):
    assert linear.trim_code(c3, c7) == code


def test_out_of_reach_agrees_with_the_margin_at_the_lowest_channel():
    # C7 at N = 10 is floor(128 f / 2.5 GHz): 125 below 2.4609 GHz, and 9/8 * 125 = 140.6 < 140.8
    assert linear.out_of_reach(2.45e9, 250e6)
    assert not linear.out_of_reach(2.47e9, 250e6)
    assert not linear.out_of_reach(2 * 2.45e9, 250e6)
    assert linear.out_of_reach(2.47e9, 2 * 250e6)
    for c7 in range(100, 150):
        f_high = (c7 + 0.5) * 10 * 250e6 / linear.GAIN_CYCLES
        assert linear.out_of_reach(f_high, 250e6) == (not linear.keeps_margin(0, c7))


@pytest.mark.parametrize("f_high, fref", [(-2e9, 250e6), (2e9, 0.0), ("2e9", 250e6), (float("nan"), 250e6)])
def test_out_of_reach_rejects_bad_input(f_high, fref):
    with pytest.raises(ModelError):
        linear.out_of_reach(f_high, fref)


# Pairs one edge either way of (100, 141), D 39 to 43: 760 / 39 = 19.49, / 40 = 19, / 41 = 18.54 (19),
# / 42 = 18.10 and / 43 = 17.67 (18). Of (100, 125), D 23 to 27: D 25 gives 30.4 (30), 26 and 27 give
# 29.2 and 28.1, and D 24 and 23 give 32 and 33, outside the range.
@pytest.mark.parametrize("c3, c7, codes, failures", [
    (100, 141, {18: [(99, 141), (99, 142), (100, 142)],
                19: [(99, 140), (100, 140), (100, 141), (101, 140), (101, 141), (101, 142)]}, []),
    (100, 125, {28: [(99, 126)], 29: [(99, 125), (100, 126)], 30: [(99, 124), (100, 125), (101, 126)]},
     [(100, 124), (101, 124), (101, 125)]),
])
def test_codes_of_counts_one_edge_either_way(c3, c7, codes, failures):
    reads = [(c3 + d3, c7 + d7) for d3 in (-1, 0, 1) for d7 in (-1, 0, 1)]
    assert linear.read_codes(reads) == (codes, failures)
    assert linear.read_codes(reads[::-1]) == ({code: pairs[::-1] for code, pairs in codes.items()}, failures[::-1])


def test_codes_of_garbled_counts_fail():
    for reads in ([(100.5, 141)], [(100, "141")], [(100, None)]):
        with pytest.raises(ModelError):
            linear.read_codes(reads)


# Known fit at N = 20: 128 x 3.15 / 5 = 80.64 at 0.21 V and 128 x 4.35 / 5 = 111.36 at 0.49 V. A ladder
# level of 0.5 V in place of 0.49 V gives 128 x 4.3929 / 5 = 112.46, so C7 reads 110 to 113.
def test_gain_reads_at_the_nominal_and_the_ladder_levels():
    params = one_band([3.75e9, 3.0e9])
    assert linear.counts(params, 0, 20) == linear.ladder_counts(params, 0, 20) == (80, 111)
    assert linear.gain_reads(params, 0, 20) == [(c3, c7) for c3 in (79, 80, 81) for c7 in (110, 111, 112)]
    params["preset"]["levels_v"]["0.7"] = 0.5
    assert linear.ladder_counts(params, 0, 20) == (80, 112)
    assert linear.gain_reads(params, 0, 20) == [(c3, c7) for c3 in (79, 80, 81) for c7 in (110, 111, 112, 113)]
    params["preset"]["levels_v"]["0.3"] = 0.18
    assert linear.ladder_counts(params, 0, 20) == (77, 112)         # 3.0214 GHz, 77.35


def test_gain_reads_never_go_below_zero():
    # 128 x 0.02 / 5 = 0.512 at 0.21 V and 128 x 1.98 / 5 = 50.69 at 0.49 V
    params = one_band([1e9, 4.9e9])
    assert linear.gain_reads(params, 0, 20) == [(c3, c7) for c3 in (0, 1) for c7 in (49, 50, 51)]


@pytest.mark.parametrize("change", [
    lambda params: params["preset"]["levels_v"].pop("0.7"),
    lambda params: params["preset"]["levels_v"].update({"0.3": "0.21"}),
    lambda params: params["preset"]["levels_v"].update({"0.3": -0.21}),
    lambda params: params.pop("preset"),
])
def test_gain_reads_without_the_ladder_fail(change):
    params = one_band([3.75e9, 3.0e9])
    change(params)
    with pytest.raises(ModelError):
        linear.gain_reads(params, 0, 20)


@pytest.mark.parametrize("c3, c7", [
    (120, 120),         # D = 0
    (164, 108),         # counts swapped, D = -56
    (100, 124),         # 760 / 24 = 31.67 -> 32
    (0, 1521),          # 760 / 1521 = 0.4997 -> 0
    (108.5, 164),       # not a whole count
    ("108", 164),
])
def test_trim_code_failures(c3, c7):
    with pytest.raises(ModelError):
        linear.trim_code(c3, c7)


# ------------------------------------------------------------------------------
# Bands that can serve a channel
# ------------------------------------------------------------------------------

# Counts of the made-up bands at N = 16 (one count is 4 GHz / 128 = 31.25 MHz, and every
# frequency sits half a count above the whole count). E_low = C3 - D/8, E_high = C7 + D/8,
# and a band serves when E_high >= 140.8 and E_low <= 115.2.
#
#   band  C3   C7   D   E_low    E_high   serves
#   0     150  190  40  145      195      no, E_low high
#   1     121  161  40  116      166      no, E_low high by 0.8
#   2     118  158  40  113      163      yes
#   3     114  154  40  109      159      yes
#   4     100  140  40  95       145      yes
#   5     97   136  39  92.125   140.875  yes, E_high 0.075 above
#   6     96   134  38  91.25    138.75   no, E_high low
#   7     80   120  40  75       125      no, E_high low
#
# At N = 20 band 0 counts floor(150.5 * 0.8) = 120 and floor(190.5 * 0.8) = 152, so E_low = 116,
# and every slower band has E_high below 140.8: no band serves.

def test_bands_count_as_worked():
    params = case("bands")
    assert linear.counts(params, 0, 16) == (150, 190)
    assert linear.counts(params, 5, 16) == (97, 136)
    assert linear.counts(params, 6, 16) == (96, 134)
    assert linear.counts(params, 0, 20) == (120, 152)


def test_served_bands_at_n16():
    assert linear.served_bands(case("bands"), 16) == [2, 3, 4, 5]


def test_no_band_serves_n20():
    assert linear.served_bands(case("bands"), 20) == []


# ------------------------------------------------------------------------------
# Loop elements
# ------------------------------------------------------------------------------

def sloped(levels=(0.21, 0.35, 0.49), up=(24e-6, 20e-6, 14e-6), down=(22e-6, 20e-6, 16e-6)):
    """Known case with code 16 measured at three levels, code 8 at half its current."""
    params = case("known")
    params["pump"].update(codes=[8, 16], levels_v=list(levels), up_a=[[a / 2, a] for a in up],
                          dn_a=[[a / 2, a] for a in down])
    return params


# Means of up and down at code 16: 23 uA at 0.21 V, 20 uA at 0.35 V and 15 uA at 0.49 V. Halfway up
# the first interval (0.28 V) gives (22 + 21) / 2 = 21.5 uA, three quarters up the second (0.455 V)
# gives (15.5 + 17) / 2 = 16.25 uA.
SLOPED = [(0.21, 23e-6), (0.28, 21.5e-6), (0.35, 20e-6), (0.455, 16.25e-6), (0.49, 15e-6)]


@pytest.mark.parametrize("vctrl, current", SLOPED)
def test_pump_current_is_the_mean_of_up_and_down_between_levels(vctrl, current):
    assert linear.pump_current(sloped(), 16, vctrl) == pytest.approx(current, rel=1e-12)
    assert linear.pump_current(sloped(), 8, vctrl) == pytest.approx(current / 2, rel=1e-12)


@pytest.mark.parametrize("vctrl, current", SLOPED)
def test_pump_levels_in_falling_order_give_the_same_current(vctrl, current):
    params = sloped((0.49, 0.35, 0.21), (14e-6, 20e-6, 24e-6), (16e-6, 20e-6, 22e-6))
    assert linear.pump_current(params, 16, vctrl) == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("vctrl", [0.2099, 0.4901, 0.0, 0.7])
def test_pump_current_outside_the_measured_span_fails(vctrl):
    with pytest.raises(ModelError, match="outside"):
        linear.pump_current(sloped(), 16, vctrl)


def test_loop_locked_outside_the_pump_span_fails():
    # N = 20 locks at 0.6417 V, above the last level at 0.49 V
    with pytest.raises(ModelError, match="outside"):
        linear.bandwidth_peaking(sloped(), 20, 0, 16)


def test_pump_current_needs_a_vctrl_and_a_measured_code():
    with pytest.raises(TypeError):
        linear.pump_current(sloped(), 16)
    with pytest.raises(ModelError):
        linear.pump_current(sloped(), 16, None)
    with pytest.raises(ModelError):
        linear.pump_current(sloped(), 12, 0.35)


@pytest.mark.parametrize("key, value", [
    ("levels_v", None), ("up_a", None),
    ("levels_v", [0.35]),
    ("levels_v", [0.21, 0.35, 0.35]),
    ("levels_v", [0.21, "0.35", 0.49]),
    ("levels_v", [0.21, 0.49]),
    ("up_a", [12e-6, 24e-6]),
    ("up_a", [[12e-6, 24e-6], [10e-6, 20e-6], [7e-6]]),
    ("dn_a", [[11e-6, 22e-6], [10e-6, -20e-6], [8e-6, 16e-6]]),
    ("dn_a", [[11e-6, 22e-6], [10e-6, float("nan")], [8e-6, 16e-6]]),
    ("codes", [8, 8]),
    ("codes", [8, 16.5]),
])
def test_missing_or_garbled_pump_table_fails(key, value):
    params = sloped()
    if value is None:
        del params["pump"][key]
    else:
        params["pump"][key] = value
    with pytest.raises(ModelError):
        linear.pump_current(params, 16, 0.35)


def test_loop_takes_the_pump_current_at_the_locked_vctrl():
    # f = 3.75 GHz + 3.0 GHz x locks N = 20 at x = 5/12 (0.6417 V) and N = 10 at x = -5/12 (0.0583 V).
    # Code 16 falls from 30 uA at 0 V to 10 uA at 0.7 V, so it gives 11.667 uA and 28.333 uA there,
    # where 0.5 vdd would give 20 uA.
    params = sloped((0.0, 0.7), (31e-6, 11e-6), (29e-6, 9e-6))
    for n, vctrl, icp in ((20, 0.7 * 11 / 12, 35e-6 / 3), (10, 0.7 / 12, 85e-6 / 3)):
        assert linear.operating_vctrl(params, 0, n) == pytest.approx(vctrl, rel=1e-9)
        assert linear.pump_current(params, 16, vctrl) == pytest.approx(icp, rel=1e-9)
        expected = second_order(icp, KVCO_KNOWN, n, 6e3, 48e-12)
        assert linear.bandwidth_peaking(params, n, 0, 16) == pytest.approx(expected, rel=0.005, abs=0.005)
        g = linear.open_loop(params, 1e6, n, 0, 16)
        assert abs(g) == pytest.approx(abs(linear.open_loop(case("known"), 1e6, n, 0, 16)) * icp / 20e-6, rel=1e-9)


def test_filter_zero_has_a_positive_sign():
    # With C2 = 0 and w R C1 = 1: Z = (1 + j) / (j w C1) = R (1 - j).
    # A zero written as (1 - s R C1) would give R (-1 - j).
    params = case("known")
    f_zero = 1 / (2 * math.pi * 6e3 * 48e-12)
    z = linear.filter_impedance(params, f_zero)
    assert z.real == pytest.approx(6e3, rel=1e-9)
    assert z.imag == pytest.approx(-6e3, rel=1e-9)


@pytest.mark.parametrize("f_hz", [200e3, 5e6, 400e6])
def test_filter_matches_series_rc_across_shunt_c(f_hz):
    params = case("plan")
    s = 2j * math.pi * f_hz
    series = 6e3 + 1 / (s * 48e-12)
    shunt = 1 / (s * 1.2e-12)
    expected = series * shunt / (series + shunt)
    assert linear.filter_impedance(params, f_hz) == pytest.approx(expected, rel=1e-9)


def test_open_loop_by_hand():
    # At w R C1 = 1 with C2 = 0: G = Icp Kvco R (1 - j) / (j w N) = -Icp Kvco R (1 + j) / (w N)
    params = case("known")
    w = 1 / (6e3 * 48e-12)
    g = linear.open_loop(params, w / (2 * math.pi), 20, 0, 16)
    expected = -20e-6 * KVCO_KNOWN * 6e3 * (1 + 1j) / (w * 20)
    assert g == pytest.approx(expected, rel=1e-9)


def test_delay_lags_by_the_sum_of_reset_and_divider():
    params = case("known")
    delayed = copy.deepcopy(params)
    delayed["pfd"]["reset_s"] = 40e-12
    delayed["div"]["delay_s"] = 60e-12
    f_hz = 10e6
    ratio = linear.open_loop(delayed, f_hz, 20, 0, 16) / linear.open_loop(params, f_hz, 20, 0, 16)
    assert abs(ratio) == pytest.approx(1, rel=1e-12)
    assert math.atan2(ratio.imag, ratio.real) == pytest.approx(-2 * math.pi * f_hz * 100e-12, rel=1e-9)


def test_closed_loop_is_g_over_one_plus_g():
    params = case("plan")
    g = linear.open_loop(params, 7e6, 20, 12, 16)
    assert linear.closed_loop(params, 7e6, 20, 12, 16) == pytest.approx(g / (1 + g), rel=1e-12)
    assert linear.closed_loop(params, 1e3, 20, 12, 16) == pytest.approx(1, abs=1e-4)


# ------------------------------------------------------------------------------
# Bandwidth and peaking against the second-order loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n, code", sorted(KNOWN))
def test_bandwidth_and_peaking_in_closed_form(n, code):
    icp = linear.pump_current(case("known"), code, 0.35)
    bandwidth, peaking = second_order(icp, KVCO_KNOWN, n, 6e3, 48e-12)
    assert (bandwidth, peaking) == pytest.approx(KNOWN[(n, code)], rel=1e-3)

    found_bandwidth, found_peaking = linear.bandwidth_peaking(case("known"), n, 0, code)
    assert found_bandwidth == pytest.approx(bandwidth, rel=0.005)
    assert found_peaking == pytest.approx(peaking, abs=0.005)


def test_half_current_and_half_ratio_move_the_bandwidth_as_predicted():
    # 4.638 MHz at 20 uA and N = 20. Half the current gives 2.577 MHz (x 0.556), half the ratio
    # gives 8.736 MHz (x 1.884). A factor of 2 dropped in Icp or N lands on the wrong one.
    params = case("known")
    nominal, _ = linear.bandwidth_peaking(params, 20, 0, 16)
    half_current, _ = linear.bandwidth_peaking(params, 20, 0, 8)
    half_ratio, _ = linear.bandwidth_peaking(params, 10, 0, 16)
    assert half_current / nominal == pytest.approx(2.577 / 4.638, rel=0.005)
    assert half_ratio / nominal == pytest.approx(8.736 / 4.638, rel=0.005)


def test_unstable_loop_fails():
    # |G| = 1 where w^2 = (K^2 T^2 + sqrt(K^4 T^4 + 4 K^2)) / 2 with K = wn^2 = 8.929e13 and T = R C1,
    # so w = 2.594e7 rad/s (4.13 MHz), and the margin is atan(w T) = 82.4 degrees without delay.
    # 80 ns of delay takes 2.594e7 * 80e-9 rad = 119 degrees there.
    params = case("known")
    params["pfd"]["reset_s"] = 80e-9
    with pytest.raises(ModelError):
        linear.bandwidth_peaking(params, 20, 0, 16)


# ------------------------------------------------------------------------------
# Case of the plan
# ------------------------------------------------------------------------------

def test_plan_case():
    # Kvco = 4.06e9 / 0.7 = 5.8 GHz/V at N = 20 (Kvco/N = 290 MHz/V), R = 6 kohm, C1 = 48 pF,
    # C2 = 1.2 pF, no loop delay. Counts floor(128 * 4.188 / 5) = 107 and floor(128 * 5.812 / 5) = 148,
    # D = 41, and the rule gives round(760 / 41 = 18.54) = 19. The plan's loop runs code 16 at 20 uA,
    # for which the model gives 7.477 MHz and 0.693 dB, where the plan gives near 8 MHz and near
    # 1 dB. The same loop with C2 = 0 gives 6.087 MHz in closed form.
    params = case("plan")
    c3, c7 = linear.counts(params, 12, 20)
    assert (c3, c7) == (107, 148)
    assert linear.trim_code(c3, c7) == 19
    assert linear.kvco(params, 12, linear.operating_vctrl(params, 12, 20)) / 20 == pytest.approx(290e6, rel=1e-9)

    bandwidth, peaking = linear.bandwidth_peaking(params, 20, 12, 16)
    assert bandwidth == pytest.approx(7.477e6, rel=1e-3)
    assert peaking == pytest.approx(0.693, abs=0.002)


# ------------------------------------------------------------------------------
# Sweep over channels and bands
# ------------------------------------------------------------------------------

def family(bands=range(32)):
    """Bands at 12 GHz * 0.93^b with Kvco = 0.8 f / vdd, and a pump of 1.25 uA a code."""
    params = case("known")
    params["ring"]["fit"], params["ring"]["points"] = {}, {}
    for band in bands:
        middle = 12e9 * 0.93 ** band
        params["ring"]["fit"][str(band)] = [middle, 0.8 * middle, 0.0]
        params["ring"]["points"][str(band)] = [[v, 0.0] for v in (0.21, 0.35, 0.49)]
    codes = list(range(1, 32))
    params["pump"].update(codes=codes, levels_v=[0.21, 0.49], up_a=[[1.3e-6 * c for c in codes]] * 2,
                          dn_a=[[1.2e-6 * c for c in codes]] * 2)
    params["pfd"]["reset_s"] = 40e-12
    params["div"]["delay_s"] = 60e-12
    params["filter"]["c2_f"] = 1.2e-12
    return params


def test_sweep_covers_every_channel_in_every_serving_band_at_every_code():
    params = family()
    rows = linear.sweep(params)
    expected = [(n, band, code) for n in range(10, 21) for band in linear.served_bands(params, n)
                for code in linear.read_codes(linear.gain_reads(params, band, n))[0]]
    assert [(row["n"], row["band"], row["code"]) for row in rows] == expected
    assert all(len(linear.served_bands(params, n)) >= 2 for n in range(10, 21))
    assert len(rows) > len({(row["n"], row["band"]) for row in rows})

    for row in rows:
        assert (row["c3"], row["c7"]) == linear.counts(params, row["band"], row["n"])
        assert (row["ladder_c3"], row["ladder_c7"]) == (row["c3"], row["c7"])
        reads = [tuple(int(count) for count in pair.split("/")) for pair in row["reads"].split()]
        assert reads and all(abs(c3 - row["c3"]) <= 1 and abs(c7 - row["c7"]) <= 1 for c3, c7 in reads)
        assert all(linear.trim_code(c3, c7) == row["code"] for c3, c7 in reads)
        assert linear.f_ring(params, row["band"], row["vctrl"]) == pytest.approx(row["n"] * FREF, rel=1e-9)
        assert row["icp"] == pytest.approx(1.25e-6 * row["code"], rel=1e-12)
        assert (row["bw_hz"], row["peaking_db"]) == linear.bandwidth_peaking(params, row["n"], row["band"], row["code"])


def test_sweep_fails_on_a_channel_without_a_band():
    # bands 0..14 reach down to 12 * 0.93^14 = 4.6 GHz in the middle, so N = 10 has none
    with pytest.raises(ModelError, match="N = 10"):
        linear.sweep(family(range(15)))


def test_sweep_fails_where_the_trim_fails():
    # At N = 10 band 12 counts floor(128 * 2 / 2.5) = 102 and floor(128 * 58 / 2.5) = 2969, so it
    # serves, and 760 / 2867 rounds to code 0.
    params = family()
    params["ring"]["fit"]["12"] = [30e9, 140e9, 0.0]
    assert 12 in linear.served_bands(params, 10)
    with pytest.raises(ModelError, match="band 12"):
        linear.sweep(params)


def test_sweep_keeps_apart_the_counts_that_fail_the_trim_rule(monkeypatch):
    # At N = 20 the band reads floor(115.5) = 115 and floor(140.5) = 140: E_low = 111.875 and
    # E_high = 143.125 keep the margin, and D = 25 gives code 30. D = 24 (C7 - 1, and C3 + 1) and
    # D = 23 give 32 and 33 and fail, D = 26 and 27 give 29 and 28.
    monkeypatch.setattr(linear, "CHANNELS", range(20, 21))
    params = family([])
    params["ring"]["fit"]["0"] = [5e9, 25 * 39.0625e6 / 0.4, 0.0]
    params["ring"]["points"]["0"] = [[v, 0.0] for v in (0.21, 0.35, 0.49)]
    failures = []
    rows = linear.sweep(params, failures=failures)
    assert [(row["band"], row["c3"], row["c7"], row["code"]) for row in rows] == [
        (0, 115, 140, 28), (0, 115, 140, 29), (0, 115, 140, 30)]
    assert [row["reads"] for row in rows] == ["114/141", "114/140 115/141", "114/139 115/140 116/141"]
    assert failures == [(20, 0, 115, 139), (20, 0, 116, 139), (20, 0, 116, 140)]


def test_sweep_takes_the_codes_of_the_ladder_levels(monkeypatch):
    # The band of the case above, with the ladder's 0.7 vdd level at 0.51016 V: 5 + 0.2288 x 2.4414 GHz
    # = 5.5586 GHz counts 142.30, so C7 also reads 141 to 143. D = 28 and 29 give 27.1 and 26.2.
    monkeypatch.setattr(linear, "CHANNELS", range(20, 21))
    params = family([])
    params["ring"]["fit"]["0"] = [5e9, 25 * 39.0625e6 / 0.4, 0.0]
    params["ring"]["points"]["0"] = [[v, 0.0] for v in (0.21, 0.35, 0.49)]
    params["preset"]["levels_v"]["0.7"] = 0.51016
    rows = linear.sweep(params)
    assert [row["code"] for row in rows] == [26, 27, 28, 29, 30]
    assert {(row["c3"], row["c7"], row["ladder_c3"], row["ladder_c7"]) for row in rows} == {(115, 140, 115, 142)}
    assert [row["reads"] for row in rows[:2]] == ["114/143", "114/142 115/143"]


def test_sweep_takes_the_bands_it_is_given():
    params = family()
    rows = linear.sweep(params, lambda n: linear.served_bands(params, n)[:1])
    assert sorted({(row["n"], row["band"]) for row in rows}) == [
        (n, linear.served_bands(params, n)[0]) for n in range(10, 21)]


def test_every_copy_of_the_trim_constant_agrees():
    root = pathlib.Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "benches"))
    import loop
    import pump

    rtl = re.findall(r"parameter\s+int\s+TRIM_K\s*=\s*(\d+)", (root / "rtl" / "pump_trim.sv").read_text())
    overrides = [path.name for path in (root / "rtl").glob("*.sv")
                 if path.name != "pump_trim.sv" and "TRIM_K" in path.read_text()]
    rule = (root / "doc" / "logic.md").read_text().split("## 3. Trim rule")[1].split("\n## ")[0]
    documented = re.findall(r"code = round\(K / D\),\s+K = (\d+)", rule)
    assert len(rtl) == 1 and len(documented) == 1 and overrides == []
    assert linear.TRIM_K == pump.TRIM_K == loop.TRIM_K == int(rtl[0]) == int(documented[0]) == 760


# ------------------------------------------------------------------------------
# Summary of the worst
# ------------------------------------------------------------------------------

# The same channel and band at three codes, so the worst is told apart by its code alone.
ROWS = [
    {"n": 10, "band": 21, "code": 15, "bw_hz": 7.2e6, "peaking_db": 0.71},
    {"n": 14, "band": 18, "code": 17, "bw_hz": 9.8e6, "peaking_db": 0.64},
    {"n": 18, "band": 13, "code": 16, "bw_hz": 6.3e6, "peaking_db": 0.88},
    {"n": 18, "band": 13, "code": 15, "bw_hz": 6.1e6, "peaking_db": 0.93},
    {"n": 18, "band": 13, "code": 17, "bw_hz": 6.6e6, "peaking_db": 0.81},
    {"n": 20, "band": 11, "code": 18, "bw_hz": 8.4e6, "peaking_db": 0.52},
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_summary_picks_the_worst_in_either_order(rows):
    worst = linear.summary(rows)
    assert worst["bw_min_mhz"] == pytest.approx(6.1)
    assert (worst["bw_min_n"], worst["bw_min_band"], worst["bw_min_code"]) == (18, 13, 15)
    assert worst["bw_max_mhz"] == pytest.approx(9.8)
    assert (worst["bw_max_n"], worst["bw_max_band"], worst["bw_max_code"]) == (14, 18, 17)
    assert worst["peaking_db"] == pytest.approx(0.93)
    assert (worst["peaking_n"], worst["peaking_band"], worst["peaking_code"]) == (18, 13, 15)


@pytest.mark.parametrize("rows", [
    [],
    [{"n": 10, "band": 3, "code": 16, "bw_hz": 7e6}],
    [{"n": 10, "band": 3, "bw_hz": 7e6, "peaking_db": 0.5}],
    [{"n": 10, "band": 3, "code": 16, "bw_hz": "7 MHz", "peaking_db": 0.5}],
])
def test_summary_of_bad_rows_fails(rows):
    with pytest.raises(ModelError):
        linear.summary(rows)


# ------------------------------------------------------------------------------
# Missing and garbled parameters
# ------------------------------------------------------------------------------

def without(params, *path):
    params = copy.deepcopy(params)
    table = params
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    return params


def replaced(params, value, *path):
    params = copy.deepcopy(params)
    table = params
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value
    return params


@pytest.mark.parametrize("path", [
    ("vdd",), ("fref",), ("pfd",), ("div", "delay_s"), ("filter", "r_ohm"), ("filter", "c2_f"),
    ("pump", "dn_a"), ("pump", "levels_v"), ("ring", "fit", "0"), ("ring", "points", "0"),
])
def test_missing_parameter_fails(path):
    with pytest.raises(ModelError):
        linear.bandwidth_peaking(without(case("known"), *path), 20, 0, 16)


def test_garbled_case_fails():
    with pytest.raises(ModelError):
        linear.bandwidth_peaking(case("garbled"), 20, 0, 16)


@pytest.mark.parametrize("value, path", [
    (-1.2e-12, ("filter", "c2_f")),
    (-48e-12, ("filter", "c1_f")),
    (float("nan"), ("filter", "r_ohm")),
    (True, ("vdd",)),
    ([], ("ring", "fit", "0")),
    ([3.75e9, 3.0e9, 0.0, 0.0, 0.0, 0.0, 0.0], ("ring", "fit", "0")),
    ([3.75e9, "3.0e9", 0.0], ("ring", "fit", "0")),
    ([3.75e9, 3.0e9, None], ("ring", "fit", "0")),
    ({"c0": 3.75e9}, ("ring", "fit", "0")),
    ([10.5e-6], ("pump", "up_a")),
    (-10e-12, ("pfd", "reset_s")),
])
def test_bad_parameter_fails(value, path):
    with pytest.raises(ModelError):
        linear.bandwidth_peaking(replaced(case("known"), value, *path), 20, 0, 16)


def test_empty_fit_fails():
    params = replaced(case("known"), {}, "ring", "fit")
    with pytest.raises(ModelError):
        linear.served_bands(params, 20)
    with pytest.raises(ModelError):
        linear.sweep(params)
