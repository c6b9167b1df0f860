# ------------------------------------------------------------------------------
# test_flow.py  known answers for the flow bench's readers
# ------------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def test_route_violations_are_the_last_iteration():
    assert flow.route_violations(CASES / "route_clean.log", CASES / "drc_empty.rpt") == 0
    assert flow.route_violations(CASES / "route_left.log", CASES / "drc_three.rpt") == 3


def test_route_violations_must_match_the_markers():
    with pytest.raises(flow.FlowError, match="markers"):
        flow.route_violations(CASES / "route_clean.log", CASES / "drc_three.rpt")
    with pytest.raises(flow.FlowError, match="markers"):
        flow.route_violations(CASES / "route_left.log", CASES / "drc_empty.rpt")


def test_route_cut_short_or_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed routing"):
        flow.route_violations(CASES / "route_cut.log", CASES / "drc_empty.rpt")
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.route_violations(tmp_path / "none.log", CASES / "drc_empty.rpt")
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.route_violations(CASES / "route_clean.log", tmp_path / "none.rpt")


def test_antenna_violations_add_nets_and_pins():
    assert flow.antenna_violations(CASES / "route_clean.log") == 0
    assert flow.antenna_violations(CASES / "route_left.log") == 3
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(CASES / "route_cut.log")


def test_corner_figures_in_seconds():
    slow = flow.corner_figures(CASES / "slack_slow.log", "slow")
    assert slow["setup_slack_s"] == pytest.approx(-42.696e-12, rel=1e-4)
    assert slow["hold_slack_s"] == pytest.approx(56.034e-12, rel=1e-4)
    assert slow["capacitance_violations"] == 1


def test_corner_figures_fail_on_bad_input(tmp_path):
    with pytest.raises(flow.FlowError, match="no figures of the fast corner"):
        flow.corner_figures(CASES / "slack_slow.log", "fast")
    with pytest.raises(flow.FlowError, match="no setup_slack_s"):
        flow.corner_figures(CASES / "slack_garbled.log", "slow")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_figures(CASES / "slack_twice.log", "slow")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.corner_figures(CASES / "slack_unconstrained.log", "fast")
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.corner_figures(tmp_path / "none.log", "slow")


def test_worst_is_the_least_in_either_order():
    slow = flow.corner_figures(CASES / "slack_slow.log", "slow")
    fast = flow.corner_figures(CASES / "slack_fast.log", "fast")
    assert flow.worst({"slow": slow, "fast": fast}, "setup_slack_s") == (slow["setup_slack_s"], "slow")
    assert flow.worst({"slow": slow, "fast": fast}, "hold_slack_s") == (fast["hold_slack_s"], "fast")
    swapped = {"slow": fast, "fast": slow}
    assert flow.worst(swapped, "setup_slack_s") == (slow["setup_slack_s"], "fast")
    assert flow.worst(swapped, "hold_slack_s") == (fast["hold_slack_s"], "slow")


def test_constraint_warnings_and_cells(tmp_path):
    assert flow.constraint_warnings(CASES / "checks.rpt") == 2
    assert flow.constraint_warnings(CASES / "drc_empty.rpt") == 0
    assert flow.cell_count(CASES / "synth_stat.txt") == 2332
    with pytest.raises(flow.FlowError, match="no cell count"):
        flow.cell_count(CASES / "checks.rpt")


def make_run(folder, route="route_clean.log", drc="drc_empty.rpt"):
    logs = folder / "logs" / flow.DESIGN
    reports = folder / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "synth_stat.txt", reports / "synth_stat.txt")
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"slack_{corner}.log", folder / f"slack-{corner}.log")
        shutil.copy(CASES / "checks.rpt", folder / f"slack-{corner}.rpt.checks")
    return folder


def test_read_run_known_answer(tmp_path):
    result = flow.read_run(make_run(tmp_path / "run"))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(-0.042696, rel=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.016268, rel=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.21615, rel=1e-4)
    assert result["slew_violations"] == 2
    assert result["capacitance_violations"] == 1
    assert result["constraint_warnings"] == 4
    assert result["cells"] == 2332


def test_read_run_missing_corner_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "slack-fast.log").unlink()
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.read_run(folder)
