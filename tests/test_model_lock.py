# ------------------------------------------------------------------------------
# test_model_lock.py  lock time figures of the model bench
# ------------------------------------------------------------------------------
import csv
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import cueva_model  # noqa: E402
import linear  # noqa: E402
import phase_step  # noqa: E402

PARAMS = {"corner": "nokit"}


def band_of(n):
    return 30 - n


def standin(lock_us, locked=None, failed=(), bands=None, trims=None):
    """Cold start stand-in: channel n locks at lock_us(n) in band_of(n) unless listed otherwise."""
    calls = []

    def cold_start(params, n, folder):
        assert params is PARAMS
        calls.append((n, folder))
        return {"locked": locked is None or n in locked, "lock_us": lock_us(n), "fail": n in failed,
                "band": (bands or {}).get(n, band_of(n)), "trim": (trims or {}).get(n, 16), "c3": 110, "c7": 150,
                "cpu_s": 2.0}

    cold_start.calls = calls
    return cold_start


@pytest.fixture(autouse=True)
def reference_bands(monkeypatch):
    monkeypatch.setattr(cueva_model, "calibrated_band", lambda params, n: band_of(n))


JUDGED = {(n, band_of(n), code) for n in range(10, 21) for code in (15, 16, 17)}


def figures(cold_start, tmp_path, judged=JUDGED):
    values, reason = cueva_model.lock_figures(PARAMS, tmp_path, judged, cold_start)
    return dict(values), reason


@pytest.mark.parametrize("lock_us, worst", [(lambda n: 4.0 + 0.1 * n, 20), (lambda n: 6.0 - 0.1 * n, 10)])
def test_the_slowest_channel_gives_lock_us_in_either_order(tmp_path, lock_us, worst):
    cold_start = standin(lock_us)
    values, reason = figures(cold_start, tmp_path)
    assert reason is None
    assert values["lock_us"] == pytest.approx(lock_us(worst))
    assert values["lock_n"] == worst
    assert values["lock_failures"] == 0
    assert values["lock_band_mismatch"] == 0
    assert values["lock_unjudged"] == 0
    assert values["lock_cpu_min"] == pytest.approx(11 * 2.0 / 60)
    assert [n for n, _ in cold_start.calls] == list(range(10, 21))
    assert [folder for _, folder in cold_start.calls] == [tmp_path / f"n{n}" for n in range(10, 21)]


def test_every_channel_is_written_to_the_table(tmp_path):
    figures(standin(lambda n: 4.5), tmp_path)
    with open(tmp_path / "lock.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["n"]) for row in rows] == list(range(10, 21))
    assert rows[0]["band"] == rows[0]["expected_band"] == "20"


def test_a_channel_that_never_locks_leaves_no_lock_time(tmp_path):
    values, reason = figures(standin(lambda n: None if n == 15 else 4.5, locked=set(range(10, 21)) - {15}), tmp_path)
    assert "lock_us" not in values and "lock_n" not in values
    assert values["lock_failures"] == 1
    assert "N = 15" in reason


def test_a_failed_calibration_counts_although_lock_was_seen(tmp_path):
    values, reason = figures(standin(lambda n: 4.5, failed={12, 18}), tmp_path)
    assert "lock_us" not in values
    assert values["lock_failures"] == 2
    assert "N = 12, 18" in reason


def test_a_band_other_than_the_reference_is_counted(tmp_path, capsys):
    values, reason = figures(standin(lambda n: 4.5, bands={13: band_of(13) + 1}), tmp_path, JUDGED | {(13, 18, 16)})
    assert reason is None
    assert values["lock_band_mismatch"] == 1
    assert "N = 13: the logic ends in band 18, calibrated_band() in 17" in capsys.readouterr().err


def test_a_code_that_no_row_judged_fails(tmp_path):
    values, reason = figures(standin(lambda n: 4.5, trims={14: 18}), tmp_path)
    assert values["lock_unjudged"] == 1 and values["lock_us"] == 4.5
    assert reason == "the logic ends where no row judges the loop (N = 14 band 16 code 18)"


def test_a_band_that_no_row_judged_fails(tmp_path):
    values, reason = figures(standin(lambda n: 4.5, bands={11: band_of(11) + 1, 19: band_of(19) - 1}), tmp_path)
    assert values["lock_unjudged"] == 2
    assert "(N = 11 band 20 code 16, N = 19 band 10 code 16)" in reason


def test_a_failed_calibration_is_not_judged_again(tmp_path):
    values, reason = figures(standin(lambda n: 4.5, failed={12}, trims={12: 0}), tmp_path)
    assert values["lock_unjudged"] == 0
    assert "N = 12" in reason and "no row" not in reason


def test_without_rows_every_channel_is_unjudged(tmp_path):
    values, reason = figures(standin(lambda n: 4.5), tmp_path, judged=set())
    assert values["lock_unjudged"] == 11 and "no row judges" in reason


def test_a_channel_the_reference_cannot_calibrate_is_a_mismatch(tmp_path, monkeypatch):
    def reference(params, n):
        if n == 20:
            raise linear.ModelError("calibration of channel N = 20 fails")
        return band_of(n)

    monkeypatch.setattr(cueva_model, "calibrated_band", reference)
    values, _ = figures(standin(lambda n: 4.5), tmp_path)
    assert values["lock_band_mismatch"] == 1


def test_a_run_that_cannot_run_fails_the_bench(tmp_path):
    def broken(params, n, folder):
        raise phase_step.SimulationError("iverilog failed")

    with pytest.raises(cueva_model.BenchError, match="N = 10: iverilog failed"):
        figures(broken, tmp_path)


def test_a_garbled_result_fails(tmp_path):
    def garbled(params, n, folder):
        return {"locked": True, "lock_us": 4.5, "fail": False, "band": band_of(n)}

    with pytest.raises(KeyError):
        figures(garbled, tmp_path)
