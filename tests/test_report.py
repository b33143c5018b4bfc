# Plain and extracted results side by side

import pytest

from wuqrit import WuqritError, left_out, report, tables


@pytest.mark.parametrize("node, shown, polarity", [("Y", "output", "low"), ("int_A_B", "int_A_B", "high")])
def test_side_by_side_row_against_both_tables(node, shown, polarity):
    found = report.grids()
    row = next(line for line in report.side_by_side(found, left_out.read()).splitlines()
               if line.startswith(f"| xnor2_1 | {shown} | {polarity} | tt_10y |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    print(row)
    expected = []
    for load in ("0", "5", "20", "100"):
        pair = []
        for view in ("plain", "extracted"):
            line, = [line for line in tables.read(f"models/{view}/qcrit_tables.csv")
                     if line["driver"] == "sky130_fd_sc_hd__xnor2_1" and line["node"] == node
                     and line["fanout"] == report.FANOUT
                     and line["kind"] == "grid" and line["polarity"] == polarity and line["corner"] == "tt_10y"
                     and line["load_ff"] == load]
            pair.append(f"{float(line['qcrit_fc']):.2f}")
        expected.append(" / ".join(pair))
    assert cells[4:] == expected


def test_differences_by_hand():
    found = {("plain", "d", "Y", "high", "tt", 0.0): 20.0, ("extracted", "d", "Y", "high", "tt", 0.0): 21.0,
             ("plain", "d", "Y", "low", "tt", 0.0): 80.0, ("extracted", "d", "Y", "low", "tt", 0.0): 78.0}
    assert sorted(report.differences(found)) == [pytest.approx(-2.5), pytest.approx(5.0)]
    del found[("plain", "d", "Y", "low", "tt", 0.0)]
    with pytest.raises(WuqritError, match="lack 1 of the 2"):
        report.differences(found)


def test_sections_replaced_once_and_refused_otherwise():
    document = "intro\n" + report.section("table", "old\n") + "\nend\n"
    assert report.replace_sections(document, {"table": "new"}) == "intro\n" + report.section("table", "new") + "\nend\n"
    with pytest.raises(WuqritError, match="section other 0 times"):
        report.replace_sections(document, {"other": "new"})
    with pytest.raises(WuqritError, match="section table 2 times"):
        report.replace_sections(document + document, {"table": "new"})


def test_missing_signoff_report_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="report.json: no such file; run `signoff run signoff/wuqrit.toml`"):
        report.bench_errors(tmp_path)


# Kit comparison: signoff's models/reference.tt.csv of each configuration

REFERENCE = "tests/fixtures/reference_inv_1.tt.csv"
INV_1 = "sky130_fd_sc_hd__inv_1"


def _signoff_folder(tmp_path, text):
    for name in report.CONFIGURATIONS.values():
        folder = tmp_path / name / "models"
        folder.mkdir(parents=True)
        (folder / "reference.tt.csv").write_text(text)
    return tmp_path


def test_kit_table_row_against_its_csv_rows(tmp_path):
    # The fixture is inv_1's rows of the plain configuration's reference.tt.csv, as signoff wrote them in
    # run signoff-16
    import csv
    import statistics
    text = open(REFERENCE).read()
    entries = report.kit_errors(_signoff_folder(tmp_path, text))["plain"]
    row = next(line for line in report.kit_table(entries, [INV_1]).splitlines() if line.startswith("| inv_1 |"))
    print(row)

    # The same figures straight from the CSV rows
    rows = list(csv.DictReader(open(REFERENCE)))
    expected = [str(len(rows))]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", None):
        errors = [100 * (float(row["own_ps"]) - float(row["kit_ps"])) / abs(float(row["kit_ps"])) for row in rows
                  if table is None or row["table"] == table]
        far = sorted(errors, key=abs)[-1]
        expected.append(f"{statistics.median(map(abs, errors)):.1f} / {far:+.1f}")
    assert [cell.strip() for cell in row.strip("|").split("|")][1:] == expected


def test_worst_error_in_both_orders():
    assert report.worst([3.0, -5.0]) == -5.0 and report.worst([-5.0, 3.0]) == -5.0
    assert report.worst([5.0, -5.0]) == 5.0 and report.worst([-5.0, 5.0]) == 5.0
    assert report.worst([1.0, 2.0]) == 2.0 and report.worst([2.0, 1.0]) == 2.0


HEAD = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


@pytest.mark.parametrize("text, message", [
    ("cell,arc,table\n", "the columns are not"),
    (HEAD + f"{INV_1},A-Y,combinational,cell_rise,0 0,x,10\n", "line 2: own_ps 'x' or kit_ps '10' is not a number"),
    (HEAD + f"{INV_1},A-Y,combinational,setup_rising,0 0,1,10\n", "line 2: table 'setup_rising' is not one of"),
    (HEAD + f"{INV_1},A-Y,combinational,cell_rise,0 0,1\n", "line 2: 6 values, not 7"),
    (HEAD + f"{INV_1},A-Y,combinational,cell_rise,0 0,1,0\n", "line 2: kit_ps 0 gives no relative error"),
    (HEAD + "sky130_fd_sc_hd__nokit_1,A-Y,combinational,cell_rise,0 0,1,2\n", "is not a cell of the library"),
    (HEAD, "no entry"),
])
def test_garbled_reference_is_refused(tmp_path, text, message):
    with pytest.raises(WuqritError, match=message):
        report.kit_errors(_signoff_folder(tmp_path, text))


def test_missing_reference_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="reference.tt.csv: no such file; run `signoff run signoff/wuqrit.toml`"):
        report.kit_errors(tmp_path)


def test_kit_table_without_a_cell_is_refused():
    with pytest.raises(WuqritError, match="no kit comparison entry of inv_1, rise delay"):
        report.kit_table([(INV_1, "fall delay", 1.0)], [INV_1])


# Delay change with age, from the written Liberty

def _group(pin, rise_rows, fall_rows, when=None):
    index = ([0.01, 0.1], [0.001, 0.01])
    return {"related_pin": pin, "when": when, "cell_rise": (*index, rise_rows), "cell_fall": (*index, fall_rows)}


def test_delay_change_by_hand_in_both_orders():
    # Fastest row only: A slows by 10% and 15%, B by 20% at one load and 5% at the other
    fresh = [_group("A", [[0.10, 0.20], [9, 9]], [[1, 1], [1, 1]]), _group("B", [[0.10, 0.20], [9, 9]], [[1, 1], [1, 1]])]
    aged = [_group("A", [[0.11, 0.23], [1, 1]], [[1, 1], [1, 1]]), _group("B", [[0.12, 0.21], [1, 1]], [[1, 1], [1, 1]])]
    assert report.delay_change(fresh, aged, "rise") == pytest.approx(20.0)
    assert report.delay_change(fresh[::-1], aged[::-1], "rise") == pytest.approx(20.0)
    aged[1]["cell_rise"] = (*aged[1]["cell_rise"][:2], [[0.105, 0.21], [1, 1]])
    assert report.delay_change(fresh, aged, "rise") == pytest.approx(15.0)
    assert report.delay_change(fresh, aged, "fall") == pytest.approx(0.0)


def test_delay_change_refuses_unlike_groups_and_a_zero_delay():
    fresh = [_group("A", [[0.1, 0.2], [1, 1]], [[0.1, 0.2], [1, 1]])]
    with pytest.raises(WuqritError, match="not in one order"):
        report.delay_change(fresh, [_group("B", [[0.1, 0.2], [1, 1]], [[0.1, 0.2], [1, 1]])], "rise")
    with pytest.raises(WuqritError, match="differ between the corners"):
        report.delay_change(fresh, fresh + fresh, "rise")
    with pytest.raises(WuqritError, match="cell_fall is 0 ns at the fastest input slew"):
        report.delay_change([_group("A", [[0.1, 0.2], [1, 1]], [[0.0, 0.2], [1, 1]])], fresh, "fall")


def test_delay_change_over_the_loads_both_corners_hold():
    # Each corner's tables stop at its own largest load, and only the loads of both are compared
    fresh = [_group("A", [[0.10, 0.20], [9, 9]], [[1, 1], [1, 1]])]
    aged = [_group("A", [[0.11, 0.90], [9, 9]], [[1, 1], [1, 1]])]
    aged[0]["cell_rise"] = ([0.01, 0.1], [0.001, 0.008], aged[0]["cell_rise"][2])
    assert report.delay_change(fresh, aged, "rise") == pytest.approx(10.0)
    assert report.delay_change(aged, fresh, "rise") == pytest.approx(100 * (0.10 - 0.11) / 0.11)
    aged[0]["cell_rise"] = ([0.01, 0.1], [0.002, 0.008], aged[0]["cell_rise"][2])
    with pytest.raises(WuqritError, match="no common load"):
        report.delay_change(fresh, aged, "rise")


def _index_and_row(block, name, which):
    import re
    match = re.search(rf'{name} \("[^"]*"\) \{{\s*index_1 \("[^"]*"\);\s*index_2 \("([^"]*)"\);\s*values \( \\\s*"([^"]*)"',
                      block, re.DOTALL)
    return [float(value) for value in match.group(which).split(",")]


def test_delay_change_of_the_written_inv_1():
    # The first row of inv_1's cell_rise at tt and tt_10y, read from the files as text, at their common loads
    rows = []
    for corner_name in ("tt", "tt_10y"):
        text = open(f"liberty/plain/wuqrit_plain_{corner_name}.lib").read()
        block = text[text.index(f'cell ("{INV_1}")'):]
        rows.append(dict(zip(_index_and_row(block, "cell_rise", 1), _index_and_row(block, "cell_rise", 2))))
    common = [load for load in rows[0] if load in rows[1]]
    assert len(common) >= len(rows[0]) - 1
    expected = max(100 * (rows[1][load] - rows[0][load]) / rows[0][load] for load in common)
    print(f"inv_1 rise delay at 0.01 ns: {expected:+.3f}% from tt to tt_10y")
    assert report.delay_changes()[("plain", INV_1, "rise", "tt_10y")] == pytest.approx(expected, rel=1e-12)


def test_qcrit_change_by_hand_from_the_table():
    rows = [row for row in tables.read("models/plain/qcrit_tables.csv")
            if row["driver"] == INV_1 and row["node"] == "Y" and row["fanout"] == report.FANOUT
            and row["pin"] == "A" and row["kind"] == "grid" and row["polarity"] == "high" and row["load_ff"] == "0"]
    fresh, aged = (float(next(row["qcrit_fc"] for row in rows if row["corner"] == name)) for name in ("tt", "tt_10y"))
    print(f"inv_1 held high, +0 fF: {fresh} fC at tt, {aged} fC at tt_10y")
    changes = report.qcrit_changes(report.grids())
    assert changes[("plain", INV_1, "high", "tt_10y")] == pytest.approx(100 * (aged - fresh) / fresh, rel=1e-12)
    assert changes[("plain", INV_1, "high", "tt_10y")] < changes[("plain", INV_1, "high", "tt_1y")] < 0


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="wuqrit_plain_tt.lib: no such file; run `wuqrit liberty --view plain`"):
        report.delay_changes(tmp_path)
