# Truth tables of the library cells

from itertools import product

import pytest

from conftest import LIGHT, case_cell
from wuqrit import WuqritError, cells
from wuqrit.corners import corner
from wuqrit.logic import holding_states, truth_table
from wuqrit.spice import corner_conditions

FUNCTIONS = {
    "inv_8": (["A"], lambda a: not a),
    "nor3_1": (["A", "B", "C"], lambda a, b, c: not (a or b or c)),
    "nand4_2": (["A", "B", "C", "D"], lambda a, b, c, d: not (a and b and c and d)),
    "xnor2_1": (["A", "B"], lambda a, b: a == b),
    "mux2i_2": (["A0", "A1", "S"], lambda a0, a1, s: not (a1 if s else a0)),
}


@pytest.mark.parametrize("name", FUNCTIONS)
def test_function_of_cell(name, tmp_path):
    record = cells.load(name, "plain")
    table = truth_table(record, corner_conditions(corner("tt")), tmp_path)
    expected_pins, function = FUNCTIONS[name]
    print(f"logic {name}: {len(table)} vectors over {' '.join(record.inputs)}")
    assert list(record.inputs) == expected_pins
    expected = {vector: int(function(*vector)) for vector in product((0, 1), repeat=len(record.inputs))}
    assert table == expected


def test_holding_states():
    table = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    print("logic holding states of an xnor table")
    assert holding_states(table, "high") == [(0, 0), (1, 1)]
    assert holding_states(table, "low") == [(0, 1), (1, 0)]
    with pytest.raises(WuqritError):
        holding_states(table, 1)


def test_output_between_rails_refused(tmp_path):
    print("logic behav_weak: half-supply output must be refused")
    with pytest.raises(WuqritError, match=r"behav_weak.*A=1 B=1"):
        truth_table(case_cell("behav_weak", "behavioural.spice"), LIGHT, tmp_path)


def test_rail_margin_just_past_and_just_inside(tmp_path):
    print("logic: an output at 0.09 vdd reads as 0, one at 0.11 vdd is refused")
    table = truth_table(case_cell("behav_near_009", "behavioural.spice"), LIGHT, tmp_path / "inside")
    assert table == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    with pytest.raises(WuqritError, match=r"behav_near_011.*A=1 B=1"):
        truth_table(case_cell("behav_near_011", "behavioural.spice"), LIGHT, tmp_path / "past")


def test_missing_netlist_named(tmp_path):
    missing = tmp_path / "absent.spice"
    print(f"logic missing netlist {missing.name}")
    with pytest.raises(WuqritError, match="absent.spice"):
        cells.read("behav_inv", missing, "case")


def test_cell_without_input_refused(tmp_path):
    with pytest.raises(WuqritError, match="capnode_high has no input"):
        truth_table(case_cell("capnode_high", "capnode.spice"), LIGHT, tmp_path)
