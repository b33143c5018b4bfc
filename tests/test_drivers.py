# Driver strength and critical areas

import pytest

from conftest import LIGHT, case_cell
from wuqrit import WuqritError, cells, drivers, spice, testbench
from wuqrit.corners import corner
from wuqrit.drivers import Point

TT = spice.corner_conditions(corner("tt"))


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    """Operating points of the cells that the tests read, each solved once."""
    folder = tmp_path_factory.mktemp("drivers")
    found = {}
    for name, view in (("inv_1", "plain"), ("inv_2", "plain"), ("inv_4", "plain"), ("nor3_1", "plain"),
                       ("xnor2_1", "extracted"), ("mux2i_2", "extracted")):
        record = cells.load(name, view)
        found[name] = (record, {point.state: point for point in drivers.operating_points(record, TT, folder / name)})
    for name, node in (("buf_4", "int_A"), ("mux2i_2", "int_S")):
        record = cells.load(name, "extracted")
        solved = drivers.operating_points(record, TT, folder / f"{name}_{node}", node)
        found[f"{name} {node}"] = (record, {point.state: point for point in solved})
    return found


def _strength(points, name, polarity, state):
    reference, reference_points = points["inv_1"]
    unit = drivers.per_um(list(reference_points.values()), reference, polarity)
    return drivers.restoring_current(points[name][1][state], polarity) / unit


def test_inverters_scale_with_their_width(points):
    for polarity, state, width in (("high", (("A", 0),), 1.0), ("low", (("A", 1),), 0.65)):
        one = _strength(points, "inv_1", polarity, state)
        print(f"inv_1 {polarity}: {one:.4f} um, inv_2 {_strength(points, 'inv_2', polarity, state):.4f}, "
              f"inv_4 {_strength(points, 'inv_4', polarity, state):.4f}")
        assert one == pytest.approx(width, rel=1e-9)
        assert _strength(points, "inv_2", polarity, state) == pytest.approx(2 * width, rel=0.03)
        assert _strength(points, "inv_4", polarity, state) == pytest.approx(4 * width, rel=0.03)


# A listed miss: three velocity-saturated pull-ups in series give 0.337 of one at half supply (run
# drivers-1), because each device of the stack sees a third of the drain voltage and saturates less
@pytest.mark.xfail(strict=True, reason="the nor3_1 pull-up measures 0.337 um, just over a third of inv_1's 1 um")
def test_three_pull_ups_in_series(points):
    pull_up = _strength(points, "nor3_1", "high", (("A", 0), ("B", 0), ("C", 0)))
    print(f"nor3_1 pull-up {pull_up:.4f} um against 1 um of inv_1")
    assert pull_up < 1.0 / 3


def test_state_at_the_other_rail_is_refused(points):
    point = points["nor3_1"][1][(("A", 1), ("B", 0), ("C", 0))]
    with pytest.raises(WuqritError, match="holds the struck node low, not high"):
        drivers.restoring_current(point, "high")
    record = points["nor3_1"][0]
    with pytest.raises(WuqritError, match="does not hold node Y high"):
        drivers.critical_area(record, point, "high")
    backwards = Point(point.state, 1, -1e-6, point.gates, point.capacitance)
    with pytest.raises(WuqritError, match="holds the struck node high but drives -1e-06 A"):
        drivers.restoring_current(backwards, "high")


def test_internal_node_strength_is_the_width_of_its_stage(points):
    # buf_4's first stage is one pfet of 1 um and one nfet of 0.65 um, of inv_1's kinds and length
    record, by_state = points["buf_4 int_A"]
    net = record.node("int_A")
    for polarity, state, channel in (("high", (("A", 0),), "p"), ("low", (("A", 1),), "n")):
        width = sum(device.width for device in record.devices
                    if device.channel == channel and net in (device.drain, device.source))
        found = _strength(points, "buf_4 int_A", polarity, state)
        print(f"buf_4 int_A {polarity}: {found:.4f} um against {width} um of {channel}fet on the node")
        assert found == pytest.approx(width, rel=0.03)
        assert by_state[state].level == (1 if polarity == "high" else 0)


def test_weakest_in_both_orders():
    first, second = ("A=0 B=1", 0.33), ("A=1 B=0", 0.31)
    assert drivers.weakest([first, second]) == second
    assert drivers.weakest([second, first]) == second
    with pytest.raises(WuqritError):
        drivers.weakest([])


# Sums of the ad and as values of the extracted netlists, read device by device for the state: the
# n+ (held high) or p+ (held low) diffusions on Y and on the nodes that on devices join to it
@pytest.mark.parametrize("name, polarity, state, area", [
    # Y: X4 ad 0.195; a_285_47# through X4 (gate NAND(A, B) = 1): X3 ad, X4 as 0.08775 each, X9 ad 0.169
    ("xnor2_1", "high", (("A", 0), ("B", 0)), 0.195 + 0.08775 + 0.08775 + 0.169),
    # Y: X0 as 0.169, X5 ad 0.10075, X12 ad 0.29575, X15 as 0.10075; a_193_47# through X12 and X15:
    # X8 ad 0.08775, X12 as 0.08937, X13 as 0.08775, X15 ad 0.08937
    ("mux2i_2", "high", (("A0", 0), ("A1", 1), ("S", 0)),
     0.169 + 0.10075 + 0.29575 + 0.10075 + 0.08775 + 0.08937 + 0.08775 + 0.08937),
    # Y: X1 ad 0.155, X7 as 0.155, X10 as 0.26, X11 ad 0.455; a_193_297# through X1 and X10:
    # X1 as, X4 as, X6 ad and X10 ad 0.135 each
    ("mux2i_2", "low", (("A0", 0), ("A1", 1), ("S", 1)), 0.155 + 0.155 + 0.26 + 0.455 + 4 * 0.135),
])
def test_critical_area_against_the_netlist(points, name, polarity, state, area):
    record, by_state = points[name]
    found = drivers.critical_area(record, by_state[state], polarity)
    print(f"{name} {polarity} at {state}: {found:.5f} um^2, sum of the netlist's areas {area:.5f} um^2")
    assert found == pytest.approx(area, abs=1e-9)


# The internal nodes, from the same netlists: every device with a diffusion on the node is the
# stage that drives it, and its on device reaches a rail at once
@pytest.mark.parametrize("name, node, polarity, state, area", [
    # buf_4 a_27_47# held high (A = 0): X9 as 0.169, the one n+ diffusion on it
    ("buf_4 int_A", "int_A", "high", (("A", 0),), 0.169),
    # held low (A = 1): X8 as 0.26, the one p+ diffusion on it
    ("buf_4 int_A", "int_A", "low", (("A", 1),), 0.26),
    # mux2i_2 a_27_47# held low (S = 1): X16 as 0.26
    ("mux2i_2 int_S", "int_S", "low", (("A0", 1), ("A1", 0), ("S", 1)), 0.26),
])
def test_critical_area_of_an_internal_node(points, name, node, polarity, state, area):
    record, by_state = points[name]
    found = drivers.critical_area(record, by_state[state], polarity, node)
    print(f"{name} {polarity} at {state}: {found:.5f} um^2, sum of the netlist's areas {area:.5f} um^2")
    assert found == pytest.approx(area, abs=1e-9)


def test_output_capacitance_of_a_capacitor_by_hand(tmp_path):
    # 20 fF held through 10 kohm, whose conductance is the admittance's real part
    record = case_cell("capinv", "capcell.spice")
    points = drivers.operating_points(record, LIGHT, tmp_path)
    for point in points:
        print(f"capinv at {point.state}: level {point.level}, {point.capacitance * 1e15:.4f} fF")
        assert point.capacitance == pytest.approx(20e-15, rel=0.005, abs=0)
    assert sorted(point.level for point in points) == [0, 1]


@pytest.mark.parametrize("name, node, state", [("nor3_1", "Y", (("A", 0), ("B", 0), ("C", 0))),
                                               ("buf_4 int_A", "int_A", (("A", 0),))])
def test_capacitance_against_the_charge_of_a_swing(points, tmp_path, name, node, state):
    """A node held high: the charge of a 10 mV swing over two ramps, one twice as long as the other.

    Each charge is C dV plus the pull-up's current over the ramp, which grows with its length, so twice
    the first less the second leaves C dV.
    """
    record, by_state = points[name]
    bench = testbench.Testbench(1.8)
    for instance, net in (("fast", "f"), ("slow", "s")):
        if node == record.output:
            bench.place(instance, record, net, tied=dict.fromkeys(record.inputs, "0"))
        else:
            bench.place(instance, record, f"{net}_y", tied=dict.fromkeys(record.inputs, "0"),
                        exposed=(record.node(node), net))
    deck = "\n".join([
        f"* {name} charge over a swing",
        TT.header,
        f".include {record.netlist}",
        bench.circuit(),
        "vf f 0 pwl(0 1.8 10p 1.8 60p 1.79)",
        "vs s 0 pwl(0 1.8 10p 1.8 110p 1.79)",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "tran 0.5p 120p 0 0.5p",
        "meas tran fast integ i(vf) from=10p to=60p",
        "meas tran slow integ i(vs) from=10p to=110p",
        "let swing = (2 * fast - slow) / 0.01",
        "print swing",
        ".endc",
        ".end",
    ])
    swing = dict(spice.printed(spice.run(deck, tmp_path)))["swing"]
    admittance = by_state[state].capacitance
    print(f"{name} held high: {admittance * 1e15:.4f} fF from the admittance, {swing * 1e15:.4f} fF over a swing")
    assert swing == pytest.approx(admittance, rel=0.10, abs=0)


def _junctions(record, tmp_path):
    """Extracted capacitors on Y plus the junction capacitance of each diffusion on Y, nor3_1 held high."""
    capacitors = 0.0
    for line in record.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and "Y" in words[1:3]:
            capacitors += float(words[3].removesuffix("f")) * 1e-15
    probes = []
    for device in record.devices:
        kind = "nfet_01v8" if device.channel == "n" else "pfet_01v8_hvt"
        for terminal, parameter in ((device.drain, "capbd"), (device.source, "capbs")):
            if terminal == "Y":
                probes.append(f"@m.xcell.{device.name.lower()}.msky130_fd_pr__{kind}[{parameter}]")
    deck = "\n".join([
        "* nor3_1 junctions held high",
        TT.header,
        f".include {record.netlist}",
        "vsupply vpwr 0 1.8",
        "xcell 0 0 0 0 0 vpwr vpwr y sky130_fd_sc_hd__nor3_1",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        *[f"print {probe}" for probe in probes],
        ".endc",
        ".end",
    ])
    junctions = sum(value for _, value in spice.printed(spice.run(deck, tmp_path)))
    return capacitors, junctions


# A listed miss: the sum leaves out the overlap capacitance of every device on Y and the channel of the
# pull-up stack that is on, so it reaches 1.95 fF against the 4.26 fF that the node measures (run drivers-1)
@pytest.mark.xfail(strict=True, reason="the capacitors and junctions on Y sum to 1.95 fF, the node measures 4.26 fF")
def test_output_capacitance_against_capacitors_and_junctions(tmp_path):
    record = cells.load("nor3_1", "extracted")
    capacitors, junctions = _junctions(record, tmp_path / "junctions")
    state = (("A", 0), ("B", 0), ("C", 0))
    point = {point.state: point for point in drivers.operating_points(record, TT, tmp_path / "node")}[state]
    print(f"nor3_1 held high: capacitors {capacitors * 1e15:.4f} fF, junctions {junctions * 1e15:.4f} fF, "
          f"node {point.capacitance * 1e15:.4f} fF")
    assert point.capacitance == pytest.approx(capacitors + junctions, rel=0.10, abs=0)


def test_aging_kappa_by_hand_and_refused():
    assert drivers.aging_kappa(100e-6, 93e-6, 10) == pytest.approx(0.07 / 10 ** (1 / 6), rel=1e-12, abs=0)
    assert drivers.aging_kappa(100e-6, 93e-6, 1) == pytest.approx(0.07, rel=1e-12, abs=0)
    for fresh, aged, years in ((0, 93e-6, 10), (100e-6, -1e-6, 10), (100e-6, 93e-6, 0)):
        with pytest.raises(WuqritError, match="no aging from currents"):
            drivers.aging_kappa(fresh, aged, years)


def test_aging_kappa_at_one_year_matches_ten(points, tmp_path):
    # A second simulation: inv_1 held high at tt_1y gives the kappa that drivers.csv has from tt_10y
    record, by_state = points["inv_1"]
    state = (("A", 0),)
    aged = {point.state: point for point in
            drivers.operating_points(record, spice.corner_conditions(corner("tt_1y")), tmp_path)}[state]
    one_year = drivers.aging_kappa(drivers.restoring_current(by_state[state], "high"),
                                   drivers.restoring_current(aged, "high"), 1)
    with open("models/plain/drivers.csv") as handle:
        line = next(line for line in handle if line.startswith("plain,sky130_fd_sc_hd__inv_1,Y,high,A=0,"))
    ten_years = float(dict(zip(drivers.FIELDS, line.strip().split(",")))["aging_kappa"])
    print(f"inv_1 held high: kappa {one_year:.5f} from one year, {ten_years:.5f} from ten")
    assert one_year == pytest.approx(ten_years, rel=0.01, abs=0)
