# ------------------------------------------------------------------------------
# test_loop_model_step.py  model run length and pin drive of the loop bench
# ------------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import loop  # noqa: E402
import loop_bench  # noqa: E402

PERIOD = 4e-9
PRESET = {"band": 8, "trim": 15, "vctrl": 0.37}


def errors_until(stop, settle_at):
    """Phase errors a period apart up to stop, rising 3 ps a cycle from -100 ps, then +10 ps from settle_at on."""
    count = int(stop / PERIOD)
    return [(index * PERIOD, (-100 + 3 * index) * 1e-12 if index < settle_at else 10e-12) for index in range(count)]


def fake_model(monkeypatch, settle_at):
    stops = []

    def phase_step(params, n, band, code, vctrl, step, stop, folder, only_band=False):
        assert (band, code, vctrl, step, only_band) == (8, 15, 0.37, 100e-12, True)
        stops.append(stop)
        return errors_until(stop, settle_at)

    monkeypatch.setattr(loop_bench.phase_step, "phase_step", phase_step)
    return stops


# ------------------------------------------------------------------------------
# Model run length
# ------------------------------------------------------------------------------

def test_a_model_locked_early_runs_once_past_the_whole_length(monkeypatch, tmp_path):
    stops = fake_model(monkeypatch, 10)
    errors, (end, start, offset) = loop_bench.model_step({}, 20, PRESET, tmp_path)
    assert stops == [loop_bench.MODEL_FIRST_STOP]
    assert (end, start) == (10 + loop_bench.HELD - 1, 10)
    assert offset == pytest.approx(10e-12)
    assert len(errors) == int(loop_bench.MODEL_FIRST_STOP / PERIOD)


def test_the_first_stop_lies_past_the_longest_whole_run():
    assert loop_bench.WHOLE_LENGTH + 10 * PERIOD < loop_bench.MODEL_FIRST_STOP < loop_bench.MODEL_STOP


def test_a_model_locked_late_runs_on_to_the_long_stop(monkeypatch, tmp_path):
    settle_at = int(loop_bench.MODEL_FIRST_STOP / PERIOD) - 5
    stops = fake_model(monkeypatch, settle_at)
    _, (_, start, _) = loop_bench.model_step({}, 20, PRESET, tmp_path)
    assert stops == [loop_bench.MODEL_FIRST_STOP, loop_bench.MODEL_STOP]
    assert start == settle_at


def test_the_long_run_finds_the_same_lock_as_the_short_one(monkeypatch, tmp_path):
    fake_model(monkeypatch, 20)
    short = loop_bench.model_step({}, 20, PRESET, tmp_path)[1]
    found = agreement.first_lock(errors_until(loop_bench.MODEL_STOP, 20), loop_bench.LOCK_BAND, loop_bench.HELD)
    assert short == found


def test_a_model_never_locked_fails(monkeypatch, tmp_path):
    stops = fake_model(monkeypatch, 10 ** 6)
    with pytest.raises(loop_bench.LoopError, match="did not settle"):
        loop_bench.model_step({}, 20, PRESET, tmp_path)
    assert stops == [loop_bench.MODEL_FIRST_STOP, loop_bench.MODEL_STOP]


def test_a_garbled_model_record_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop_bench.phase_step, "phase_step", lambda *args, **kwargs: [(0.0, "late")])
    with pytest.raises(agreement.AgreementError):
        loop_bench.model_step({}, 20, PRESET, tmp_path)


# ------------------------------------------------------------------------------
# Reference and enable drive
# ------------------------------------------------------------------------------

def driver_caps(step):
    body = loop.loop_body({"vctrl": 0.37, "band": 8}, 15, 9.7e-9, True, 1e-7, step, "zero")
    return {name: (node, float(value)) for name, node, value in
            re.findall(r"^(Cdrv\w+) (\w+) 0 (\S+)$", body, re.MULTILINE)}


def test_each_pin_driver_takes_one_step_as_its_time_constant():
    caps = driver_caps(4e-12)
    assert caps == {"Cdrvref": ("ref", pytest.approx(20e-15)), "Cdrven": ("en", pytest.approx(20e-15))}


def test_the_driver_follows_the_step():
    assert driver_caps(2e-12)["Cdrvref"][1] == pytest.approx(10e-15)
