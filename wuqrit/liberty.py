# Liberty of the library's cells, fresh and aged, from the project's own ngspice runs

import contextlib
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import WuqritError, arcs, cells, progress, spice, states
from .aging import check_sizes
from .corners import CORNERS, corner
from .files import RUNS, locked, replace_with, run_folder
from .kit import CELLS, KIT, LIBRARY, cell_name, check_view, kit_root, short_name
from .pool import run_all

FOLDER = Path("liberty")
PREFIX = "wuqrit"
# Side states of one pin and sense whose delays or slews differ anywhere on the grid by more than this
# share of the smaller, and by more than the floor, get a timing group each beside the slowest; energies
# that differ by more than their share get a power group each
TIMING_SHARE = 0.05
TIMING_FLOOR_S = 2e-12
ENERGY_SHARE = 0.05
# Each cell's function, as Liberty writes it, checked against the cell's simulated truth table
FUNCTIONS = {
    "nor3_1": "!(A|B|C)",
    "nand4_2": "!(A&B&C&D)",
    "o22ai_1": "!((A1|A2)&(B1|B2))",
    "mux2i_2": "!((A0&!S)|(A1&S))",
    "xnor2_1": "!(A^B)",
    "inv_1": "!A", "inv_2": "!A", "inv_4": "!A", "inv_8": "!A",
    "nand2_1": "!(A&B)",
    "nor2_1": "!(A|B)",
    "buf_4": "A",
}
# Units of the written numbers: ns, pF, pJ and nW
NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
# Each pin's spread between its side states over the bounds is written beside its groups after this word
SPREAD = "side-state spread"
# A table holds two loads or more, and up to the whole grid's
LOAD_COUNTS = range(2, len(arcs.LOADS_PF) + 1)


def template(loads):
    """The template of a table with this many loads. A cell's tables stop at its own largest load, and
    Yosys's ABC refuses a table whose index has another size than its template's."""
    if loads not in LOAD_COUNTS:
        raise WuqritError(f"no table template has {loads} loads")
    return f"table_{len(arcs.SLEWS_NS)}x{loads}"


# The template of an input pin's energy by input slew
INPUT_TEMPLATE = f"input_{len(arcs.SLEWS_NS)}"


def path(view, corner_name):
    return FOLDER / check_view(view) / f"{PREFIX}_{view}_{corner_name}.lib"


def evaluate(function, levels):
    """The level of a Liberty function (! & | ^ and parentheses) at the given input levels."""
    text = function
    for name in sorted(levels, key=len, reverse=True):
        text = re.sub(rf"\b{name}\b", "True" if levels[name] else "False", text)
    if re.search(r"[A-Za-z_]\w*", text.replace("True", "").replace("False", "")):
        raise WuqritError(f"function {function}: an input of it is not given a level")
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return int(eval(text, {"__builtins__": {}}))


def check_function(cell, table):
    """Refuse a cell whose written function differs from its simulated truth table."""
    function = FUNCTIONS.get(cell.short)
    if function is None:
        raise WuqritError(f"{cell.name}: no function is written for it")
    for vector, level in table.items():
        if evaluate(function, dict(zip(cell.inputs, vector))) != level:
            raise WuqritError(f"{cell.name}: function {function} gives {1 - level} at "
                              f"{states.state_text(zip(cell.inputs, vector))}, "
                              f"where ngspice gives {level}")
    return function


def area(cell_name, kit=KIT):
    """Area in um^2 of a cell's boundary in the kit's LEF."""
    lef = kit_root(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(cell_name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise WuqritError(f"{lef}: no SIZE of {cell_name}")
    return float(match.group(1)) * float(match.group(2))


@dataclass
class Characterised:
    """One cell at one corner: its truth table, each arc's points, the leakage of every input vector and
    the supply energy of every edge that leaves the output still, by its Still."""
    cell: cells.Cell
    table: dict
    points: dict
    leakage: dict
    still: dict


def _arc_job(job):
    record, arc, corner_name, folder, largest = job
    _, loads = arcs.grid(record, largest)
    points = arcs.measure(record, arc, spice.corner_conditions(corner(corner_name)), folder, loads_pf=loads)
    progress(f"liberty: {record.short} {arc.label} ({arc.sense}), {corner_name}, {record.view} view: "
             f"{len(points)} points")
    return points


def _edge_job(job):
    # The largest load of a cell's tables, or the edges of one pin that leave the output still
    kind, record, table, corner_name, folder, pin = job
    conditions = spice.corner_conditions(corner(corner_name))
    if kind == "load":
        largest = arcs.largest_load(record, arcs.arcs(record, table), conditions, folder)
        progress(f"liberty: {record.short}, {corner_name}, {record.view} view: tables stop at {largest:g} pF")
        return largest
    found = arcs.measure_still(record, pin, table, conditions, folder)
    progress(f"liberty: {record.short} pin {pin}, {corner_name}, {record.view} view: {len(found)} side states "
             f"that leave the output still")
    return found


def _leakage_job(job):
    record, corner_name, folder = job
    conditions = spice.corner_conditions(corner(corner_name))
    return arcs.logic_and_leakage(record, conditions, folder)


def characterise(names, corner_names, view, runs=RUNS, jobs=None):
    """Every arc and leakage state of the cells at each corner, keyed by corner then cell name.

    One ngspice process per (cell, arc, corner) loads the models once and runs every point of its grid.
    """
    names = [cell_name(name) for name in names]
    records = {name: cells.load(name, view) for name in names}
    for corner_name in corner_names:
        if corner(corner_name).years > 0:
            for record in records.values():
                check_sizes(record)
    invocation = run_folder(runs)
    folder = {(name, corner_name): invocation / view / short_name(name) / corner_name
              for name in names for corner_name in corner_names}

    # Truth tables and leakage first
    keys = [(name, corner_name) for corner_name in corner_names for name in names]
    solved = dict(zip(keys, run_all(_leakage_job, [(records[name], corner_name, folder[(name, corner_name)])
                                                   for name, corner_name in keys], jobs)))
    for name, corner_name in keys:
        check_function(records[name], solved[(name, corner_name)][0])

    # Then each cell's largest load and the edges that leave its output still
    edges = []
    for name, corner_name in keys:
        table = solved[(name, corner_name)][0]
        edges.append(("load", records[name], table, corner_name, folder[(name, corner_name)], None))
        edges += [("still", records[name], table, corner_name, folder[(name, corner_name)], pin)
                  for pin in dict.fromkeys(found.pin for found in arcs.still(records[name], table))]
    # The largest loads' searches first, since they take longest
    edges.sort(key=lambda job: (job[0] != "load", -len(job[1].devices)))
    measured = run_all(_edge_job, edges, jobs)
    largest, still = {}, {key: {} for key in keys}
    for job, result in zip(edges, measured):
        key = (job[1].name, job[3])
        if job[0] == "load":
            largest[key] = result
        else:
            still[key].update(result)

    # Then every arc that the truth tables sensitise, on grids cut at the largest load
    work = []
    for name, corner_name in keys:
        work += [(records[name], arc, corner_name, folder[(name, corner_name)], largest[(name, corner_name)])
                 for arc in arcs.arcs(records[name], solved[(name, corner_name)][0])]
    progress(f"liberty: {len(work)} arcs of {len(names)} cells at {', '.join(corner_names)}, {view} view, "
             f"run folders in {invocation}")
    # The longest grids first, so that the pool does not wait on them at its end
    order = sorted(range(len(work)), key=lambda index: -arcs.drive_strength(work[index][0])
                   * len(work[index][0].devices))
    measured = run_all(_arc_job, [work[index] for index in order], jobs)
    points = {}
    for index, result in zip(order, measured):
        record, arc, corner_name, _, _ = work[index]
        points.setdefault((record.name, corner_name), {})[arc] = result
    return {corner_name: {name: Characterised(records[name], solved[(name, corner_name)][0],
                                              points[(name, corner_name)], solved[(name, corner_name)][1],
                                              still[(name, corner_name)])
                          for name in names}
            for corner_name in corner_names}


def _vector(cell, arc, pin_level):
    levels = dict(arc.side)
    levels[arc.pin] = pin_level
    return tuple(levels[name] for name in cell.inputs)


@dataclass
class Tables:
    """The tables of one timing group, each a list of rows by slew of values by load, in s and J."""
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list
    fall_power: list


def internal_energy(characterised, arc, point, edge, vdd):
    """Internal energy in J of one output edge: the supply's energy over the edge's window, less the
    leakage of the state after the edge over the window and, where the output rises, the load's C x VDD^2."""
    cell = characterised.cell
    rises_on_pin_rise = arc.sense == "positive_unate"
    pin_level = int(rises_on_pin_rise) if edge == "rise" else int(not rises_on_pin_rise)
    after = characterised.leakage[_vector(cell, arc, pin_level)]
    window = arcs.window_s(point.slew, point.load, arcs.drive_strength(cell))
    energy = point.energy_rise if edge == "rise" else point.energy_fall
    return energy - after * window - (point.load * vdd ** 2 if edge == "rise" else 0.0)


def tables(characterised, chosen, vdd):
    """The tables of a timing group over its arcs: at each point and output edge, the slowest arc's."""
    first = characterised.points[chosen[0]]
    rows = {name: [] for name in Tables.__dataclass_fields__}
    slews = sorted({point.slew for point in first})
    loads = sorted({point.load for point in first})
    by_arc = {arc: {(point.slew, point.load): point for point in characterised.points[arc]} for arc in chosen}
    for slew in slews:
        row = {name: [] for name in rows}
        for load in loads:
            for edge in ("rise", "fall"):
                arc = max(chosen, key=lambda item: getattr(by_arc[item][(slew, load)], f"delay_{edge}"))
                point = by_arc[arc][(slew, load)]
                row[f"cell_{edge}"].append(getattr(point, f"delay_{edge}"))
                row[f"{edge}_transition"].append(getattr(point, f"transition_{edge}"))
                row[f"{edge}_power"].append(internal_energy(characterised, arc, point, edge, vdd))
        for name in rows:
            rows[name].append(row[name])
    return slews, loads, Tables(**rows)


def spread(series, share, floor=0.0):
    """The worst difference between side states over their bound, and its position.

    series holds one list of values per state, all in one order. At each position the difference between
    the largest and the least value is set against the larger of share times the least magnitude and the
    floor; where both are zero, any difference is infinitely over.
    """
    if len(series) < 2 or len({len(values) for values in series}) != 1:
        raise WuqritError(f"a spread needs two or more side states of equal length, not {len(series)}")
    worst, where = 0.0, None
    for position, values in enumerate(zip(*series)):
        difference = max(values) - min(values)
        bound = max(share * min(abs(value) for value in values), floor)
        ratio = difference / bound if bound > 0 else (math.inf if difference > 0 else 0.0)
        if where is None or ratio > worst:
            worst, where = ratio, position
    return worst, where


def _timing_series(characterised, arc):
    return [getattr(point, name) for point in characterised.points[arc]
            for name in ("delay_rise", "delay_fall", "transition_rise", "transition_fall")]


def _energy_series(characterised, arc, vdd):
    return [internal_energy(characterised, arc, point, edge, vdd) for point in characterised.points[arc]
            for edge in ("rise", "fall")]


@dataclass(frozen=True)
class Group:
    """A timing or power group of the output: its pin, sense, condition (None for none) and arcs."""
    pin: str
    sense: str
    when: str
    arcs: tuple


def spreads(characterised, vdd):
    """Each pin's spread between its side states over the bounds, keyed by (pin, kind): 'timing' and
    'energy' over the states of one sense that sensitise it, 'still' over the states whose edges leave the
    output still. A pin with one such state or with both senses has none of that kind."""
    found = {}
    for pin in characterised.cell.inputs:
        mine = [arc for arc in characterised.points if arc.pin == pin]
        if len(mine) > 1 and len({arc.sense for arc in mine}) == 1:
            found[(pin, "timing")], _ = spread([_timing_series(characterised, arc) for arc in mine], TIMING_SHARE,
                                               TIMING_FLOOR_S)
            found[(pin, "energy")], _ = spread([_energy_series(characterised, arc, vdd) for arc in mine],
                                               ENERGY_SHARE)
        quiet = [state for state in characterised.still if state.pin == pin]
        if len(quiet) > 1:
            found[(pin, "still")], _ = spread([_still_series(characterised, state, vdd) for state in quiet],
                                              ENERGY_SHARE)
    return found


def splits(corners):
    """Which groups of one cell get a group per side state, keyed like spreads: where any of the cell's
    corners, each given as (characterised, vdd), spreads past its bound, so that every corner's library
    has the same groups."""
    found = {}
    for characterised, vdd in corners:
        for key, ratio in spreads(characterised, vdd).items():
            found[key] = found.get(key, False) or ratio > 1
    return found


def groups(characterised, split):
    """The timing and power groups of a cell's output, given which pins' groups split (see splits).

    A pin of one sense has one group without a condition, at each point the slowest state's. Where its
    delays or slews split, that group stays and each state gets its own timing group with its condition
    too; where its energies split, each state gets its own power group in place of the one. A pin of both
    senses has a group of each kind per side state.
    """
    timing, power = [], []
    for pin in characterised.cell.inputs:
        mine = [arc for arc in characterised.points if arc.pin == pin]
        if not mine:
            raise WuqritError(f"{characterised.cell.name}: pin {pin} decides the output at no side state")
        own = [Group(pin, arc.sense, states.condition(arc.side), (arc,)) for arc in mine]
        if len({arc.sense for arc in mine}) > 1:
            timing += own
            power += own
            continue
        every = Group(pin, mine[0].sense, None, tuple(mine))
        timing += [every] + (own if split.get((pin, "timing")) else [])
        power += own if split.get((pin, "energy")) else [every]
    return timing, power


def _still_series(characterised, state, vdd):
    return [still_energy(characterised, state, point, edge, vdd) for point in characterised.still[state]
            for edge in ("rise", "fall")]


def still_energy(characterised, found, point, edge, vdd):
    """Internal energy in J of one edge that leaves the output still: the supply's energy over the edge's
    window less the leakage of the state after it over the window."""
    cell = characterised.cell
    levels = dict(found.side)
    levels[found.pin] = int(edge == "rise")
    after = characterised.leakage[tuple(levels[name] for name in cell.inputs)]
    window = arcs.window_s(point.slew, arcs.still_load(cell), arcs.drive_strength(cell))
    energy = point.energy_rise if edge == "rise" else point.energy_fall
    return energy - after * window


def input_groups(characterised, pin, vdd, split):
    """The input pin's power groups for edges that leave the output still, as (when, slews, rise, fall) in
    s and J.

    Where the pin's states split (see splits), each has its own group; otherwise they share one whose
    condition is any of them, at their mean.
    """
    mine = [found for found in characterised.still if found.pin == pin]
    tables = {}
    for found in mine:
        points = characterised.still[found]
        tables[found] = ([point.slew for point in points],
                         [still_energy(characterised, found, point, "rise", vdd) for point in points],
                         [still_energy(characterised, found, point, "fall", vdd) for point in points])
    if len(mine) < 2 or split.get((pin, "still")):
        return [(states.condition(found.side), *tables[found]) for found in mine]
    slews = tables[mine[0]][0]
    if any(tables[found][0] != slews for found in mine):
        raise WuqritError(f"{characterised.cell.name} pin {pin}: the side states have other input slews")
    mean = [[sum(tables[found][kind][index] for found in mine) / len(mine) for index in range(len(slews))]
            for kind in (1, 2)]
    return [("|".join(f"({states.condition(found.side)})" for found in mine), slews, *mean)]


def output_limits(slews, loads, transitions):
    """max_capacitance in F and max_transition in s of an output whose tables stop at their largest load:
    that load, and the slowest slew anywhere in its transition tables, refused past the library's
    max_transition.

    transitions is a list of tables of rows by slew of values by load.
    """
    worst = max(value for table in transitions for row in table for value in row)
    if worst > arcs.MAX_TRANSITION_NS / NS:
        where = next((slews[row], loads[column]) for table in transitions for row, values in enumerate(table)
                     for column, value in enumerate(values) if value == worst)
        raise WuqritError(f"the output slew reaches {worst * NS:.6g} ns at {where[0] * NS:g} ns and "
                          f"{where[1] * PF:g} pF, past the library's max_transition of "
                          f"{arcs.MAX_TRANSITION_NS:g} ns")
    return max(loads), worst


def _numbers(values, scale):
    return ", ".join(f"{value * scale:.6f}" for value in values)


def _table(name, slews, loads, rows, scale, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template(len(loads))}") {{',
             f'{pad}  index_1 ("{_numbers(slews, NS)}");',
             f'{pad}  index_2 ("{_numbers(loads, PF)}");',
             f'{pad}  values ( \\']
    lines += [f'{pad}    "{_numbers(row, scale)}"' + (", \\" if index < len(rows) - 1 else " \\")
              for index, row in enumerate(rows)]
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


SPLIT, ONE = "a group per state", "one group"
NOTE = re.compile(rf"/\* {SPREAD} (\w+) (timing|energy|still): (\S+) of its bound here; ({SPLIT}|{ONE}) \*/")


def _note(pin, kind, ratio, split, indent):
    return f"{' ' * indent}/* {SPREAD} {pin} {kind}: {ratio:.4g} of its bound here; {SPLIT if split else ONE} */"


def spread_notes(text, source="library"):
    """Each cell's spread notes of a written library, by cell name: (pin, kind, ratio, split) each."""
    _, found, _ = cell_groups(text, source)
    notes = {}
    for name, group in found.items():
        notes[name] = []
        for pin, kind, ratio, split in NOTE.findall(group):
            try:
                value = float(ratio)
            except ValueError:
                raise WuqritError(f"{source}: {name} pin {pin}: the {kind} spread '{ratio}' is not a number") from None
            notes[name].append((pin, kind, value, split == SPLIT))
        if group.count(f"/* {SPREAD}") != len(notes[name]):
            raise WuqritError(f"{source}: {name} has a spread note that does not read")
    return notes


def cell_text(characterised, vdd, split=None):
    """One cell's group of the library, its groups split as split says (by default, as this corner's own
    spreads say; see splits)."""
    cell = characterised.cell
    spread_here = spreads(characterised, vdd)
    split = split if split is not None else {key: ratio > 1 for key, ratio in spread_here.items()}
    function = check_function(cell, characterised.table)
    leak = characterised.leakage
    lines = [f'  cell ("{cell.name}") {{', f"    area : {area(cell.name):.4f};",
             f"    cell_leakage_power : {statistics.mean(leak.values()) * NW:.6f};"]
    for vector in sorted(leak):
        when = states.condition(zip(cell.inputs, vector))
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {leak[vector] * NW:.6f};",
                  "    }"]
    lines += ['    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }',
              '    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; physical_connection : device_layer; }',
              '    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; physical_connection : device_layer; }',
              '    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }']

    # Inputs: the charge over the swing at one grid point, the most over the pin's side states
    slew_index, load_index = arcs.CAPACITANCE_POINT
    for pin in cell.inputs:
        charges = {"rise": [], "fall": []}
        for arc, points in characterised.points.items():
            if arc.pin == pin:
                slews = sorted({point.slew for point in points})
                loads = sorted({point.load for point in points})
                point = next(point for point in points if point.slew == slews[slew_index]
                             and point.load == loads[load_index])
                charges["rise"].append(point.charge_rise / vdd)
                charges["fall"].append(point.charge_fall / vdd)
        rise, fall = max(charges["rise"]), max(charges["fall"])
        if not (rise > 0 and fall > 0):
            raise WuqritError(f"{cell.name} pin {pin}: capacitance {rise:.4g} F rising, {fall:.4g} F falling")
        lines += [f'    pin ("{pin}") {{', "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2 * PF:.6f};",
                  f"      rise_capacitance : {rise * PF:.6f};", f"      fall_capacitance : {fall * PF:.6f};",
                  '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";']

        # Edges of the pin that leave the output still
        if (pin, "still") in spread_here:
            lines.append(_note(pin, "still", spread_here[(pin, "still")], split.get((pin, "still")), 6))
        for when, slews, rise_energy, fall_energy in input_groups(characterised, pin, vdd, split):
            lines += ["      internal_power () {", f'        when : "{when}";']
            for name, values in (("rise_power", rise_energy), ("fall_power", fall_energy)):
                lines += [f'        {name} ("{INPUT_TEMPLATE}") {{', f'          index_1 ("{_numbers(slews, NS)}");',
                          f'          values ("{_numbers(values, PJ)}");', "        }"]
            lines.append("      }")
        lines.append("    }")

    # The output: its function, limits, and the timing and power groups of its arcs
    timing_groups, power_groups = groups(characterised, split)
    timing, power, transitions = [], [], []
    for kind, group in [("timing", group) for group in timing_groups] + [("power", group) for group in power_groups]:
        slews, loads, found = tables(characterised, list(group.arcs), vdd)
        head = [f'        related_pin : "{group.pin}";'] + ([f'        when : "{group.when}";']
                                                          if group.when else [])
        if kind == "timing":
            transitions += [found.rise_transition, found.fall_transition]
            timing += ["      timing () {", *head, *([f'        sdf_cond : "{group.when}";'] if group.when else []),
                       f"        timing_sense : {group.sense};", "        timing_type : combinational;"]
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                timing += _table(name, slews, loads, getattr(found, name), NS, 8)
            timing.append("      }")
        else:
            power += ["      internal_power () {", *head]
            for name in ("rise_power", "fall_power"):
                power += _table(name, slews, loads, getattr(found, name), PJ, 8)
            power.append("      }")
    rounded = [[[float(f"{value * NS:.6f}") / NS for value in row] for row in table] for table in transitions]
    try:
        capacitance, transition = output_limits(slews, loads, rounded)
    except WuqritError as error:
        raise WuqritError(f"{cell.name}: {error}") from None
    notes = [_note(pin, kind, ratio, split.get((pin, kind)), 6) for (pin, kind), ratio in spread_here.items()
             if kind != "still"]
    lines += [f'    pin ("{cell.output}") {{', "      direction : output;", f'      function : "{function}";',
              f"      max_capacitance : {capacitance * PF:.6f};", f"      max_transition : {transition * NS:.6f};",
              '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";', *notes, *timing, *power,
              "    }", "  }"]
    return lines


def _templates():
    # One delay and one energy template per count of loads, with the grid's first loads and its last
    lines = []
    for count in LOAD_COUNTS:
        loads = arcs.LOADS_PF[:count - 1] + arcs.LOADS_PF[-1:]
        for kind, variable in (("lu_table_template", "input_net_transition"),
                               ("power_lut_template", "input_transition_time")):
            lines += [f'  {kind} ("{template(count)}") {{', f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{_numbers(arcs.SLEWS_NS, 1)}");', f'    index_2 ("{_numbers(loads, 1)}");',
                      "  }"]
    return lines


def library_text(characterised, view, corner_name, command, split=None):
    """The whole library of one view and corner, each cell's groups split as split says by cell name."""
    spec = CORNERS[corner_name]
    name = f"{PREFIX}_{view}_{corner_name}"
    aged = (f"aged by BTI for {spec.years:g} year{'' if spec.years == 1 else 's'}" if spec.years else "fresh")
    lines = [f"/* {name}: Liberty of the Wuqrit library, {view} view, corner {corner_name} ({aged}).",
             f"   Generated by `{command}` from the project's own ngspice runs; do not edit. */",
             f"library ({name}) {{",
             "  technology (cmos);", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
             "  capacitive_load_unit (1, pf);",
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             f"  slew_lower_threshold_pct_rise : {arcs.SLEW_LOW * 100:g};",
             f"  slew_lower_threshold_pct_fall : {arcs.SLEW_LOW * 100:g};",
             f"  slew_upper_threshold_pct_rise : {arcs.SLEW_HIGH * 100:g};",
             f"  slew_upper_threshold_pct_fall : {arcs.SLEW_HIGH * 100:g};",
             "  slew_derate_from_library : 1;",
             f"  default_max_transition : {arcs.MAX_TRANSITION_NS:g};",
             "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;",
             "  default_cell_leakage_power : 0;",
             "  nom_process : 1;", f"  nom_voltage : {spec.vdd:g};", f"  nom_temperature : {spec.temp:g};",
             f'  default_operating_conditions : "{corner_name}";',
             f'  operating_conditions ("{corner_name}") {{',
             f"    process : 1;", f"    voltage : {spec.vdd:g};", f"    temperature : {spec.temp:g};",
             "    tree_type : balanced_tree;", "  }",
             '  voltage_map ("VPWR", %g);' % spec.vdd, '  voltage_map ("VPB", %g);' % spec.vdd,
             '  voltage_map ("VGND", 0);', '  voltage_map ("VNB", 0);',
             *_templates(),
             f'  power_lut_template ("{INPUT_TEMPLATE}") {{', "    variable_1 : input_transition_time;",
             f'    index_1 ("{_numbers(arcs.SLEWS_NS, 1)}");', "  }"]
    for name in CELLS:
        if name in characterised:
            lines += cell_text(characterised[name], spec.vdd, (split or {}).get(name))
    lines.append("}")
    return "\n".join(lines) + "\n"


CELL_START = re.compile(r'^  cell \("([^"]+)"\) \{$', re.MULTILINE)


def cell_groups(text, source="library"):
    """Each cell's group of a written library, by name, in order, and the text before and after them."""
    starts = list(CELL_START.finditer(text))
    if not starts:
        raise WuqritError(f"{source}: no cell group")
    if not text.endswith("\n}\n") or "*/" not in text[:starts[0].start()]:
        raise WuqritError(f"{source}: the library is cut short or has no header; write every cell again")
    groups = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else text.rindex("\n}")
        groups[match.group(1)] = text[match.start():end].rstrip("\n") + "\n"
    return text[:starts[0].start()], groups, text[text.rindex("\n}") + 1:]


TIMING = re.compile(r'^      timing \(\) \{$(.*?)^      \}$', re.MULTILINE | re.DOTALL)
TABLE = re.compile(r'^\s*(\w+) \("[^"]*"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);\s*\}',
                   re.MULTILINE | re.DOTALL)


def _floats(text, where):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise WuqritError(f"{where}: '{text.strip()}' is not a list of numbers") from None


def timing_tables(text, source="library"):
    """The delay and slew tables of a written library: for each cell, a list of its timing groups, each a
    dict of related_pin, when (or None) and every table by name as (slews, loads, rows), in ns and pF."""
    _, cells_found, _ = cell_groups(text, source)
    found = {}
    for name, group in cells_found.items():
        found[name] = []
        for timing in TIMING.finditer(group):
            body = timing.group(1)
            where = f"{source}: {name} timing group {len(found[name]) + 1}"
            pin = re.search(r'related_pin : "([^"]+)";', body)
            if not pin:
                raise WuqritError(f"{where}: no related_pin")
            condition = re.search(r'\bwhen : "([^"]+)";', body)
            entry = {"related_pin": pin.group(1), "when": condition.group(1) if condition else None}
            for table in TABLE.finditer(body):
                slews = _floats(table.group(2), f"{where} {table.group(1)} index_1")
                loads = _floats(table.group(3), f"{where} {table.group(1)} index_2")
                rows = [_floats(row, f"{where} {table.group(1)} values")
                        for row in re.findall(r'"([^"]*)"', table.group(4))]
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise WuqritError(f"{where} {table.group(1)}: the values are not {len(slews)} rows of "
                                      f"{len(loads)}")
                entry[table.group(1)] = (slews, loads, rows)
            missing = [table for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                       if table not in entry]
            if missing:
                raise WuqritError(f"{where}: no {', '.join(missing)}")
            found[name].append(entry)
        if not found[name]:
            raise WuqritError(f"{source}: {name} has no timing group")
    return found


def sliced(existing, text, names, source, command):
    """The existing library with the named cells' groups taken from text, every other group kept.

    The header stays the existing library's, with a line that names the command that wrote the slice.
    """
    head, new, tail = cell_groups(text, "new library")
    old_head, old, _ = cell_groups(existing, source)
    if _body(head) != _body(old_head):
        raise WuqritError(f"{source}: its header (units, grid or corner) is not the one the slice was "
                          f"characterised with; write every cell")
    line = f"   Cells {', '.join(short_name(name) for name in names)} written again by `{command}`."
    comment_end = old_head.index("*/")
    kept = old_head[:comment_end].rstrip(" \n")
    if line not in kept.splitlines():
        kept += "\n" + line
    head = kept + " " + old_head[comment_end:]
    return head + "".join(new[name] if name in names else old[name] for name in CELLS if name in old or name in new) + tail


def _body(head):
    # The header below its comment
    return head[head.index("*/"):]


def write_libraries(texts, names, command):
    """Write each corner's library (texts, by target file), or with fewer than every cell merge its groups
    into the existing one.

    Every file is locked from the read of the existing libraries to the rename of the new ones, so that
    two slices written at once both stay, and no file is written unless every slice could be made.
    """
    with contextlib.ExitStack() as stack:
        for target in sorted(Path(target) for target in texts):
            stack.enter_context(locked(target))
        merged = {}
        for target, text in texts.items():
            target = Path(target)
            if set(names) != set(CELLS) and target.exists():
                text = sliced(target.read_text(), text, names, target, command)
            merged[target] = text
        for target, text in merged.items():
            replace_with(target, lambda handle, text=text: handle.write(text))


def other_ages(view, corner_names, folder=FOLDER):
    """The spread notes of each library of the view whose age is not among corner_names, by its path."""
    found = {}
    for corner_name in CORNERS:
        other = Path(folder) / view / path(view, corner_name).name
        if corner_name not in corner_names and other.exists():
            found[other] = spread_notes(other.read_text(), str(other))
    return found


def with_other_ages(split, view, corner_names, folder=FOLDER):
    """The splits of the cells written at corner_names (see splits), with those that the view's libraries of
    its other ages carry, so that every age keeps the same groups.

    A group that splits there splits here too. One that splits here and not there is refused, since that
    age would have to be characterised again.
    """
    merged = {name: dict(found) for name, found in split.items()}
    for other, notes in other_ages(view, corner_names, folder).items():
        for name in merged:
            there = {(pin, kind): split_there for pin, kind, _, split_there in notes.get(name, [])}
            for key, split_here in merged[name].items():
                if split_here and there.get(key) is False:
                    raise WuqritError(f"{other}: {short_name(name)} pin {key[0]} has one {key[1]} group there but "
                                      f"splits at {', '.join(corner_names)}; write every corner of it together")
            merged[name].update({key: True for key, split_there in there.items() if split_there})
    return merged


def build(view, corner_names, names=CELLS, runs=RUNS, jobs=None, folder=FOLDER, command="wuqrit liberty"):
    """Characterise the cells at each corner and write one library per corner, only once all are measured.

    With fewer than every cell, the written cells' groups replace theirs in each existing library (a
    slice), and every other group is kept; where no library exists, one of those cells alone is written.
    """
    names = [cell_name(name) for name in names]
    targets = {corner_name: Path(folder) / view / path(view, corner_name).name for corner_name in corner_names}

    # Read each library that a slice goes into before any run
    if set(names) != set(CELLS):
        for target in targets.values():
            if target.exists():
                cell_groups(target.read_text(), target)

    # Read the spread notes of every age not written here before any run
    other_ages(view, corner_names, folder)

    found = characterise(names, list(corner_names), view, runs, jobs)
    # One set of groups per cell over every corner written together, and the ages not written here
    split = {name: splits([(found[corner_name][name], CORNERS[corner_name].vdd) for corner_name in corner_names])
             for name in names}
    split = with_other_ages(split, view, corner_names, folder)
    write_libraries({target: library_text(found[corner_name], view, corner_name, command, split)
                     for corner_name, target in targets.items()}, names, command)
    for target in targets.values():
        progress(f"liberty: {target}")
    return list(targets.values())
