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
    record = liberty.Characterised(xnor, {}, {arc: [] for arc in found}, {}, {})
    timing, power = liberty.groups(record, {})
    assert [(group.pin, group.sense, group.when) for group in timing] == [
        ("A", "negative_unate", "!B"), ("A", "positive_unate", "B"),
        ("B", "negative_unate", "!A"), ("B", "positive_unate", "A")]
    assert power == timing
    mux = _cell("mux2i_2", ["A0", "A1", "S"])
    found = arcs.arcs(mux, _table(mux, liberty.FUNCTIONS["mux2i_2"]))
    record = liberty.Characterised(mux, {}, {arc: [] for arc in found}, {}, {})
    timing, power = liberty.groups(record, {})
    assert [(group.pin, group.when, len(group.arcs)) for group in timing] == [
        ("A0", None, 2), ("A1", None, 2), ("S", "!A0&A1", 1), ("S", "A0&!A1", 1)]
    # A0's delays split and its energies do not; A1's energies split and its delays do not
    timing, power = liberty.groups(record, {("A0", "timing"): True, ("A0", "energy"): False,
                                            ("A1", "timing"): False, ("A1", "energy"): True})
    assert [(group.pin, group.when) for group in timing] == [
        ("A0", None), ("A0", "!A1&!S"), ("A0", "A1&!S"), ("A1", None), ("S", "!A0&A1"), ("S", "A0&!A1")]
    assert [(group.pin, group.when) for group in power] == [
        ("A0", None), ("A1", "!A0&S"), ("A1", "A0&S"), ("S", "!A0&A1"), ("S", "A0&!A1")]


def test_spread_just_either_side_of_its_bound_in_both_orders():
    # 5% of the smaller value, or the 2 ps floor where that is larger
    for first, second in ((100e-12, 105.01e-12), (105.01e-12, 100e-12)):
        ratio, where = liberty.spread([[1e-12, first], [1e-12, second]], 0.05, 2e-12)
        assert ratio == pytest.approx(5.01 / 5, rel=1e-9) and ratio > 1 and where == 1
    assert liberty.spread([[100e-12], [104.99e-12]], 0.05, 2e-12)[0] < 1
    assert liberty.spread([[10e-12], [11.99e-12]], 0.05, 2e-12)[0] == pytest.approx(1.99 / 2, rel=1e-9)
    assert liberty.spread([[10e-12], [12.01e-12]], 0.05, 2e-12)[0] > 1
    # Energies near zero have no floor, and a zero bound with any difference is infinitely over
    assert liberty.spread([[-1e-15], [1e-15]], 0.05)[0] == pytest.approx(2 / 0.05, rel=1e-9)
    assert liberty.spread([[0.0], [1e-18]], 0.05)[0] == float("inf")
    assert liberty.spread([[0.0], [0.0]], 0.05)[0] == 0.0
    with pytest.raises(WuqritError, match="two or more side states of equal length"):
        liberty.spread([[1.0, 2.0], [1.0]], 0.05)
    with pytest.raises(WuqritError, match="two or more side states"):
        liberty.spread([[1.0]], 0.05)


def _still(cell, state, rise, fall):
    return {state: [arcs.StillPoint(slew, rise, fall) for slew in (1e-11, 1e-10)]}


def test_input_pin_groups_merge_within_the_bound_and_split_past_it():
    cell = _cell("nand2_1", ["A", "B"])
    leakage = {vector: 1e-9 for vector in ((0, 0), (0, 1), (1, 0), (1, 1))}
    one, other = arcs.Still("A", (("B", 0),)), arcs.Still("B", (("A", 0),))
    record = liberty.Characterised(cell, {}, {}, leakage, {**_still(cell, one, 2e-15, 3e-15),
                                                            **_still(cell, other, 4e-15, 5e-15)})
    (when, slews, rise, fall), = liberty.input_groups(record, "A", 1.8, {})
    window = arcs.window_s(1e-11, arcs.grid(cell)[1][0] * 1e-12, 1)
    assert when == "!B" and slews == [1e-11, 1e-10]
    assert rise[0] == pytest.approx(2e-15 - 1e-9 * window, rel=1e-12, abs=0)
    assert fall[0] == pytest.approx(3e-15 - 1e-9 * window, rel=1e-12, abs=0)
    assert liberty.input_groups(record, "B", 1.8, {})[0][0] == "!A"
    # Two states of one pin: one group at their mean, or one each
    nor = _cell("nor2_1", ["A", "B"])
    first, second = arcs.Still("A", (("B", 1),)), arcs.Still("A", (("B", 0),))
    record = liberty.Characterised(nor, {}, {}, {vector: 0.0 for vector in ((0, 0), (0, 1), (1, 0), (1, 1))},
                                   {**_still(nor, first, 2e-15, 4e-15), **_still(nor, second, 2.06e-15, 4.1e-15)})
    ratio = liberty.spreads(record, 1.8)[("A", "still")]
    assert ratio == pytest.approx(0.06 / 0.1, rel=1e-9)
    (when, _, rise, fall), = liberty.input_groups(record, "A", 1.8, {("A", "still"): False})
    assert when == "(B)|(!B)" and rise == pytest.approx([2.03e-15] * 2) and fall == pytest.approx([4.05e-15] * 2)
    split = liberty.input_groups(record, "A", 1.8, {("A", "still"): True})
    assert [group[0] for group in split] == ["B", "!B"] and split[0][2] == pytest.approx([2e-15] * 2)


def test_splits_are_taken_over_every_corner():
    cell = _cell("nor2_1", ["A", "B"])
    first, second = arcs.Still("A", (("B", 1),)), arcs.Still("A", (("B", 0),))
    leakage = {vector: 0.0 for vector in ((0, 0), (0, 1), (1, 0), (1, 1))}
    close = liberty.Characterised(cell, {}, {}, leakage, {**_still(cell, first, 2e-15, 4e-15),
                                                          **_still(cell, second, 2.01e-15, 4e-15)})
    apart = liberty.Characterised(cell, {}, {}, leakage, {**_still(cell, first, 2e-15, 4e-15),
                                                          **_still(cell, second, 3e-15, 4e-15)})
    assert liberty.splits([(close, 1.8)]) == {("A", "still"): False}
    for order in ([(close, 1.8), (apart, 1.8)], [(apart, 1.8), (close, 1.8)]):
        assert liberty.splits(order) == {("A", "still"): True}


def test_still_states_from_the_truth_table():
    nand = _cell("nand2_1", ["A", "B"])
    assert arcs.still(nand, _table(nand, "!(A&B)")) == [arcs.Still("A", (("B", 0),)), arcs.Still("B", (("A", 0),))]
    xnor = _cell("xnor2_1", ["A", "B"])
    assert arcs.still(xnor, _table(xnor, "!(A^B)")) == []
    mux = _cell("mux2i_2", ["A0", "A1", "S"])
    found = arcs.still(mux, _table(mux, liberty.FUNCTIONS["mux2i_2"]))
    assert [(state.pin, state.side) for state in found if state.pin == "S"] == [
        ("S", (("A0", 0), ("A1", 0))), ("S", (("A0", 1), ("A1", 1)))]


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
        record = liberty.Characterised(cell, {}, points, leakage, {})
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
    record = liberty.Characterised(cell, {}, {arc: [point]}, {(0,): 2e-9, (1,): 1e-9}, {})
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
    points = {arc: [arcs.Point(slew, load, 2e-11, 3e-11, 1e-11 + 4e3 * load, 1e-11 + 4.5e3 * load, 1e-14, 1e-14,
                               2e-15, 2e-15) for slew in slews for load in loads]
              for arc in arcs.arcs(cell, table)}
    leakage = {vector: 1e-9 * (1 + index) for index, vector in enumerate(sorted(table))}
    text = "\n".join(liberty.cell_text(liberty.Characterised(cell, table, points, leakage, {}), 1.8))
    assert re.findall(r'leakage_power \(\) \{\n\s*when : "([^"]+)";', text) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert 'function : "!(A^B)";' in text
    # A pin of both senses has a timing group at each side state, each with its condition
    assert re.findall(r'related_pin : "(\w+)";\n\s*when : "([^"]+)";\n\s*sdf_cond : "\2";', text)[:4] == [
        ("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    # The tables stop at max_capacitance, and max_transition is their slowest slew
    assert "max_capacitance : 0.300000;" in text and "max_transition : 1.360000;" in text
    assert "internal_power" not in text.split('pin ("Y")')[0]


def test_output_limits_take_the_slowest_slew_in_both_orders():
    slews = [1e-11, 1.5e-9]
    loads = [1e-13, 2e-13, 3e-13]
    rise = [[0, 0, 0], [1.0e-9, 1.4e-9, 1.49e-9]]
    fall = [[0, 0, 1.495e-9], [0.5e-9, 0.6e-9, 0.7e-9]]
    for order in ([rise, fall], [fall, rise]):
        assert liberty.output_limits(slews, loads, order) == (3e-13, 1.495e-9)
    assert liberty.output_limits(slews, loads, [[[0, 0, 0], [1.0e-9, 1.2e-9, 1.5e-9]]])[1] == 1.5e-9
    with pytest.raises(WuqritError, match=r"reaches 1.5001 ns at 1.5 ns and 0.3 pF, past the library's "
                                          r"max_transition of 1.5 ns"):
        liberty.output_limits(slews, loads, [[[0, 0, 0], [1.0e-9, 1.2e-9, 1.5001e-9]]])


def test_grid_cut_at_the_largest_load():
    inverter = _cell("inv_2", ["A"])
    slews, loads = arcs.grid(inverter, 0.05)
    assert slews == arcs.SLEWS_NS and loads == (0.001, 0.0017, 0.003, 0.005, 0.008, 0.013, 0.02, 0.032, 0.05)
    assert arcs.grid(inverter, 0.054)[1][-2:] == (0.032, 0.054)
    assert arcs.grid(inverter, 0.4)[1] == arcs.grid(inverter)[1]
    for largest in (0.001, 0.4001):
        with pytest.raises(WuqritError, match="lies outside the grid's 0.001 to 0.4 pF"):
            arcs.grid(inverter, largest)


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
    # An inverter: the output falls as the pin rises and rises as it falls
    values = {"d0_rise": 5e-11, "d0_fall": -1e-12, "t0_rise": 4e-11, "t0_fall": 3e-11, "e0_rise": -1e-14,
              "e0_fall": -1e-15, "q0_rise": -4e-15, "q0_fall": 4e-15, "v0_rise_start": 1.79, "v0_rise_end": 0.01,
              "v0_fall_start": 0.01, "v0_fall_end": 1.79}
    values.update(change)
    return values


def test_a_point_that_did_not_settle_or_measure_is_refused():
    cell, arc = _cell("inv_1", ["A"]), arcs.Arc("A", (), "negative_unate")
    point = arcs._point(_measured(), 0, 1e-11, 1e-15, cell, arc, 1.8)
    # A negative delay stands; energy and charge come out positive as the supply and the pin deliver them
    assert point.delay_fall == -1e-12 and point.energy_rise == pytest.approx(1.8e-14, rel=1e-12)
    assert point.charge_rise == 4e-15 and point.charge_fall == 4e-15
    # Each edge starts and ends within 2% of the supply (36 mV) of its rails, and just past that is refused
    arcs._point(_measured(v0_rise_start=1.765, v0_fall_end=1.765, v0_rise_end=0.035, v0_fall_start=0.035), 0,
                1e-11, 1e-15, cell, arc, 1.8)
    for name, value, text in (("v0_rise_start", 1.763, "at 1.763 V at the start of the pin's rise"),
                              ("v0_rise_end", 0.037, "at 0.037 V at the end of the pin's rise"),
                              ("v0_fall_start", 0.037, "at 0.037 V at the start of the pin's fall"),
                              ("v0_fall_end", 1.763, "at 1.763 V at the end of the pin's fall")):
        with pytest.raises(WuqritError, match=rf"inv_1 arc A at no side input at 0.01 ns and 0.001 pF: the output is "
                                              rf"{text}, not within 2% of its rail"):
            arcs._point(_measured(**{name: value}), 0, 1e-11, 1e-15, cell, arc, 1.8)
    # A buffer's output rises with the pin, so an inverter's levels are refused at the pin's first edge
    buffer = arcs.Arc("A", (), "positive_unate")
    arcs._point(_measured(v0_rise_start=0.01, v0_rise_end=1.79, v0_fall_start=1.79, v0_fall_end=0.01), 0, 1e-11,
                1e-15, cell, buffer, 1.8)
    with pytest.raises(WuqritError, match="at 1.79 V at the start of the pin's rise"):
        arcs._point(_measured(), 0, 1e-11, 1e-15, cell, buffer, 1.8)
    with pytest.raises(WuqritError, match="t0_fall is 0 s, not positive"):
        arcs._point(_measured(t0_fall=0.0), 0, 1e-11, 1e-15, cell, arc, 1.8)
    for name in ("q0_fall", "v0_fall_end"):
        values = _measured()
        del values[name]
        with pytest.raises(WuqritError, match=f"no {name} measured"):
            arcs._point(values, 0, 1e-11, 1e-15, cell, arc, 1.8)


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


def test_largest_load_against_a_second_run_just_either_side(tmp_path):
    from wuqrit import cells, spice
    cell = cells.load("inv_1", "plain")
    conditions = spice.corner_conditions(CORNERS["tt"])
    found = arcs.arcs(cell, {(0,): 1, (1,): 0})
    largest = arcs.largest_load(cell, found, conditions, tmp_path / "search")

    # The slower slew at the largest input slew: within the limit there, past it 1% further
    points = arcs.measure(cell, found[0], conditions, tmp_path / "check", slews_ns=[arcs.SLEWS_NS[-1]],
                          loads_pf=[largest, round(largest * 1.01, 6)])
    slowest = [max(point.transition_rise, point.transition_fall) * 1e9 for point in points]
    print(f"inv_1 at tt, plain: tables stop at {largest:g} pF; slowest slew {slowest[0]:.5f} ns there and "
          f"{slowest[1]:.5f} ns 1% further")
    assert slowest[0] <= arcs.MAX_TRANSITION_NS < slowest[1]
    assert slowest[0] > 0.99 * arcs.MAX_TRANSITION_NS


def test_largest_load_is_the_least_over_the_arcs_in_both_orders(tmp_path):
    from wuqrit import cells, spice
    cell = cells.load("nand2_1", "plain")
    conditions = spice.corner_conditions(CORNERS["tt"])
    found = arcs.arcs(cell, _table(cell, "!(A&B)"))
    each = [arcs.largest_load(cell, [arc], conditions, tmp_path / f"one{index}") for index, arc in enumerate(found)]
    both = [arcs.largest_load(cell, order, conditions, tmp_path / f"both{index}")
            for index, order in enumerate((found, found[::-1]))]
    print(f"nand2_1 at tt, plain: {each} pF alone, {both} pF together")
    assert each[0] != each[1] and both == [min(each)] * 2


def test_largest_load_refuses_a_cell_too_slow_at_the_least_load(tmp_path, monkeypatch):
    from wuqrit import cells, spice
    cell = cells.load("inv_1", "plain")
    monkeypatch.setattr(arcs, "MAX_TRANSITION_NS", 0.001)
    with pytest.raises(WuqritError, match=r"inv_1 arc A at no side input: the output slew is past 0.001 ns at "
                                          r"1.5 ns and the least load of 0.0005 pF already"):
        arcs.largest_load(cell, arcs.arcs(cell, {(0,): 1, (1,): 0}), spice.corner_conditions(CORNERS["tt"]),
                          tmp_path)


def _output_pins(text):
    """Each cell's output pin group of a written library, by cell name."""
    _, groups, _ = liberty.cell_groups(text)
    return {name: group[group.index("direction : output;"):] for name, group in groups.items()}


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("corner_name", list(CORNERS))
def test_written_limits_agree_with_the_tables(view, corner_name):
    text = liberty.path(view, corner_name).read_text()
    found = liberty.timing_tables(text)
    for name, pin in _output_pins(text).items():
        capacitance = float(re.search(r"max_capacitance : ([\d.]+);", pin).group(1))
        transition = float(re.search(r"max_transition : ([\d.]+);", pin).group(1))
        slews = [value for group in found[name] for kind in ("rise_transition", "fall_transition")
                 for row in group[kind][2] for value in row]
        loads = {group[kind][1][-1] for group in found[name] for kind in group if kind not in ("related_pin", "when")}
        # Every table stops at max_capacitance, and max_transition is the slowest slew in them
        assert loads == {capacitance}, f"{name}: tables stop at {loads}, max_capacitance {capacitance}"
        assert max(slews) == transition <= arcs.MAX_TRANSITION_NS, f"{name}: {max(slews)} against {transition}"
        assert max(group[kind][0][-1] for group in found[name] for kind in ("cell_rise",)) == arcs.MAX_TRANSITION_NS
    assert f"default_max_transition : {arcs.MAX_TRANSITION_NS:g};" in text


@pytest.mark.parametrize("view", VIEWS)
def test_written_groups_follow_their_spreads_at_every_age(view):
    keys = {}
    for corner_name in CORNERS:
        text = liberty.path(view, corner_name).read_text()
        _, groups, _ = liberty.cell_groups(text)
        for name, group in groups.items():
            # Each pin's notes, its timing groups and its power groups
            notes = {(pin, kind): (float(ratio), split == "a group per state") for pin, kind, ratio, split in
                     re.findall(rf"/\* {liberty.SPREAD} (\w+) (\w+): ([\d.e+inf]+) of its bound here; ([^*]+) \*/",
                                group)}
            timing = re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";(?:\s*when : "([^"]+)";\s*sdf_cond : "\2";)?',
                                group)
            output = group[group.index("direction : output;"):]
            power = re.findall(r'internal_power \(\) \{\s*related_pin : "(\w+)";(?:\s*when : "([^"]+)";)?', output)
            for (pin, kind), (ratio, split) in notes.items():
                if kind == "timing":
                    whens = [when for related, when in timing if related == pin]
                    assert whens[0] == "" and (len(whens) > 1) == split, f"{name} {pin}: {whens}"
                if kind == "energy":
                    whens = [when for related, when in power if related == pin]
                    assert ("" in whens) != split, f"{name} {pin}: {whens}"
            keys.setdefault(name, []).append((sorted(notes), [value[1] for _, value in sorted(notes.items())],
                                              timing, power))
    # The same groups at every age, so that the ages read as scenes of one run
    for name, ages in keys.items():
        assert all(age[0] == ages[0][0] and age[2:] == ages[0][2:] for age in ages), name
        assert all(age[1] == ages[0][1] for age in ages), name


def test_every_pin_with_still_edges_has_their_energy():
    text = liberty.path("extracted", "tt").read_text()
    _, groups, _ = liberty.cell_groups(text)
    mux = groups["sky130_fd_sc_hd__mux2i_2"]
    pin_s = mux[mux.index('pin ("S")'):mux.index('pin ("Y")')]
    assert re.findall(r'when : "([^"]+)";\s*rise_power \("input_12"\)', pin_s) == ["!A0&!A1", "A0&A1"]
    inverter = groups["sky130_fd_sc_hd__inv_1"]
    assert "internal_power" not in inverter[:inverter.index('pin ("Y")')]


def test_opensta_takes_the_slowest_state_until_a_side_input_is_held(tmp_path):
    # mux2i_2 A0 rising: every group when the side inputs are free, the state's own group when held
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a0, a1, s, y);\n  input a0, a1, s;\n  output y;\n"
                       "  sky130_fd_sc_hd__mux2i_2 u (.A0(a0), .A1(a1), .S(s), .Y(y));\nendmodule\n")
    script = tmp_path / "run.tcl"
    script.write_text(f"read_liberty {liberty.path('extracted', 'tt').resolve()}\nread_verilog {netlist}\n"
                      "link_design top\nset_input_transition 1.25 [all_inputs]\nset_load 0.005 [get_ports y]\n"
                      "proc fall {} { report_checks -unconstrained -rise_from [get_ports a0] -to [get_ports y] "
                      "-digits 6 -format end }\n"
                      "puts free\nfall\nset_case_analysis 0 [get_ports s]\n"
                      "set_case_analysis 0 [get_ports a1]\nputs low\nfall\n"
                      "set_case_analysis 1 [get_ports a1]\nputs high\nfall\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    arrival = dict(re.findall(r"^(free|low|high)\n.*?^y \(output\)\s+\S+\s+([\d.]+)", run.stdout,
                              re.MULTILINE | re.DOTALL))
    assert sorted(arrival) == ["free", "high", "low"], run.stdout + run.stderr
    arrival = {key: float(value) for key, value in arrival.items()}
    print(f"mux2i_2 A0 rising, Y falling: {arrival}")
    assert arrival["free"] == max(arrival["low"], arrival["high"])
    assert abs(arrival["low"] - arrival["high"]) > 0.1 * min(arrival.values())


def test_spread_notes_read_back_and_garbled_ones_refused():
    note = f"      /* {liberty.SPREAD} A0 timing: 24.3 of its bound here; {liberty.SPLIT} */\n"
    other = f"      /* {liberty.SPREAD} A1 energy: 0.5 of its bound here; {liberty.ONE} */\n"
    text = _library(("mux2i_2", 1)).replace("    area : 1;\n", "    area : 1;\n" + note + other)
    assert liberty.spread_notes(text, "case.lib") == {
        "sky130_fd_sc_hd__mux2i_2": [("A0", "timing", 24.3, True), ("A1", "energy", 0.5, False)]}
    with pytest.raises(WuqritError, match="case.lib: sky130_fd_sc_hd__mux2i_2 pin A0: the timing spread '2x' is not"):
        liberty.spread_notes(text.replace("24.3", "2x"), "case.lib")
    with pytest.raises(WuqritError, match="has a spread note that does not read"):
        liberty.spread_notes(text.replace("timing:", "delay:"), "case.lib")


def test_still_edges_that_did_not_settle_or_measure_are_refused():
    cell = _cell("nand2_1", ["A", "B"])
    table = _table(cell, "!(A&B)")
    state = arcs.Still("A", (("B", 0),))
    values = {"e0_rise": 1e-15 / 1.8, "e0_fall": -2e-15 / 1.8, "v0_rise_start": 1.8, "v0_rise_end": 1.79,
              "v0_fall_start": 1.78, "v0_fall_end": 1.8}
    found = arcs._still_points(values, [(state, 1e-11)], cell, table, 1.8)
    # The supply's energy comes out positive as the supply delivers it
    assert found == {state: [arcs.StillPoint(1e-11, -1e-15, 2e-15)]}
    with pytest.raises(WuqritError, match=r"nand2_1 pin A at B=0 at 0.01 ns: the output is at 1.7 V at the end of "
                                          r"the rise, not within 2% of its rail"):
        arcs._still_points(dict(values, v0_rise_end=1.7), [(state, 1e-11)], cell, table, 1.8)
    del values["e0_fall"]
    with pytest.raises(WuqritError, match="no e0_fall measured"):
        arcs._still_points(values, [(state, 1e-11)], cell, table, 1.8)


def test_a_slice_of_fewer_ages_keeps_the_groups_of_the_others(tmp_path):
    # tt_1y and tt_10y already hold nor2_1 with A's output-still energy split and B's in one group
    name = "sky130_fd_sc_hd__nor2_1"
    notes = (f"      /* {liberty.SPREAD} A still: 3 of its bound here; {liberty.SPLIT} */\n"
             f"      /* {liberty.SPREAD} B still: 0.5 of its bound here; {liberty.ONE} */\n")
    for corner_name in ("tt_1y", "tt_10y"):
        target = tmp_path / "extracted" / liberty.path("extracted", corner_name).name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(_library(("nor2_1", 1)).replace("    area : 1;\n", "    area : 1;\n" + notes))
    # A split there splits here, and agreement stands
    merged = liberty.with_other_ages({name: {("A", "still"): False, ("B", "still"): False}}, "extracted", ["tt"],
                                     tmp_path)
    assert merged == {name: {("A", "still"): True, ("B", "still"): False}}
    # A split here that the others lack is refused, and every age written together reads none of them
    with pytest.raises(WuqritError, match=r"nor2_1 pin B has one still group there but splits at tt; write every "
                                          r"corner of it together"):
        liberty.with_other_ages({name: {("A", "still"): True, ("B", "still"): True}}, "extracted", ["tt"], tmp_path)
    every = {name: {("A", "still"): False, ("B", "still"): True}}
    assert liberty.with_other_ages(every, "extracted", list(CORNERS), tmp_path) == every
    # A garbled note in another age is refused before any run
    target.write_text(target.read_text().replace("0.5 of", "x of"))
    with pytest.raises(WuqritError, match="the still spread 'x' is not a number"):
        liberty.other_ages("extracted", ["tt"], tmp_path)


def test_largest_load_is_the_grid_s_own_where_no_arc_reaches_the_limit(tmp_path, monkeypatch):
    from wuqrit import cells, spice
    cell = cells.load("inv_1", "plain")
    monkeypatch.setattr(arcs, "MAX_TRANSITION_NS", 100.0)
    largest = arcs.largest_load(cell, arcs.arcs(cell, {(0,): 1, (1,): 0}), spice.corner_conditions(CORNERS["tt"]),
                                tmp_path)
    print(f"inv_1 at tt, plain, with a limit of 100 ns: tables stop at {largest:g} pF")
    assert largest == arcs.grid(cell)[1][-1] and arcs.grid(cell, largest) == arcs.grid(cell)
