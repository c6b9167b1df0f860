# ------------------------------------------------------------------------------
# test_preset.py  loads and cell check of the preset bench
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import preset  # noqa: E402
from measure import MeasureError  # noqa: E402

PUMP_PORTS = ["up", "upb", "dn", "dnb", "t4", "t3", "t2", "t1", "t0", "vctrl", "vdd", "vss"]


def instance(deck, name):
    for text in deck.splitlines():
        words = text.split()
        if words and words[0] == name:
            return words
    raise AssertionError(f"no {name} in the deck")


def test_pump_is_idle_at_its_reset_trim():
    pins = dict(zip(PUMP_PORTS, instance(preset.deck("h.spice", "c.spice", "0"), "xpump")[1:-1]))
    assert pins["vctrl"] == "vctrl"
    assert (pins["up"], pins["upb"], pins["dn"], pins["dnb"]) == ("0", "vdd", "0", "vdd")
    assert [pins[f"t{bit}"] for bit in range(4, -1, -1)] == ["vdd", "0", "0", "0", "0"]


def test_replica_input_is_on_vctrl():
    words = instance(preset.deck("h.spice", "c.spice", "{vdd}"), "xrep")
    assert words[1:6] == ["vctrl", "vbn", "vbp", "vdd", "0"] and words[-1] == "replica"


def test_no_fixed_load_on_vctrl():
    deck = preset.deck("h.spice", "c.spice", "0")
    loads = [text.split() for text in deck.splitlines() if text[:1] in "Cc" and " vctrl " in f" {text} "]
    assert loads == [["Cvctrl", "vctrl", "0", "{cwire}"]]


def test_missing_cells_are_named():
    text = ".subckt filter vctrl cal lvl1 lvl0 vdd vss\n.ends filter\n.subckt pump_amp inp inn out\n.ends\n"
    assert preset.missing_cells(text, preset.CELLS) == ["pump", "replica"]
    text += ".subckt pump up upb\n.ends\n.subckt Replica vctrl vbn vbp vdd vss\n.ends\n"
    assert preset.missing_cells(text, preset.CELLS) == []
    assert preset.missing_cells("", ["filter"]) == ["filter"]


def test_netlist_without_the_replica_fails_before_any_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt filter vctrl cal lvl1 lvl0 vdd vss\n.ends\n.subckt pump up\n.ends\n")
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"),
                        ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(MeasureError, match="no replica"):
        preset.main()
    assert list(tmp_path.glob("*.sp")) == []


def test_cal_edge_is_stepped_finely_and_the_settling_coarsely():
    deck = preset.deck("h.spice", "c.spice", "0")
    text = deck.split("Vcal calsrc 0 PWL(")[1].split(")")[0].replace("\n+", " ")
    words = text.split()
    moments = [float(word.rstrip("p")) * 1e-12 for word in words[::2]]
    assert words[1::2][:3] == ["0", "0", "{vdd}"] and set(words[5::2]) == {"{vdd}"}
    gaps = [later - earlier for earlier, later in zip(moments[2:], moments[3:])]
    assert max(gaps) == pytest.approx(preset.EDGE_STEP) and moments[-1] == pytest.approx(preset.EDGE_SPAN)
    assert instance(deck, ".tran")[1:] == ["0.5n", f"{preset.STOP:.4g}", "0", f"{preset.SETTLE_STEP:.4g}"]
