# Tables of doc/results.md against the rows they come from

import subprocess
import sys

from wuqrit import drivers, tables

SCRIPT = "scripts/results_tables.py"


def _run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, check=True).stdout


def _cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_qcrit_row_against_the_table():
    out = _run("qcrit", "extracted")
    row = next(_cells(line) for line in out.splitlines() if line.startswith("| nor3_1 | output | high |"))
    print(row)
    grid = {(line["corner"], line["load_ff"]): line for line in tables.read("models/extracted/qcrit_tables.csv")
            if line["driver"] == "sky130_fd_sc_hd__nor3_1" and line["fanout"] == "sky130_fd_sc_hd__inv_1"
            and line["kind"] == "grid" and line["polarity"] == "high"}
    assert row[3] == grid[("tt", "0")]["state"]
    for column, load in zip(row[4:], ("0", "5", "20", "100")):
        expected = " / ".join(f"{float(grid[(corner, load)]['qcrit_fc']):.2f}" for corner in ("tt", "tt_1y", "tt_10y"))
        assert column == expected


def test_bench_rows_from_signoff_values():
    out = _run("benches", "tests/cases/values.csv")
    print(out)
    rows = [_cells(line) for line in out.splitlines()[2:]]
    # The file lists the internal bench first, and the table puts it after the view's per-driver benches
    assert rows == [["qcrit_nor3_1", "0.380", "0.372", "0.368", "0.938", "0.955"],
                    ["qcrit_internal", "1.250", "1.500", "1.750", "3.000", "4.000"],
                    ["qcrit_plain_inv_8", "0.169", "0.176", "0.197", "0.455", "0.482"]]


def test_searches_leave_out_the_repeated_grid_row():
    rows = [{"kind": "screen", "load_ff": "5", "transients": "20"},
            {"kind": "grid", "load_ff": "5", "transients": "20"},
            {"kind": "grid", "load_ff": "0", "transients": "19"},
            {"kind": "grid", "load_ff": "50", "transients": "22"}]
    for ordered in (rows, rows[::-1]):
        assert sum(int(row["transients"]) for row in tables.searched(ordered)) == 61


def test_missing_or_short_values_fail(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, "benches", str(tmp_path / "none.csv")], capture_output=True)
    assert missing.returncode != 0
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nqcrit_nor3_1_error,tt,0.38,%,configured\n")
    result = subprocess.run([sys.executable, SCRIPT, "benches", str(short)], capture_output=True, text=True)
    assert result.returncode != 0 and "KeyError" in result.stderr


def test_driver_row_against_the_drivers_file():
    out = _run("drivers")
    row = next(_cells(line) for line in out.splitlines() if line.startswith("| inv_8 | output | low |"))
    print(row)
    assert row[3] == "A=1"
    with open("models/extracted/drivers.csv") as handle:
        extracted = next(line for line in handle if line.startswith("extracted,sky130_fd_sc_hd__inv_8,Y,low,A=1,"))
    with open("models/plain/drivers.csv") as handle:
        plain = next(line for line in handle if line.startswith("plain,sky130_fd_sc_hd__inv_8,Y,low,A=1,"))
    extracted, plain = (dict(zip(drivers.FIELDS, line.strip().split(","))) for line in (extracted, plain))
    assert row[4:] == [extracted["strength_um"], extracted["cout_ff"], plain["cout_ff"], extracted["area_um2"]]


def test_aging_row_against_the_table():
    out = _run("aging", "extracted")
    row = next(_cells(line) for line in out.splitlines() if line.startswith("| nor3_1 | output |"))
    grid = {(line["corner"], line["polarity"]): float(line["qcrit_fc"])
            for line in tables.read("models/extracted/qcrit_tables.csv")
            if line["driver"] == "sky130_fd_sc_hd__nor3_1" and line["fanout"] == "sky130_fd_sc_hd__inv_1"
            and line["kind"] == "grid" and line["load_ff"] == "0"}
    print(row, grid)
    for column, polarity in zip(row[2:], ("high", "low")):
        change = 100 * (grid[("tt_10y", polarity)] - grid[("tt", polarity)]) / grid[("tt", polarity)]
        assert column == f"{change:+.1f}%" and change < 0


def _arcs_report(tmp_path, items):
    import json
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def test_arcs_table_takes_the_error_from_the_nearest_side_state(tmp_path):
    # Delay: 52 ps against 50 ps is 2 ps, 0.8 of an allowance of 2.5 ps; slew inside its range is no error
    delay = {"name": "c/tt/delay/A-Y/rise", "table_ps": 52.0, "ngspice_ps": [50.0, 50.0]}
    inside = {"name": "c/tt/slew/A-Y/rise", "table_ps": 30.0, "ngspice_ps": [20.0, 40.0]}
    # Slew 100 ps past a range that ends at 80 ps: 20 ps over an allowance of 4 ps
    past = {"name": "c/tt/slew/A-Y/fall/between", "table_ps": 100.0, "ngspice_ps": [60.0, 80.0]}
    others = [dict(item, name=item["name"].replace("/tt/", f"/{corner}/")) for corner in ("tt_1y", "tt_10y")
              for item in (delay, inside)]
    for items in ([delay, inside, past, *others], [past, inside, delay, *others][::-1]):
        rows = {(_cells(line)[0], _cells(line)[1]): _cells(line) for line in
                _run("arcs", str(_arcs_report(tmp_path, items))).splitlines()[2:]}
        assert rows[("tt", "delay")][3:5] == ["0.80", "+2.00 ps (+4.00%)"]
        assert rows[("tt", "slew")][3:6] == ["5.00", "+20.00 ps (+25.00%)", "c/tt/slew/A-Y/fall/between"]
        assert rows[("tt_1y", "slew")][3] == "0.00"
    garbled = subprocess.run([sys.executable, SCRIPT, "arcs", str(_arcs_report(tmp_path, [{"name": "c/tt/delay/A-Y/rise"}]))],
                             capture_output=True, text=True)
    assert garbled.returncode != 0 and "no table_ps or ngspice_ps" in garbled.stderr


def test_side_state_row_against_the_written_notes():
    from wuqrit import liberty
    from wuqrit.corners import CORNERS
    out = _run("side_states")
    row = next(_cells(line) for line in out.splitlines() if line.startswith("| mux2i_2 | A0 | Delay and slew |"))
    print(row)
    for column, view in zip(row[3:], ("extracted", "plain")):
        ratios = [ratio for corner_name in CORNERS for pin, kind, ratio, _ in
                  liberty.spread_notes(liberty.path(view, corner_name).read_text())["sky130_fd_sc_hd__mux2i_2"]
                  if (pin, kind) == ("A0", "timing")]
        assert len(ratios) == len(CORNERS) and column.startswith(f"{max(ratios):.3g}, ")


PATH_LOG = """d path 1 at {corner}: a to y (rise): STA 500.0 ps, ngspice 490.0 ps, error -2.00%
  stage                        cell      arc        side             STA ps  ngspice  error % slew STA  ngspice  error %
  u1                           nor2_1    BvY^       A=0               100.0    103.0    +3.00    100.0     70.0   -30.00
  u2                           inv_1     A^Yv       -                 100.0     95.0    -5.00    100.0    110.0   +10.00
d path 2 at {corner}: a to z (fall): STA 400.0 ps, ngspice 412.0 ps, error +3.00%
  stage                        cell      arc        side             STA ps  ngspice  error % slew STA  ngspice  error %
  u3                           inv_1     A^Yv       -                 400.0    412.0    +3.00    100.0    101.0   +1.00
"""
STRIKE_LOG = """net                    driver     receivers                          polarity  load fF  model fC direct fC  error %
d:n1                   nor2_1     u1/A(inv_1)                        high        4.000    25.000    26.000    3.846
d:n2                   nor2_1     u2/A(inv_1)                        low         4.000    80.000    79.000    1.266
"""
AGED = """net                    driver     receivers                          polarity  load fF  model fC direct fC  error %  model dQ direct dQ dQ error %
d:n1                   nor2_1     u1/A(inv_1)                        high        4.000    25.000    26.000    3.846    -1.600    -1.500      6.667
d:n2                   nor2_1     u2/A(inv_1)                        low         4.000    80.000    79.000    1.266    -2.000    -2.600     23.077
"""


def _validation(tmp_path, design, paths, strikes):
    from wuqrit.corners import CORNERS
    for corner, years in ((name, corner.years) for name, corner in CORNERS.items()):
        for bench, text in (("paths", paths.format(corner=corner)), ("qcrit_incontext", strikes if not years else AGED)):
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text.replace("d ", f"{design} ", 1).replace("d path 2", f"{design} path 2")
                                                .replace("d:n", f"{design}:n"))
    return subprocess.run([sys.executable, SCRIPT, "validation", str(tmp_path)], capture_output=True, text=True)


def test_validation_takes_the_worst_of_each_design_and_age_by_size(tmp_path):
    # The worst path error is +3.00% over -2.00%, the worst stage delay -5.00% over +3.00%, and the slew -30%
    done = _validation(tmp_path, "b02", PATH_LOG, STRIKE_LOG)
    assert done.returncode != 0 and "no path of alu" in done.stderr
    (tmp_path / "spec").rename(tmp_path / "b02")
    for corner in ("tt", "tt_1y", "tt_10y"):
        for bench in ("paths", "qcrit_incontext"):
            source = tmp_path / "b02" / bench / corner / "command.log"
            target = tmp_path / "spec" / bench / corner
            target.mkdir(parents=True)
            text = source.read_text()
            (target / "command.log").write_text(text + text.replace("b02", "alu"))
    out = _run("validation", str(tmp_path))
    rows = [_cells(line) for line in out.splitlines() if line.startswith("| b02 |") or line.startswith("| alu |")]
    assert rows[0] == ["b02", "tt", "2", "+3.00%", "-5.00%", "-30.00%"]
    strikes = [row for row in rows if len(row) == 7]
    assert strikes[0][3:5] == ["3.85%", "n1 high"] and strikes[0][5] == "none at t = 0"
    assert strikes[1][5:7] == ["23.08%", "n2 low"]


def test_validation_refuses_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "validation", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "command.log" in done.stderr
