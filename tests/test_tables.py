# Worst state, and reading and merging tables

import multiprocessing

import pytest

from wuqrit import WuqritError, cells, tables
from wuqrit.strike import Outcome, Search


def _outcome(state, qcrit):
    return Outcome(Search("low", (("A", state),), 5e-15, 0.8), qcrit - 1e-18, qcrit + 1e-18, 20)


def test_worst_state_in_both_orders():
    first, second = _outcome(0, 30e-15), _outcome(1, 20e-15)
    assert tables.worst([first, second]) is second
    assert tables.worst([second, first]) is second
    with pytest.raises(WuqritError):
        tables.worst([])


def _rows(corner, qcrit, loads=(0, 5), state="A=0 B=0 C=0", node="Y"):
    return [{
        "view": "extracted", "driver": "sky130_fd_sc_hd__nor3_1", "node": node, "fanout": "sky130_fd_sc_hd__inv_1",
        "pin": "A",
        "side": "-", "corner": corner, "polarity": "high", "kind": "grid", "state": state,
        "load_ff": f"{load:g}", "threshold_v": "0.7900", "qcrit_fc": f"{qcrit + load:.4f}", "low_fc": "1.0000",
        "high_fc": "1.0001", "transients": "20"} for load in loads]


def test_merge_replaces_only_its_rows(tmp_path):
    path = tmp_path / "table.csv"
    tables.merge(path, _rows("tt_10y", 14.0) + _rows("tt", 15.0))
    tables.merge(path, _rows("tt_10y", 13.0))
    rows = tables.read(path)
    print(path.read_text())
    assert path.read_text().startswith(tables.TITLE)
    assert [row["corner"] for row in rows] == ["tt", "tt", "tt_10y", "tt_10y"]
    assert [row["qcrit_fc"] for row in rows] == ["15.0000", "20.0000", "13.0000", "18.0000"]


def test_merge_of_part_of_the_grid_keeps_the_rest(tmp_path):
    path = tmp_path / "table.csv"
    tables.merge(path, _rows("tt", 15.0, loads=(0, 2, 5, 10)))
    tables.merge(path, _rows("tt", 16.0, loads=(5,)))
    rows = tables.read(path)
    print(path.read_text())
    assert [(row["load_ff"], row["qcrit_fc"]) for row in rows] == [
        ("0", "15.0000"), ("2", "17.0000"), ("5", "21.0000"), ("10", "25.0000")]


def test_two_nodes_of_a_driver_hold_a_grid_each(tmp_path):
    path = tmp_path / "table.csv"
    tables.merge(path, _rows("tt", 15.0, loads=(0, 5)) + _rows("tt", 40.0, loads=(0, 5), state="A=1 B=0 C=0",
                                                              node="int_A"))
    rows = tables.read(path)
    print(path.read_text())
    assert [(row["node"], row["state"], row["qcrit_fc"]) for row in rows] == [
        ("Y", "A=0 B=0 C=0", "15.0000"), ("Y", "A=0 B=0 C=0", "20.0000"),
        ("int_A", "A=1 B=0 C=0", "40.0000"), ("int_A", "A=1 B=0 C=0", "45.0000")]
    with pytest.raises(WuqritError, match="node int_A .* worst state changed"):
        tables.merge(path, _rows("tt", 40.0, loads=(2,), node="int_A"))


def test_struck_nodes_of_a_run():
    buffer, nor = (cells.load(name, "plain") for name in ("buf_4", "nor3_1"))
    assert tables.struck(buffer, "all") == ["X", "int_A"]
    assert tables.struck(buffer, "output") == ["X"]
    assert tables.struck(buffer, "internal") == ["int_A"]
    assert tables.struck(nor, "all") == ["Y"]
    with pytest.raises(WuqritError, match="nor3_1 has no internal node"):
        tables.struck(nor, "internal")
    with pytest.raises(WuqritError, match="unknown choice of nodes 'inner'"):
        tables.struck(buffer, "inner")
    assert tables.grid_loads(buffer, "X") == tables.LOADS_FF
    assert tables.grid_loads(buffer, "int_A") == tables.INTERNAL_LOADS_FF


def test_merge_refuses_a_grid_of_two_states(tmp_path):
    path = tmp_path / "table.csv"
    tables.merge(path, _rows("tt", 15.0, loads=(0, 5)))
    before = path.read_text()
    with pytest.raises(WuqritError, match="worst state changed"):
        tables.merge(path, _rows("tt", 15.0, loads=(2,), state="A=1 B=0 C=0"))
    assert path.read_text() == before
    with pytest.raises(WuqritError, match="one search twice"):
        tables.merge(path, _rows("tt", 15.0, loads=(2, 2)))
    assert path.read_text() == before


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
    with pytest.raises(WuqritError, match="short.csv: line 4 is incomplete"):
        tables.read(tmp_path / "short.csv")
    with pytest.raises(WuqritError, match="short.csv: line 4 is incomplete"):
        tables.merge(tmp_path / "short.csv", _rows("tt_1y", 15.0))


def _writer(path, corner, start, count):
    start.wait()
    for trial in range(count):
        tables.merge(path, _rows(corner, 10.0 + trial))


TRIALS = 20


def test_two_writers_at_once_keep_every_row(tmp_path):
    path = tmp_path / "table.csv"
    context = multiprocessing.get_context("fork")
    for trial in range(TRIALS):
        path.unlink(missing_ok=True)
        start = context.Barrier(2)
        writers = [context.Process(target=_writer, args=(path, corner, start, 3)) for corner in ("tt", "tt_10y")]
        for writer in writers:
            writer.start()
        for writer in writers:
            writer.join(timeout=60)
            assert writer.exitcode == 0, f"trial {trial}: a writer failed"
        rows = tables.read(path)
        assert sorted((row["corner"], row["load_ff"]) for row in rows) == [
            ("tt", "0"), ("tt", "5"), ("tt_10y", "0"), ("tt_10y", "5")], f"trial {trial}"
    assert not list(tmp_path.glob("*.tmp")), "a temporary file was left behind"
    print(f"{TRIALS} trials of two writers at once, every row kept")
