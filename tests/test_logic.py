# Truth tables of the library cells

from itertools import product
from pathlib import Path

import pytest

from wuqrit import WuqritError
from wuqrit.logic import holding_states, truth_table, truth_table_for

CASES = Path(__file__).resolve().parent / "cases"
BEHAVIOURAL = CASES / "behavioural.spice"
LIGHT_HEADER = "* behavioural cells load no models\n"

FUNCTIONS = {
    "inv_8": (["A"], lambda a: not a),
    "nor3_1": (["A", "B", "C"], lambda a, b, c: not (a or b or c)),
    "nand4_2": (["A", "B", "C", "D"], lambda a, b, c, d: not (a and b and c and d)),
    "xnor2_1": (["A", "B"], lambda a, b: a == b),
    "mux2i_2": (["A0", "A1", "S"], lambda a0, a1, s: not (a1 if s else a0)),
}


@pytest.mark.parametrize("name", FUNCTIONS)
def test_function_of_cell(name, tmp_path):
    pins, table = truth_table_for(name, "plain", "tt", tmp_path)
    expected_pins, function = FUNCTIONS[name]
    print(f"logic {name}: {len(table)} vectors over {' '.join(pins)}")
    assert pins == expected_pins
    expected = {vector: int(function(*vector)) for vector in product((0, 1), repeat=len(pins))}
    assert table == expected


def test_holding_states():
    table = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    print("logic holding states of an xnor table")
    assert holding_states(table, 1) == [(0, 0), (1, 1)]
    assert holding_states(table, 0) == [(0, 1), (1, 0)]
    with pytest.raises(WuqritError):
        holding_states(table, 2)


def test_output_between_rails_refused(tmp_path):
    print("logic behav_weak: half-supply output must be refused")
    with pytest.raises(WuqritError, match=r"behav_weak.*A=1 B=1"):
        truth_table("behav_weak", LIGHT_HEADER, BEHAVIOURAL, 1.8, tmp_path)


def test_rail_margin_just_past_and_just_inside(tmp_path):
    print("logic: an output at 0.09 vdd reads as 0, one at 0.11 vdd is refused")
    _, table = truth_table("behav_near_009", LIGHT_HEADER, BEHAVIOURAL, 1.8, tmp_path / "inside")
    assert table == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    with pytest.raises(WuqritError, match=r"behav_near_011.*A=1 B=1"):
        truth_table("behav_near_011", LIGHT_HEADER, BEHAVIOURAL, 1.8, tmp_path / "past")


def test_missing_netlist_named(tmp_path):
    missing = tmp_path / "absent.spice"
    print(f"logic missing netlist {missing.name}")
    with pytest.raises(WuqritError, match="absent.spice"):
        truth_table("behav_inv", LIGHT_HEADER, missing, 1.8, tmp_path)
