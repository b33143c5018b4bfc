# Liberty: arcs from truth tables, functions, the slowest side state, max_capacitance and the written files

import re
import shutil
import subprocess

import pytest

from wuqrit import WuqritError, arcs, liberty
from wuqrit.cells import Cell
from wuqrit.corners import CORNERS
from wuqrit.kit import VIEWS


def _cell(name, inputs, output="Y"):
    return Cell(f"sky130_fd_sc_hd__{name}", "plain", None, tuple(inputs) + (output,), tuple(inputs), output, ())


def _table(cell, function):
    from itertools import product
    return {vector: liberty.evaluate(function, dict(zip(cell.inputs, vector)))
            for vector in product((0, 1), repeat=len(cell.inputs))}


def test_arcs_of_unate_and_non_unate_pins():
    inverter = _cell("inv_1", ["A"])
    assert arcs.arcs(inverter, {(0,): 1, (1,): 0}) == [arcs.Arc("A", (), "negative_unate")]
    xnor = _cell("xnor2_1", ["A", "B"])
    found = arcs.arcs(xnor, _table(xnor, "!(A^B)"))
    assert [(arc.pin, arc.side, arc.sense) for arc in found] == [
        ("A", (("B", 0),), "negative_unate"), ("A", (("B", 1),), "positive_unate"),
        ("B", (("A", 0),), "negative_unate"), ("B", (("A", 1),), "positive_unate")]
    mux = _cell("mux2i_2", ["A0", "A1", "S"])
    found = arcs.arcs(mux, _table(mux, liberty.FUNCTIONS["mux2i_2"]))
    assert [(arc.side, arc.sense) for arc in found if arc.pin == "S"] == [
        ((("A0", 0), ("A1", 1)), "negative_unate"), ((("A0", 1), ("A1", 0)), "positive_unate")]
    assert {arc.sense for arc in found if arc.pin == "A0"} == {"negative_unate"}
    oai = _cell("o22ai_1", ["A1", "A2", "B1", "B2"])
    assert len([arc for arc in arcs.arcs(oai, _table(oai, liberty.FUNCTIONS["o22ai_1"])) if arc.pin == "A1"]) == 3
    with pytest.raises(WuqritError, match="no input decides the output"):
        arcs.arcs(inverter, {(0,): 1, (1,): 1})


def test_groups_and_conditions():
    xnor = _cell("xnor2_1", ["A", "B"])
    found = arcs.arcs(xnor, _table(xnor, "!(A^B)"))
    record = liberty.Characterised(xnor, {}, {arc: [] for arc in found}, {})
    groups = liberty.groups(record)
    assert [(pin, sense, condition) for pin, sense, condition, _ in groups] == [
        ("A", "negative_unate", "!B"), ("A", "positive_unate", "B"),
        ("B", "negative_unate", "!A"), ("B", "positive_unate", "A")]
    mux = _cell("mux2i_2", ["A0", "A1", "S"])
    found = arcs.arcs(mux, _table(mux, liberty.FUNCTIONS["mux2i_2"]))
    groups = liberty.groups(liberty.Characterised(mux, {}, {arc: [] for arc in found}, {}))
    assert [(pin, condition, len(chosen)) for pin, _, condition, chosen in groups] == [
        ("A0", None, 2), ("A1", None, 2), ("S", "!A0&A1", 1), ("S", "A0&!A1", 1)]


def test_function_against_the_truth_table():
    nor = _cell("nor3_1", ["A", "B", "C"])
    table = _table(nor, "!(A|B|C)")
    assert liberty.check_function(nor, table) == "!(A|B|C)"
    wrong = dict(table, **{})
    wrong[(0, 0, 1)] = 1
    with pytest.raises(WuqritError, match=r"gives 0 at A=0 B=0 C=1, where ngspice gives 1"):
        liberty.check_function(nor, wrong)
    with pytest.raises(WuqritError, match="no function is written"):
        liberty.check_function(_cell("nokit_1", ["A"]), {(0,): 1, (1,): 0})
    with pytest.raises(WuqritError, match="not given a level"):
        liberty.evaluate("!(A&B)", {"A": 1})


def _point(slew, load, delay_rise, delay_fall, rise=1.0):
    return arcs.Point(slew, load, delay_rise, delay_fall, 2 * delay_rise, 2 * delay_fall, 3e-15 * rise, 1e-15, 0, 0)


def test_slowest_side_state_at_each_point_in_both_orders():
    cell = _cell("nand2_1", ["A", "B"])
    fast, slow = arcs.Arc("A", (("B", 1),), "negative_unate"), arcs.Arc("A", (("B", 0),), "negative_unate")
    points = {fast: [_point(1e-11, 1e-15, 5e-11, 3e-11), _point(1e-11, 2e-15, 9e-11, 8e-11)],
              slow: [_point(1e-11, 1e-15, 6e-11, 2e-11, rise=2.0), _point(1e-11, 2e-15, 8e-11, 9e-11)]}
    leakage = {vector: 0.0 for vector in ((0, 0), (0, 1), (1, 0), (1, 1))}
    for order in ([fast, slow], [slow, fast]):
        record = liberty.Characterised(cell, {}, points, leakage)
        slews, loads, found = liberty.tables(record, order, 1.8)
        assert found.cell_rise == [[6e-11, 9e-11]]
        assert found.cell_fall == [[3e-11, 9e-11]]
        # The slew and energy come with the delay's side state
        assert found.rise_transition == [[12e-11, 18e-11]]
        assert found.rise_power[0][0] == pytest.approx(6e-15 - 1e-15 * 1.8 ** 2, rel=1e-12, abs=0)


def test_internal_energy_by_hand():
    cell = _cell("inv_1", ["A"])
    arc = arcs.Arc("A", (), "negative_unate")
    point = arcs.Point(1e-10, 1e-14, 0, 0, 1e-11, 1e-11, 5e-14, 2e-15, 0, 0)
    record = liberty.Characterised(cell, {}, {arc: [point]}, {(0,): 2e-9, (1,): 1e-9})
    window = arcs.window_s(1e-10, 1e-14, 1)
    # The output rises when A falls: the supply's 50 fJ, less A=0's leakage over the window and C VDD^2
    assert liberty.internal_energy(record, arc, point, "rise", 1.8) == pytest.approx(
        5e-14 - 2e-9 * window - 1e-14 * 1.8 ** 2, rel=1e-12, abs=0)
    assert liberty.internal_energy(record, arc, point, "fall", 1.8) == pytest.approx(
        2e-15 - 1e-9 * window, rel=1e-12, abs=0)


def test_cell_group_of_a_non_unate_cell():
    cell = _cell("xnor2_1", ["A", "B"])
    table = _table(cell, "!(A^B)")
    slews, loads = (1e-11, 5e-11, 1.5e-9), (1e-15, 1e-13, 3e-13)
    points = {arc: [arcs.Point(slew, load, 2e-11, 3e-11, 1e-11 + 1e4 * load, 1e-11 + 1e4 * load, 1e-14, 1e-14,
                               2e-15, 2e-15) for slew in slews for load in loads]
              for arc in arcs.arcs(cell, table)}
    leakage = {vector: 1e-9 * (1 + index) for index, vector in enumerate(sorted(table))}
    text = "\n".join(liberty.cell_text(liberty.Characterised(cell, table, points, leakage), 1.8))
    assert re.findall(r'leakage_power \(\) \{\n\s*when : "([^"]+)";', text) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert 'function : "!(A^B)";' in text
    # A pin of both senses has a timing group at each side state, each with its condition
    assert re.findall(r'related_pin : "(\w+)";\n\s*when : "([^"]+)";\n\s*sdf_cond : "\2";', text)[:4] == [
        ("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]


def test_max_capacitance_just_either_side_of_the_limit():
    slews = [1e-11, 1.5e-9]
    loads = [1e-13, 2e-13, 3e-13]
    # The larger of rise and fall at the largest slew reaches 1.5 ns a quarter of the way past 0.2 pF
    rise = [[0, 0, 0], [1.0e-9, 1.4e-9, 1.8e-9]]
    fall = [[0, 0, 0], [0.5e-9, 0.6e-9, 0.7e-9]]
    for order in ([rise, fall], [fall, rise]):
        assert liberty.max_capacitance(slews, loads, order) == pytest.approx(2.25e-13, rel=1e-9, abs=0)
    with pytest.raises(WuqritError, match="reaches only 1.4999 ns"):
        liberty.max_capacitance(slews, loads, [[[0, 0, 0], [1.0e-9, 1.2e-9, 1.4999e-9]]])
    with pytest.raises(WuqritError, match="past 1.5 ns already"):
        liberty.max_capacitance(slews, loads, [[[0, 0, 0], [1.5001e-9, 1.6e-9, 1.7e-9]]])


def test_grid_scales_with_drive_strength():
    slews, loads = arcs.grid(_cell("inv_8", ["A"]))
    assert slews == arcs.SLEWS_NS and loads[-1] == pytest.approx(8 * arcs.LOADS_PF[-1], rel=1e-9)
    with pytest.raises(WuqritError, match="no drive strength"):
        arcs.drive_strength(_cell("inv", ["A"]))


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("corner_name", list(CORNERS))
def test_written_library_reads_in_opensta_and_yosys(tmp_path, view, corner_name):
    path = liberty.path(view, corner_name)
    assert path.exists(), f"{path}: not written; run `wuqrit liberty --view {view}`"
    text = path.read_text()
    assert f"library (wuqrit_{view}_{corner_name})" in text and "Generated by `wuqrit liberty" in text
    names = re.findall(r'^  cell \("([^"]+)"\)', text, re.MULTILINE)
    assert names == liberty.CELLS
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path.resolve()}\nputs done\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "done" in output, output
    assert not re.search(r"warning|error", output.split("done")[0].split("ABSOLUTELY NO WARRANTY")[-1],
                         re.IGNORECASE), output
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0 and not run.stderr.strip(), run.stdout + run.stderr


def _library(*groups, header="/* case */\nlibrary (case) {\n"):
    return header + "".join(f'  cell ("sky130_fd_sc_hd__{name}") {{\n    area : {value};\n  }}\n'
                            for name, value in groups) + "}\n"


def test_slice_replaces_its_cells_and_keeps_the_others():
    every = [(name.split("__")[1], 1) for name in liberty.CELLS]
    existing = _library(*every)
    slice_text = _library(("nor3_1", 2), header="/* slice */\nlibrary (case) {\n")
    written = liberty.sliced(existing, slice_text, ["sky130_fd_sc_hd__nor3_1"], "case.lib", "wuqrit liberty --cells nor3_1")
    head, groups, tail = liberty.cell_groups(written)
    # The header stays the library's, with a line naming the slice's command
    assert head.startswith("/* case\n   Cells nor3_1 written again by `wuqrit liberty --cells nor3_1`. */") and tail == "}\n"
    assert list(groups) == liberty.CELLS
    assert "area : 2;" in groups["sky130_fd_sc_hd__nor3_1"]
    assert all("area : 1;" in text for name, text in groups.items() if not name.endswith("nor3_1"))
    # A library without a cell keeps every group it has, and gains none
    partial = liberty.sliced(_library(*[item for item in every if item[0] != "inv_8"]), slice_text,
                             ["sky130_fd_sc_hd__nor3_1"], "case.lib", "slice")
    assert list(liberty.cell_groups(partial)[1]) == [name for name in liberty.CELLS if not name.endswith("inv_8")]
    with pytest.raises(WuqritError, match="case.lib: its header .* is not the one the slice was characterised with"):
        liberty.sliced(existing, slice_text.replace("library (case)", "library (other)"), ["sky130_fd_sc_hd__nor3_1"],
                       "case.lib", "slice")
    with pytest.raises(WuqritError, match="no cell group"):
        liberty.cell_groups("library (case) {\n}\n", "empty.lib")
    with pytest.raises(WuqritError, match="cut.lib: the library is cut short"):
        liberty.cell_groups(existing[:-2], "cut.lib")


def _measured(**change):
    values = {"d0_rise": 5e-11, "d0_fall": -1e-12, "t0_rise": 4e-11, "t0_fall": 3e-11, "e0_rise": -1e-14,
              "e0_fall": -1e-15, "q0_rise": -4e-15, "q0_fall": 4e-15, "v0_mid": 0.01, "v0_end": 1.79}
    values.update(change)
    return values


def test_a_point_that_did_not_settle_or_measure_is_refused():
    cell, arc = _cell("inv_1", ["A"]), arcs.Arc("A", (), "negative_unate")
    point = arcs._point(_measured(), 0, 1e-11, 1e-15, cell, arc, 1.8, True)
    # A negative delay stands; energy and charge come out positive as the supply and the pin deliver them
    assert point.delay_fall == -1e-12 and point.energy_rise == pytest.approx(1.8e-14, rel=1e-12)
    assert point.charge_rise == 4e-15 and point.charge_fall == 4e-15
    with pytest.raises(WuqritError, match=r"inv_1 arc A at no side input at 0.01 ns and 0.001 pF: the output is "
                                          r"at 0.1 V after the first edge"):
        arcs._point(_measured(v0_mid=0.1), 0, 1e-11, 1e-15, cell, arc, 1.8, True)
    with pytest.raises(WuqritError, match="after the second edge"):
        arcs._point(_measured(v0_end=1.7), 0, 1e-11, 1e-15, cell, arc, 1.8, True)
    with pytest.raises(WuqritError, match="t0_fall is 0 s, not positive"):
        arcs._point(_measured(t0_fall=0.0), 0, 1e-11, 1e-15, cell, arc, 1.8, True)
    values = _measured()
    del values["q0_fall"]
    with pytest.raises(WuqritError, match="no q0_fall measured"):
        arcs._point(values, 0, 1e-11, 1e-15, cell, arc, 1.8, True)


def _timing(body):
    return ('/* case */\nlibrary (case) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n    pin ("Y") {\n'
            '      timing () {\n' + body + '      }\n    }\n  }\n}\n')


TABLES = "".join(f'        {name} ("table_8x7") {{\n          index_1 ("0.01, 0.1");\n          index_2 ("0.001, 0.01");\n'
                 f'          values ( \\\n            "1, 2", \\\n            "3, 4" \\\n          );\n        }}\n'
                 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))


def test_timing_tables_read_back_and_garbled_ones_refused():
    found = liberty.timing_tables(_timing('        related_pin : "A";\n' + TABLES), "case.lib")
    group, = found["sky130_fd_sc_hd__inv_1"]
    assert group["related_pin"] == "A" and group["when"] is None
    assert group["cell_fall"] == ([0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(WuqritError, match="timing group 1: no related_pin"):
        liberty.timing_tables(_timing(TABLES), "case.lib")
    with pytest.raises(WuqritError, match="cell_rise: the values are not 2 rows of 2"):
        liberty.timing_tables(_timing('        related_pin : "A";\n' + TABLES.replace('"3, 4"', '"3"', 1)), "case.lib")
    with pytest.raises(WuqritError, match="'3, x' is not a list of numbers"):
        liberty.timing_tables(_timing('        related_pin : "A";\n' + TABLES.replace('"3, 4"', '"3, x"', 1)), "case.lib")
    with pytest.raises(WuqritError, match="no fall_transition"):
        liberty.timing_tables(_timing('        related_pin : "A";\n' + TABLES.rsplit("        fall_transition", 1)[0]),
                              "case.lib")
    with pytest.raises(WuqritError, match="inv_1 has no timing group"):
        liberty.timing_tables(_timing("").replace("      timing () {\n      }\n", ""), "case.lib")


def test_timing_tables_of_the_written_files():
    # xnor2_1 has a group per side state of each pin, each with its when
    for view in VIEWS:
        found = liberty.timing_tables(liberty.path(view, "tt").read_text(), str(liberty.path(view, "tt")))
        assert list(found) == liberty.CELLS
        xnor = found["sky130_fd_sc_hd__xnor2_1"]
        assert [(group["related_pin"], group["when"]) for group in xnor] == [("A", "!B"), ("A", "B"), ("B", "!A"),
                                                                            ("B", "A")]
