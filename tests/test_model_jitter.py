# ------------------------------------------------------------------------------
# test_model_jitter.py  known answers for the jitter budget estimate
# ------------------------------------------------------------------------------
import copy
import json
import math
import os
import pathlib
import stat
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import cueva_model  # noqa: E402
import jitter  # noqa: E402
import linear  # noqa: E402
from jitter import JitterError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12
FC = 1e-15
BAND = jitter.BAND_HZ


def flat(level_dbc, points=2):
    offsets = jitter.grid(per_decade=points) if points > 2 else list(BAND)
    return offsets, [level_dbc] * len(offsets)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_spectrum_gives_the_hand_figure():
    # -100 dBc/Hz from 100 kHz to 100 MHz: sqrt(2 * 1e-10 * 99.9e6) / (2 pi 5e9) = 4.4994 ps
    for points in (2, 20):
        offsets, levels = flat(-100.0, points)
        assert jitter.rms_jitter(offsets, levels, 5e9) == pytest.approx(4.49936e-12, rel=1e-5, abs=0)


def test_falling_spectrum_gives_the_hand_figure():
    # 1e-8 (1 MHz / f)^2: area 1e4 (1/1e5 - 1/1e8) = 0.0999, so sqrt(0.1998) / (2 pi 5e9) = 14.228 ps
    offsets = jitter.grid()
    levels = [10 * math.log10(1e-8 * (1e6 / f) ** 2) for f in offsets]
    assert jitter.rms_jitter(offsets, levels, 5e9) == pytest.approx(14.2282e-12, rel=1e-4, abs=0)
    assert jitter.rms_jitter(list(BAND), [levels[0], levels[-1]], 5e9) == pytest.approx(14.2282e-12, rel=1e-4, abs=0)


def test_carrier_frequency_scales_the_jitter():
    offsets, levels = flat(-100.0)
    at_5 = jitter.rms_jitter(offsets, levels, 5e9)
    assert jitter.rms_jitter(offsets, levels, 2.5e9) == pytest.approx(2 * at_5, rel=1e-9, abs=0)
    assert jitter.rms_jitter(offsets, levels, 10e9) == pytest.approx(at_5 / 2, rel=1e-9, abs=0)


def test_one_over_f_segment_is_exact():
    # 1e-9 (1 MHz / f) over one decade: 1e-3 ln 10
    assert jitter.integrate([1e6, 1e7], [1e-9, 1e-10]) == pytest.approx(1e-3 * math.log(10), rel=1e-12, abs=0)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(JitterError):
        jitter.rms_jitter([1e6, 1e8], [-100.0, -100.0], 5e9)
    with pytest.raises(JitterError):
        jitter.rms_jitter([1e5, 1e7], [-100.0, -100.0], 5e9)


def test_bad_spectra_fail():
    with pytest.raises(JitterError):
        jitter.integrate([1e5, 1e6], [1e-10, 0.0])
    with pytest.raises(JitterError):
        jitter.integrate([1e6, 1e5], [1e-10, 1e-10])
    with pytest.raises(JitterError):
        jitter.integrate([1e5, 1e6], [1e-10, float("nan")])
    with pytest.raises(JitterError):
        jitter.rms_jitter(*flat(-100.0), 0.0)


def test_log_interpolation_follows_a_power_law_and_does_not_extrapolate():
    values = jitter.log_interpolate([1e5, 1e8], [1e-6, 1e-12], [1e6, 1e7])
    assert values == pytest.approx([1e-8, 1e-10], rel=1e-9, abs=0)
    with pytest.raises(JitterError):
        jitter.log_interpolate([1e5, 1e8], [1e-6, 1e-12], [1e9])


# ------------------------------------------------------------------------------
# Sums, shares and the largest source
# ------------------------------------------------------------------------------

def test_shares_and_dominant_source_in_both_orders():
    first = {"ring": 1.0, "bias": 3.0}
    second = {"bias": 3.0, "ring": 1.0}
    for variances in (first, second):
        assert jitter.shares(variances) == pytest.approx({"ring": 25.0, "bias": 75.0})
        assert jitter.dominant(variances) == "bias"
    assert jitter.dominant({"ring": 3.0, "bias": 1.0}) == "ring"
    with pytest.raises(JitterError):
        jitter.shares({"ring": 0.0})


def test_relative_sign_follows_the_largest_product_in_both_orders():
    assert jitter.relative_signs({"pair": [1e-25, -5e-24]}) == {"pair": -1.0}
    assert jitter.relative_signs({"pair": [-5e-24, 1e-25]}) == {"pair": -1.0}
    assert jitter.relative_signs({"tail": [5e-24, -1e-25]}) == {"tail": 1.0}
    assert jitter.relative_signs({"load": [0.0, 0.0]}) == {"load": 1.0}


# ------------------------------------------------------------------------------
# Kicks and impulse sensitivity
# ------------------------------------------------------------------------------

def test_kick_plan_combs_cover_the_cycle_and_repeat_with_twice_the_charge():
    period = 200 * PS
    kicks = jitter.kick_plan(1e-9, period)
    assert len(kicks) == 40
    cycles = [(centre - 1e-9) / period for centre, _, _ in kicks]
    assert all(3.75 - 1e-9 <= b - a < 4.75 for a, b in zip(cycles, cycles[1:]))
    phases = [cycle % 1 for cycle in cycles]
    assert phases[:4] == pytest.approx([0.0, 0.125, 0.25, 0.375], abs=1e-9)
    small = sorted(phase for phase, (_, charge, _) in zip(phases, kicks) if charge == jitter.KICK_CHARGE)
    assert len(small) == 32
    assert max(b - a for a, b in zip(small, small[1:])) == pytest.approx(1 / 32, abs=1e-6)
    large = [phase for phase, (_, charge, _) in zip(phases, kicks) if charge == 2 * jitter.KICK_CHARGE]
    assert large == pytest.approx([0.0, 0.5, 1 / 32, 0.5 + 1 / 32, 2 / 32, 0.5 + 2 / 32, 3 / 32, 0.5 + 3 / 32],
                                  abs=1e-6)


def test_settled_period_extrapolates_a_geometric_decay():
    # 200 ps approached as 0.1, 0.05, 0.025 ps above it: the limit is 200 ps
    periods = [200.1 * PS, 200.05 * PS, 200.025 * PS]
    assert jitter.settled_period(periods) == pytest.approx(200 * PS, rel=1e-9, abs=0)
    assert jitter.settled_period([199.9 * PS, 199.95 * PS, 199.975 * PS]) == pytest.approx(200 * PS, rel=1e-9, abs=0)


def test_settled_period_keeps_the_last_window_when_not_settling():
    for periods in ([200.0, 200.1, 200.0], [200.0, 200.1, 200.2], [200.0, 200.0, 200.1]):
        assert jitter.settled_period([value * PS for value in periods]) == periods[-1] * PS
    with pytest.raises(JitterError):
        jitter.settled_period([200 * PS, 0.0, 200 * PS])


def synthetic_edges(kicks, steps, period, drift, stop):
    """Rising and falling zero crossings of a ring whose phase steps at each kick."""
    rising, falling = [], []
    k = 0
    while True:
        base = k * period + drift * k * k
        if base > stop:
            break
        half = (k + 0.5) * period + drift * (k + 0.5) ** 2 + 1 * PS
        for time, store in ((base, rising), (half, falling)):
            store.append(time + sum(step for (centre, _, _), step in zip(kicks, steps) if centre < time))
        k += 1
    return rising, falling


def test_kick_shifts_recover_known_steps_under_drift_and_a_glitch():
    period = 200 * PS
    kicks = jitter.kick_plan(2e-9, period, combs=1)
    steps = [(k - 4.5) * 0.3 * PS for k in range(len(kicks))]
    rising, falling = synthetic_edges(kicks, steps, period, 2e-3 * PS, kicks[-1][0] + 6 * period)

    # a glitch pair just after the first crossing that follows kick 3
    crossing = min(edge for edge in rising + falling if edge > kicks[3][0])
    if crossing in rising:
        extra_rise, extra_fall = crossing + 0.7 * PS, crossing + 0.2 * PS
    else:
        extra_rise, extra_fall = crossing + 0.2 * PS, crossing + 0.7 * PS
    rising, falling = sorted(rising + [extra_rise]), sorted(falling + [extra_fall])

    shifts = jitter.kick_shifts(rising, falling, kicks, period)
    assert [shift[1] for shift in shifts] == pytest.approx(steps, abs=1e-4 * PS)
    assert all(shift[3] < 1e-4 * PS for shift in shifts)
    phases = [shift[0] for shift in shifts]
    assert phases[:6] == pytest.approx([0.0, 0.125, 0.25, 0.375, 0.5, 0.0], abs=0.02)


def test_kick_too_near_the_end_fails():
    period = 200 * PS
    kicks = jitter.kick_plan(2e-9, period, combs=1)
    rising, falling = synthetic_edges(kicks, [0.0] * len(kicks), period, 0.0, kicks[-1][0] + 2 * period)
    with pytest.raises(JitterError):
        jitter.kick_shifts(rising, falling, kicks, period)


def test_sensitivity_sign_and_scale():
    # a later edge is a phase lag: -2 pi (1 ps / 200 ps) / 1 fC
    (_, late), = jitter.sensitivities([(0.3, 1 * PS, 200 * PS, 0.0)], [1 * FC])
    assert late == pytest.approx(-math.pi * 1e13, rel=1e-12, abs=0)
    (_, early), = jitter.sensitivities([(0.3, -1 * PS, 200 * PS, 0.0)], [2 * FC])
    assert early == pytest.approx(math.pi * 1e13 / 2, rel=1e-12, abs=0)


def test_isf_statistics_from_a_synthetic_kick_table():
    # s(x) = 1e14 sin(2 pi x) - 2e13 rad/C, read back from the shifts it would cause
    period, charge = 200 * PS, 0.5 * FC
    phases = [k / 32 for k in range(32)]
    table = []
    for phase in phases:
        value = 1e14 * math.sin(2 * math.pi * phase) - 2e13
        table.append((phase, -value * charge * period / (2 * math.pi), period, 0.0))
    samples = jitter.sensitivities(table, [charge] * len(table))
    rms, mean = jitter.isf_statistics(samples)
    assert mean == pytest.approx(-2e13, rel=1e-9, abs=0)
    assert rms == pytest.approx(math.sqrt(1e28 / 2 + 4e26), rel=3e-3, abs=0)
    for phase in (0.001, 0.5, 0.999):
        assert jitter.periodic_value(samples, phase) == pytest.approx(
            1e14 * math.sin(2 * math.pi * phase) - 2e13, abs=2e11)


def test_linearity_compares_each_large_kick_with_the_small_curve():
    small = [(k / 32, math.sin(2 * math.pi * k / 32)) for k in range(32)]
    rms, _ = jitter.isf_statistics(small)
    for scale, expected in ((1.0, 0.0), (1.2, 0.2 / rms), (0.8, 0.2 / rms)):
        large = [(0.25, scale), (0.75, -scale)]
        charges = [1.0] * len(small) + [2.0] * len(large)
        kept, figure = jitter.linearity(small + large, charges)
        assert kept == small
        assert figure == pytest.approx(expected, abs=1e-9)
    with pytest.raises(JitterError):
        jitter.linearity(small, [1.0] * len(small))


def test_widest_gap_includes_the_wrap_in_both_orders():
    samples = [(0.1, 1.0), (0.5, 2.0), (0.6, 3.0)]
    assert jitter.widest_gap(samples) == pytest.approx(0.5)
    assert jitter.widest_gap(list(reversed(samples))) == pytest.approx(0.5)
    assert jitter.widest_gap([(0.1, 1.0), (0.2, 2.0), (0.7, 3.0)]) == pytest.approx(0.5)


def test_samples_sharing_a_phase_fail():
    with pytest.raises(JitterError):
        jitter.isf_statistics([(0.1, 1.0), (0.1, 2.0), (0.5, 0.0)])


# ------------------------------------------------------------------------------
# Held cell: weighted device noise
# ------------------------------------------------------------------------------

def held_point(transfers, white, flicker):
    """{output: {device: (total, flicker)}} at [low frequency, top] for outputs p, n and their sum."""
    point = {}
    for output in "pns":
        point[output] = {}
        for device, (into_p, into_n) in transfers.items():
            gain = {"p": abs(into_p), "n": abs(into_n), "s": abs(into_p + into_n)}[output]
            point[output][device] = ([gain * math.hypot(white, flicker), gain * white], [gain * flicker, 0.0])
    return point


def test_common_mode_device_cancels_and_differential_device_adds():
    # tail: -0.5 into each output; pair: +0.3 into outp, -0.7 into outn
    transfers = {"tail": (-0.5, -0.5), "pair": (0.3, -0.7)}
    points = [held_point(transfers, 1e-12, 2e-12)] * 2
    weights = [(1e14, -1e14)] * 2
    white, flicker = jitter.cell_terms(weights, points)
    assert white == pytest.approx((1e14 * 1e-12) ** 2, rel=1e-9, abs=0)
    assert flicker == pytest.approx([(1e14 * 2e-12) ** 2, 0.0], rel=1e-9, abs=1e-12)


def test_flicker_follows_the_mean_and_white_the_mean_square():
    # one device into outp only, weight +1e14 at one point and -1e14 at the other
    points = [held_point({"load": (1.0, 0.0)}, 1e-12, 2e-12)] * 2
    white, flicker = jitter.cell_terms([(1e14, 0.0), (-1e14, 0.0)], points)
    assert white == pytest.approx(1e4, rel=1e-9, abs=0)
    assert flicker[0] == pytest.approx(0.0, abs=1e-9)


def test_points_listing_other_devices_fail():
    first = held_point({"load": (1.0, 0.0)}, 1e-12, 0.0)
    second = held_point({"other": (1.0, 0.0)}, 1e-12, 0.0)
    with pytest.raises(JitterError):
        jitter.cell_terms([(1.0, 0.0)] * 2, [first, second])


# ------------------------------------------------------------------------------
# ngspice output files
# ------------------------------------------------------------------------------

# The .noise case holds two devices, each with its flicker part and a white part of 5e-24 V^2/Hz.
NOISE_VARIABLES = [
    ("frequency", "frequency grid=3"), ("inoise_spectrum", "voltage-density"),
    ("onoise_n.x1.m1", "voltage-density"), ("onoise_n.x1.m1_1overf", "voltage-density"),
    ("onoise_n.x1.m1_id", "voltage-density"), ("onoise_n.x1.m2", "voltage-density"),
    ("onoise_n.x1.m2_1overf", "voltage-density"), ("onoise_n.x1.m2_id", "voltage-density"),
    ("onoise_spectrum", "voltage-density"),
]
NOISE_POINTS = [
    ["1.000000000000000e+05", "1.000000000000000e-08", "3.000000000000000e-12", "2.000000000000000e-12",
     "2.236067977499790e-12", "4.000000000000000e-12", "0.000000000000000e+00", "4.000000000000000e-12",
     "5.000000000000000e-12"],
    ["1.000000000000000e+06", "1.000000000000000e-08", "2.323790007724450e-12", "6.324555320336758e-13",
     "2.236067977499790e-12", "4.000000000000000e-12", "0.000000000000000e+00", "4.000000000000000e-12",
     "4.626013402488151e-12"],
]
AC_VARIABLES = [("frequency", "frequency"), ("i(vop)", "current"), ("i(von)", "current")]
AC_POINTS = [["1.000000000000000e+03,0.000000000000000e+00", "-1.700000000000000e-04,1.0e-12",
              "-2.350000000000000e-03,2.0e-11"]]


def raw_text(plot, flags, variables, points, announced=None):
    """An ASCII raw file as ngspice writes it, announcing `announced` points (all by default)."""
    lines = ["Title: * model_jitter case", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plot}",
             f"Flags: {flags}", f"No. Variables: {len(variables)}",
             f"No. Points: {len(points) if announced is None else announced}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]}")
        lines += [f"\t{value}" for value in point[1:]]
        lines.append("")
    return "\n".join(lines)


def noise_raw(points=NOISE_POINTS, announced=None):
    return raw_text("Noise Spectral Density Curves", "real", NOISE_VARIABLES, points, announced)


def with_value(points, point, index, value):
    changed = [list(values) for values in points]
    changed[point][index] = value
    return changed


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_noise_raw_gives_each_device_and_its_flicker(tmp_path):
    frequencies, devices = jitter.device_noise(jitter.read_raw(written(tmp_path, "noise.raw", noise_raw())))
    assert frequencies == [1e5, 1e6]
    assert sorted(devices) == ["n.x1.m1", "n.x1.m2"]
    total, flicker = devices["n.x1.m1"]
    assert [jitter.white_power(t, f) for t, f in zip(total, flicker)] == pytest.approx([5e-24, 5e-24], rel=1e-9, abs=0)
    assert flicker == pytest.approx([2e-12, 2e-12 / math.sqrt(10)], rel=1e-9, abs=0)


def test_duty_scales_white_noise_and_its_square_flicker(tmp_path):
    frequencies, devices = jitter.device_noise(jitter.read_raw(written(tmp_path, "noise.raw", noise_raw())))
    spectrum = jitter.duty_spectrum(devices, len(frequencies), 0.01)
    assert spectrum == pytest.approx([0.01 * 21e-24 + 1e-4 * 4e-24, 0.01 * 21e-24 + 1e-4 * 4e-25], rel=1e-9, abs=0)
    with pytest.raises(JitterError):
        jitter.duty_spectrum(devices, len(frequencies), 1.5)


def test_ac_raw_reads_complex_values(tmp_path):
    text = raw_text("AC Analysis", "complex", AC_VARIABLES, AC_POINTS)
    vectors = jitter.read_raw(written(tmp_path, "ac.raw", text))
    assert jitter.column(vectors, "i(vop)")[0] == pytest.approx(complex(-1.7e-4, 1e-12))
    with pytest.raises(JitterError):
        jitter.column(vectors, "i(vbn)")


def test_held_currents_of_a_physical_point_pass():
    vectors = [("i(vop)", [complex(-7.49e-5, 0)]), ("i(von)", [complex(7.38e-5, 0)])]
    assert jitter.held_currents(vectors, 0) == pytest.approx([-7.49e-5, 7.38e-5])


# a nonphysical solution seen at ff with passives +20%, 3.2e8 A, on either output
@pytest.mark.parametrize("currents", [(3.18e8, 7.4e-5), (-7.4e-5, -3.18e8), (2e-2, 1e-4), (float("nan"), 1e-4)])
def test_held_currents_beyond_any_tail_fail(currents):
    vectors = [("i(vop)", [complex(currents[0], 0)]), ("i(von)", [complex(currents[1], 0)])]
    with pytest.raises(JitterError, match="cell point 13"):
        jitter.held_currents(vectors, 13)


def test_held_currents_missing_a_vector_fail():
    with pytest.raises(JitterError):
        jitter.held_currents([("i(vop)", [complex(1e-5, 0)])], 0)


BAD_NOISE = {
    "garbled": noise_raw(with_value(NOISE_POINTS, 1, 5, "4.0e-1x")),
    "short": noise_raw(NOISE_POINTS[:1], announced=2),
    # output in V^2/Hz where the devices are in V/rtHz
    "units": noise_raw(with_value(with_value(NOISE_POINTS, 0, 8, "2.500000000000000e-23"),
                                  1, 8, "2.140000000000000e-23")),
    "missing": None,
    "table": (CASES / "model_jitter_noise.csv").read_text(),
}


@pytest.mark.parametrize("case", sorted(BAD_NOISE))
def test_missing_or_garbled_noise_output_fails(tmp_path, case):
    path = tmp_path / "noise.raw"
    if BAD_NOISE[case] is not None:
        path.write_text(BAD_NOISE[case])
    with pytest.raises(JitterError):
        jitter.device_noise(jitter.read_raw(path))


def test_noise_output_without_devices_fails():
    vectors = [("frequency", [1e5]), ("onoise_spectrum", [1e-12])]
    with pytest.raises(JitterError):
        jitter.device_noise(vectors)


# ------------------------------------------------------------------------------
# Noise table
# ------------------------------------------------------------------------------

def test_noise_table_round_trip(tmp_path):
    offsets = [1e5, 1e6, 1e8]
    spectra = {"ring": [1e-11, 1e-10, 1e-12], "bias": [1e-12] * 3, "pump": [1e-10, 1e-11, 1e-14],
               "resistor": [1e-13] * 3}
    jitter.write_noise_table(tmp_path / "noise.csv", offsets, spectra, [1e-6, 1e-8, 1e-12])
    table = jitter.read_noise_table(tmp_path / "noise.csv")
    assert table["offset_hz"] == offsets
    assert table["pump_dbc"][0] == pytest.approx(-100.0, abs=1e-3)
    assert table["total_dbc"][0] == pytest.approx(10 * math.log10(1.111e-10), abs=1e-3)


def test_noise_case_table_reads():
    table = jitter.read_noise_table(CASES / "model_jitter_noise.csv")
    assert table["total_dbc"] == pytest.approx([-99.543, -98.458, -119.508])


@pytest.mark.parametrize("name", ["model_jitter_noise_garbled.csv", "model_jitter_noise_missing.csv",
                                  "model_jitter_absent.csv"])
def test_missing_or_garbled_table_fails(name):
    with pytest.raises(JitterError):
        jitter.read_noise_table(CASES / name)


def test_raw_file_read_as_a_table_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_noise_table(written(tmp_path, "noise.raw", noise_raw()))


def test_table_whose_total_is_not_the_sum_fails(tmp_path):
    text = (CASES / "model_jitter_noise.csv").read_text().replace("-99.543", "-96.543")
    (tmp_path / "noise.csv").write_text(text)
    with pytest.raises(JitterError):
        jitter.read_noise_table(tmp_path / "noise.csv")


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

# a made-up nokit loop: 6 kOhm, 48 pF, 1.2 pF, 12 uA at code 12, a straight tuning line
PARAMS = {
    "corner": "tt", "vdd": 0.7, "fref": 250e6, "temp": 25,
    "ring": {"points": {"7": [[0.21, 4.0e9], [0.35, 5.05e9], [0.49, 6.1e9]]}, "fit": {"7": [5.05e9, 5.25e9, 0.0]}},
    "pump": {"codes": list(range(1, 32)), "levels_v": [0.21, 0.49], "up_a": [[1e-6 * c for c in range(1, 32)]] * 2,
             "dn_a": [[1e-6 * c for c in range(1, 32)]] * 2, "leak_a": 0.0},
    "pfd": {"reset_s": 40e-12},
    "div": {"delay_s": 45e-12, "f_max_hz": 20e9, "f_max_bound": "measured"},
    "filter": {"r_ohm": 6e3, "c1_f": 48e-12, "c2_f": 1.2e-12},
    "preset": {"r_ohm": 1e3, "levels_v": {"0.3": 0.21, "0.5": 0.35, "0.7": 0.49}},
}


def test_pump_passes_in_band_and_ring_passes_out_of_band():
    offsets = [1e5, 1e8]
    spectra = jitter.shaped_spectra(PARAMS, 7, 0.34, 20, 12, offsets, [1e-6, 1e-13], [1e-6, 1e-13], [1e-24, 1e-24])
    in_band = 20 ** 2 * 1e-24 * (2 * math.pi / 12e-6) ** 2 / 2
    assert spectra["pump"][0] == pytest.approx(in_band, rel=0.01, abs=0)
    assert spectra["pump"][1] < in_band / 100
    assert spectra["ring"][1] == pytest.approx(1e-13, rel=0.05, abs=0)
    assert spectra["ring"][0] < 1e-6 / 1000
    assert spectra["bias"] == spectra["ring"]


def test_pump_noise_is_divided_by_the_current_at_vctrl():
    # Code 12 falls from 20 uA at 0.21 V to 4 uA at 0.49 V, so 0.34 V gives 20 - 16 x 13/28 = 12.571 uA,
    # where 0.35 V would give 12 uA and 10% more pump noise.
    params = copy.deepcopy(PARAMS)
    rows = [[20e-6 * c / 12 for c in range(1, 32)], [4e-6 * c / 12 for c in range(1, 32)]]
    params["pump"].update(up_a=rows, dn_a=rows)
    spectra = jitter.shaped_spectra(params, 7, 0.34, 20, 12, [1e5], [1e-6], [1e-6], [1e-24])
    icp = 20e-6 - 16e-6 * 13 / 28
    assert spectra["pump"][0] == pytest.approx(20 ** 2 * 1e-24 * (2 * math.pi / icp) ** 2 / 2, rel=0.01, abs=0)
    with pytest.raises(linear.ModelError, match="outside"):
        jitter.shaped_spectra(params, 7, 0.5, 20, 12, [1e5], [1e-6], [1e-6], [1e-24])


@pytest.mark.parametrize("change", [{"pfd": {}}, {"fref": "250e6"}, {"ring": {"fit": {}, "points": {}}}])
def test_missing_or_garbled_parameters_fail_before_any_run(tmp_path, change):
    with pytest.raises(JitterError):
        jitter.budget(dict(PARAMS, **change), 7, 0.34, tmp_path, "header.spice", "netlist.spice", 0.7)
    assert not list((tmp_path / "jitter_runs").glob("*.sp"))


@pytest.mark.parametrize("band", [32, -1, "seven", True])
def test_band_that_is_not_a_code_fails(tmp_path, band):
    with pytest.raises(JitterError):
        jitter.budget(PARAMS, band, 0.34, tmp_path, "header.spice", "netlist.spice", 0.7)


def test_control_voltage_outside_the_supply_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.budget(PARAMS, 7, 0.75, tmp_path, "header.spice", "netlist.spice", 0.7)


# ------------------------------------------------------------------------------
# Simulator checks
# ------------------------------------------------------------------------------

def fake_ngspice(folder, text, output=None):
    script = folder / "ngspice"
    lines = ["#!/bin/sh", f"printf '%s\\n' '{text}'"]
    if output:
        lines.append(f"echo 1 > {output}")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("text, output", [
    ("threads=1 Error: unknown subckt ring_cell", "out.txt"),
    ("threads=1 doAnalyses: Timestep too small", "out.txt"),
    ("threads=4", "out.txt"),
    ("threads=1", None),
])
def test_a_run_that_fails_or_writes_nothing_raises(tmp_path, monkeypatch, text, output):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, text, output)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    sim = jitter.Simulator(tmp_path / "run", "header.spice", "netlist.spice")
    with pytest.raises(JitterError):
        sim.run("deck", "", ["out.txt"])


def test_a_clean_run_passes(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, "threads=1", "out.txt")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    sim = jitter.Simulator(tmp_path / "run", "header.spice", "netlist.spice")
    sim.run("deck", "", ["out.txt"])
    assert "deck" in sim.cpu


# ------------------------------------------------------------------------------
# Bands of the budget
# ------------------------------------------------------------------------------

# At N = 20 one 64-cycle count is 5 GHz / 64 = 78.125 MHz, and every band of the case sits half a
# count above its whole count at mid window: band 2 counts 77, band 3 68 and band 4 60. The search
# keeps b1 and b0 (code 3), and codes 3 and 4 lie 4 counts either side of 64, so the tie keeps band
# 3. Band 3 reading 69 or band 4 reading 61 makes band 4 the nearer. Gain counts at 0.3 and 0.7 vdd
# are floor(2 x 68.5 x 0.84) = 115 and floor(2 x 68.5 x 1.16) = 158 in band 3, 101 and 140 in band 4.

def bands_case():
    with open(CASES / "model_jitter_bands.json") as handle:
        return json.load(handle)


def set_band(params, band, low, high):
    """Band whose 0.3 and 0.7 vdd frequencies are low and high."""
    middle, slope = (low + high) / 2, (high - low) / 0.4
    params["ring"]["fit"][str(band)] = [middle, slope, 0.0]
    params["ring"]["points"][str(band)] = [[v, middle + slope * (v / 0.7 - 0.5)] for v in (0.21, 0.35, 0.49)]


def test_a_tie_keeps_the_faster_band_and_one_edge_reaches_both():
    params = bands_case()
    assert [cueva_model.search_count(params, band, 20) for band in (2, 3, 4)] == [77, 68, 60]
    assert cueva_model.calibrated_band(params, 20) == 3
    assert cueva_model.calibration_ends(params, 20, slack=0) == ({(3, 115, 158)}, set())
    assert cueva_model.reachable_bands(params, 20) == [3, 4]
    assert cueva_model.jitter_bands(params) == [3, 4]


def test_a_band_far_from_the_tie_is_never_reached():
    # band 4 at 57.5 counts: 6 to 8 from 64 against band 3's 3 to 5
    params = bands_case()
    set_band(params, 4, 57.5 * 78.125e6 * 0.84, 57.5 * 78.125e6 * 1.16)
    assert cueva_model.reachable_bands(params, 20) == [3]


def test_search_reads_at_mid_window_and_at_the_ladder_level():
    # band 3 counts 68.5 at 0.35 V, and 68.5 x (1 + 0.8 x 0.05) = 71.24 at 0.385 V
    params = bands_case()
    assert cueva_model.search_reads(params, 3, 20) == [67, 68, 69]
    params["preset"]["levels_v"]["0.5"] = 0.385
    assert cueva_model.search_reads(params, 3, 20) == [67, 68, 69, 70, 71, 72]
    assert cueva_model.search_reads(params, 3, 20, slack=0) == [68, 71]


def test_a_ladder_level_above_mid_window_reaches_the_slower_band():
    # Band 4 at 57.5 counts reads 56 to 58 at 0.35 V and 59.8, so 58 to 60, at the ladder's 0.385 V,
    # where band 3 reads 70 to 72. Read 60 lies 4 from 64 against 5 or more, so the search can end in
    # band 4, whose gain counts 96 and 133 (E_high 137.6) are short and send it back to band 3.
    params = bands_case()
    set_band(params, 4, 57.5 * 78.125e6 * 0.84, 57.5 * 78.125e6 * 1.16)
    assert cueva_model.search_ends(params, 20) == {3}
    params["preset"]["levels_v"]["0.5"] = 0.385
    assert cueva_model.search_ends(params, 20) == {3, 4}
    assert cueva_model.reachable_bands(params, 20) == [3]


@pytest.mark.parametrize("level", [None, "0.35", 0.0])
def test_search_without_the_ladder_level_fails(level):
    params = bands_case()
    if level is None:
        del params["preset"]["levels_v"]["0.5"]
    else:
        params["preset"]["levels_v"]["0.5"] = level
    with pytest.raises(linear.ModelError):
        cueva_model.search_ends(params, 20)


def test_a_margin_one_edge_short_moves_the_band():
    # Band 3 counts 73 and band 4 58 at mid window, so the search ends in band 4 whatever the edge.
    # Band 4 reads 97 and 136: E_high = 136 + 39 / 8 = 140.875 holds, but 135 + 38 / 8 = 139.75 is
    # short and moves to band 3, which reads floor(2 x 73.5 x 0.76) = 111 and 182 and keeps margin.
    params = bands_case()
    set_band(params, 3, 73.5 * 78.125e6 * 0.76, 73.5 * 78.125e6 * 1.24)
    set_band(params, 4, 97.5 * 39.0625e6, 136.5 * 39.0625e6)
    assert [cueva_model.search_count(params, band, 20) for band in (3, 4)] == [73, 58]
    assert linear.counts(params, 4, 20) == (97, 136)
    assert linear.counts(params, 3, 20) == (111, 182)
    assert cueva_model.calibrated_band(params, 20) == 4
    ends, failures = cueva_model.calibration_ends(params, 20)
    assert {band for band, _, _ in ends} == {3, 4}
    assert (4, 97, 135) not in ends and (4, 97, 137) in ends and (3, 111, 182) in ends
    assert failures == set()


def test_an_unserved_band_bounded_far_from_64_is_never_reached():
    # band 4's lowest point, 0.84 x 4.727 GHz, counts 50, so 51 at most
    params = bands_case()
    del params["ring"]["fit"]["4"]
    params["ring"]["unserved"] = [4]
    assert cueva_model.reachable_bands(params, 20) == [3]


def test_an_unserved_band_that_may_count_64_fails():
    params = bands_case()
    del params["ring"]["fit"]["4"]
    params["ring"]["unserved"] = [4]
    params["ring"]["points"]["4"] = [[0.21, 63.5 * 78.125e6], [0.49, 80 * 78.125e6]]
    with pytest.raises(linear.ModelError, match="band 4"):
        cueva_model.reachable_bands(params, 20)


def test_a_missing_band_fit_fails():
    params = bands_case()
    del params["ring"]["fit"]["4"]
    with pytest.raises(linear.ModelError):
        cueva_model.reachable_bands(params, 20)


def fake_budget(figures, calls):
    def budget(params, band, vctrl, folder, header, netlist, vdd, n):
        calls.append((band, n))
        folder.mkdir(parents=True)
        (folder / "jitter_noise.csv").write_text(f"band {band}\n")
        (folder / "jitter_isf.csv").write_text(f"band {band}\n")
        return {"jitter_ps": figures[band], "ring_ps": figures[band] / 2, "cpu_ring_s": 60.0, "cpu_noise_s": 30.0,
                "dominant": "ring", "note": "fake"}
    return budget


@pytest.mark.parametrize("figures, worst", [({3: 4.2, 4: 5.1}, 4), ({3: 5.1, 4: 4.2}, 3)])
def test_the_worst_band_sets_the_jitter(tmp_path, figures, worst):
    calls = []
    found = dict(cueva_model.jitter_figures(bands_case(), tmp_path, "header", "netlist", 0.7,
                                            fake_budget(figures, calls)))
    assert calls == [(3, 20), (4, 20)]
    assert found["jitter_ps"] == figures[worst] and found["jitter_band"] == worst
    assert found["jitter_ring_ps"] == figures[worst] / 2
    assert (found["jitter_b3_ps"], found["jitter_b4_ps"], found["jitter_bands"]) == (figures[3], figures[4], 2)
    assert found["jitter_b3_cpu_min"] == 1.5
    assert (tmp_path / "jitter_noise.csv").read_text() == f"band {worst}\n"


def test_a_budget_without_its_tables_fails(tmp_path):
    def budget(params, band, vctrl, folder, *rest):
        result = fake_budget({3: 4.0, 4: 4.5}, [])(params, band, vctrl, folder, *rest)
        (folder / "jitter_isf.csv").unlink()
        return result

    with pytest.raises(cueva_model.BenchError, match="band 4 left no jitter_isf.csv"):
        cueva_model.jitter_figures(bands_case(), tmp_path, "header", "netlist", 0.7, budget)


def test_the_worst_band_is_printed(tmp_path, capsys):
    cueva_model.jitter_figures(bands_case(), tmp_path, "header", "netlist", 0.7, fake_budget({3: 4.2, 4: 5.1}, []))
    assert "jitter_ps 5.100 ps in band 4, the worst of bands 3, 4" in capsys.readouterr().err


def test_a_failed_budget_names_its_band(tmp_path):
    def budget(params, band, *rest):
        if band == 4:
            raise JitterError("the kicks left 0.3 of a cycle unsampled")
        return fake_budget({3: 4.0}, [])(params, band, *rest)

    with pytest.raises(cueva_model.BenchError, match="band 4"):
        cueva_model.jitter_figures(bands_case(), tmp_path, "header", "netlist", 0.7, budget)


def test_kick_step_follows_the_period_up_to_its_bound():
    assert jitter.kick_step(150 * PS) == pytest.approx(150 * PS / jitter.STEPS_PER_CYCLE, rel=1e-12)
    assert jitter.kick_step(400 * PS) == jitter.MAX_STEP
    assert jitter.MAX_STEP < jitter.KICK_WIDTH / 2


# ------------------------------------------------------------------------------
# End state of the kick-free run
# ------------------------------------------------------------------------------

STATE_NAMES = " time  op  on  vbn  vbp  xring.s3p  n.xring.x1.nin1#di  vdd#branch"


def state_file(tmp_path, lines):
    path = tmp_path / "state.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_state_is_the_last_point_without_device_nodes_or_branches(tmp_path):
    path = state_file(tmp_path, [STATE_NAMES,
                                 " 4.9e-09 0.1 0.2 0.3 0.4 0.5 0.6 -0.01",
                                 " 5.0e-09 0.41 0.29 0.31 0.38 0.52 0.61 -0.011"])
    state = jitter.read_state(path, 5e-9, 1.6e-12)
    assert state == {"op": 0.41, "on": 0.29, "vbn": 0.31, "vbp": 0.38, "xring.s3p": 0.52}


@pytest.mark.parametrize("lines, stop", [
    ([STATE_NAMES], 5e-9),                                                    # names only
    ([STATE_NAMES, " 5.0e-09 0.41 0.29 0.31 0.38 0.52 0.61"], 5e-9),          # a value short
    ([STATE_NAMES, " 5.0e-09 0.41 0.29 nan 0.38 0.52 0.61 -0.01"], 5e-9),     # nan
    ([STATE_NAMES, " 5.0e-09 0.41 0.29 0,31 0.38 0.52 0.61 -0.01"], 5e-9),    # not a number
    ([STATE_NAMES, " 4.0e-09 0.41 0.29 0.31 0.38 0.52 0.61 -0.01"], 5e-9),    # ends early
    ([" clk op on vbn vbp", " 5.0e-09 0.4 0.41 0.29 0.31"], 5e-9),            # no time column
    ([" time op on vbn", " 5.0e-09 0.41 0.29 0.31"], 5e-9),                   # vbp missing
    ([" time op op on vbn vbp", " 5.0e-09 0.41 0.4 0.29 0.31 0.38"], 5e-9),   # op twice
])
def test_missing_or_garbled_state_fails(tmp_path, lines, stop):
    with pytest.raises(JitterError):
        jitter.read_state(state_file(tmp_path, lines), stop, 1.6e-12)
    with pytest.raises(JitterError):
        jitter.read_state(tmp_path / "absent.txt", stop, 1.6e-12)


def test_kicked_deck_starts_from_the_state_and_a_fresh_one_from_a_nudge():
    kicks = jitter.kick_plan(jitter.LEAD, 200 * PS)
    warm = jitter.kick_body(7, 0.3, kicks, 1.6e-12, 40e-9, "kicks.txt", {"op": 0.41, "xring.s3p": 0.52})
    assert ".ic v(op)=0.41\n.ic v(xring.s3p)=0.52" in warm
    assert "vdd/2+0.05" not in warm and "wrdata state" not in warm
    fresh = jitter.kick_body(7, 0.3, [], 1.6e-12, jitter.PERIOD_RUN, "period.txt", state_output="state.txt")
    assert ".ic v(op)={vdd/2+0.05} v(on)={vdd/2-0.05}" in fresh
    assert fresh.index("wrdata period.txt") < fresh.index("set wr_vecnames") < fresh.index("wrdata state.txt all")
    # kicks start at the same ring time as after a start-up of their own
    assert jitter.PERIOD_RUN + jitter.LEAD == pytest.approx(8e-9, rel=1e-12)
