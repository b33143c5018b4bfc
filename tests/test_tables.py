# Worst state, and reading and merging tables

import pytest

from wuqrit import WuqritError, tables
from wuqrit.strike import Outcome, Search


def _outcome(state, qcrit):
    return Outcome(Search("low", (("A", state),), 5e-15, 0.8), qcrit - 1e-18, qcrit + 1e-18, 20)


def test_worst_state_in_both_orders():
    first, second = _outcome(0, 30e-15), _outcome(1, 20e-15)
    assert tables.worst([first, second]) is second
    assert tables.worst([second, first]) is second
    with pytest.raises(WuqritError):
        tables.worst([])


def _rows(corner, qcrit):
    return [{
        "view": "extracted", "driver": "sky130_fd_sc_hd__nor3_1", "fanout": "sky130_fd_sc_hd__inv_1", "pin": "A",
        "side": "-", "corner": corner, "polarity": "high", "kind": "grid", "state": "A=0 B=0 C=0",
        "load_ff": str(load), "threshold_v": "0.7900", "qcrit_fc": f"{qcrit + load:.4f}", "low_fc": "1.0000",
        "high_fc": "1.0001", "transients": "20"} for load in (0, 5)]


def test_merge_replaces_only_its_rows(tmp_path):
    path = tmp_path / "table.csv"
    tables.merge(path, _rows("tt_10y", 14.0) + _rows("tt", 15.0))
    tables.merge(path, _rows("tt_10y", 13.0))
    rows = tables.read(path)
    print(path.read_text())
    assert path.read_text().startswith(tables.TITLE)
    assert [row["corner"] for row in rows] == ["tt", "tt", "tt_10y", "tt_10y"]
    assert [row["qcrit_fc"] for row in rows] == ["15.0000", "20.0000", "13.0000", "18.0000"]


def test_garbled_tables_are_refused(tmp_path):
    with pytest.raises(WuqritError, match="no such Qcrit table"):
        tables.read(tmp_path / "missing.csv")
    path = tmp_path / "table.csv"
    tables.merge(path, _rows("tt", 15.0))
    text = path.read_text()
    (tmp_path / "columns.csv").write_text(text.replace("qcrit_fc", "qcrit"))
    with pytest.raises(WuqritError, match="columns.csv: the columns"):
        tables.read(tmp_path / "columns.csv")
    lines = text.splitlines()
    lines[3] = ",".join(lines[3].split(",")[:5])
    (tmp_path / "short.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(WuqritError, match="short.csv: line 3 is incomplete"):
        tables.read(tmp_path / "short.csv")
