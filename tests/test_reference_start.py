# ------------------------------------------------------------------------------
# test_reference_start.py  replica reference level read from its operating point
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_level_is_read_from_the_log():
    log = "Doing analysis at TEMP = 25\n v(xrep.vgn) = 3.411084e-01\n"
    assert measure.read_reference(log) == pytest.approx(0.3411084)


def test_a_reference_that_did_not_start_fails():
    with pytest.raises(MeasureError, match="did not start"):
        measure.read_reference("v(xrep.vgn) = 1.2e-09\n")
    with pytest.raises(MeasureError, match="did not start"):
        measure.read_reference("v(xrep.vgn) = 7.0e-01\n")


def test_a_missing_twice_printed_or_garbled_level_fails():
    with pytest.raises(MeasureError, match="0 values"):
        measure.read_reference("no operating point\n")
    with pytest.raises(MeasureError, match="2 values"):
        measure.read_reference("v(xrep.vgn) = 0.34\nv(xrep.vgn) = 0.35\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_reference("v(xrep.vgn) = 0.3x4\n")


def test_deck_holds_the_replica_alone_at_mid_window():
    deck = measure.reference_deck("h.spice", "c.spice", 0.7)
    assert "xrep vctrl vbn vbp vdd 0 replica" in deck
    assert "Vctl vctrl 0 0.35" in deck
    assert "print v(xrep.vgn)" in deck
    assert "xring" not in deck
