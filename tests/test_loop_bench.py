# ------------------------------------------------------------------------------
# test_loop_bench.py  known answers for the closed-loop run's end and checks
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

PERIOD = 4e-9
VDD = 0.7
FIRST = 10e-9
EDGE = 10e-12


def square(edges, stop):
    """Piecewise-linear clock crossing VDD/2 rising exactly at each edge."""
    time, value = [0.0], [0.0]
    for edge in edges:
        time += [edge - EDGE, edge + EDGE, edge + PERIOD / 2 - EDGE, edge + PERIOD / 2 + EDGE]
        value += [0.0, VDD, VDD, 0.0]
    time.append(max(stop, time[-1]) + PERIOD)
    value.append(0.0)
    return time, value


def table(errors, stop):
    """Reference edges every period from FIRST, feedback edges displaced by errors (s)."""
    ref = [FIRST + index * PERIOD for index in range(len(errors))]
    fb = [edge + error for edge, error in zip(ref, errors)]
    ref_time, ref_value = square(ref, stop)
    fb_time, fb_value = square(fb, stop)
    time = sorted({moment for moment in ref_time + fb_time if moment < stop} | {stop})
    return {"time": time,
            "ref": [measure.value_at(ref_time, ref_value, moment) for moment in time],
            "fb": [measure.value_at(fb_time, fb_value, moment) for moment in time]}


def watch():
    return loop.LockWatch(FIRST, PERIOD, VDD / 2)


def stop_after(count):
    return FIRST + (count - 0.5) * PERIOD


# ------------------------------------------------------------------------------
# Lock watch
# ------------------------------------------------------------------------------

HELD = loop.LOCK_CYCLES


def test_first_checkpoint_takes_in_exactly_the_held_cycles():
    assert watch().first == pytest.approx(FIRST + (HELD - 0.5) * PERIOD)
    checkpoint = watch()(table([-100e-12] * 3, stop_after(3)))
    assert checkpoint == pytest.approx(FIRST + (HELD - 0.5) * PERIOD, abs=1e-13)


def test_the_held_cycles_about_an_offset_end_the_run():
    errors = [-100e-12] * 5 + [9.5e-12, 8.5e-12] * (HELD // 2)
    assert watch()(table(errors, stop_after(len(errors)))) is None


def test_one_held_cycle_short_goes_on_to_the_last():
    # last error off the offset at index 5, so edge 5 + HELD is the last one held
    errors = [-100e-12] * 6 + [9e-12] * (HELD - 1)
    checkpoint = watch()(table(errors, stop_after(len(errors))))
    assert checkpoint == pytest.approx(FIRST + (5 + HELD + 0.5) * PERIOD, abs=1e-13)


def test_an_outlier_keeps_the_run_going():
    errors = [9e-12] * 24 + [9e-12 + 3 * loop.LOCK_BAND] + [9e-12] * 5
    checkpoint = watch()(table(errors, stop_after(len(errors))))
    assert checkpoint == pytest.approx(FIRST + (24 + HELD + 0.5) * PERIOD, abs=1e-13)


def test_a_drift_keeps_the_run_going():
    errors = [9e-12 - 0.5e-12 * index for index in range(30)]
    checkpoint = watch()(table(errors, stop_after(len(errors))))
    assert checkpoint > FIRST + 29.5 * PERIOD


def test_a_missing_feedback_edge_fails():
    errors = [3e-12] * 25
    data = table(errors, stop_after(len(errors)))
    data["fb"] = [0.0] * len(data["fb"])
    with pytest.raises(measure.MeasureError):
        watch()(data)


# ------------------------------------------------------------------------------
# Step and log checks
# ------------------------------------------------------------------------------

def test_step_is_fifty_a_cycle_of_the_output():
    sim = loop.Simulator(pathlib.Path("."), None, None, {}, VDD, 5e9)
    assert sim.step == pytest.approx(4e-12)


@pytest.mark.parametrize("target", [2.5e9, 3.75e9, 4.75e9])
def test_step_is_held_to_its_bound_below_5_ghz(target):
    sim = loop.Simulator(pathlib.Path("."), None, None, {}, VDD, target)
    assert sim.step == pytest.approx(loop.MAX_STEP)


def test_step_is_fifty_a_cycle_above_5_ghz():
    sim = loop.Simulator(pathlib.Path("."), None, None, {}, VDD, 10e9)
    assert sim.step == pytest.approx(2e-12)


@pytest.mark.parametrize("n, codes", [(10, {"p": 5, "s": 0}), (15, {"p": 7, "s": 1}), (20, {"p": 10, "s": 0})])
def test_channel_codes(monkeypatch, n, codes):
    monkeypatch.setattr(loop, "CHANNEL", dict(loop.CHANNEL))
    loop.set_channel(n)
    assert loop.CHANNEL == codes


@pytest.mark.parametrize("n", [9, 21, 10.0, True, "20"])
def test_a_channel_outside_the_range_fails(monkeypatch, n):
    monkeypatch.setattr(loop, "CHANNEL", dict(loop.CHANNEL))
    with pytest.raises(loop.BenchError):
        loop.set_channel(n)


@pytest.mark.parametrize("report", ["pause requested", "Too many iterations without convergence"])
def test_a_pause_is_no_failure(report):
    loop.failures(f"6 : condition met: stop  when time > 1.2e-08\ndoAnalyses: {report}\n", 0, "loop", "log")


@pytest.mark.parametrize("text, code", [
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("Error: no such vector v(clk)\n", 0),
    ("doAnalyses: Too many iterations without convergence\n", 0),
    ("6 : condition met: stop  when time > 1.2e-08\n\ndoAnalyses: Timestep too small\n", 0),
    ("", 1),
])
def test_failed_runs_fail(text, code):
    with pytest.raises(loop.BenchError):
        loop.failures(text, code, "loop", "log")


# ------------------------------------------------------------------------------
# Paused run against the batch run
# ------------------------------------------------------------------------------

RC_BODY = """Vin a 0 PULSE(0 0.7 0.3n 20p 20p 1.3n 3n)
R1 a b 1k
C1 b 0 1p
.option method=trap
.tran 1p 2e-08 0 4e-12
.save v(a) v(b) v(tick)
Vtick tick 0 PWL(0 0 1 1)
"""


def rc_simulator(folder):
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text("* no cells\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(folder)}
    return loop.Simulator(folder, folder / "header.spice", folder / "cells.spice", environment, VDD, 5e9)


def test_paused_run_matches_the_batch_run(tmp_path):
    sim = rc_simulator(tmp_path)
    sim.run("batch", RC_BODY + ".control\nrun\nwrdata batch.txt v(a) v(b)\n.endc", ["batch.txt"])
    seen = []

    def judge(table):
        seen.append(table["time"][-1])
        return [11.3e-9, None][len(seen) - 1]

    table = sim.run_until("paused", RC_BODY, "paused.txt", "v(a) v(b)", ["a", "b"], 5.1e-9, judge)
    batch = measure.read_wrdata(tmp_path / "batch.txt", ["a", "b"])
    assert len(seen) == 2 and 5.1e-9 < seen[0] < 5.2e-9 and 11.3e-9 < seen[1] < 11.4e-9
    assert table["time"][-1] == seen[1]
    count = len(table["time"])
    assert table["time"] == batch["time"][:count]
    assert table["b"] == pytest.approx(batch["b"][:count], abs=1e-12)


def test_run_to_its_stop_when_the_judge_asks_for_more(tmp_path):
    sim = rc_simulator(tmp_path)
    table = sim.run_until("paused", RC_BODY, "paused.txt", "v(a) v(b)", ["a", "b"], 5.1e-9, lambda _: 30e-9)
    assert table["time"][-1] == pytest.approx(20e-9)


def test_a_failing_judge_ends_ngspice(tmp_path):
    sim = rc_simulator(tmp_path)

    def judge(table):
        raise measure.MeasureError("no feedback edge")

    with pytest.raises(measure.MeasureError):
        sim.run_until("paused", RC_BODY, "paused.txt", "v(a) v(b)", ["a", "b"], 5.1e-9, judge)


def test_a_stall_is_told_apart_from_other_failures(tmp_path):
    log = tmp_path / "loop.log"
    with pytest.raises(loop.StallError):
        loop.failures("doAnalyses: TRAN:  Timestep too small; time = 8.4e-08\n", 0, "loop", log)
    with pytest.raises(loop.BenchError) as caught:
        loop.failures("Error: no such vector\n", 0, "loop", log)
    assert not isinstance(caught.value, loop.StallError)


START_TROUBLE = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xrep.x"\n'
LATER_STALL = "doAnalyses: TRAN:  Timestep too small; time = 8.4e-08\n"


def scripted_ngspice(monkeypatch, sim, logs):
    """ngspice replaced by a script of logs, one a run; each run writes out.txt unless its log is an error."""
    decks = []

    def run(command, cwd, env, stdout, stderr):
        deck = pathlib.Path(cwd) / command[-1]
        decks.append(deck.read_text())
        text = logs[len(decks) - 1]
        stdout.write(text)
        if not text:
            (pathlib.Path(cwd) / "out.txt").write_text("0 0\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(loop.subprocess, "run", run)
    monkeypatch.setattr(loop.Simulator, "start_retries", 0)
    monkeypatch.setattr(sim, "reference", "v(xrep.x)=0.284310 v(xrep.vref)=0.500592")
    return decks


def test_a_deck_that_fails_at_its_start_runs_again_from_a_nodeset(tmp_path, monkeypatch):
    sim = rc_simulator(tmp_path)
    decks = scripted_ngspice(monkeypatch, sim, [START_TROUBLE, ""])
    sim.run("open", "xrep vctrl vbn vbp vdd 0 replica\n.tran 1p 8e-09 0 4e-12", ["out.txt"])
    assert len(decks) == 2 and loop.Simulator.start_retries == 1
    assert ".ic v(xrep.x)=0.284310" in decks[0] and ".nodeset" not in decks[0]
    assert ".nodeset v(xrep.x)=0.284310" in decks[1] and "\n.ic " not in decks[1]


@pytest.mark.parametrize("logs", [[LATER_STALL, ""], [START_TROUBLE, START_TROUBLE], [START_TROUBLE, LATER_STALL]])
def test_a_later_stall_or_a_second_failure_is_not_retried(tmp_path, monkeypatch, logs):
    sim = rc_simulator(tmp_path)
    decks = scripted_ngspice(monkeypatch, sim, logs)
    with pytest.raises(loop.StallError):
        sim.run("open", "xrep vctrl vbn vbp vdd 0 replica\n.tran 1p 8e-09 0 4e-12", ["out.txt"])
    assert len(decks) == (1 if logs[0] == LATER_STALL else 2)


@pytest.mark.parametrize("phase", loop.CHECK_PHASES)
def test_checkpoints_follow_the_phase(phase):
    watch = loop.LockWatch(FIRST, PERIOD, VDD / 2, phase)
    assert watch.first == pytest.approx(FIRST + (HELD - 1 + phase) * PERIOD)
    errors = [-100e-12] * 6 + [9e-12] * (HELD - 1)
    checkpoint = watch(table(errors, FIRST + (len(errors) - 1 + phase) * PERIOD))
    assert checkpoint == pytest.approx(FIRST + (5 + HELD + phase) * PERIOD, abs=1e-13)
