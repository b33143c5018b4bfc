# Liberty of inv_1 at tt against second simulations: pin capacitance, leakage and internal energy

import re

import pytest

from wuqrit import arcs, cells, liberty, pins, spice, testbench
from wuqrit.corners import CORNERS

TT = spice.corner_conditions(CORNERS["tt"])
PATH = liberty.path("extracted", "tt")
DECK = """* inv_1: @WHAT@
@HEADER@
.include @NETLIST@

@CIRCUIT@

.control
set num_threads=1
set numdgt=10
@CASES@
quit 0
.endc

.end
"""


def _inverter():
    """inv_1's group of the written library at tt."""
    text = PATH.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    return text[start:text.index("\n  cell (", start + 1)]


def _table(block, group, name):
    """Index lists and rows of values of the first table of that name inside the first group of that kind."""
    inner = block[block.index(group):]
    match = re.search(rf'{name} \("{liberty.TEMPLATE}"\) \{{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);'
                      rf'\s*values \((.*?)\);', inner, re.DOTALL)
    numbers = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(3))]
    return [float(value) for value in match.group(1).split(",")], [float(value) for value in match.group(2).split(",")], numbers


def test_pin_capacitance_against_the_small_signal_run(tmp_path):
    block = _inverter()
    written = {name: float(re.search(rf"{name} : ([\d.]+);", block).group(1)) * 1e-12
               for name in ("rise_capacitance", "fall_capacitance")}
    small = pins.measure(cells.load("inv_1", "extracted"), TT, tmp_path)
    mean = (small[("A", "-", "high")] + small[("A", "-", "low")]) / 2
    print(f"inv_1 A: {written['rise_capacitance'] * 1e15:.4f} fF rising and {written['fall_capacitance'] * 1e15:.4f} "
          f"fF falling over the swing, {mean * 1e15:.4f} fF small-signal at the rails")
    # The swing passes the Miller region that the rails do not, so the two agree within a quarter
    for value in written.values():
        assert 0.8 * mean < value < 1.25 * mean


def test_leakage_in_each_state_against_the_supply_current(tmp_path):
    block = _inverter()
    written = {when: float(value) * 1e-9 for when, value in
               re.findall(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : ([\d.]+);', block)}
    assert sorted(written) == ["!A", "A"]
    cell = cells.load("inv_1", "extracted")
    bench = testbench.Testbench(TT.vdd)
    bench.force("a", "0")
    bench.place("cell", cell, "y", tied={"A": "a"})
    cases = []
    for level in (0, 1):
        cases += [f"alter vforce_a = {level * TT.vdd:.10g}", "op", f"let i{level} = i(vsupply)", f"print i{level}"]
    deck = spice.fill(DECK, {"WHAT": "supply current at each input level", "HEADER": TT.header,
                             "NETLIST": cell.netlist, "CIRCUIT": bench.circuit(), "CASES": "\n".join(cases)})
    values = dict(spice.printed(spice.run(deck, tmp_path, "leakage")))
    for level, when in ((0, "!A"), (1, "A")):
        by_hand = -values[f"i{level}"] * TT.vdd
        print(f"inv_1 at {when}: {written[when] * 1e9:.6f} nW written, {by_hand * 1e9:.6f} nW from the supply current")
        assert written[when] == pytest.approx(by_hand, rel=1e-3, abs=0)
    assert written["!A"] != pytest.approx(written["A"], rel=0.1)


def test_rise_plus_fall_energy_against_the_supply_integral(tmp_path):
    block = _inverter()
    slews, loads, rise = _table(block, "internal_power", "rise_power")
    _, _, fall = _table(block, "internal_power", "fall_power")
    # The grid point at 0.06 ns and 0.01 pF
    row, column = slews.index(0.06), loads.index(0.01)
    slew, load = slews[row] * 1e-9, loads[column] * 1e-12
    written = (rise[row][column] + fall[row][column]) * 1e-12

    # A second deck: one rise and one fall of A, the supply's current integrated over both
    cell = cells.load("inv_1", "extracted")
    ramp = slew / arcs.RAMP_SHARE
    settle = 5e-9
    bench = testbench.Testbench(TT.vdd)
    bench.force("a", f"pwl(0 0 0.1n 0 {0.1e-9 + ramp:.6e} {TT.vdd:.6g} {0.1e-9 + ramp + settle:.6e} {TT.vdd:.6g} "
                     f"{0.1e-9 + 2 * ramp + settle:.6e} 0)")
    bench.place("cell", cell, "y", tied={"A": "a"})
    bench.load("y")
    stop = 0.1e-9 + 2 * ramp + 2 * settle
    cases = [bench.set_load(load), f"tran 1p {stop:.6e}", f"meas tran charge integ i(vsupply) from=0 to={stop:.6e}",
             "let ileak = i(vsupply)[0]", "print charge ileak"]
    deck = spice.fill(DECK, {"WHAT": "supply energy over a rise and a fall of A", "HEADER": TT.header,
                             "NETLIST": cell.netlist, "CIRCUIT": bench.circuit(), "CASES": "\n".join(cases)})
    values = dict(spice.printed(spice.run(deck, tmp_path, "energy")))
    # The load's C x VDD^2 and the leakage over the run, both taken out by hand
    supplied = -values["charge"] * TT.vdd
    leakage = -values["ileak"] * TT.vdd * stop
    by_hand = supplied - load * TT.vdd ** 2 - leakage
    print(f"inv_1 at {slews[row]} ns and {loads[column]} pF: {written * 1e15:.4f} fJ written, "
          f"{by_hand * 1e15:.4f} fJ by hand ({supplied * 1e15:.4f} fJ supplied, {load * TT.vdd ** 2 * 1e15:.4f} fJ "
          f"in the load)")
    assert written == pytest.approx(by_hand, rel=0.1, abs=0)
