# Strikes in context: the SPEF's network of a net, the cut around it, and the model for the same circuit

from pathlib import Path

import pytest

from wuqrit import WuqritError, cells, spice, tables, threshold
from wuqrit import model as qmodel
from wuqrit.corners import CORNERS
from wuqrit.design import incontext
from wuqrit.design.designs import design
from wuqrit.design.spef import read_net
from wuqrit.kit import CELLS
from wuqrit.netlists import netlist
from wuqrit.paths import MODEL, PINS, TABLES, model_path
from wuqrit.pins import read as read_pins

TT = spice.corner_conditions(CORNERS["tt"])
SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 n1
*2 u1
*3 u2
*4 u3
*5 out

*D_NET *1 0.003
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*P *5 O
*CAP
1 *2:Y 0.001
2 *1:1 0.0005
3 *3:A *4:B 0.0005
4 *5 0.001
*RES
1 *2:Y *1:1 10
2 *1:1 *3:A 20
3 *1:1 *5 5
*END
"""


def _write(tmp_path, text):
    path = tmp_path / "net.spef"
    path.write_text(text)
    return path


# The SPEF's network

def test_a_net_is_read_with_its_coupling_grounded_on_its_own_node(tmp_path):
    network = read_net(_write(tmp_path, SPEF), "n1")
    assert network.driver.node == "u1:Y" and network.driver.cell == "sky130_fd_sc_hd__inv_1"
    assert [receiver.node for receiver in network.receivers] == ["u2:A", "out"]
    assert dict((node, value) for node, value in network.capacitors if node == "u2:A") == {"u2:A": pytest.approx(0.5e-15)}
    assert network.capacitance_f == pytest.approx(3e-15)
    assert ("n1:1", "u2:A", 20.0) in network.resistors


def test_a_femtofarad_unit_scales_every_capacitance(tmp_path):
    text = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.003", "3").replace(" 0.001", " 1").replace(
        " 0.0005", " 0.5")
    assert read_net(_write(tmp_path, text), "n1").capacitance_f == pytest.approx(3e-15)


@pytest.mark.parametrize("change, message", [
    (("*D_NET *1 0.003", "*D_NET *1 0.0031"), "sum to"),
    (("2 *1:1 0.0005", "2 *1:1 -0.0005"), "not a value of 0 or more"),
    (("3 *1:1 *5 5", ""), "no resistor path joins out"),
    (("*5 out", ""), r"\*5 is not in the name map"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "not a unit"),
    (("1 *2:Y 0.001", "1 *2:Y one"), "'one' is not a number"),
])
def test_a_garbled_net_is_refused_with_its_line(tmp_path, change, message):
    with pytest.raises(WuqritError, match=message):
        read_net(_write(tmp_path, SPEF.replace(*change)), "n1")


def test_a_missing_net_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="no \\*D_NET of net n9"):
        read_net(_write(tmp_path, SPEF), "n9")


def test_a_bundled_net_sums_to_its_total():
    net = incontext.read(design("b02"), "stato_next[1]")
    assert net.driver == "_37_" and net.driver_cell == "sky130_fd_sc_hd__nor2_1"
    assert [(receiver.name, receiver.port) for receiver in net.receivers] == [("stato_next[1]", True)]
    assert net.network.capacitance_f == pytest.approx(0.003932e-12, rel=1e-3)


def test_the_nets_given_are_checked():
    assert incontext.parse_nets(["b02:_09_", "alu:zero"]) == [("b02", "_09_"), ("alu", "zero")]
    for bad in (["b02_09_"], ["b02:_09_", "b02:_09_"], [":x"], []):
        with pytest.raises(WuqritError):
            incontext.parse_nets(bad)


def test_receivers_that_opensta_names_otherwise_are_refused():
    net = incontext.read(design("b02"), "_09_")
    wire = net.network.capacitance_f * 1e15
    row = {"fanout": "_30_/B", "ports": "", "driver": "_29_/Y", "wire_ff": wire}
    incontext.check_loads_row(net, row)
    with pytest.raises(WuqritError, match="are not the SPEF's"):
        incontext.check_loads_row(net, {**row, "fanout": "_30_/A"})
    # A wire just past the agreement either way is refused, and one just inside it is taken
    for sign in (1, -1):
        incontext.check_loads_row(net, {**row, "wire_ff": wire + sign * 0.9 * incontext.WIRE_FF})
        with pytest.raises(WuqritError, match="its SPEF network sums to"):
            incontext.check_loads_row(net, {**row, "wire_ff": wire + sign * 1.1 * incontext.WIRE_FF})


# The driver's state and the model's circuit

def test_the_driver_takes_its_tables_worst_state():
    # o22ai_1 held high: its drivers.csv row marks A1=0 A2=0 B1=0 B2=1 weakest, of equal strength to
    # A1=0 A2=1 B1=0 B2=0, which the table took by the least Qcrit and the model was fitted on
    rows = tables.read(model_path("extracted", TABLES), "extracted")
    states = incontext.worst_states(rows, "tt")
    assert states[("sky130_fd_sc_hd__o22ai_1", "high")] == "A1=0 A2=1 B1=0 B2=0"
    doubled = rows + [{**row, "state": "A1=0 A2=0 B1=0 B2=1"} for row in rows
                      if row["driver"] == "sky130_fd_sc_hd__o22ai_1" and row["kind"] == "grid"][:1]
    with pytest.raises(WuqritError, match="two states"):
        incontext.worst_states(doubled, "tt")


def _setting(polarity, thresholds, sides=(), loads=(0.0,)):
    return incontext.Setting(polarity, (), tuple(sides) or tuple(() for _ in thresholds), tuple(thresholds), loads)


@pytest.mark.parametrize("order", [1, -1])
def test_the_model_takes_the_least_over_the_receivers_in_either_order(order):
    shipped = qmodel.load(model_path("extracted", MODEL))
    net = incontext.read(design("b02"), "_16_")
    assert len(net.receivers) == 2
    values = [0.785, 0.80][::order]
    row = {"wire_ff": 0.5, "port_ff": 0.0}
    assert {receiver.cell for receiver in net.receivers} == {"sky130_fd_sc_hd__nor3_1"}
    sides = [(("B", 0), ("C", 0))] * 2
    found, load = incontext.modelled(shipped, net, _setting("high", values, sides, (0.0, 0.0)), row, 0)
    alone = [qmodel.qcrit(shipped, net.driver_cell, "high", load, value, 0) for value in values]
    assert found == min(alone) and alone[0] != alone[1]


def test_the_models_load_of_a_port_is_its_wire_set_load_and_the_receiving_inv_1_by_hand():
    shipped = qmodel.load(model_path("extracted", MODEL))
    pins = read_pins(model_path("extracted", PINS))
    net = incontext.read(design("b02"), "stato_next[1]")
    row = {"wire_ff": 3.932, "port_ff": 5.0}
    _, load = incontext.modelled(shipped, net, _setting("low", [0.79]), row, 0)
    assert load == pytest.approx(3.932 + 5.0 + pins[("sky130_fd_sc_hd__inv_1", "A", "-", "low")])


# One strike against a second simulation

@pytest.fixture(scope="module")
def combined(tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("".join(Path(netlist(name, "extracted")).read_text() for name in CELLS))
    return path


def test_a_short_net_struck_in_context_matches_the_tables_search_at_its_load(combined, tmp_path):
    # b02 _10_: nand2_1 into inv_1 A over 21.7 ohms; in context and as the tables search it, lumped, at the
    # SPEF's wire as the external load, held high in the table's worst state
    net = incontext.read(design("b02"), "_10_")
    records = {name: cells.read(name, combined, "extracted") for name in (net.driver_cell, "sky130_fd_sc_hd__inv_1")}
    rows = tables.read(model_path("extracted", TABLES), "extracted")
    states = incontext.worst_states(rows, "tt")
    strike, = incontext.strike_all([net], records, TT, combined, states, {}, tmp_path / "net", None, ("high",))
    driver, fanout = records[net.driver_cell], records["sky130_fd_sc_hd__inv_1"]
    state = tuple((pin, level) for pin, level in strike.setting.state)
    chosen = threshold.for_polarity(threshold.measure_pin(fanout, "A", TT, tmp_path / "threshold"), "high")
    from wuqrit.strike import Search, search
    alone = search(driver, fanout, "A", [Search("high", state, net.network.capacitance_f, chosen.threshold, ())],
                   TT, tmp_path / "alone", "alone")[0]
    print(f"_10_ held high: in context {strike.qcrit_fc:.3f} fC, alone {alone.qcrit * 1e15:.3f} fC")
    assert strike.qcrit_fc == pytest.approx(alone.qcrit * 1e15, rel=0.01)


def test_o22ai_1_struck_in_context_in_its_tables_state_meets_the_model_where_the_other_state_does_not(combined,
                                                                                                       tmp_path):
    # Design review R6: the two states of o22ai_1 held high differ, and only the table's is the model's; alu's
    # masked[4] drives mux2i_2 A0 over one short wire. A strike 5% either side of the model's Qcrit stands in
    # for each search (26.217 fC in the table's state and 28.354 fC in the other, against 26.549 fC, run hand-2)
    net = incontext.read(design("alu"), "masked[4]")
    records = {name: cells.read(name, combined, "extracted") for name in (net.driver_cell, "sky130_fd_sc_hd__mux2i_2")}
    shipped = qmodel.load(model_path("extracted", MODEL))
    rows = tables.read(model_path("extracted", TABLES), "extracted")
    table_states = incontext.worst_states(rows, "tt")
    weakest = {**table_states, (net.driver_cell, "high"): shipped.driver(net.driver_cell, "high").state}
    assert weakest[(net.driver_cell, "high")] != table_states[(net.driver_cell, "high")]
    thresholds = incontext.measure_thresholds([net], records, TT, tmp_path / "thresholds")
    settings = {name: incontext.settings(net, states, thresholds, {}, ("high",))[0]
                for name, states in (("table", table_states), ("weakest", weakest))}
    row = {"wire_ff": net.network.capacitance_f * 1e15, "port_ff": 0.0}
    model, _ = incontext.modelled(shipped, net, settings["table"], row, 0)
    share = qmodel.ALLOWANCE_SHARE
    assert not _crosses(net, records, settings["table"], model * (1 - share), tmp_path / "table_under")
    assert _crosses(net, records, settings["table"], model * (1 + share), tmp_path / "table_over")
    assert not _crosses(net, records, settings["weakest"], model * (1 + share), tmp_path / "weakest_over")


def _crosses(net, records, setting, charge_fc, folder):
    """Whether a strike of the charge, in fC, makes some receiver cross its threshold: a search that starts
    there with no bisection, whose bracket starts at zero only where the first strike crosses."""
    text, label = incontext.deck(net, records, setting, TT, records[net.driver_cell].netlist, start=charge_fc * 1e-15,
                                 bisections=0)
    values = dict(spice.printed(spice.run(text, folder, "crosses").split("\ndone 0", 1)[1]))
    return values["lo"] == 0


@pytest.mark.xfail(strict=True, reason="alu's op1_buf (buf_4 into eight mux2i_2 S pins, 57.6 fF) held high at tt: "
                   "model 207.9 fC, in context 221.0 fC (5.93%, run probe-8); the same cut with every wire resistor "
                   "shorted gives 219.6 fC, so the miss is the model's at that load of select pins, not the wire's")
def test_a_net_of_eight_select_pins_struck_in_context_meets_the_model(combined, tmp_path):
    # A strike 5% over the model's Qcrit must cross and one 5% under must not, which spares the search
    net = incontext.read(design("alu"), "op1_buf")
    records = {name: cells.read(name, combined, "extracted") for name in (net.driver_cell, "sky130_fd_sc_hd__mux2i_2")}
    shipped = qmodel.load(model_path("extracted", MODEL))
    states = incontext.worst_states(tables.read(model_path("extracted", TABLES), "extracted"), "tt")
    thresholds = incontext.measure_thresholds([net], records, TT, tmp_path / "thresholds")
    setting, = incontext.settings(net, states, thresholds, {}, ("high",))
    from wuqrit.design.loads import measure
    row = [row for row in measure(design("alu"), runs=tmp_path / "loads") if row["age"] == "tt" and row["net"] == "op1_buf"][0]
    model, _ = incontext.modelled(shipped, net, setting, row, 0)
    share = qmodel.ALLOWANCE_SHARE
    assert not _crosses(net, records, setting, model * (1 - share), tmp_path / "under")
    assert _crosses(net, records, setting, model * (1 + share), tmp_path / "over")


def _bench_nets():
    """The nets of the bench qcrit_incontext, from its command in signoff/wuqrit.toml."""
    import shlex
    import tomllib
    config = tomllib.loads(Path("signoff/wuqrit.toml").read_text())
    command = shlex.split([bench for bench in config["bench"] if bench["name"] == "qcrit_incontext"][0]["command"])
    return command[command.index("--nets") + 1:]


def test_the_listed_nets_wire_as_opensta_reads_it_is_their_spef_network(tmp_path):
    # What the bench's model takes of each listed net, OpenSTA's wire at every age, against the network
    # that its strikes are struck on; a SPEF read 1000 times too large fails here (the fault
    # spef_capacitance_incontext), where the bench itself stops on the model's range
    from wuqrit.design.loads import measure
    nets = [incontext.read(design(name), net) for name, net in incontext.parse_nets(_bench_nets())]
    assert len(nets) == 7
    for name in dict.fromkeys(net.design for net in nets):
        rows = {(row["age"], row["net"]): row for row in measure(design(name), runs=tmp_path / name)}
        for net in nets:
            if net.design == name:
                for age in CORNERS:
                    incontext.check_loads_row(net, rows[age, net.name])


def test_a_search_at_t_0_has_one_key_at_every_corner(combined, tmp_path):
    # signoff gives each corner its own netlist file and a header whose aging is set to zero
    from wuqrit.bench import fresh_header
    from wuqrit.spice import Conditions
    net = incontext.read(design("b02"), "_10_")
    other = tmp_path / "copy.spice"
    other.write_text(combined.read_text())
    keys = []
    for path, conditions in ((combined, TT), (other, Conditions("tt_1y with aging set to zero",
                                                               fresh_header(spice.header(CORNERS["tt_1y"])), 1.8))):
        records = {name: cells.read(name, path, "extracted") for name in (net.driver_cell, "sky130_fd_sc_hd__inv_1")}
        setting = incontext.Setting("high", (("A", 1), ("B", 1)), ((),), (0.79,), (0.0,))
        text, _ = incontext.deck(net, records, setting, conditions, path)
        keys.append(incontext.search_key(text, path, net, records))
    assert keys[0] == keys[1]
    aged = Conditions("tt_1y", spice.header(CORNERS["tt_1y"]), 1.8)
    text, _ = incontext.deck(net, records, setting, aged, other)
    assert incontext.search_key(text, other, net, records) != keys[0]
