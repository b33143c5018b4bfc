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
