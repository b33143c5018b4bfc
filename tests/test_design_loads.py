# Per-net loads of the routed designs, held to sums of the SPEF and the Liberty

import dataclasses
import re
from pathlib import Path

import pytest

from wuqrit import WuqritError
from wuqrit.design import netlist
from wuqrit.design.designs import NAMES, design
from wuqrit.design.loads import AGES, FF_PER_F, RAW_FIELDS, femto, measure, read_raw
from wuqrit.liberty import path as liberty_path

# A b02 input into five pins of five cells, whose rise capacitances sum to more than their fall
# capacitances, a net into inv_1 A, whose fall capacitance is the larger, one into three pins of two cells,
# and the output port u_next
NET = "stato[0]"
FALL_LARGER = "_10_"
MIXED = "_01_"
PORT_NET = "u_next"
PORT_LOAD_FF = 5.0


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    found = {}
    for name in NAMES:
        rows = measure(design(name), runs=tmp_path_factory.mktemp(name))
        found[name] = {(row["age"], row["net"]): row for row in rows}
    return found


def spef_total_ff(path, net):
    """A net's *D_NET total from the SPEF's own text, in fF."""
    text = Path(path).read_text()
    index = re.search(rf"^\*(\d+) {re.escape(net)}$", text, re.MULTILINE).group(1)
    unit = re.search(r"^\*C_UNIT 1 PF$", text, re.MULTILINE)
    assert unit, "the SPEF's capacitance unit is not 1 PF"
    return float(re.search(rf"^\*D_NET \*{index} (\S+)$", text, re.MULTILINE).group(1)) * 1000


def pin_capacitance_ff(liberty, cell, pin, edge):
    """A pin's rise_capacitance or fall_capacitance from the Liberty's own text, in fF."""
    text = Path(liberty).read_text()
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[body.index(f'pin ("{pin}")'):]
    return float(re.search(rf"{edge}_capacitance : ([0-9.]+);", body).group(1)) * 1000


def fanout_pins(net):
    routed = netlist.read(design("b02").routed)
    return [(instance.master, pin) for instance in routed.instances.values() for pin, name in instance.pins.items()
            if name == net and pin not in ("X", "Y")]


def hand_sum(age, net):
    """A net's SPEF total, and that plus the rise and plus the fall capacitance of each fan-out pin."""
    liberty = liberty_path("extracted", age)
    wire = spef_total_ff(design("b02").spef, net)
    pins = fanout_pins(net)
    assert pins
    rise = wire + sum(pin_capacitance_ff(liberty, cell, pin, "rise") for cell, pin in pins)
    fall = wire + sum(pin_capacitance_ff(liberty, cell, pin, "fall") for cell, pin in pins)
    return wire, rise, fall


def test_net_total_with_rise_capacitances_by_hand(loads):
    # OpenSTA's largest total is the larger of the rise and the fall sums, here the rise sum
    wire, rise, fall = hand_sum("tt", NET)
    row = loads["b02"]["tt", NET]
    print(f"\n{NET}: SPEF {wire:.6f} fF, with rise capacitances {rise:.6f} fF, OpenSTA {row['total_max_ff']:.6f} fF")
    assert rise > fall
    assert abs(row["wire_ff"] - wire) < 1e-5, f"{NET}: wire {row['wire_ff']:.4f} fF against {wire:.4f} fF by hand"
    assert abs(row["total_max_ff"] - rise) < 1e-5, f"{NET}: total {row['total_max_ff']:.4f} fF against {rise:.4f} fF by hand"


def test_net_total_with_fall_capacitances_by_hand(loads):
    wire, rise, fall = hand_sum("tt", NET)
    row = loads["b02"]["tt", NET]
    print(f"\n{NET}: with fall capacitances {fall:.6f} fF, OpenSTA {row['total_min_ff']:.6f} fF")
    assert row["total_min_ff"] == pytest.approx(fall, abs=1e-5)


@pytest.mark.parametrize("net, age", [(NET, "tt"), (FALL_LARGER, "tt")] + [(MIXED, age) for age in AGES])
def test_net_totals_take_the_larger_and_the_smaller_sum(loads, net, age):
    wire, rise, fall = hand_sum(age, net)
    row = loads["b02"][age, net]
    print(f"\n{net} at {age}: rise {rise:.6f} fF, fall {fall:.6f} fF, OpenSTA {row['total_min_ff']:.6f} to "
          f"{row['total_max_ff']:.6f} fF")
    assert rise != pytest.approx(fall, abs=1e-4)
    assert row["wire_ff"] == pytest.approx(wire, abs=1e-5)
    assert row["total_max_ff"] == pytest.approx(max(rise, fall), abs=1e-5)
    assert row["total_min_ff"] == pytest.approx(min(rise, fall), abs=1e-5)


def test_fall_larger_net_is_one(loads):
    _, rise, fall = hand_sum("tt", FALL_LARGER)
    assert fall > rise


def test_aged_net_is_lighter_than_fresh(loads):
    # The aged Liberty's pin capacitances are smaller, so a shared parasitic set would show here
    fresh, aged = loads["b02"]["tt", NET], loads["b02"]["tt_10y", NET]
    assert aged["total_max_ff"] < fresh["total_max_ff"]
    assert aged["wire_ff"] == pytest.approx(fresh["wire_ff"], abs=1e-5)


def test_output_port_net_holds_its_set_load(loads):
    record = design("b02")
    row = loads["b02"]["tt", PORT_NET]
    assert f"set_load {PORT_LOAD_FF / 1000:g} [all_outputs]" in record.sdc.read_text()
    assert row["ports"] == PORT_NET and row["fanout"] == ""
    assert row["wire_ff"] == pytest.approx(spef_total_ff(record.spef, PORT_NET), abs=1e-5)
    assert row["port_ff"] == pytest.approx(PORT_LOAD_FF, abs=1e-5)
    assert row["total_max_ff"] == pytest.approx(row["wire_ff"] + PORT_LOAD_FF, abs=1e-5)


def test_input_port_net_is_stated_without_driver(loads):
    row = loads["b02"]["tt", "linea"]
    assert row["driver"] == "" and row["ports"] == "linea"
    assert len(row["fanout"].split()) == len(row["fanout_cells"].split()) > 0


@pytest.mark.parametrize("name", NAMES)
def test_every_net_at_every_age(loads, name):
    routed = netlist.read(design(name).routed)
    nets = {net for instance in routed.instances.values() for net in instance.pins.values()} | set(routed.ports)
    for age in AGES:
        assert {net for seen, net in loads[name] if seen == age} == nets


def test_alu_select_net_is_beyond_the_grid(loads):
    row = loads["alu"]["tt", "sel_n"]
    print(f"\nsel_n: {row['driver_cell']} into {len(row['fanout'].split())} pins, {row['total_max_ff']:.4f} fF")
    assert row["driver_cell"] == "sky130_fd_sc_hd__inv_8"
    assert len(row["fanout"].split()) == 16
    assert row["total_max_ff"] > 100


def test_farads_become_femtofarads():
    assert FF_PER_F == 1e15
    assert femto("2.5e-15", "case") == pytest.approx(2.5)


def raw_text(rows):
    return ",".join(RAW_FIELDS) + "\n" + "".join(row + "\n" for row in rows)


ROW = "{age},n1,u1/Y,sky130_fd_sc_hd__inv_1,u2/A,sky130_fd_sc_hd__inv_1,,1e-16,0,2e-15,2.1e-15,2.1e-15,2.2e-15"


def test_raw_rows_read_at_every_age(tmp_path):
    path = tmp_path / "raw.csv"
    path.write_text(raw_text([ROW.format(age=age) for age in AGES]))
    rows = read_raw(path)
    assert [row["age"] for row in rows] == list(AGES)
    assert rows[0]["wire_ff"] == pytest.approx(0.1)


@pytest.mark.parametrize("rows, message", [
    ([ROW.format(age=age) for age in AGES[:2]], "the nets at tt_10y differ"),
    ([ROW.format(age=age) for age in AGES] + [ROW.format(age="tt")], "line 5: net n1 is given twice at tt"),
    ([ROW.format(age="tt").replace("1e-16", "0.1fF")] + [ROW.format(age=age) for age in AGES[1:]],
     "line 2, wire_ff: '0.1fF' is not a capacitance"),
    ([ROW.format(age="tt").replace("1e-16", "-1e-16")], "line 2, wire_ff: -1e-16 is not a capacitance"),
    ([ROW.format(age="tt") + ",extra"], "line 2: 14 fields"),
    ([ROW.format(age="ss")], "line 2: unknown age 'ss'"),
    ([ROW.format(age="tt").replace("u1/Y", "u1/Y u3/Y")], "line 2: net n1 has more than one driver"),
    ([], "no nets"),
])
def test_raw_rows_refused(tmp_path, rows, message):
    path = tmp_path / "raw.csv"
    path.write_text(raw_text(rows))
    with pytest.raises(WuqritError, match=message):
        read_raw(path)


def test_raw_header_and_missing_file_refused(tmp_path):
    with pytest.raises(WuqritError, match="can't read"):
        read_raw(tmp_path / "missing.csv")
    path = tmp_path / "raw.csv"
    path.write_text("age,net\n")
    with pytest.raises(WuqritError, match="line 1: the header"):
        read_raw(path)


def test_missing_spef_refused(tmp_path):
    record = design("b02")
    moved = dataclasses.replace(record, folder=tmp_path, routed=tmp_path / "b02_routed.v",
                                spef=tmp_path / "b02_routed.spef", bundled=False)
    (tmp_path / "b02_routed.v").write_text(record.routed.read_text())
    (tmp_path / "constraint.sdc").write_text(record.sdc.read_text())
    with pytest.raises(WuqritError, match="b02_routed.spef is missing"):
        measure(moved, runs=tmp_path / "runs")


def test_garbled_spef_refused(tmp_path):
    record = design("b02")
    moved = dataclasses.replace(record, folder=tmp_path, routed=tmp_path / "b02_routed.v",
                                spef=tmp_path / "b02_routed.spef", bundled=False)
    (tmp_path / "b02_routed.v").write_text(record.routed.read_text())
    (tmp_path / "constraint.sdc").write_text(record.sdc.read_text())
    # The cut falls in the name map, so the SPEF's own check finds every net left out before OpenSTA runs
    (tmp_path / "b02_routed.spef").write_text(record.spef.read_text()[:4000])
    with pytest.raises(WuqritError, match=r"b02_routed.spef: no \*D_NET of nets _00_, _01_, .*, u_next of the routed"):
        measure(moved, runs=tmp_path / "runs")
