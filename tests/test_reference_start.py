# ------------------------------------------------------------------------------
# test_reference_start.py  replica reference level read from its operating point
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


LEVELS = {"x": 0.3099, "y": 0.3094, "vgn": 0.3651, "vgp": 0.3824, "vgf": 0.3824, "vcas": 0.3960,
          "vcg": 0.3961, "vs": 0.5520, "vref": 0.5521}


def log(levels, extra=""):
    return "Doing analysis at TEMP = 25\n" + "".join(f" v(xrep.{node}) = {value}\n" for node, value in levels.items()) + extra


def test_levels_are_read_from_the_log():
    assert measure.read_reference(log(LEVELS)) == pytest.approx(LEVELS)


def test_a_reference_that_did_not_start_fails():
    with pytest.raises(MeasureError, match="did not start"):
        measure.read_reference(log(dict(LEVELS, vgn=1.2e-09)))
    with pytest.raises(MeasureError, match="did not start"):
        measure.read_reference(log(dict(LEVELS, vgp=0.77)))


def test_a_missing_twice_printed_or_garbled_level_fails():
    with pytest.raises(MeasureError, match="0 values of v.xrep.x."):
        measure.read_reference("no operating point\n")
    with pytest.raises(MeasureError, match="0 values of v.xrep.vref."):
        measure.read_reference(log({node: value for node, value in LEVELS.items() if node != "vref"}))
    with pytest.raises(MeasureError, match="2 values"):
        measure.read_reference(log(LEVELS, " v(xrep.vgn) = 0.35\n"))
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_reference(log(dict(LEVELS, vcg="0.3x4")))


def test_deck_holds_the_replica_alone_at_mid_window():
    deck = measure.reference_deck("h.spice", "c.spice", 0.7)
    assert "xrep vctrl vbn vbp vdd 0 replica" in deck
    assert "Vctl vctrl 0 0.35" in deck
    assert all(f"v(xrep.{node})" in deck for node in ("x", "y", "vgn", "vgp", "vcg", "vref"))
    assert "xring" not in deck
