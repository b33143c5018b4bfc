# Internal struck nodes: found by their connections, brought out through a port, struck by hand

import pytest

from conftest import LIGHT, VDD, case_cell
from wuqrit import WuqritError, cells, kit, logic, strike
from wuqrit.corners import corner
from wuqrit.spice import corner_conditions

TT = corner_conditions(corner("tt"))


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_internal_nodes_of_the_library(view):
    found = {name: cells.load(name, view).internal_nodes() for name in kit.CELLS}
    print({kit.short_name(name): nodes for name, nodes in found.items() if nodes})
    labels = {kit.short_name(name): list(nodes) for name, nodes in found.items() if nodes}
    assert labels == {"mux2i_2": ["int_S"], "xnor2_1": ["int_A_B"], "buf_4": ["int_A"]}

    # buf_4's node is the gate of every device of its output stage, the devices with a diffusion on X
    buffer = cells.load("buf_4", view)
    stage = [device for device in buffer.devices if "X" in (device.drain, device.source)]
    assert len(stage) == 8 and {device.gate for device in stage} == {buffer.node("int_A")}


def test_nodes_without_a_shared_label_are_refused():
    with pytest.raises(WuqritError, match="internal nodes p and q of twin are both driven by devices gated by A"):
        case_cell("twin", "capstage.spice").internal_nodes()
    with pytest.raises(WuqritError, match="internal node q of chain is driven by devices gated by p, not by input"):
        case_cell("chain", "capstage.spice").internal_nodes()
    with pytest.raises(WuqritError, match="buf_4 has no struck node int_B: its nodes are X, int_A"):
        cells.load("buf_4", "plain").node("int_B")


def test_port_added_to_a_copy():
    text = ".subckt cell A B\n+ VGND Y\nM1 Y n VGND VGND nfet w=1 l=1\nM2 n A VGND VGND nfet w=1 l=1\n.ends\n"
    copy = kit.with_port(text, "n", "cell__port0")
    print(copy)
    assert copy.splitlines()[0] == ".subckt cell__port0 A B VGND Y n"
    assert copy.splitlines()[1:] == text.splitlines()[2:]
    assert kit.ports(copy) == ["A", "B", "VGND", "Y", "n"]
    with pytest.raises(WuqritError, match="Y is a port already"):
        kit.with_port(text, "Y", "copy")
    with pytest.raises(WuqritError, match="no device on net m"):
        kit.with_port(text, "m", "copy")
    with pytest.raises(WuqritError, match="header with parameters"):
        kit.with_port(text.replace("VGND Y", "VGND Y w=1"), "n", "copy")


def test_sensitised_states_by_hand():
    # (output, node, output with the node forced to the other rail); None where no network drives it
    table = {(0, 0): (1, 1, 0), (0, 1): (1, 1, 1), (1, 0): (0, 1, None), (1, 1): (0, 0, 1)}
    assert logic.sensitised_states(table, "high") == [(0, 0)]
    assert logic.sensitised_states(table, "low") == [(1, 1)]
    assert logic.sensitised_states(dict(reversed(table.items())), "high") == [(0, 0)]
    with pytest.raises(WuqritError, match="unknown polarity"):
        logic.sensitised_states(table, "middle")


def test_mux2i_2_states_that_reach_the_output(tmp_path):
    record = cells.load("mux2i_2", "extracted")
    table = logic.node_table(record, record.node("int_S"), TT, tmp_path)
    print(table)
    # S = 0 holds !S high: only A0 = 1, A1 = 0 lets the flip reach Y; with A0 = A1 = 1 forcing !S low
    # leaves Y driven by neither network, and with A0 = 0, A1 = 1 Y stays high through A0's pull-up
    assert table[(1, 1, 0)] == (0, 1, None)
    assert logic.sensitised_states(table, "high") == [(1, 0, 0)]
    assert logic.sensitised_states(table, "low") == [(1, 0, 1)]


@pytest.mark.parametrize("cell, polarity, level, output, expected", [
    # Inverting stage: n held high holds Y low, and Y rises past 0.6 V once n falls by 0.6 V
    ("capstage_inv", "high", 1, "low", 20e-15 * 0.6),
    ("capstage_inv", "low", 0, "high", 20e-15 * (VDD - 0.6)),
    # Following stage: n held high holds Y high, and Y falls past 0.6 V once n falls by 1.2 V
    ("capstage_buf", "high", 1, "high", 20e-15 * (VDD - 0.6)),
    ("capstage_buf", "low", 0, "low", 20e-15 * 0.6),
])
def test_strike_on_an_internal_node_by_hand(tmp_path, cell, polarity, level, output, expected):
    driver = case_cell(cell, "capstage.spice")
    searches = [strike.Search(polarity, (("A", level),), 5e-15, 0.6, (), output)]
    outcome, = strike.search(driver, case_cell("probe", "capnode.spice"), "A", searches, LIGHT, tmp_path,
                             "hand case", "int_A")
    print(f"{cell} node held {polarity}, output {output}: {outcome.qcrit * 1e15:.3f} fC, "
          f"C x dV {expected * 1e15:.3f} fC")
    assert outcome.qcrit == pytest.approx(expected, rel=0.01, abs=0)


def test_output_at_the_other_rail_is_refused(tmp_path):
    # The output's level given backwards: a low output lies under the threshold before any strike
    driver = case_cell("capstage_inv", "capstage.spice")
    searches = [strike.Search("high", (("A", 1),), 5e-15, 0.6, (), "high")]
    with pytest.raises(WuqritError, match=r"the output starts at [-0-9.e]+ V, not within 10% of the high rail"):
        strike.search(driver, case_cell("probe", "capnode.spice"), "A", searches, LIGHT, tmp_path, "hand case",
                      "int_A")
