# ------------------------------------------------------------------------------
# test_pump_offset.py  known answers for the pump offset bench
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump_offset  # noqa: E402
from measure import MeasureError  # noqa: E402


def kinked(offset, zero=3e-12, below=14e-6, above=16e-6):
    """Charge of a pump whose gain differs on the two sides of zero offset."""
    if offset < 0:
        return below * offset - above * zero
    return above * (offset - zero)


def test_crossing_reads_the_zero_back():
    points = [(ps * 1e-12, kinked(ps * 1e-12)) for ps in (-8, -4, 0, 4, 8)]
    assert pump_offset.crossing(points) == pytest.approx(3e-12, rel=1e-9)


def test_crossing_below_the_kink():
    points = [(ps * 1e-12, kinked(ps * 1e-12, zero=-2e-12)) for ps in (-8, -4, 0, 4, 8)]
    assert pump_offset.crossing(points) == pytest.approx(-2e-12, rel=1e-9)


def test_crossing_takes_points_in_any_order():
    points = [(ps * 1e-12, kinked(ps * 1e-12)) for ps in (8, -4, 0, -8, 4)]
    assert pump_offset.crossing(points) == pytest.approx(3e-12, rel=1e-9)


def test_crossing_outside_the_sweep_fails():
    points = [(ps * 1e-12, kinked(ps * 1e-12, zero=20e-12)) for ps in (-8, -4, 0, 4, 8)]
    with pytest.raises(MeasureError):
        pump_offset.crossing(points)


def test_falling_charge_fails():
    points = [(ps * 1e-12, -kinked(ps * 1e-12)) for ps in (-8, -4, 0, 4, 8)]
    with pytest.raises(MeasureError):
        pump_offset.crossing(points)


def test_side_gains():
    points = [(ps * 1e-12, kinked(ps * 1e-12)) for ps in (-8, -4, 0, 4, 8)]
    below, above = pump_offset.side_gains(points)
    assert below == pytest.approx(14e-6, rel=1e-9)
    assert above == pytest.approx(16e-6, rel=1e-9)


def test_locked_points_name_every_corner():
    assert set(pump_offset.LOCKED) == {"tt", "ss", "ff"}
