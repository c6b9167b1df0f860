# ------------------------------------------------------------------------------
# test_model_supply.py  known answers for the supply transfer, jitter and step
# ------------------------------------------------------------------------------
import json
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import cueva_model  # noqa: E402
import linear  # noqa: E402
import supply  # noqa: E402
from supply import SupplyError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12


def flat(value):
    return lambda f: complex(value)


def second_order(zeta, natural):
    """High-pass s^2 / (s^2 + 2 zeta wn s + wn^2) of a type-2 loop without delay or C2."""
    def highpass(f):
        s = 2j * math.pi * f
        return s * s / (s * s + 2 * zeta * natural * s + natural * natural)
    return highpass


def underdamped_step(gain, amplitude, f0, zeta, natural, t):
    """-(K A / f0) exp(-zeta wn t) sin(wd t) / wd, the error of a type-2 loop after an ideal step."""
    damped = natural * math.sqrt(1 - zeta * zeta)
    return -gain * amplitude / f0 * math.exp(-zeta * natural * t) * math.sin(damped * t) / damped


# ------------------------------------------------------------------------------
# The .ac file
# ------------------------------------------------------------------------------

def test_the_transfer_file_reads_back():
    frequencies, vbn, vbp = supply.read_transfer(CASES / "model_supply_ac.txt")
    assert frequencies == pytest.approx([1e3, 1e5, 1e7, 1e9], rel=1e-9)
    assert vbn[0] == pytest.approx(complex(-0.1569713631503551, 1.238178358512361e-07), rel=1e-12)
    assert vbp[-1] == pytest.approx(complex(0.9938802899877283, -0.09081689360330915), rel=1e-12)


def test_a_garbled_or_missing_transfer_file_fails(tmp_path):
    with pytest.raises(SupplyError):
        supply.read_transfer(CASES / "model_supply_ac_garbled.txt")
    with pytest.raises(SupplyError):
        supply.read_transfer(tmp_path / "supply_ac.raw")
    text = (CASES / "model_supply_ac.txt").read_text()
    (tmp_path / "short.raw").write_text(text[:text.index(" 3\t")])
    with pytest.raises(SupplyError):
        supply.read_transfer(tmp_path / "short.raw")
    (tmp_path / "renamed.raw").write_text(text.replace("v(vbp)", "v(vbx)"))
    with pytest.raises(SupplyError):
        supply.read_transfer(tmp_path / "renamed.raw")


@pytest.mark.parametrize("first", ["0.000000000000000e+00", "-1.000000000000000e+03", "2.000000000000000e+07"])
def test_a_transfer_whose_frequencies_are_not_positive_and_rising_fails(tmp_path, first):
    text = (CASES / "model_supply_ac.txt").read_text().replace(" 0\t1.000000000000000e+03", f" 0\t{first}")
    (tmp_path / "supply_ac.raw").write_text(text)
    with pytest.raises(SupplyError):
        supply.read_transfer(tmp_path / "supply_ac.raw")


# ------------------------------------------------------------------------------
# Transfer assembly
# ------------------------------------------------------------------------------

def test_the_transfer_adds_each_bias_line_from_its_own_static_value():
    frequencies = [1e3, 1e6, 1e9]
    vbn = [-0.2, -0.2 + 0.1j, 0.1]
    vbp = [1.2, 1.1, 1.0 - 0.2j]
    transfer = supply.assemble(frequencies, vbn, vbp, 0.5e9, 10e9, -2e9)
    assert transfer[0] == pytest.approx(0.5e9, rel=1e-12)
    assert transfer[1] == pytest.approx(0.5e9 + 10e9 * 0.1j - 2e9 * -0.1, rel=1e-12)
    assert transfer[2] == pytest.approx(0.5e9 + 10e9 * 0.3 - 2e9 * (-0.2 - 0.2j), rel=1e-12)


def test_a_transfer_that_starts_above_the_static_point_fails():
    with pytest.raises(SupplyError):
        supply.assemble([1e5, 1e6], [0.1, 0.1], [1.0, 1.0], 1e9, 1e9, 1e9)
    with pytest.raises(SupplyError):
        supply.assemble([1e3, 1e6], [0.1], [1.0, 1.0], 1e9, 1e9, 1e9)
    with pytest.raises(SupplyError):
        supply.assemble([1e3, 1e6], [0.1, 0.1], [1.0, 1.0], float("nan"), 1e9, 1e9)


def test_the_table_is_straight_in_log_frequency_and_flat_below_its_first_point():
    table = supply.Table([1e3, 1e5, 1e7], [1.0, 3.0 + 2j, 5.0])
    assert table(1e4) == pytest.approx(2.0 + 1j, rel=1e-12)
    assert table(1e6) == pytest.approx(4.0 + 1j, rel=1e-12)
    assert table(1e2) == table(0.0) == 1.0
    assert table(1e4) == pytest.approx(2.0 + 1j, rel=1e-12)
    with pytest.raises(SupplyError):
        table(2e7)
    with pytest.raises(SupplyError):
        supply.Table([1e3, 1e3], [1.0, 2.0])
    with pytest.raises(SupplyError):
        supply.Table([1e3, 1e4], [1.0, complex("nan")])


def test_static_sensitivity_gives_the_hand_figure():
    # 0.5 GHz/V at 0.7 V and 5 GHz: 0.5e9 x 0.7 / 5e9 = 0.07
    assert supply.static_sensitivity(0.5e9, 0.7, 5e9) == pytest.approx(0.07, rel=1e-12)
    assert supply.static_sensitivity(-0.5e9, 0.7, 2.5e9) == pytest.approx(-0.14, rel=1e-12)


@pytest.mark.parametrize("vdd, f0", [(0.7, 0.0), (0.7, -5e9), (0.0, 5e9), (0.7, float("nan"))])
def test_a_frequency_or_supply_that_is_not_positive_fails(vdd, f0):
    with pytest.raises(SupplyError):
        supply.static_sensitivity(0.5e9, vdd, f0)


def test_edge_frequency_fits_the_edges():
    edges = [1e-9 + k * 200e-12 + (0.1e-12 if k % 2 else -0.1e-12) for k in range(20)]
    assert supply.edge_frequency(edges, 1.5e-9, 4e-9) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(SupplyError):
        supply.edge_frequency(edges, 1.5e-9, 2e-9)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_flat_transfer_without_the_loop_gives_the_hand_figure():
    # 1 GHz/V, 1 mV rms over 99.9 MHz: 1e18 x 1e-6 / 99.9e6 x (1/1e5 - 1/1e8) = 0.1 rad^2,
    # sqrt(0.1) / (2 pi 5e9) = 10.066 ps
    seconds = supply.noise_jitter(flat(1e9), flat(1), 5e9)
    assert seconds == pytest.approx(math.sqrt(0.1) / (2 * math.pi * 5e9), rel=1e-4)
    assert seconds == pytest.approx(10.066 * PS, rel=1e-4)
    assert supply.noise_jitter(flat(-2e9), flat(1), 5e9) == pytest.approx(2 * seconds, rel=1e-9)
    assert supply.noise_jitter(flat(1e9), flat(1), 5e9, rms=2e-3) == pytest.approx(2 * seconds, rel=1e-9)


def test_a_first_order_high_pass_gives_the_hand_figure():
    # |HP|^2 = f^2 / (f^2 + fc^2): K^2 Sv (atan(f2/fc) - atan(f1/fc)) / fc
    corner = 7e6
    density = 1e-6 / 99.9e6
    area = 1e18 * density * (math.atan(1e8 / corner) - math.atan(1e5 / corner)) / corner
    expected = math.sqrt(area) / (2 * math.pi * 5e9)

    def highpass(f):
        return 1j * f / (1j * f + corner)
    assert supply.noise_jitter(flat(1e9), highpass, 5e9) == pytest.approx(expected, rel=2e-3)


def test_jitter_with_no_carrier_or_no_transfer_fails():
    with pytest.raises(SupplyError):
        supply.noise_jitter(flat(1e9), flat(1), 0.0)
    with pytest.raises(SupplyError):
        supply.noise_jitter(flat(0.0), flat(1), 5e9)
    with pytest.raises(SupplyError):
        supply.noise_jitter(flat(1e9), flat(1), 5e9, rms=0.0)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def test_the_transform_gives_known_answers():
    assert supply.fft([1, 0, 0, 0]) == [1, 1, 1, 1]
    assert supply.fft([0, 1, 0, 0]) == pytest.approx([1, -1j, -1, 1j], abs=1e-12)
    assert supply.fft([0, 1, 0, 0], inverse=True) == pytest.approx([1, 1j, -1, -1j], abs=1e-12)
    values = [complex(k * k, -k) for k in range(16)]
    back = [value / 16 for value in supply.fft(supply.fft(values), inverse=True)]
    assert back == pytest.approx(values, abs=1e-9)
    with pytest.raises(SupplyError):
        supply.fft([1, 2, 3])


@pytest.mark.parametrize("gain", [1e9, -3e9])
def test_an_ideal_step_gives_the_type_2_loop_answer(gain):
    zeta, natural = 0.7, 2 * math.pi * 5e6
    times, errors = supply.step_error(flat(gain), second_order(zeta, natural), 5e9, rise=0.0)
    for moment in (5e-9, 30e-9, 80e-9, 300e-9):
        k = round(moment / supply.STEP_DT)
        assert errors[k] == pytest.approx(underdamped_step(gain, 0.02, 5e9, zeta, natural, times[k]), rel=2e-3)

    # peak of exp(-a t) sin(wd t) where tan(wd t) = wd / a
    damped = natural * math.sqrt(1 - zeta * zeta)
    moment = math.atan(damped / (zeta * natural)) / damped
    expected = underdamped_step(gain, 0.02, 5e9, zeta, natural, moment)
    at, peak = supply.peak_error(times, errors)
    assert peak == pytest.approx(expected, rel=1e-3)
    assert at == pytest.approx(moment, abs=supply.STEP_DT)
    assert (peak < 0) == (gain > 0)


def test_a_ramp_averages_the_step_over_its_rise():
    zeta, natural, rise = 0.7, 2 * math.pi * 20e6, 5e-9
    times, errors = supply.step_error(flat(1e9), second_order(zeta, natural), 5e9, rise=rise)
    for moment in (2e-9, 10e-9, 25e-9):
        count = 2000
        start = max(0.0, moment - rise)
        mean = sum(underdamped_step(1e9, 0.02, 5e9, zeta, natural, start + (k + 0.5) * (moment - start) / count)
                   for k in range(count)) * (moment - start) / count / rise
        assert errors[round(moment / supply.STEP_DT)] == pytest.approx(mean, rel=2e-3)


def test_a_loop_that_does_not_settle_in_the_window_fails():
    with pytest.raises(SupplyError, match="settled"):
        supply.step_error(flat(1e9), second_order(0.7, 2 * math.pi * 30e3), 5e9)


def test_a_flat_transfer_moves_the_ring_by_its_static_share():
    times, shares = supply.frequency_step(supply.Table([1e3, 1e10], [5e8, 5e8]), 5e9, 0.02, 1e-9)
    assert times[0] == pytest.approx(0.25e-9) and times[1] - times[0] == pytest.approx(0.25e-9)
    # 0.5 GHz/V times 20 mV over 5 GHz, reached once the 1 ns ramp has passed
    assert shares[-1] == pytest.approx(0.002, rel=1e-4)
    assert all(share == pytest.approx(0.002, rel=0.02) for time, share in zip(times, shares) if time > 3e-9)
    assert shares[times.index(next(time for time in times if time >= 0.5e-9))] == pytest.approx(0.001, rel=0.3)


def test_a_falling_step_through_a_one_pole_transfer_gives_the_hand_figure():
    # K0 / (1 + j f / 20 MHz): the share settles as 1 - exp(-t / tau) from a step with no rise
    frequencies = [1e3 * 10 ** (k / 20) for k in range(141)]
    table = supply.Table(frequencies, [5e8 / (1 + 1j * f / 20e6) for f in frequencies])
    times, shares = supply.frequency_step(table, 5e9, -0.02, 0.0)
    tau = 1 / (2 * math.pi * 20e6)
    for k in (39, 399, 3999):
        assert shares[k] == pytest.approx(-0.002 * (1 - math.exp(-times[k] / tau)), rel=0.01)


@pytest.mark.parametrize("f0, dt, rise", [(0.0, 0.25e-9, 1e-9), (5e9, 0.0, 1e-9), (5e9, 0.25e-9, -1e-9)])
def test_a_frequency_step_with_bad_arguments_fails(f0, dt, rise):
    with pytest.raises(SupplyError):
        supply.frequency_step(supply.Table([1e3, 1e10], [5e8, 5e8]), f0, 0.02, rise, dt)


def test_a_step_with_no_carrier_fails():
    with pytest.raises(SupplyError):
        supply.step_error(flat(1e9), second_order(0.7, 2 * math.pi * 5e6), 0.0)


@pytest.mark.parametrize("errors, expected", [([1.0, -3.0, 2.0], (1.0, -3.0)), ([-1.0, 3.0, -2.0], (1.0, 3.0)),
                                              ([2.0, -3.0, 1.0], (1.0, -3.0))])
def test_the_peak_is_the_largest_either_way(errors, expected):
    assert supply.peak_error([0.0, 1.0, 2.0], errors) == expected


def test_a_garbled_step_response_fails():
    with pytest.raises(SupplyError):
        supply.peak_error([], [])
    with pytest.raises(SupplyError):
        supply.peak_error([0.0, 1.0], [1.0, float("nan")])


def test_the_loop_high_pass_is_one_less_the_closed_loop():
    params = json.loads((CASES / "model_jitter_bands.json").read_text())
    code = linear.trim_code(*linear.counts(params, 3, 20))
    highpass = supply.loop_highpass(params, 20, 3, code)
    for f in (1e5, 3e6, 3e7, 1e9):
        assert highpass(f) == pytest.approx(1 - linear.closed_loop(params, f, 20, 3, code), rel=1e-9, abs=1e-12)


# ------------------------------------------------------------------------------
# Operating points and the budget
# ------------------------------------------------------------------------------

def test_the_operating_points_read_back(tmp_path):
    points = supply.operating_points(CASES / "model_supply_op.txt")
    assert points == {"nominal": (0.449595, 0.29691), "static": (0.446876, 0.321274)}
    text = (CASES / "model_supply_op.txt").read_text()
    for name, changed in (("unbalanced", text.replace("0.362028 0.362028", "0.362028 0.352028")),
                          ("missing", text.splitlines()[0] + "\n"),
                          ("garbled", text.replace("0.29691", "0.2969l"))):
        (tmp_path / name).write_text(changed)
        with pytest.raises(SupplyError):
            supply.operating_points(tmp_path / name)
    with pytest.raises(SupplyError):
        supply.operating_points(tmp_path / "absent.txt")


def budget_result(devices):
    return {"jitter_ps": devices, "ring_ps": 0.8 * devices, "bias_ps": 0.6 * devices, "dominant": "ring",
            "ring_share_pct": 64.0, "bias_share_pct": 36.0, "note": "device estimate", "trim": 13}


def test_the_supply_adds_to_the_budget_in_quadrature():
    merged = supply.combined(budget_result(3.0), {"jitter_ps": 4.0})
    assert merged["jitter_ps"] == pytest.approx(5.0, rel=1e-12)
    assert (merged["devices_ps"], merged["supply_ps"]) == (3.0, 4.0)
    assert merged["supply_share_pct"] == pytest.approx(64.0, rel=1e-12)
    assert merged["ring_share_pct"] == pytest.approx(100 * (2.4 / 5) ** 2, rel=1e-12)
    assert merged["dominant"] == "supply"
    assert supply.combined(budget_result(3.0), {"jitter_ps": 1.0})["dominant"] == "ring"
    assert merged["note"].startswith("device estimate. ") and "estimate" in merged["note"][17:]


def test_a_budget_without_its_figures_fails():
    with pytest.raises(SupplyError):
        supply.combined({"jitter_ps": 3.0}, {"jitter_ps": 1.0})
    with pytest.raises(SupplyError):
        supply.combined(budget_result(3.0), {})
    with pytest.raises(SupplyError):
        supply.combined(budget_result(3.0), {"jitter_ps": -1.0})


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fake_budget(devices):
    def budget(params, band, vctrl, folder, header, netlist, vdd, n):
        folder.mkdir(parents=True)
        (folder / "jitter_noise.csv").write_text(f"band {band}\n")
        (folder / "jitter_isf.csv").write_text(f"band {band}\n")
        return dict(budget_result(devices[band]), cpu_ring_s=60.0, cpu_noise_s=30.0)
    return budget


def fake_part(jitters, steps, calls):
    def part(params, band, vctrl, code, folder, header, netlist, vdd, n):
        calls.append((band, code, folder.name, n))
        return {"jitter_ps": jitters[band], "step_ps": steps[band], "step_signed_ps": -steps[band],
                "step_at_ns": 50.0 + band, "sensitivity": steps[band] / 500, "static_ghz_v": 1.0,
                "k_max_ghz_v": 1.1, "dfdvdd_ghz_v": 9.0, "dfdvbn_ghz_v": 11.0, "dfdvbp_ghz_v": -0.7,
                "h_vbn": -0.15, "h_vbp": 1.2, "held_ghz": 5.0, "cpu_s": 12.0}
    return part


@pytest.mark.parametrize("devices, jitters, worst", [({3: 3.0, 4: 4.0}, {3: 4.0, 4: 1.0}, 3),
                                                     ({3: 4.0, 4: 3.0}, {3: 1.0, 4: 4.0}, 4)])
def test_the_jitter_row_takes_the_worst_band_with_its_supply(tmp_path, devices, jitters, worst):
    params = json.loads((CASES / "model_jitter_bands.json").read_text())
    parts, calls = {}, []
    budget = cueva_model.with_supply(parts, fake_budget(devices), fake_part(jitters, {3: 30.0, 4: 20.0}, calls))
    found = dict(cueva_model.jitter_figures(params, tmp_path, "header", "netlist", 0.7, budget))
    assert calls == [(3, 13, "supply_runs", 20), (4, 13, "supply_runs", 20)]
    assert found["jitter_band"] == worst
    assert found["jitter_ps"] == pytest.approx(5.0, rel=1e-12)
    assert (found["jitter_devices_ps"], found["jitter_supply_ps"]) == (devices[worst], jitters[worst])
    assert found["jitter_b3_ps"] == pytest.approx(math.hypot(devices[3], jitters[3]), rel=1e-12)
    assert sorted(parts) == [3, 4]


@pytest.mark.parametrize("steps, worst", [({3: 30.0, 4: 45.0}, 4), ({3: 45.0, 4: 30.0}, 3)])
def test_the_step_and_sensitivity_take_their_worst_band(steps, worst):
    parts = {}
    part = fake_part({3: 0.5, 4: 0.7}, steps, [])
    for band in (3, 4):
        parts[band] = part(None, band, 0.3, 13, pathlib.Path("supply_runs"), "", "", 0.7, 20)
    figures = dict(cueva_model.supply_figures(parts, {"jitter_band": 4, "jitter_ps": 3.0, "jitter_devices_ps": 2.9}))
    assert (figures["supply_step_ps"], figures["supply_step_band"]) == (45.0, worst)
    assert figures["supply_step_at_ns"] == 50.0 + worst
    assert (figures["supply_sensitivity"], figures["supply_sensitivity_band"]) == (0.09, worst)
    assert (figures["supply_band"], figures["supply_b3_jitter_ps"], figures["supply_b4_step_ps"]) == (4, 0.5, steps[4])
    assert figures["supply_cpu_min"] == pytest.approx(0.4, rel=1e-12)


def test_a_failed_supply_part_names_its_band(tmp_path):
    params = json.loads((CASES / "model_jitter_bands.json").read_text())

    def part(params, band, *rest):
        if band == 4:
            raise SupplyError("the held ring runs at 4.2 GHz")
        return fake_part({3: 0.5}, {3: 30.0}, [])(params, band, *rest)

    budget = cueva_model.with_supply({}, fake_budget({3: 3.0, 4: 3.0}), part)
    with pytest.raises(cueva_model.BenchError, match="band 4"):
        cueva_model.jitter_figures(params, tmp_path, "header", "netlist", 0.7, budget)


def test_supply_figures_without_the_jitter_band_fail():
    part = fake_part({3: 0.5}, {3: 30.0}, [])(None, 3, 0.3, 13, pathlib.Path("x"), "", "", 0.7, 20)
    with pytest.raises(cueva_model.BenchError):
        cueva_model.supply_figures({3: part}, {"jitter_band": 4, "jitter_ps": 3.0, "jitter_devices_ps": 2.9})
    with pytest.raises(cueva_model.BenchError):
        cueva_model.supply_figures({}, {"jitter_band": 3, "jitter_ps": 3.0, "jitter_devices_ps": 2.9})
    with pytest.raises(cueva_model.BenchError):
        cueva_model.supply_figures({3: part}, {"jitter_band": 3})
