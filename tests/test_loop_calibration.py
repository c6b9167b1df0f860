# ------------------------------------------------------------------------------
# test_loop_calibration.py  calibration ring and reruns of the loop bench
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VDD = 0.7
FREF = 250e6
N = 20
TARGET = N * FREF
LEVEL_CODES = {0.5: 0, 0.3: 1, 0.7: 2}
SUPPORT = {"corner": "nokit", "vdd": VDD, "fref": FREF}


def value(coefficients, v):
    x = v / VDD - 0.5
    return sum(c * x ** k for k, c in enumerate(coefficients))


def transistor(band, level):
    """Made-up ring: 9 GHz at band 0 and mid window, slower by band, rising with vctrl."""
    return 9e9 / (1 + 0.06 * band) * (0.55 + 0.9 * level)


# ------------------------------------------------------------------------------
# Band fits
# ------------------------------------------------------------------------------

def test_one_point_gives_a_constant():
    assert loop.band_fit([[0.35, 5e9]], VDD) == pytest.approx([5e9])


def test_two_points_give_the_line_through_both():
    fit = loop.band_fit([[0.21, 4e9], [0.49, 6e9]], VDD)
    assert len(fit) == 2
    assert value(fit, 0.21) == pytest.approx(4e9)
    assert value(fit, 0.49) == pytest.approx(6e9)
    assert value(fit, 0.35) == pytest.approx(5e9)


def test_two_points_in_either_order_give_the_same_line():
    first = loop.band_fit([[0.49, 6e9], [0.21, 4e9]], VDD)
    assert first == pytest.approx(loop.band_fit([[0.21, 4e9], [0.49, 6e9]], VDD))
    assert first[1] > 0


def test_three_points_give_the_quadratic_through_them():
    true = [5e9, 3e9, -2e9]
    points = [[v, value(true, v)] for v in (0.21, 0.35, 0.49)]
    assert loop.band_fit(points, VDD) == pytest.approx(true, rel=1e-9)


@pytest.mark.parametrize("points", [[], [[0.21, 4e9], [0.35, 5e9], [0.42, 5.5e9], [0.49, 6e9]],
                                    [[0.35, 5e9], [0.35, 5.1e9]]])
def test_a_band_fit_refuses_no_point_four_points_or_a_repeated_voltage(points):
    with pytest.raises(loop.BenchError):
        loop.band_fit(points, VDD)


# ------------------------------------------------------------------------------
# Calibration ring
# ------------------------------------------------------------------------------

def test_no_points_put_every_band_at_the_target():
    ring = loop.calibration_ring({}, VDD, TARGET)
    assert ring["points"] == {}
    assert ring["fit"] == {str(band): [TARGET] for band in range(32)}


def test_measured_bands_are_fitted_and_the_rest_take_a_constant_guess():
    measured = {(4, 0.5): 6e9, (8, 0.5): 5e9, (8, 0.3): 4e9}
    ring = loop.calibration_ring(measured, VDD, TARGET)
    assert ring["points"] == {"4": [[0.35, 6e9]], "8": [[0.21, 4e9], [0.35, 5e9]]}
    assert ring["fit"]["4"] == pytest.approx([6e9])
    assert value(ring["fit"]["8"], 0.21) == pytest.approx(4e9)
    assert value(ring["fit"]["8"], 0.35) == pytest.approx(5e9)
    assert ring["fit"]["6"] == pytest.approx([2 / (1 / 6e9 + 1 / 5e9)])
    assert all(len(ring["fit"][str(band)]) == 1 for band in range(32) if band not in (4, 8))


def test_a_guess_takes_the_period_line_through_the_bracketing_bands():
    middles = {4: 6e9, 8: 5e9, 16: 4e9}
    assert loop.guessed_band(6, middles, TARGET) == pytest.approx(2 / (1 / 6e9 + 1 / 5e9))
    assert loop.guessed_band(12, middles, TARGET) == pytest.approx(2 / (1 / 5e9 + 1 / 4e9))
    assert loop.guessed_band(12, {16: 4e9, 8: 5e9, 4: 6e9}, TARGET) == loop.guessed_band(12, middles, TARGET)


def test_a_guess_outside_the_measured_bands_extends_the_two_nearest():
    middles = {4: 6e9, 8: 5e9, 30: 1e9}
    assert loop.guessed_band(0, middles, TARGET) == pytest.approx(1 / (2 / 6e9 - 1 / 5e9))
    assert loop.guessed_band(31, {4: 6e9, 8: 5e9}, TARGET) == pytest.approx(1 / (1 / 5e9 + 23 * (1 / 5e9 - 1 / 6e9) / 4))


def test_a_guess_from_one_band_or_none():
    assert loop.guessed_band(20, {8: 5e9}, TARGET) == 5e9
    assert loop.guessed_band(20, {}, TARGET) == TARGET


def test_a_guess_never_gives_a_negative_period():
    # extending 5 GHz at band 8 and 4 GHz at band 9 down to band 0 would cross zero period
    assert loop.guessed_band(0, {8: 5e9, 9: 4e9}, TARGET) == 5e9


def test_window_points_map_the_levels_and_keep_the_first_of_each():
    windows = [{"band": 16, "lvl": 0}, {"band": 8, "lvl": 0}, {"band": 8, "lvl": 1}, {"band": 8, "lvl": 2},
               {"band": 8, "lvl": 1}]
    assert loop.window_points(windows) == [(16, 0.5), (8, 0.5), (8, 0.3), (8, 0.7)]


@pytest.mark.parametrize("window", [{"band": 3, "lvl": 3}, {"lvl": 0}, {"band": 32, "lvl": 0},
                                    {"band": "3", "lvl": 0}, {"band": 3}])
def test_window_points_refuse_a_garbled_window(window):
    with pytest.raises(loop.BenchError):
        loop.window_points([window])


# ------------------------------------------------------------------------------
# Reruns with a stand-in logic
# ------------------------------------------------------------------------------

class RuleLogic:
    """Stand-in for the logic: the calibration rule counted on the ring it is given."""

    def __init__(self):
        self.runs = []

    def __call__(self, params, n, folder, until):
        assert until == "release"
        assert params["corner"] == "nokit"
        windows = []

        def count(band, level, cycles):
            frequency = value(params["ring"]["fit"][str(band)], level * VDD)
            counted = int(cycles * frequency / (n * FREF))
            windows.append({"start_s": len(windows) * 1e-7, "band": band, "lvl": LEVEL_CODES[level],
                            "cycles": cycles, "count": counted})
            return counted

        try:
            band, trim, (c3, c7) = loop.expected_calibration(count)
            fail = False
        except loop.BenchError:
            band, trim, c3, c7, fail = 0, 16, 0, 0, True
        self.runs.append(folder)
        return {"band": band, "trim": trim, "c3": c3, "c7": c7, "fail": fail, "locked": False,
                "release_s": None if fail else 2e-6, "cpu_s": 1.5, "windows": windows}


def calibrate(logic, tmp_path, ring=transistor, reruns=loop.CAL_RERUNS):
    asked = []

    def point(band, level):
        asked.append((band, level))
        return ring(band, level)

    result = loop.logic_calibration(point, SUPPORT, N, tmp_path, VDD, TARGET, logic, reruns)
    return result, asked


def test_reruns_end_on_the_rule_applied_to_the_transistor_points(tmp_path):
    logic = RuleLogic()
    (result, measured, runs, cpu), asked = calibrate(logic, tmp_path)
    expected = loop.expected_calibration(lambda band, level, cycles: int(cycles * transistor(band, level) / TARGET))
    assert (result["band"], result["trim"], (result["c3"], result["c7"])) == expected
    assert len(asked) == len(set(asked)) == len(measured)
    assert set(loop.window_points(result["windows"])) <= set(measured)
    assert runs == len(logic.runs) and 2 <= runs <= loop.CAL_RERUNS + 1
    assert cpu == pytest.approx(1.5 * runs)
    assert logic.runs == [tmp_path / f"run{index:02d}" for index in range(runs)]


def test_the_first_run_finds_nothing_measured_and_asks_for_its_windows(tmp_path):
    logic = RuleLogic()
    _, asked = calibrate(logic, tmp_path)
    assert asked[0] == (16, 0.5)


def test_only_the_points_of_the_final_windows_are_measured(tmp_path):
    logic = RuleLogic()
    (result, measured, runs, _), asked = calibrate(logic, tmp_path)
    assert asked == loop.window_points(result["windows"])
    assert set(measured) == set(asked)
    # band 13's gain pair is new in the run that first opens band 13, so the three share a rerun
    assert runs == len(asked) - 1


class ScriptedLogic:
    """Stand-in for the logic that opens the given (band, level) windows, one list a run."""

    def __init__(self, script):
        self.script = list(script)

    def __call__(self, params, n, folder, until):
        points = self.script.pop(0)
        windows = [{"start_s": index * 1e-7, "band": band, "lvl": LEVEL_CODES[level], "cycles": 64, "count": 64}
                   for index, (band, level) in enumerate(points)]
        return {"band": points[-1][0], "trim": 16, "c3": 100, "c7": 140, "fail": False, "release_s": 2e-6,
                "cpu_s": 1.0, "windows": windows}


def test_a_run_measures_its_first_new_point_and_the_new_points_of_that_band(tmp_path):
    logic = ScriptedLogic([
        [(16, 0.5), (24, 0.5), (16, 0.3), (24, 0.3), (16, 0.7)],
        [(16, 0.5), (8, 0.5), (4, 0.5), (16, 0.3)],
        [(16, 0.5), (8, 0.5), (16, 0.3), (16, 0.7)],
    ])
    (result, measured, runs, _), asked = calibrate(logic, tmp_path)
    assert asked == [(16, 0.5), (16, 0.3), (16, 0.7), (8, 0.5)]
    assert runs == 3 and not logic.script


def test_a_run_whose_first_window_is_new_measures_that_band_only(tmp_path):
    logic = ScriptedLogic([[(4, 0.5), (5, 0.5)], [(4, 0.5)]])
    _, asked = calibrate(logic, tmp_path)
    assert asked == [(4, 0.5)]


def test_a_logic_that_keeps_asking_for_new_points_fails_at_the_cap(tmp_path):
    calls = []

    def restless(params, n, folder, until):
        calls.append(folder)
        band = len(calls) % 32
        return {"band": band, "trim": 16, "c3": 100, "c7": 140, "fail": False, "release_s": 2e-6, "cpu_s": 1.0,
                "windows": [{"start_s": 0.0, "band": band, "lvl": len(calls) // 32, "cycles": 64, "count": 64}]}

    with pytest.raises(loop.BenchError, match="after 5 reruns"):
        calibrate(restless, tmp_path, reruns=5)
    assert len(calls) == 6


def test_a_calibration_that_fails_on_measured_points_fails_the_bench(tmp_path):
    def failing(params, n, folder, until):
        return {"band": 31, "trim": 16, "c3": 0, "c7": 0, "fail": True, "release_s": None, "cpu_s": 1.0,
                "windows": [{"start_s": 0.0, "band": 31, "lvl": 0, "cycles": 64, "count": 20}]}

    with pytest.raises(loop.BenchError, match="fails on the measured points"):
        calibrate(failing, tmp_path)


def test_a_run_without_windows_fails_the_bench(tmp_path):
    def silent(params, n, folder, until):
        return {"band": 0, "trim": 16, "c3": 0, "c7": 0, "fail": False, "release_s": 2e-6, "cpu_s": 1.0,
                "windows": []}

    with pytest.raises(loop.BenchError, match="no count window"):
        calibrate(silent, tmp_path)


def test_a_run_without_its_windows_key_fails(tmp_path):
    def garbled(params, n, folder, until):
        return {"band": 0, "trim": 16, "cpu_s": 1.0}

    with pytest.raises(KeyError):
        calibrate(garbled, tmp_path)


# ------------------------------------------------------------------------------
# Calibration rule
# ------------------------------------------------------------------------------

def counter(frequencies):
    return lambda band, level, cycles: int(cycles * frequencies(band, level) / TARGET)


def mid_counts(counts):
    """Ring with the given 64-cycle counts at mid window (others fall 3 a code), rising with vctrl."""
    def ring(band, level):
        at_mid = counts.get(band, counts[10] + 3 * (10 - band)) + 0.5
        return at_mid * TARGET / 64 * (0.55 + 0.9 * level)
    return ring


def test_the_rule_takes_the_next_slower_code_when_it_counts_nearer():
    ring = mid_counts({10: 67, 11: 63})
    band, trim, (c3, c7) = loop.expected_calibration(counter(ring))
    assert band == 11
    assert (c3, c7) == (int(128 * ring(11, 0.3) / TARGET), int(128 * ring(11, 0.7) / TARGET)) == (104, 149)
    assert trim == 17       # 760 / 45 = 16.89


def test_the_rule_keeps_the_search_result_when_the_next_code_counts_farther():
    band, _, _ = loop.expected_calibration(counter(mid_counts({10: 65, 11: 62})))
    assert band == 10


def test_the_rule_moves_a_band_short_at_the_high_end_one_code_faster():
    # band 12 rises too little above mid window to keep the margin, band 11 keeps it
    def ring(band, level):
        slope = (0.6 if level < 0.5 else 0.2) if band >= 12 else 0.9
        return 1.005 * TARGET * (1 - 0.01 * (band - 12)) * (1 + slope * (level - 0.5))

    band, _, (c3, c7) = loop.expected_calibration(counter(ring))
    assert band == 11
    assert c7 + (c7 - c3) / 8 >= 1.1 * 128
    assert c3 - (c7 - c3) / 8 <= 0.9 * 128


def test_the_rule_fails_when_band_0_is_too_slow():
    with pytest.raises(loop.BenchError, match="band 0"):
        loop.expected_calibration(counter(lambda band, level: 0.5 * TARGET))
