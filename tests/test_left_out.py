# Left-out models: the list, the rows that ship, the benches' polarities and signoff/pending

import tomllib
from pathlib import Path

import pytest

from wuqrit import WuqritError, bench, left_out, report, tables

HEADER = ",".join(left_out.FIELDS) + "\n"
ENTRY = "extracted,sky130_fd_sc_hd__mux2i_2,int_S,low,tt_10y,qcrit_internal.aging_shift_error_pct,74.880,75,case\n"
KEY = ("extracted", "sky130_fd_sc_hd__mux2i_2", "int_S", "low", "tt_10y")


def _list(tmp_path, text):
    path = tmp_path / "left_out.csv"
    path.write_text("# case\n" + text)
    return path


def test_list_read_and_missing_file_is_empty(tmp_path):
    assert list(left_out.read(_list(tmp_path, HEADER + ENTRY))) == [KEY]
    assert left_out.read(tmp_path / "none.csv") == {}


@pytest.mark.parametrize("text, message", [
    (HEADER.replace("worst_pct", "worst") + ENTRY, "the columns are not"),
    (HEADER + ENTRY.replace(",case\n", ",\n"), "line 3 is incomplete"),
    (HEADER + ENTRY.replace("tt_10y", "tt_5y"), "line 3: corner 'tt_5y' is not one of"),
    (HEADER + ENTRY.replace(",low,", ",middle,"), "line 3: polarity 'middle'"),
    (HEADER + ENTRY.replace("74.880", "most"), "line 3: worst_pct and at_load_ff must be numbers"),
    (HEADER + ENTRY + ENTRY, "line 4 repeats extracted"),
])
def test_garbled_list_is_refused(tmp_path, text, message):
    with pytest.raises(WuqritError, match=message):
        left_out.read(_list(tmp_path, text))


def _row(polarity, corner, kind="grid"):
    return {"view": "extracted", "driver": "sky130_fd_sc_hd__mux2i_2", "node": "int_S", "polarity": polarity,
            "corner": corner, "kind": kind}


def test_only_the_left_out_rows_are_dropped(tmp_path):
    left = left_out.read(_list(tmp_path, HEADER + ENTRY))
    rows = [_row("low", "tt_10y"), _row("low", "tt_10y", "screen"), _row("high", "tt_10y"), _row("low", "tt"),
            dict(_row("low", "tt_10y"), node="Y"), dict(_row("low", "tt_10y"), view="plain")]
    assert left_out.shipped(rows, left) == rows[2:]
    assert left_out.shipped(rows[::-1], left) == rows[2:][::-1]


def test_merge_does_not_write_left_out_rows(tmp_path):
    left = left_out.read(_list(tmp_path, HEADER + ENTRY))
    row = {"view": "extracted", "driver": "sky130_fd_sc_hd__mux2i_2", "node": "int_S",
           "fanout": "sky130_fd_sc_hd__inv_1", "pin": "A", "side": "-", "polarity": "low", "kind": "grid",
           "state": "A0=1 A1=0 S=1", "load_ff": "0", "threshold_v": "0.7915", "qcrit_fc": "86.0000",
           "low_fc": "85.9900", "high_fc": "86.0100", "transients": "20"}
    path = tmp_path / "table.csv"
    tables.merge(path, [dict(row, corner="tt"), dict(row, corner="tt_10y")], left=left)
    assert [line["corner"] for line in tables.read(path)] == ["tt"]


def test_bench_judges_the_polarities_that_ship(tmp_path):
    left = left_out.read(_list(tmp_path, HEADER + ENTRY))
    mux = "sky130_fd_sc_hd__mux2i_2"
    assert bench.judged(left, "extracted", mux, "int_S", "tt_10y") == ["high"]
    assert bench.judged(left, "extracted", mux, "int_S", "tt") == ["high", "low"]
    assert bench.judged(left, "plain", mux, "int_S", "tt_10y") == ["high", "low"]
    # A polarity left out at tt has no fresh model, so no aged corner judges its shift
    fresh = left_out.read(_list(tmp_path, HEADER + ENTRY.replace("tt_10y", "tt")))
    assert bench.judged(fresh, "extracted", mux, "int_S", "tt_1y") == ["high"]


def test_report_shows_left_out_values():
    # The committed list leaves out mux2i_2 int_S held high at tt_10y in the plain view only
    left = left_out.read()
    found = report.grids()
    row = next(line for line in report.side_by_side(found, left).splitlines()
               if line.startswith("| mux2i_2 | int_S | high | tt_10y |"))
    print(row)
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    extracted = [found[("extracted", "sky130_fd_sc_hd__mux2i_2", "int_S", "high", "tt_10y", float(load))]
                 for load in report.SHOWN_LOADS_FF]
    assert cells[4:] == [f"left out / {value:.2f}" for value in extracted]
    with pytest.raises(WuqritError, match=r"no plain grid point of mux2i_2 node int_S high at tt_1y and \+0 fF"):
        report.side_by_side(found, {})
    count = len([key for key in found if key[0] == "extracted" and ("plain", *key[1:5]) not in left
                 and ("extracted", *key[1:5]) not in left])
    assert len(report.differences(found, left)) == count


def _pending():
    rows = {}
    for line in Path("signoff/pending").read_text().splitlines():
        if line.strip():
            key, reason = line.split(None, 1)
            rows[key] = reason
    return rows


def test_each_left_out_model_is_pending_and_absent_from_its_table():
    pending = _pending()
    entries = left_out.read()
    keys = {left_out.pending_key(entry) for entry in entries.values()}
    assert keys == {key for key in pending if key.startswith("left_out:")}
    for entry in entries.values():
        assert f"{entry['figure']} {float(entry['worst_pct']):.2f}%" in pending[left_out.pending_key(entry)]
    for view in ("plain", "extracted"):
        assert not [row for row in tables.read(f"models/{view}/qcrit_tables.csv") if left_out.key(row) in entries]


def test_no_accuracy_gate_is_pending():
    names = set()
    for path in Path("signoff").glob("*.limits.toml"):
        names |= {row["name"] for row in tomllib.loads(path.read_text()).get("spec", [])}
    assert names, "no spec rows read"
    for key, reason in _pending().items():
        print(key)
        assert key.startswith(("brief:", "left_out:")) or reason.startswith("tool:")
        assert not any(name in key for name in names), f"{key} names an accuracy gate"
        assert ":spec" not in key
