# Liberty against second simulations: pin capacitance, leakage, delay, slew and internal energy

import importlib.util
import re

import pytest

from wuqrit import arcs, cells, liberty, pins, spice, testbench
from wuqrit.corners import CORNERS

TT = spice.corner_conditions(CORNERS["tt"])
PATH = liberty.path("extracted", "tt")
# The input starts to move here, as the project's does
START = arcs.START_NS * 1e-9
# How near a conditional table's value lies to its own side state's second simulation
DELAY_TOLERANCE = 0.02
ENERGY_TOLERANCE = 0.05
SPEC = importlib.util.spec_from_file_location("grid_study", "scripts/grid_study.py")
grid_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(grid_study)
DECK = """* @CELL@: @WHAT@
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


def _cell(name, path=PATH):
    """A cell's group of a written library, the extracted one at tt unless another is given."""
    text = path.read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__{name}")')
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def _table(block, group, name):
    """Index lists and rows of values of the first table of that name inside the first group of that kind."""
    return _values(block[block.index(group):], name)


def _values(text, name):
    """Index lists and rows of values of the first table of that name in the text, index_2 empty where
    the table has one index."""
    match = re.search(rf'{name} \("[^"]*"\) \{{\s*index_1 \("([^"]*)"\);\s*(?:index_2 \("([^"]*)"\);)?'
                      rf'\s*values \((.*?)\);', text, re.DOTALL)
    numbers = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(3))]
    indices = [[float(value) for value in (listed or "").split(",") if value.strip()] for listed in match.group(1, 2)]
    return indices[0], indices[1], numbers


def _groups(block, pin, kind, related=None):
    """Each group of that kind in a pin's group, keyed by its condition (None for none), only those of the
    related pin if one is given."""
    start = block.index(f'pin ("{pin}") {{')
    inner = block[start:block.index("\n    }", start)]
    found = {}
    for group in re.findall(rf"\n      {kind} \(\) \{{\n(.*?)\n      \}}", inner, re.DOTALL):
        if related is None or f'related_pin : "{related}";' in group:
            when = re.search(r'when : "([^"]*)";', group)
            found[when.group(1) if when else None] = group
    return found


def _pin_deck(cell, pin, side, load, source, lines, what, folder, conditions=TT):
    """Run a deck of one cell whose pin follows source, its other inputs tied to the rails as side says,
    into a load, with lines as its control, and return what it printed."""
    bench = testbench.Testbench(conditions.vdd)
    bench.force("pin", source)
    tied = {other: testbench.RAILS[level] for other, level in side.items()}
    bench.place("cell", cell, "y", tied={**tied, pin: "pin"})
    bench.load("y")
    state = " ".join(f"{other}={level}" for other, level in side.items())
    deck = spice.fill(DECK, {"CELL": cell.name, "WHAT": f"{what} of {pin} at {state}", "HEADER": conditions.header,
                             "NETLIST": cell.netlist, "CIRCUIT": bench.circuit(),
                             "CASES": "\n".join([bench.set_load(load), *lines])})
    name = f"{pin}_{what.replace(' ', '_')}_{state.replace(' ', '_').replace('=', '')}"
    return dict(spice.printed(spice.run(deck, folder, name)))


def _one_edge(cell, pin, side, slew, load, window, edge, cases, folder):
    """Run one edge of a pin from the operating point before it, its other inputs tied to the rails as side
    says, into a load; the deck's own measures are cases, and current_after is the supply's current at the
    operating point after the edge."""
    ramp = slew / arcs.RAMP_SHARE
    before, after = (0.0, TT.vdd) if edge == "rise" else (TT.vdd, 0.0)
    source = f"dc {before:.6g} pwl(0 {before:.6g} {START:.6e} {before:.6g} {START + ramp:.6e} {after:.6g})"
    lines = [f"tran 1p {START + window + arcs.END_S:.6e} 0 1p", *cases,
             f"alter @{testbench.forced('pin')}[dc] = {after:.10g}", "op", "let current_after = i(vsupply)",
             "print current_after"]
    return _pin_deck(cell, pin, side, load, source, lines, f"a {edge}", folder)


def _edges(cell, pin, side, edge, output, points, conditions, folder):
    """Delay and output slew of one edge of a pin at each (slew, load) point in s, each a transient of its own
    from the operating point before it, its other inputs tied to the rails as side says; output is the way
    the output moves."""
    vdd = conditions.vdd
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    start_level, end_level = (0.0, vdd) if output == "rise" else (vdd, 0.0)
    low, high = arcs.SLEW_LOW * vdd, arcs.SLEW_HIGH * vdd
    first, last = (low, high) if output == "rise" else (high, low)
    lines = []
    for index, (slew, load) in enumerate(points):
        ramp = slew / arcs.RAMP_SHARE
        stop = START + arcs.window_s(slew, load, arcs.drive_strength(cell))
        lines += [f"alter cload = {load:.6g}",
                  f"alter @{testbench.forced('pin')}[pulse] = [ {before:.6g} {after:.6g} {START:.6e} {ramp:.6e} "
                  f"{ramp:.6e} {stop:.6e} {2 * stop:.6e} ]",
                  f"tran 1p {stop + arcs.END_S:.6e} 0 1p",
                  f"meas tran delay{index} trig v(pin) val={vdd / 2:.6g} {edge}=1 targ v(y) val={vdd / 2:.6g} "
                  f"{output}=1",
                  f"meas tran slew{index} trig v(y) val={first:.6g} {output}=1 targ v(y) val={last:.6g} {output}=1",
                  f"meas tran start{index} find v(y) at={START:.6e}",
                  f"meas tran end{index} find v(y) at={stop:.6e}",
                  f"print delay{index} slew{index} start{index} end{index}", "destroy all"]
    source = f"dc {before:.6g} pulse({before:.6g} {after:.6g} 1n 1n 1n 1n 10n)"
    values = _pin_deck(cell, pin, side, points[0][1], source, lines, f"edges {edge}", folder, conditions)
    found = []
    for index in range(len(points)):
        # The output must start and end at its rails
        assert abs(values[f"start{index}"] - start_level) < arcs.SETTLED_SHARE * vdd
        assert abs(values[f"end{index}"] - end_level) < arcs.SETTLED_SHARE * vdd
        found.append({"delay": values[f"delay{index}"], "slew": values[f"slew{index}"]})
    return found


def _stack_case(view, corner_name, name, pin, when, table):
    """A timing group's table, the cell and its edges: (slews, loads, rows, cell, pin edge, output edge)."""
    group = _groups(_cell(name, liberty.path(view, corner_name)), "Y", "timing", related=pin)[when]
    slews, loads, rows = _values(group, table)
    output = "rise" if "rise" in table else "fall"
    sense = re.search(r"timing_sense : (\w+);", group).group(1)
    edge = arcs.output_edge(output, sense)
    return slews, loads, rows, cells.load(name, view), edge, output


def _within_the_arcs_bound(written, simulated):
    return abs(written - simulated) <= max(grid_study.SHARE * abs(simulated), grid_study.FLOOR_S)


def test_pin_capacitance_against_the_small_signal_run(tmp_path):
    block = _cell("inv_1")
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
    block = _cell("inv_1")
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
    deck = spice.fill(DECK, {"CELL": "inv_1", "WHAT": "supply current at each input level", "HEADER": TT.header,
                             "NETLIST": cell.netlist, "CIRCUIT": bench.circuit(), "CASES": "\n".join(cases)})
    values = dict(spice.printed(spice.run(deck, tmp_path, "leakage")))
    for level, when in ((0, "!A"), (1, "A")):
        by_hand = -values[f"i{level}"] * TT.vdd
        print(f"inv_1 at {when}: {written[when] * 1e9:.6f} nW written, {by_hand * 1e9:.6f} nW from the supply current")
        assert written[when] == pytest.approx(by_hand, rel=1e-3, abs=0)
    assert written["!A"] != pytest.approx(written["A"], rel=0.1)


def test_rise_plus_fall_energy_against_the_supply_integral(tmp_path):
    block = _cell("inv_1")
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
    deck = spice.fill(DECK, {"CELL": "inv_1", "WHAT": "supply energy over a rise and a fall of A", "HEADER": TT.header,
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


def test_conditional_delay_against_each_side_state(tmp_path):
    timing = _groups(_cell("mux2i_2"), "Y", "timing", related="A0")
    assert set(timing) == {None, "!A1&!S", "A1&!S"}
    # The grid point at 1 ns and the least load, where A1 moves the fall by two thirds
    slews, loads, _ = _values(timing[None], "cell_fall")
    row, column = slews.index(1.0), 0
    slew, load = slews[row] * 1e-9, loads[column] * 1e-12
    written = {when: _values(group, "cell_fall")[2][row][column] * 1e-9 for when, group in timing.items()}

    # A second deck per side state: A0 rises from the operating point, Y falls
    cell = cells.load("mux2i_2", "extracted")
    window = arcs.window_s(slew, load, arcs.drive_strength(cell))
    half = TT.vdd / 2
    cases = [f"meas tran delay trig v(pin) val={half:.6g} rise=1 targ v(y) val={half:.6g} fall=1", "print delay"]
    simulated = {}
    for when, side in (("!A1&!S", {"A1": 0, "S": 0}), ("A1&!S", {"A1": 1, "S": 0})):
        simulated[when] = _one_edge(cell, "A0", side, slew, load, window, "rise", cases, tmp_path)["delay"]
        print(f"mux2i_2 A0 at {when}, {slews[row]} ns and {loads[column]} pF: cell_fall {written[when] * 1e12:.3f} ps "
              f"written, {simulated[when] * 1e12:.3f} ps simulated")
        assert written[when] == pytest.approx(simulated[when], rel=DELAY_TOLERANCE, abs=0)
    # Far enough apart that the two groups swapped would fail
    low, high = sorted(simulated.values())
    assert high - low > 5 * DELAY_TOLERANCE * low
    print(f"mux2i_2 A0 without a condition: {written[None] * 1e12:.3f} ps written")
    assert written[None] == pytest.approx(max(written["!A1&!S"], written["A1&!S"]), rel=0.005, abs=0)


def test_conditional_energy_against_each_side_state(tmp_path):
    power = _groups(_cell("mux2i_2"), "Y", "internal_power", related="A0")
    assert set(power) == {"!A1&!S", "A1&!S"}
    # The grid point at 0.7 ns and the least load, where A1 moves the fall by over a quarter
    slews, loads, _ = _values(power["!A1&!S"], "fall_power")
    row, column = slews.index(0.7), 0
    slew, load = slews[row] * 1e-9, loads[column] * 1e-12

    # A second deck per side state and edge, each from the operating point before it
    cell = cells.load("mux2i_2", "extracted")
    window = arcs.window_s(slew, load, arcs.drive_strength(cell))
    cases = [f"meas tran charge integ i(vsupply) from={START:.6e} to={START + window:.6e}", "print charge"]
    by_hand = {}
    for when, side in (("!A1&!S", {"A1": 0, "S": 0}), ("A1&!S", {"A1": 1, "S": 0})):
        # A0 rises as Y falls, and falls as Y rises
        for edge, pin_edge in (("fall", "rise"), ("rise", "fall")):
            values = _one_edge(cell, "A0", side, slew, load, window, pin_edge, cases, tmp_path)
            # The leakage after the edge over its window, and a rising output's C x VDD^2, taken out by hand
            supplied = -values["charge"] * TT.vdd
            leakage = -values["current_after"] * TT.vdd * window
            load_energy = load * TT.vdd ** 2 if edge == "rise" else 0.0
            by_hand[(when, edge)] = supplied - leakage - load_energy
            written = _values(power[when], f"{edge}_power")[2][row][column] * 1e-12
            print(f"mux2i_2 A0 at {when}, {slews[row]} ns and {loads[column]} pF, Y {edge}: {written * 1e15:.4f} fJ "
                  f"written, {by_hand[(when, edge)] * 1e15:.4f} fJ by hand ({supplied * 1e15:.4f} fJ supplied, "
                  f"{leakage * 1e15:.6f} fJ leaked, {load_energy * 1e15:.4f} fJ in the load)")
            assert written == pytest.approx(by_hand[(when, edge)], rel=ENERGY_TOLERANCE, abs=0)
    # The fall's two states far enough apart that the two groups swapped would fail
    low, high = sorted(by_hand[(when, "fall")] for when in power)
    assert high - low > 4 * ENERGY_TOLERANCE * low


def test_still_energy_of_an_input_against_its_supply_charge(tmp_path):
    block = _cell("mux2i_2")
    group = _groups(block, "S", "internal_power")["!A0&!A1"]
    slews, _, rise = _values(group, "rise_power")
    _, _, fall = _values(group, "fall_power")
    # The slew at 0.25 ns into the grid's least load
    index = slews.index(0.25)
    slew, load = slews[index] * 1e-9, _table(block, "timing ()", "cell_rise")[1][0] * 1e-12

    # A second deck per edge, each from the operating point before it, while Y stays high
    cell = cells.load("mux2i_2", "extracted")
    window = arcs.window_s(slew, load, arcs.drive_strength(cell))
    cases = [f"meas tran charge integ i(vsupply) from={START:.6e} to={START + window:.6e}",
             f"meas tran lowest min v(y) from={START:.6e} to={START + window:.6e}", "print charge lowest"]
    for edge, table in (("rise", rise), ("fall", fall)):
        values = _one_edge(cell, "S", {"A0": 0, "A1": 0}, slew, load, window, edge, cases, tmp_path)
        # S's edges couple a dip of a few hundredths into Y, no more
        assert values["lowest"] > 0.9 * TT.vdd
        # E = VDD x Q less the leakage after the edge over its window
        delivered = -values["charge"]
        leak = -values["current_after"] * TT.vdd
        by_hand = TT.vdd * delivered - leak * window
        written = table[0][index] * 1e-12
        print(f"mux2i_2 S at !A0&!A1, {slews[index]} ns, S {edge}: {written * 1e15:.4f} fJ written, "
              f"{by_hand * 1e15:.4f} fJ by hand ({delivered * 1e15:.4f} fC delivered, {leak * 1e9:.6f} nW leaking "
              f"over {window * 1e9:.4f} ns, Y no lower than {values['lowest']:.4f} V)")
        assert written == pytest.approx(by_hand, rel=ENERGY_TOLERANCE, abs=0)


# Arcs whose output edge charges the series nodes of a pMOS stack, each with its side state, its group's
# condition and one table
STACKS = [
    ("extracted", "tt", "mux2i_2", "A1", {"A0": 0, "S": 1}, "!A0&S", "rise_transition"),
    ("plain", "tt", "mux2i_2", "A1", {"A0": 0, "S": 1}, "!A0&S", "rise_transition"),
    ("extracted", "tt", "mux2i_2", "A0", {"A1": 0, "S": 0}, "!A1&!S", "rise_transition"),
    ("extracted", "tt", "nor3_1", "A", {"B": 0, "C": 0}, None, "cell_rise"),
    ("plain", "tt", "nor3_1", "A", {"B": 0, "C": 0}, None, "cell_rise"),
    ("extracted", "tt_10y", "o22ai_1", "B1", {"A1": 1, "A2": 0, "B2": 0}, "A1&!A2&!B2", "rise_transition"),
    ("plain", "tt_10y", "o22ai_1", "B1", {"A1": 1, "A2": 0, "B2": 0}, "A1&!A2&!B2", "rise_transition"),
]
# The same kind of arc between grid points
STACKS_BETWEEN = [
    ("extracted", "tt", "mux2i_2", "A1", {"A0": 0, "S": 1}, "!A0&S", "rise_transition"),
    ("extracted", "tt_10y", "mux2i_2", "A1", {"A0": 0, "S": 1}, "!A0&S", "rise_transition"),
    ("extracted", "tt_10y", "mux2i_2", "A0", {"A1": 0, "S": 0}, "!A1&!S", "rise_transition"),
    ("extracted", "tt_10y", "o22ai_1", "B1", {"A1": 1, "A2": 0, "B2": 0}, "A1&!A2&!B2", "rise_transition"),
    ("plain", "tt", "nor3_1", "A", {"B": 0, "C": 0}, None, "cell_rise"),
]


def _label(row):
    view, corner_name, name, pin, _, when, table = row
    return f"{view}-{corner_name}-{name}-{pin}-{when or 'any'}-{table}"


@pytest.mark.parametrize("row", STACKS, ids=_label)
def test_stack_table_point_against_one_edge_from_the_operating_point(row, tmp_path):
    view, corner_name, name, pin, side, when, table = row
    slews, loads, rows, cell, edge, output = _stack_case(view, corner_name, name, pin, when, table)
    # The grid point at 0.025 ns and the second load: 0.85 fF times the drive strength
    index = slews.index(0.025)
    slew, load = slews[index] * 1e-9, loads[1] * 1e-12
    written = rows[index][1] * 1e-9
    conditions = spice.corner_conditions(CORNERS[corner_name])
    found, = _edges(cell, pin, side, edge, output, [(slew, load)], conditions, tmp_path)
    simulated = found["delay" if table.startswith("cell_") else "slew"]
    print(f"{name} {pin} {edge} at {when or 'its one side state'}, {view}, {corner_name}, {slews[index]} ns and "
          f"{loads[1] * 1e3:g} fF: {table} {written * 1e12:.2f} ps written, {simulated * 1e12:.2f} ps from the "
          f"operating point ({100 * (written - simulated) / simulated:+.2f}%)")
    assert _within_the_arcs_bound(written, simulated)


@pytest.mark.parametrize("row", STACKS_BETWEEN, ids=_label)
def test_stack_table_between_points_against_one_edge_from_the_operating_point(row, tmp_path):
    view, corner_name, name, pin, side, when, table = row
    slews, loads, rows, cell, edge, output = _stack_case(view, corner_name, name, pin, when, table)
    # The middle of the second, a middle and the last interval of each axis
    def centres(values):
        return [(values[interval] + values[interval + 1]) / 2
                for interval in (1, (len(values) - 1) // 2, len(values) - 2)]
    points = [(slew, load) for slew in centres(slews) for load in centres(loads)]
    conditions = spice.corner_conditions(CORNERS[corner_name])
    found = _edges(cell, pin, side, edge, output, [(slew * 1e-9, load * 1e-12) for slew, load in points],
                   conditions, tmp_path)
    misses = []
    for (slew, load), simulated in zip(points, found):
        simulated = simulated["delay" if table.startswith("cell_") else "slew"]
        written = grid_study.bilinear(slews, loads, rows, slew, load) * 1e-9
        print(f"{name} {pin} {edge} at {when or 'its one side state'}, {view}, {corner_name}, {slew:g} ns and "
              f"{load * 1e3:g} fF: {table} {written * 1e12:.2f} ps read between points, {simulated * 1e12:.2f} ps "
              f"from the operating point ({100 * (written - simulated) / simulated:+.2f}%)")
        if not _within_the_arcs_bound(written, simulated):
            misses.append((slew, load))
    assert not misses


@pytest.mark.xfail(strict=True, reason="mux2i_2 at A1=0 S=0 still draws 56 nA at the end of Y's fall window, "
                                       "where the state leaks 0.017 nA, so about 6% of that edge's energy comes "
                                       "after its window and is left out of the table")
def test_supply_settles_within_each_edge_window(tmp_path):
    # A0 rises at 0.7 ns into the least load; the current at the end of Y's fall window against the leakage
    cell = cells.load("mux2i_2", "extracted")
    slew, load = 0.7e-9, arcs.grid(cell)[1][0] * 1e-12
    window = arcs.window_s(slew, load, arcs.drive_strength(cell))
    cases = [f"meas tran current_end find i(vsupply) at={START + window - 1e-12:.6e}", "print current_end"]
    values = _one_edge(cell, "A0", {"A1": 0, "S": 0}, slew, load, window, "rise", cases, tmp_path)
    end, leakage = -values["current_end"], -values["current_after"]
    print(f"mux2i_2 A0 at A1=0 S=0: {end * 1e9:.4f} nA at the end of Y's fall window, {leakage * 1e9:.4f} nA "
          f"leakage after it")
    assert end < 2 * leakage
