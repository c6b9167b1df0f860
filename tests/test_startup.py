# ------------------------------------------------------------------------------
# test_startup.py  known answers for the start-up bench
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import startup  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LEVELS = {"x": 0.3, "vbn": 0.4, "vbp": 0.3}
START = 0.5e-6
MARGIN = 5e-9


# ------------------------------------------------------------------------------
# Arrival times from waveform files
# ------------------------------------------------------------------------------

def test_node_that_arrives_gives_its_time_from_the_start():
    (x, x_arrived), (bias, bias_arrived) = startup.case_times(CASES / "startup_arrives.txt", LEVELS, START)
    assert x_arrived and bias_arrived
    assert x == pytest.approx(0.45e-6, abs=MARGIN)
    assert bias == pytest.approx(2.47e-6, abs=MARGIN)


def test_overshoot_counts_from_the_last_entry():
    (x, arrived), _ = startup.case_times(CASES / "startup_overshoot.txt", LEVELS, START)
    assert arrived
    assert x == pytest.approx(1.25e-6, abs=MARGIN)


def test_node_that_never_arrives_gives_a_lower_bound():
    (x, x_arrived), (bias, bias_arrived) = startup.case_times(CASES / "startup_never.txt", LEVELS, START)
    assert not x_arrived and not bias_arrived
    assert x == pytest.approx(3.5e-6, abs=MARGIN)
    assert bias == pytest.approx(3.5e-6, abs=MARGIN)


def test_run_that_ends_before_the_start_fails():
    with pytest.raises(MeasureError, match="before the start"):
        startup.arrival([0.0, 1e-7], [0.0, 0.3], 0.3, 0.015, 2e-7)


def test_missing_or_garbled_file_fails():
    with pytest.raises(MeasureError, match="can't read"):
        startup.case_times(CASES / "startup_nofile.txt", LEVELS, START)
    with pytest.raises(MeasureError, match="not a number"):
        startup.case_times(CASES / "startup_garbled.txt", LEVELS, START)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_slowest(order):
    cases = [("fast", 0.4e-6, True), ("slow", 1.2e-6, True)][::order]
    assert startup.worst(cases) == ("slow", 1.2e-6, True)


@pytest.mark.parametrize("order", [1, -1])
def test_a_case_that_never_arrived_beats_a_longer_one_that_did(order):
    cases = [("late", 3.0e-6, True), ("never", 2.0e-6, False)][::order]
    assert startup.worst(cases) == ("never", 2.0e-6, False)


def test_no_case_fails():
    with pytest.raises(MeasureError):
        startup.worst([])


# ------------------------------------------------------------------------------
# Operating point and header
# ------------------------------------------------------------------------------

def operating_log(x):
    return f"Doing analysis at TEMP = 25\n v(xrep.x) = {x}\n v(vbn) = 0.3934\n v(vbp) = 0.2949\n"


def test_operating_point_is_read():
    assert startup.read_operating_point(operating_log(0.3051)) == pytest.approx({"x": 0.3051, "vbn": 0.3934, "vbp": 0.2949})


def test_zero_current_operating_point_fails():
    with pytest.raises(MeasureError, match="zero-current"):
        startup.read_operating_point(operating_log(0.04))


def test_missing_or_garbled_operating_point_fails():
    with pytest.raises(MeasureError, match="0 values of v.vbp."):
        startup.read_operating_point(operating_log(0.3).replace(" v(vbp) = 0.2949\n", ""))
    with pytest.raises(MeasureError, match="not a number"):
        startup.read_operating_point(operating_log("0.3x"))


def test_header_temperature_is_replaced_once():
    header = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
    assert startup.header_at(header, -20) == "* tt\n.include models.pm\n.temp -20\n.param vdd=0.7\n"
    with pytest.raises(MeasureError, match="0 .temp lines"):
        startup.header_at("* tt\n.param vdd=0.7\n", 125)
