# ------------------------------------------------------------------------------
# test_datasheet.py  known answers for the datasheet tables
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROWS = CASES / "datasheet_rows.toml"
VALUES = CASES / "datasheet_values.csv"


def load(values=VALUES):
    corners, rows = datasheet.load_config([ROWS])
    run, commit, found = datasheet.read_values(values)
    ran = datasheet.benches_run(rows, found)
    return corners, {row.name: row for row in rows}, found, ran


def spread(name, values=VALUES):
    corners, rows, found, ran = load(values)
    return datasheet.spread(rows[name], datasheet.figures(rows[name], found, corners, ran))


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Worst, typical and best
# ------------------------------------------------------------------------------

def test_run_is_named_by_the_first_line():
    run, commit, values = datasheet.read_values(VALUES)
    assert run == "signoff run signoff/cueva.toml (clean-clone .ci/run on 0123abc)"
    assert commit == "0123abc"
    assert values[("spur", "ss", ())] == pytest.approx(-40.0)
    assert values[("spur_wires", "ff", (("cwire", 3e-16),))] == pytest.approx(-91.0)


def test_min_row_worst_in_either_order():
    assert spread("bw_low") == ("5.5 (ff)", "6", "8 (ss)")
    assert spread("bw_low_swapped") == ("5.5 (ss)", "6", "8 (ff)")


def test_max_row_worst_in_either_order():
    assert spread("spur") == ("-40 (ss)", "-60", "-90 (ff)")
    assert spread("spur_swapped") == ("-40 (ff)", "-60", "-90 (ss)")


def test_pair_worst_is_nearest_either_bound():
    assert spread("gain_high") == ("1.22 (ff)", "1", "1 (tt)")
    assert spread("gain_low") == ("0.82 (ss)", "1", "1 (tt)")


def test_rows_judged_once_show_one_figure():
    assert spread("power") == ("6.1 (tt)", "", "")
    assert spread("cases") == ("75", "", "")


def test_bench_missing_from_the_run_reads_not_run():
    assert spread("route") == ("not run", "", "")
    corners, rows, found, ran = load()
    table = datasheet.electrical_table(list(rows.values()), found, corners, ran, "the run", "0123abc")
    assert "route" in table and "not run" in table
    assert "spur_wires" not in table
    doubled = datasheet.doubled_table(list(rows.values()), found, corners, ran, "the run", "0123abc")
    assert "-41 (ss)" in doubled and "+9" in doubled and "cwire = 0.3 fF" in doubled


def test_blank_value_reads_not_measured(tmp_path):
    path = write(tmp_path / "values.csv", VALUES.read_text().replace("spur,ff,-90.0", "spur,ff,"))
    assert spread("spur", path) == ("not measured (ff)", "", "")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_values_file():
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / "datasheet_values_absent.csv")


def test_garbled_values_line():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_corner():
    with pytest.raises(DatasheetError, match="no line at ff"):
        spread("spur_swapped", CASES / "datasheet_values_missing_corner.csv")


def test_values_that_do_not_parse(tmp_path):
    text = VALUES.read_text()
    cases = {
        "unnamed.csv": text.split("\n", 1)[1],
        "no_commit.csv": text.replace(" on 0123abc", ""),
        "short.csv": text + "spur,tt\n",
        "twice.csv": text + "spur,tt,-60.0,dBc,schematic\n",
        "unknown_row.csv": text + "lost,tt,1.0,,schematic\n",
        "unknown_corner.csv": text.replace("power,tt,", "power,sf,"),
        "parameter.csv": text.replace("tt cwire=3e-16", "tt cwire"),
        "other_load.csv": text.replace("tt cwire=3e-16", "tt cwire=6e-16"),
    }
    for name, body in cases.items():
        with pytest.raises(DatasheetError):
            path = write(tmp_path / name, body)
            corners, rows, found, ran = load(path)
            for row in rows.values():
                datasheet.figures(row, found, corners, ran)


def test_row_missing_from_a_bench_that_ran(tmp_path):
    path = write(tmp_path / "values.csv", "".join(
        line for line in VALUES.read_text().splitlines(keepends=True) if not line.startswith("gain_low,")))
    with pytest.raises(DatasheetError, match="gave no line of gain_low"):
        spread("gain_low", path)


def added_case(tmp_path, names, keep_lines):
    lines = VALUES.read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if keep_lines or not line.startswith("gain_low,")]
    return write(tmp_path / "values.csv", lines[0] + f"# rows added after the run: {names}\n" + "".join(kept))


def test_row_added_after_the_run_reads_not_run(tmp_path):
    path = added_case(tmp_path, "gain_low", keep_lines=False)
    corners, rows, found, ran = load(path)
    added = datasheet.read_added(rows.values(), path)
    assert added == {"gain_low"}
    assert datasheet.figures(rows["gain_low"], found, corners, ran, added) is None
    assert datasheet.figures(rows["gain_high"], found, corners, ran, added) is not None
    table = datasheet.electrical_table(list(rows.values()), found, corners, ran, "the run", "0123abc", added)
    assert re.search(r"^gain_low .* not run$", table, re.MULTILINE)


def test_row_named_as_added_that_the_run_gave_fails(tmp_path):
    path = added_case(tmp_path, "gain_low", keep_lines=True)
    corners, rows, found, ran = load(path)
    with pytest.raises(DatasheetError, match="named as added"):
        datasheet.figures(rows["gain_low"], found, corners, ran, datasheet.read_added(rows.values(), path))


def test_unknown_row_named_as_added_fails(tmp_path):
    path = added_case(tmp_path, "gain_low lost", keep_lines=False)
    corners, rows, found, ran = load(path)
    with pytest.raises(DatasheetError, match="lost"):
        datasheet.read_added(rows.values(), path)


# ------------------------------------------------------------------------------
# Flow record
# ------------------------------------------------------------------------------

def test_flow_record():
    run, record = datasheet.read_flow(CASES / "datasheet_flow.txt")
    assert run.startswith("make flow")
    assert record == {"violations": 0, "setup_slack_ns": pytest.approx(0.412), "hold_slack_ns": pytest.approx(0.018),
                      "cells": 1998, "core_area_um2": pytest.approx(412.5), "utilisation_pct": pytest.approx(48.2)}
    _, rows = datasheet.load_config([ROWS])
    table = datasheet.flow_table((run, record), rows)
    assert "0.018" in table and "1998" in table and "not run" not in table


def test_flow_not_run_yet():
    assert datasheet.read_flow(CASES / "datasheet_flow_absent.txt") is None
    _, rows = datasheet.load_config([ROWS])
    table = datasheet.flow_table(None, rows)
    assert table.count("not run") == 4
    assert "at most 0" in table


def test_flow_record_that_fails(tmp_path):
    with pytest.raises(DatasheetError, match="unparsed"):
        datasheet.read_flow(CASES / "datasheet_flow_garbled.txt")
    text = (CASES / "datasheet_flow.txt").read_text()
    for name, body in {"short.txt": text.replace("hold_slack_ns = 0.018\n", ""),
                       "unnamed.txt": text.split("\n", 1)[1],
                       "word.txt": text.replace("= 0.412", "= met")}.items():
        with pytest.raises(DatasheetError):
            datasheet.read_flow(write(tmp_path / name, body))


# ------------------------------------------------------------------------------
# Review, pending list and margins
# ------------------------------------------------------------------------------

def test_review_findings():
    findings = dict((cells[0], (section, cells)) for section, cells in datasheet.read_review(datasheet.REVIEW))
    assert findings["T1"][1][2] == "serious"
    assert findings["DR10"][1][2] == "minor"
    assert findings["R2"][0] == "Second review of the plan"
    assert datasheet.lead("Div bench, row x (``a.b: c``): more", r":|\.(\s|$)") == "Div bench, row x (``a.b: c``)"


def test_review_that_fails(tmp_path):
    text = datasheet.REVIEW.read_text()
    with pytest.raises(DatasheetError):
        datasheet.read_review(tmp_path / "absent.rst")
    with pytest.raises(DatasheetError):
        datasheet.read_review(write(tmp_path / "cut.rst", text.replace("     - Severity\n", "")))


def test_pending_list(tmp_path):
    items = datasheet.read_pending(write(tmp_path / "pending", "# parts\n\nflow    not built (note \"x\"); more\n"))
    assert items == [("flow", "not built (note \"x\"); more")]
    assert "- ``flow``: not built." in datasheet.pending_list(items)
    with pytest.raises(DatasheetError):
        datasheet.read_pending(write(tmp_path / "bare", "flow\n"))


def test_margins_from_the_values(tmp_path):
    records = tmp_path / "wires"
    records.mkdir()
    for corner, value in (("tt", -61.0), ("ss", -41.5), ("ff", -91.0)):
        write(records / f"pump-{corner}.txt",
              f"# generated by make wires (signoff sim signoff/cueva.toml pump -j 1 --corner {corner})\n"
              f"row spur, met on the schematic: {value} dBc (at most -32) at {corner} cwire=3e-16\n")
    _, _, found, _ = load()
    table = datasheet.margins_table(found, "the run", records, [ROWS])
    line = next(line for line in table.splitlines() if line.startswith("spur "))
    assert line.split() == ["spur", "at", "most", "-32", "dBc", "-40", "(ss)", "+8", "-41.5", "(ss)", "+9.5",
                            "``runs/wires/pump-ss.txt``"]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_fill_replaces_each_named_block():
    document = f"head\n{datasheet.BEGIN}\n.. table: one\n\nold\n{datasheet.END}\ntail\n"
    assert datasheet.fill(document, {"one": "new"}) == f"head\n{datasheet.BEGIN}\n.. table: one\n\nnew\n\n{datasheet.END}\ntail\n"
    with pytest.raises(DatasheetError):
        datasheet.fill(document, {"one": "new", "two": "other"})
    with pytest.raises(DatasheetError):
        datasheet.fill(document.replace("one", "three"), {"one": "new"})
    with pytest.raises(DatasheetError):
        datasheet.fill(document.replace(datasheet.END, ""), {"one": "new"})


def test_committed_datasheet_is_current():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_check_fails_on_an_edited_table(tmp_path):
    edited = datasheet.DATASHEET.read_text().replace("range_low ", "range_lo  ", 1)
    path = write(tmp_path / "datasheet.rst", edited)
    assert datasheet.main(["--check", "--document", str(path)]) == 1
    assert path.read_text() == edited


def test_pin_table_holds_every_port_of_the_top():
    netlist = (ROOT / "blocks" / "cueva.sp").read_text().replace("\n+", " ")
    ports = next(line.split()[2:] for line in netlist.splitlines() if line.startswith(".subckt cueva "))
    document = datasheet.DATASHEET.read_text()
    section = document[document.index("3.1 Analog top"):document.index("3.2 Controller")]
    lines = section.splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("====")]
    rows = [line.split("  ")[0] for line in lines[rules[1] + 1:rules[2]]]
    pins = []
    for name in rows:
        bus = re.fullmatch(r"([a-z]+)(\d)\.\.\1(\d)", name)
        if bus:
            pins += [f"{bus[1]}{bit}" for bit in range(int(bus[2]), int(bus[3]) - 1, -1)]
        else:
            pins += name.split()
    assert pins == ports
