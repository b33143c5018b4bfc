# Per-net Qcrit of the bundled designs, held to hand sums of the SPEF and the characterised pins

import csv
import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from wuqrit import WuqritError
from wuqrit import model as qmodel
from wuqrit.design import nets, pgen, report
from wuqrit.design.designs import design
from wuqrit.design.loads import AGES, measure
from wuqrit.kit import REFERENCE

# A b02 net into two nor2_1 pins, b02's port-only net, and an alu result net into a port and an inv_2
NET = "_06_"
PORT_ONLY = "u_next"
PORT_AND_PIN = "y[0]"
PORT_LOAD_FF = 5.0


@pytest.fixture(scope="module")
def data():
    return nets.read_data()


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    found = {}
    for name in ("b02", "alu"):
        for row in measure(design(name), runs=tmp_path_factory.mktemp(name)):
            found[name, row["age"], row["net"]] = row
    return found


@pytest.fixture(scope="module")
def rows(data, loads):
    """nets.csv's rows of both designs from the committed direct searches, by design, node and polarity."""
    found = {}
    for name in ("b02", "alu"):
        path = nets.direct_path(design(name))
        nodes, wanted = nets.evaluate(data, [row for (owner, *_), row in loads.items() if owner == name],
                                      nets.read_direct(path), nets.direct_states(path))
        assert not wanted, f"{name}: {len(wanted)} points without a direct search"
        for row in report.net_rows(nodes, data):
            found[name, row["node"], row["polarity"]] = row
    return found


def csv_rows(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def weakest_csv(cell, node, polarity):
    """The state that drivers.csv marks weakest, and its critical area, from the file's own text."""
    found = [(row["state"], row["area_um2"]) for row in csv_rows("models/extracted/drivers.csv")
             if (row["driver"], row["node"], row["polarity"], row["weakest"]) == (cell, node, polarity, "1")]
    assert len(found) == 1, f"{cell} {node} {polarity}: {len(found)} weakest states"
    return found[0]


def area_csv(cell, node, polarity, state):
    """The critical area that drivers.csv gives one holding state, from the file's own text."""
    found = [row["area_um2"] for row in csv_rows("models/extracted/drivers.csv")
             if (row["driver"], row["node"], row["polarity"], row["state"]) == (cell, node, polarity, state)]
    assert len(found) == 1, f"{cell} {node} {polarity} {state}: {len(found)} rows"
    return found[0]


def grid_state_csv(path, cell, node, fanout, pin, polarity, corner="tt"):
    """The one state of a grid's rows from a Qcrit table's own text."""
    found = {row["state"] for row in csv_rows(path)
             if row["kind"] == "grid" and (row["driver"], row["node"], row["fanout"], row["pin"], row["polarity"],
                                            row["corner"]) == (cell, node, fanout, pin, polarity, corner)}
    assert len(found) == 1, f"{cell} {node} into {fanout} {pin} {polarity}: states {sorted(found)}"
    return found.pop()


def spef_wire_ff(name, net):
    """A net's *D_NET total from the SPEF's own text, in fF."""
    text = design(name).spef.read_text()
    index = re.search(rf"^\*(\d+) {re.escape(net)}$", text, re.MULTILINE).group(1)
    return float(re.search(rf"^\*D_NET \*{index} (\S+)$", text, re.MULTILINE).group(1)) * 1000


def pins_csv(cell, pin, side, polarity):
    """A pin's held capacitance from models/extracted/pins.csv's own text."""
    with open("models/extracted/pins.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if (row["cell"], row["pin"], row["side"], row["polarity"]) == (cell, pin, side, polarity):
                return float(row["cap_ff"])
    raise AssertionError(f"no capacitance of {cell} {pin} {side} {polarity}")


def thresholds_csv(cell, pin, corner):
    """Every side state's threshold of a pin from models/extracted/thresholds.csv's own text."""
    with open("models/extracted/thresholds.csv") as handle:
        return {row["side"]: float(row["threshold_v"])
                for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if (row["cell"], row["pin"], row["corner"]) == (cell, pin, corner)}


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_net_load_is_its_spef_wire_and_pins_by_hand(data, loads, polarity):
    # Each nor2_1 pin at its worst side state: the highest threshold held high, the lowest held low
    row = loads["b02", "tt", NET]
    hand = spef_wire_ff("b02", NET)
    for name, cell in zip(row["fanout"].split(), row["fanout_cells"].split()):
        pin = name.rsplit("/", 1)[1]
        sides = thresholds_csv(cell, pin, "tt")
        side = (max if polarity == "high" else min)(sides, key=sides.get)
        hand += pins_csv(cell, pin, side, polarity)
    load, _ = nets.external_load(data, row, polarity, "tt")
    assert abs(load - hand) < 1e-4, f"{NET} held {polarity}: load {load:.4f} fF against {hand:.4f} fF by hand"
    assert abs(row["wire_ff"] - spef_wire_ff("b02", NET)) < 1e-4, (
        f"{NET}: wire {row['wire_ff']:.4f} fF against the SPEF's {spef_wire_ff('b02', NET):.4f} fF")


def test_port_only_net_is_received_by_inv_1(data, loads):
    row = loads["b02", "tt", PORT_ONLY]
    load, found = nets.external_load(data, row, "high", "tt")
    assert [(receiver.cell, receiver.pin) for receiver, *_ in found] == [(REFERENCE, "A")]
    hand = spef_wire_ff("b02", PORT_ONLY) + PORT_LOAD_FF + pins_csv(REFERENCE, "A", "-", "high")
    assert load == pytest.approx(hand, abs=1e-4)
    threshold = thresholds_csv(REFERENCE, "A", "tt")["-"]
    assert found[0][2] == pytest.approx(threshold)


def test_port_and_pin_net_counts_the_set_load_once(data, loads):
    row = loads["alu", "tt", PORT_AND_PIN]
    load, found = nets.external_load(data, row, "low", "tt")
    cells = sorted(receiver.cell for receiver, *_ in found)
    assert cells == sorted([REFERENCE, "sky130_fd_sc_hd__inv_2"])
    hand = (spef_wire_ff("alu", PORT_AND_PIN) + PORT_LOAD_FF + pins_csv(REFERENCE, "A", "-", "low")
            + pins_csv("sky130_fd_sc_hd__inv_2", "A", "-", "low"))
    assert load == pytest.approx(hand, abs=1e-4)


def values(first, second):
    return [nets.Value(first, "model", nets.Fanout("u1/A", "c", "A")),
            nets.Value(second, "model", nets.Fanout("u2/A", "c", "A"))]


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_least_receiver_in_both_orders(first, second):
    chosen = nets.least(values(first, second))
    assert chosen.qcrit_fc == 10.0
    assert chosen.fanout.name == ("u1/A" if first < second else "u2/A")


def test_least_of_nothing_refused():
    with pytest.raises(WuqritError, match="no value"):
        nets.least([])


@pytest.mark.parametrize("order", [("B=0", "B=1"), ("B=1", "B=0")])
def test_worst_side_in_both_orders(order):
    levels = {"B=0": 0.78, "B=1": 0.80}
    thresholds = {("cell", "A", side, "tt"): (levels[side], "inverting") for side in order}
    fake = nets.Data(None, {}, thresholds, {}, [], {})
    receiver = nets.Fanout("u1/A", "cell", "A")
    assert nets.worst_side(fake, receiver, "high", "tt") == ("B=1", 0.80)
    assert nets.worst_side(fake, receiver, "low", "tt") == ("B=0", 0.78)


def test_missing_threshold_refused(data):
    with pytest.raises(WuqritError, match="no threshold of nocell pin A at tt"):
        nets.worst_side(data, nets.Fanout("u1/A", "nocell", "A"), "high", "tt")


def test_model_value_is_the_models_own(data, loads):
    # The port-only net's value is the model's at its load and inv_1's threshold
    record = design("b02")
    direct = nets.read_direct(nets.direct_path(record))
    node = nets.Node(PORT_ONLY, "net", "_26_", "sky130_fd_sc_hd__nor3_1", "Y")
    row = loads["b02", "tt", PORT_ONLY]
    value = nets.output_values(data, node, row, "high", "tt", direct, {})
    load = spef_wire_ff("b02", PORT_ONLY) + PORT_LOAD_FF + pins_csv(REFERENCE, "A", "-", "high")
    threshold = thresholds_csv(REFERENCE, "A", "tt")["-"]
    assert value.source == "model"
    assert value.qcrit_fc == pytest.approx(qmodel.qcrit(data.model, node.cell, "high", load, threshold, 0), rel=1e-5)


@pytest.mark.parametrize("path", ["model", "direct"])
def test_port_net_counts_inv_1_on_each_path(data, loads, path):
    # u_next lies in the model's range, so the direct path takes a model whose load range ends below it
    row = loads["b02", "tt", PORT_ONLY]
    node = nets.Node(PORT_ONLY, "net", "_26_", "sky130_fd_sc_hd__nor3_1", "Y")
    deck_ff = spef_wire_ff("b02", PORT_ONLY) + PORT_LOAD_FF
    hand = deck_ff + pins_csv(REFERENCE, "A", "-", "high")
    if path == "direct":
        ranges = {polarity: {**inputs, "load": (0.0, 1.0)} for polarity, inputs in data.model.ranges.items()}
        data = dataclasses.replace(data, model=dataclasses.replace(data.model, ranges=ranges))
    wanted = {}
    value = nets.output_values(data, node, row, "high", "tt", {}, wanted)
    if path == "model":
        assert not wanted and value.source == "model"
        assert value.load_ff == pytest.approx(hand, abs=1e-4)
        threshold = thresholds_csv(REFERENCE, "A", "tt")["-"]
        assert value.qcrit_fc == pytest.approx(qmodel.qcrit(data.model, node.cell, "high", hand, threshold, 0),
                                               rel=1e-5)
        return

    # The deck's capacitor leaves out the inv_1 that the deck holds, and the row's load counts it
    assert value is None
    (key, _), = wanted.items()
    assert key[2:4] == (REFERENCE, "A") and key[-1] == pytest.approx(deck_ff, abs=1e-3)
    value = nets.output_values(data, node, row, "high", "tt", {key: 30.0}, {}, {key[:-1]: "A=0 B=0 C=0"})
    assert (value.source, value.qcrit_fc, value.state) == ("direct", 30.0, "A=0 B=0 C=0")
    assert value.load_ff == pytest.approx(hand, abs=1e-4)


def test_direct_value_without_its_state_refused(data, loads):
    row = loads["alu", "tt", "sel_n"]
    node = nets.Node("sel_n", "net", "select_driver", "sky130_fd_sc_hd__inv_8", "Y")
    wanted = {}
    nets.output_values(data, node, row, "high", "tt", {}, wanted)
    (key, _), = wanted.items()
    with pytest.raises(WuqritError, match="no state of the direct search of inv_8 into mux2i_2 pin S"):
        nets.output_values(data, node, row, "high", "tt", {key: 400.0}, {})


def test_internal_row_names_its_tables_state(rows):
    # drivers.csv marks A0=0 A1=0 S=0 weakest, and the table searched another state of equal strength
    mux = "sky130_fd_sc_hd__mux2i_2"
    row = next(row for (name, _, polarity), row in sorted(rows.items())
               if name == "alu" and row["kind"] == "internal" and row["node"].endswith(":int_S") and polarity == "high")
    searched = grid_state_csv("models/extracted/qcrit_tables.csv", mux, "int_S", REFERENCE, "A", "high")
    weakest, area = weakest_csv(mux, "int_S", "high")
    assert searched != weakest
    assert row["source"] == "table" and row["state"] == searched and row["area_um2"] == area


def test_direct_row_names_the_searched_state_and_its_area(rows):
    # alu's sel_n held high, whose load lies beyond the model's range
    cell = "sky130_fd_sc_hd__inv_8"
    row = rows["alu", "sel_n", "high"]
    searched = grid_state_csv("reports/alu/direct_searches.csv", cell, "Y", "sky130_fd_sc_hd__mux2i_2", "S", "high")
    print(f"\nsel_n held high: {row['source']}, searched {searched}, {row['area_um2']} um^2")
    assert row["source"] == "direct" and "load" in row["note"]
    assert row["state"] == searched and row["area_um2"] == area_csv(cell, "Y", "high", searched)


def test_direct_value_in_another_state_than_the_weakest_takes_its_own_area(data):
    # nor2_1 held low: drivers.csv marks A=1 B=0 weakest, and a search that ran A=0 B=1
    nor = "sky130_fd_sc_hd__nor2_1"
    node = nets.Node("n1", "net", "u1", nor, "Y")
    receiver = nets.Fanout("u2/B", nor, "B")
    for polarity, state in (("high", "A=0 B=0"), ("low", "A=0 B=1")):
        for age in AGES:
            node.values[polarity, age] = nets.Value(20.0, nets.DIRECT, receiver, "A=0", 0.8, 2.0, "", state)
    low = next(row for row in report.net_rows([node], data) if row["polarity"] == "low")
    weakest, weakest_area = weakest_csv(nor, "Y", "low")
    area = area_csv(nor, "Y", "low", "A=0 B=1")
    assert weakest != "A=0 B=1" and area != weakest_area
    assert low["state"] == "A=0 B=1" and low["area_um2"] == area
    assert report.terms([node], data)[0].areas["low"] == float(area)


def test_model_row_names_the_tables_state_and_its_area(rows):
    # o22ai_1 held high: drivers.csv marks A1=0 A2=0 B1=0 B2=1, and the model's table searched another state
    cell = "sky130_fd_sc_hd__o22ai_1"
    row = next(row for (name, _, polarity), row in sorted(rows.items())
               if row["driver_cell"] == "o22ai_1" and polarity == "high" and row["source"] == "model")
    searched = grid_state_csv("models/extracted/qcrit_tables.csv", cell, "Y", REFERENCE, "A", "high")
    weakest, weakest_area = weakest_csv(cell, "Y", "high")
    area = area_csv(cell, "Y", "high", searched)
    print(f"\no22ai_1 held high: table {searched}, {area} um^2; weakest {weakest}, {weakest_area} um^2")
    assert searched != weakest and area != weakest_area
    assert row["state"] == searched and row["area_um2"] == area


def test_point_outside_the_range_is_wanted_for_a_direct_search(data, loads):
    # alu's select net loads its inv_8 beyond the model's range
    row = loads["alu", "tt", "sel_n"]
    node = nets.Node("sel_n", "net", "select_driver", "sky130_fd_sc_hd__inv_8", "Y")
    wanted = {}
    assert nets.output_values(data, node, row, "high", "tt", {}, wanted) is None
    assert len(wanted) == 1
    (key, reason), = wanted.items()
    assert key[2:4] == ("sky130_fd_sc_hd__mux2i_2", "S") and "outside" in reason


def test_internal_node_between_grid_points(data):
    # A table whose points all differ, read off the grid and in its last interval
    grid = [row for row in data.tables if row["kind"] == "grid" and row["driver"] == "sky130_fd_sc_hd__buf_4"
            and row["node"] == "int_A" and row["corner"] == "tt" and row["polarity"] == "high"]
    grid.sort(key=lambda row: float(row["load_ff"]))
    points = [(float(row["load_ff"]), float(row["qcrit_fc"])) for row in grid]
    assert len({value for _, value in points}) == len(points)
    # buf_4's first stage held high is A = 0, so its output and the table's inv_1 A are held low
    assert grid[0]["state"] == "A=0"
    reference = data.pins[(REFERENCE, "A", "-", "low")]
    for (low, low_value), (high, high_value) in (points[3:5], points[-2:]):
        middle = (low + high) / 2
        output_row = {"wire_ff": middle + reference, "port_ff": 0.0, "fanout": "", "fanout_cells": "",
                      "ports": "", "net": "n", "driver": "u/X"}
        node = nets.Node("u:int_A", "internal", "u", "sky130_fd_sc_hd__buf_4", "int_A")
        value = nets.internal_values(data, node, output_row, "high", "tt")
        assert value.qcrit_fc == pytest.approx((low_value + high_value) / 2, rel=1e-9)
    beyond = {"wire_ff": points[-1][0] + reference + 1, "port_ff": 0.0, "fanout": "", "fanout_cells": "",
              "ports": "", "net": "n", "driver": "u/X"}
    with pytest.raises(WuqritError, match="outside the grid"):
        nets.internal_values(data, nets.Node("u:int_A", "internal", "u", "sky130_fd_sc_hd__buf_4", "int_A"),
                             beyond, "high", "tt")


@pytest.mark.parametrize("cell, state, level", [
    ("sky130_fd_sc_hd__buf_4", "A=0", "low"), ("sky130_fd_sc_hd__buf_4", "A=1", "high"),
    ("sky130_fd_sc_hd__mux2i_2", "A0=1 A1=0 S=0", "low"), ("sky130_fd_sc_hd__mux2i_2", "A0=1 A1=0 S=1", "high"),
])
def test_output_level_of_a_state(cell, state, level):
    assert nets.output_level(cell, state) == level


def test_left_out_aged_table_says_so(data):
    row = {"wire_ff": 10.0, "port_ff": 0.0, "fanout": "", "fanout_cells": "", "ports": "", "net": "n",
           "driver": "u/Y"}
    node = nets.Node("u:int_S", "internal", "u", "sky130_fd_sc_hd__mux2i_2", "int_S")
    assert nets.internal_values(data, node, row, "low", "tt_10y").source == nets.LEFT_OUT
    assert nets.internal_values(data, node, row, "low", "tt").source == nets.TABLE


def area_terms():
    # Two nodes with unequal areas and Qcrit, held high and low
    return [pgen.Term("a", {"high": 0.4, "low": 0.6}, {("high", "tt"): 20.0, ("low", "tt"): 30.0,
                                                        ("high", "tt_1y"): 19.0, ("low", "tt_1y"): 29.5,
                                                        ("high", "tt_10y"): 18.5, ("low", "tt_10y"): 29.0}),
            pgen.Term("b", {"high": 0.2, "low": 0.9}, {("high", "tt"): 40.0, ("low", "tt"): 25.0,
                                                        ("high", "tt_1y"): 38.0, ("low", "tt_1y"): 24.5,
                                                        ("high", "tt_10y"): 37.0, ("low", "tt_10y"): 24.0})]


def test_one_nets_ten_year_change_by_hand():
    term = area_terms()[0]
    inverse_sigma = 10.0
    fresh = 0.4 * math.exp(-20.0 / 10) + 0.6 * math.exp(-30.0 / 10)
    aged = 0.4 * math.exp(-18.5 / 10) + 0.6 * math.exp(-29.0 / 10)
    assert pgen.change([term], "tt_10y", inverse_sigma, 5.0) == pytest.approx(aged / fresh - 1, rel=1e-12)
    assert pgen.log_npgen([term], "tt", inverse_sigma, 5.0) == pytest.approx(math.log(0.5 * fresh / 5.0), rel=1e-12)


def test_two_net_total_by_hand():
    first, second = area_terms()
    fresh = (0.4 * math.exp(-2.0) + 0.6 * math.exp(-3.0)) + (0.2 * math.exp(-4.0) + 0.9 * math.exp(-2.5))
    aged = (0.4 * math.exp(-1.9) + 0.6 * math.exp(-2.95)) + (0.2 * math.exp(-3.8) + 0.9 * math.exp(-2.45))
    assert pgen.change([first, second], "tt_1y", 10.0, 5.0) == pytest.approx(aged / fresh - 1, rel=1e-12)


def test_swapped_polarities_change_the_total():
    terms = area_terms()
    swapped = [pgen.Term(term.node, {"high": term.areas["low"], "low": term.areas["high"]}, term.qcrit)
               for term in terms]
    assert pgen.change(swapped, "tt_10y", 10.0, 5.0) != pytest.approx(pgen.change(terms, "tt_10y", 10.0, 5.0),
                                                                        rel=1e-3)


def test_node_without_an_aged_value_is_left_out_at_every_age():
    first, second = area_terms()
    missing = pgen.Term("c", {"high": 3.0, "low": 3.0}, {**second.qcrit, ("low", "tt_10y"): None})
    kept, left = pgen.split([first, second, missing])
    assert [term.node for term in kept] == ["a", "b"] and [term.node for term in left] == ["c"]


def test_bad_inverse_sigma_and_empty_sum_refused():
    with pytest.raises(WuqritError, match="above 0"):
        pgen.log_npgen(area_terms(), "tt", 0, 5.0)
    with pytest.raises(WuqritError, match="no term"):
        pgen.change([], "tt_10y", 10.0, 5.0)


def test_missing_and_garbled_files_refused(tmp_path):
    with pytest.raises(WuqritError, match="missing.csv"):
        pgen.read_areas(tmp_path / "missing.csv")
    garbled = tmp_path / "areas.csv"
    garbled.write_text("# areas\nview,cell,devices,gate_um2,junction_um2\nextracted,inv,2,big,1\n")
    with pytest.raises(WuqritError, match="line 3: an area is not a number"):
        pgen.read_areas(garbled)
    with pytest.raises(WuqritError, match="no transistor area of nocell"):
        pgen.total_area(["nocell"], {"inv": 1.0})


def test_total_area_sums_every_instance():
    assert pgen.total_area(["a", "b", "a"], {"a": 1.5, "b": 2.0}) == pytest.approx(5.0)


def test_missing_and_garbled_model_refused(tmp_path, monkeypatch):
    # The report reads the model where the project keeps it, so a copy of models/ stands in
    shutil.copytree("models", tmp_path / "models")
    monkeypatch.chdir(tmp_path)
    path = Path("models/extracted/qcrit_model.json")
    path.write_text(path.read_text()[:200])
    with pytest.raises(WuqritError, match="models/extracted/qcrit_model.json: not JSON"):
        nets.read_data()
    path.unlink()
    with pytest.raises(WuqritError, match="models/extracted/qcrit_model.json: no model"):
        nets.read_data()
