# Per-net critical charge of a routed design

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import WuqritError, cells, left_out, progress
from .. import model as qmodel
from .. import tables
from ..aging import check_sizes
from ..corners import CORNERS, FRESH
from ..csvfile import numbered_rows
from ..drivers import FIELDS as DRIVER_FIELDS
from ..files import check_loads, run_folder
from ..interpolate import in_load
from ..kit import OUTPUTS, REFERENCE, cell_name, short_name
from ..left_out import read as read_left_out
from ..liberty import FUNCTIONS
from ..liberty import evaluate as function_level
from ..levels import POLARITIES
from ..paths import DRIVERS, HOME, MODEL, PINS, TABLES, THRESHOLDS, model_path
from ..pins import read as read_pins
from ..pins import read_thresholds
from .loads import AGES

VIEW = "extracted"
REPORTS = HOME / "reports"
# A port is received by the library's reference pin, inv_1 A, whose pin adds to the port's set_load
RECEIVER = (REFERENCE, "A", "-")
# Where a value comes from
MODEL_SOURCE, DIRECT, TABLE, LEFT_OUT, NONE = "model", "direct", "table", "left out", "none"
FIELDS = ["rank", "node", "kind", "driver", "driver_cell", "polarity", "state", "area_um2", "fanout_pin",
          "fanout_cell", "side", "threshold_v", "load_ff"] + [f"qcrit_{age}_fc" for age in AGES] + [
          "change_10y_pct", "share_pct", "share_rank", "source", "note"]


@dataclass
class Fanout:
    """One receiver of a net: an instance pin, or an output port received by inv_1 A."""
    name: str
    cell: str
    pin: str


@dataclass
class Value:
    """A struck node's Qcrit at one age and polarity, with the receiver that decided it, its source and the
    driver's state that the value was computed in."""
    qcrit_fc: float
    source: str
    fanout: Fanout = None
    side: str = ""
    threshold_v: float = None
    load_ff: float = None
    note: str = ""
    state: str = ""


@dataclass
class Node:
    """One struck node of a design: a net driven by a cell's output, or an instance's internal node."""
    name: str
    kind: str
    driver: str
    cell: str
    label: str
    values: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


@dataclass(frozen=True)
class Data:
    """What the report reads of the characterisation, once for a whole design."""
    model: object
    pins: dict
    thresholds: dict
    drivers: dict
    tables: list
    left_out: dict


def read_drivers(path):
    """The critical area of every holding state of each struck node, keyed by (cell, node, polarity) and then
    by state."""
    if not Path(path).exists():
        raise WuqritError(f"{path}: no drivers file; run `wuqrit drivers`")
    found = {}
    for number, row in numbered_rows(path, DRIVER_FIELDS):
        try:
            area = float(row["area_um2"])
        except ValueError:
            raise WuqritError(f"{path}: line {number}: area '{row['area_um2']}' is not a number") from None
        found.setdefault((row["driver"], row["node"], row["polarity"]), {})[row["state"]] = area
    if not found:
        raise WuqritError(f"{path}: no holding state")
    return found


def critical_area(data, node, polarity):
    """The critical area of a node held at one polarity, in the state that its value was computed in, the
    fresh age's where it has one: the worst sensitising state, whose area equation (12) pairs with its Qcrit."""
    named = [node.values[polarity, age].state for age in AGES
             if (polarity, age) in node.values and node.values[polarity, age].state]
    if not named:
        raise WuqritError(f"node {node.name} held {polarity}: no age names the state of its value, so it has no "
                          f"critical area")
    areas = data.drivers.get((node.cell, node.label, polarity), {})
    if named[0] not in areas:
        raise WuqritError(f"{short_name(node.cell)} node {node.label} held {polarity}: the drivers file has no "
                          f"state {named[0]}")
    return areas[named[0]]


def read_data(view=VIEW):
    model = qmodel.load(model_path(view, MODEL))
    return Data(model, read_pins(model_path(view, PINS)), read_thresholds(model_path(view, THRESHOLDS)),
                read_drivers(model_path(view, DRIVERS)), tables.read(model_path(view, TABLES), view),
                read_left_out())


def receivers(row):
    """The fan-out of a net: each instance pin, and each output port as inv_1 A."""
    found = []
    for name, cell in zip(row["fanout"].split(), row["fanout_cells"].split()):
        found.append(Fanout(name, cell, name.rsplit("/", 1)[1]))
    for port in row["ports"].split():
        if port != row["net"] or row["driver"]:
            found.append(Fanout(port, RECEIVER[0], RECEIVER[1]))
    return found


def worst_side(data, receiver, polarity, age):
    """The side state of a receiver that a strike must overcome: the highest threshold for a node held high,
    the lowest for one held low; returns (side, threshold in V)."""
    sides = [(side, value) for (cell, pin, side, corner), (value, _) in data.thresholds.items()
             if cell == receiver.cell and pin == receiver.pin and corner == age]
    if not sides:
        raise WuqritError(f"no threshold of {short_name(receiver.cell)} pin {receiver.pin} at {age}")
    # The first of equal thresholds, in the file's order, as the tables' own choice takes it
    pick = max if polarity == "high" else min
    return pick(sides, key=lambda item: item[1])


def pin_capacitance(data, receiver, side, polarity):
    """What a receiver's pin adds to the net, held at a polarity: its pins.csv value, inv_1 A's at a port."""
    key = (receiver.cell, receiver.pin, side, polarity)
    if key not in data.pins:
        raise WuqritError(f"no capacitance of {short_name(receiver.cell)} pin {receiver.pin} at side {side}, "
                          f"{polarity}")
    return data.pins[key]


def external_load(data, row, polarity, age):
    """The net's load as the model was fitted with it: the SPEF's wire, each pin's held capacitance at its
    worst side state, and each port's set_load and inv_1 A; with each receiver's side state and threshold."""
    found = []
    load = row["wire_ff"] + row["port_ff"]
    for receiver in receivers(row):
        side, value = worst_side(data, receiver, polarity, age)
        capacitance = pin_capacitance(data, receiver, side, polarity)
        load += capacitance
        found.append((receiver, side, value, capacitance))
    return load, found


def least(values):
    """The least Qcrit of a list of Values, the first on a tie."""
    if not values:
        raise WuqritError("no value to choose the least from")
    return min(values, key=lambda value: value.qcrit_fc)


def _outside(refusal):
    """A model's refusal in short: which input lies outside which range."""
    match = re.search(r": (\w+ \S+ \S+) lies outside the \w+ model's range of (.+?)(?:, over|$)", str(refusal))
    return f"{match.group(1)} outside the model's {match.group(2)}" if match else str(refusal)


def direct_key(driver, node, receiver, age, polarity, load_ff):
    """The key of a direct search, its load to the 0.001 fF that the table's row keeps."""
    return (cell_name(driver), node, receiver.cell, receiver.pin, age, polarity, round(load_ff, 3))


def states_of(rows):
    """The state that each direct search of a table's rows ran in, keyed as direct_key keys it without the load."""
    return {(row["driver"], row["node"], row["fanout"], row["pin"], row["corner"], row["polarity"]): row["state"]
            for row in rows if row["kind"] == "grid"}


def direct_states(path, view=VIEW):
    """The state that each direct search of a design ran in; none when the file is absent."""
    if not Path(path).exists():
        return {}
    return states_of(tables.read(path, view))


def grid_rows(data, cell, label, polarity, age):
    """The grid rows of a node's table into inv_1 A at one polarity and age, by load."""
    found = [row for row in data.tables if row["kind"] == "grid" and row["driver"] == cell and row["node"] == label
             and row["corner"] == age and row["polarity"] == polarity and row["fanout"] == REFERENCE
             and row["pin"] == "A"]
    return sorted(found, key=lambda row: float(row["load_ff"]))


def table_state(data, cell, label, polarity, age):
    """The state that a node's table into inv_1 A was searched in at one polarity and age."""
    grid = grid_rows(data, cell, label, polarity, age)
    if not grid:
        raise WuqritError(f"no table of {short_name(cell)} node {label} held {polarity} at {age}")
    return grid[0]["state"]


def output_values(data, node, row, polarity, age, direct, wanted, states=None):
    """The net's Qcrit at one polarity and age: the least over its receivers, by the model where its inputs
    lie in the model's range and from a direct search where they do not.

    Each value names the state it stands for: the output table's, which the model was fitted on, or the
    direct search's own from states (direct_states).
    """
    load, found = external_load(data, row, polarity, age)
    values = []
    for receiver, side, threshold_v, capacitance in found:
        try:
            qcrit = qmodel.qcrit(data.model, node.cell, polarity, load, threshold_v, CORNERS[age].years)
            values.append(Value(qcrit, MODEL_SOURCE, receiver, side, threshold_v, load,
                                state=table_state(data, node.cell, node.label, polarity, age)))
        except WuqritError as refusal:
            # The deck holds the receiver itself, so its own capacitance leaves the external capacitor
            key = direct_key(node.cell, node.label, receiver, age, polarity, load - capacitance)
            if key not in direct:
                wanted.setdefault(key, str(refusal))
                continue
            if key[:-1] not in (states or {}):
                raise WuqritError(f"no state of the direct search of {short_name(node.cell)} into "
                                  f"{short_name(receiver.cell)} pin {receiver.pin} held {polarity} at {age}")
            values.append(Value(direct[key], DIRECT, receiver, side, threshold_v, load, _outside(refusal),
                                states[key[:-1]]))
    return least(values) if len(values) == len(found) else None


def output_level(cell, state):
    """The level of a cell's output, high or low, in an input state given as text ('A=0 B=1')."""
    levels = {pin: int(level) for pin, level in (item.split("=") for item in state.split())}
    return "high" if function_level(FUNCTIONS[short_name(cell)], levels) else "low"


def internal_values(data, node, output_row, polarity, age):
    """An internal node's Qcrit from its table at the instance's output load, or a left-out Value where the
    table is left out."""
    grid = grid_rows(data, node.cell, node.label, polarity, age)
    if not grid:
        if (VIEW, node.cell, node.label, polarity, age) in data.left_out:
            return Value(None, LEFT_OUT)
        raise WuqritError(f"no table of {short_name(node.cell)} node {node.label} held {polarity} at {age}")

    # The output's receivers are held at the output's own level in the node's worst state
    level = output_level(node.cell, grid[0]["state"])
    output_load, _ = external_load(data, output_row, level, age)
    # The table's load is the capacitor beside inv_1 A, whose own pin adds its held capacitance
    load = output_load - data.pins[(REFERENCE, "A", "-", level)]
    qcrit = in_load([float(row["load_ff"]) for row in grid], [float(row["qcrit_fc"]) for row in grid], max(load, 0.0),
                    f"{short_name(node.cell)} node {node.label} held {polarity} at {age}")
    return Value(qcrit, TABLE, None, grid[0]["side"], float(grid[0]["threshold_v"]), output_load,
                 state=grid[0]["state"])


def nodes_of(loads):
    """Every net of the design, and each internal node of its instances, from the loads at the fresh age."""
    fresh = {row["net"]: row for row in loads if row["age"] == FRESH}
    found = []
    for net, row in sorted(fresh.items()):
        if row["driver"]:
            instance = row["driver"].rsplit("/", 1)[0]
            found.append(Node(net, "net", instance, row["driver_cell"], row["driver"].rsplit("/", 1)[1]))
        else:
            found.append(Node(net, "input", "", "", ""))
    return found


def evaluate(data, loads, direct, states=None):
    """Every struck node's values at every polarity and age, and the direct searches still wanted.

    states holds the state of each direct search in direct (direct_states).
    """
    rows = {(row["age"], row["net"]): row for row in loads}
    nodes = nodes_of(loads)
    wanted = {}
    internal = []
    for node in nodes:
        if node.kind == "input":
            node.notes.append("primary input: driven from outside the design")
            continue
        if node.label not in OUTPUTS:
            raise WuqritError(f"net {node.name} is driven by {node.driver}/{node.label}, not a cell output")

        # The output's own rows
        for polarity in POLARITIES:
            for age in AGES:
                value = output_values(data, node, rows[age, node.name], polarity, age, direct, wanted, states)
                if value is not None:
                    node.values[polarity, age] = value

        # Internal nodes of the driving instance
        for label in sorted({label for cell, label, _ in data.drivers if cell == node.cell and label not in OUTPUTS}):
            inner = Node(f"{node.driver}:{label}", "internal", node.driver, node.cell, label)
            for inner_polarity in POLARITIES:
                for age in AGES:
                    inner.values[inner_polarity, age] = internal_values(data, inner, rows[age, node.name],
                                                                        inner_polarity, age)
            internal.append(inner)
    return nodes + internal, wanted


def direct_path(design):
    return design.reports / "direct_searches.csv"


def _direct_rows(path, view):
    """The rows of a design's direct searches, each as (line, row); none when the file is absent."""
    if not Path(path).exists():
        return []
    numbers = [number for number, _ in numbered_rows(path, tables.FIELDS)]
    return list(zip(numbers, tables.read(path, view)))


def _direct_values(path, found):
    """The Qcrit of each searched point of (line, row) pairs, checked as read_direct states."""
    values, lines = {}, {}
    for number, row in found:
        if row["kind"] != "grid":
            continue
        where = f"line {number}" if number else "a new search"
        qcrit, low, high = (float(row[name]) for name in ("qcrit_fc", "low_fc", "high_fc"))
        if not low <= qcrit <= high:
            raise WuqritError(f"{path}: {where}: qcrit_fc {row['qcrit_fc']} fC lies outside its own bracket, "
                              f"{row['low_fc']} to {row['high_fc']} fC")
        key = (row["driver"], row["node"], row["fanout"], row["pin"], row["corner"], row["polarity"],
               round(float(row["load_ff"]), 3))
        if key in values and values[key] != qcrit:
            first = f"line {lines[key]}" if lines[key] else "a new search"
            raise WuqritError(f"{path}: {first} and {where} search one point ({short_name(key[0])} {key[1]} into "
                              f"{short_name(key[2])} {key[3]} at {key[4]}, held {key[5]}, {key[6]:g} fF) and give "
                              f"{values[key]:.4f} and {qcrit:.4f} fC")
        values[key], lines[key] = qcrit, number
    return values


def read_direct(path, view=VIEW):
    """The direct searches done for a design, keyed as direct_key keys them; none when the file is absent.

    A row whose qcrit_fc lies outside its own low_fc to high_fc is refused with its line, and so are two
    rows of one point that give two values, with both lines. Two rows of one point that give exactly one
    value are taken as one.
    """
    return _direct_values(path, _direct_rows(path, view))


def merge_direct(path, added, view=VIEW):
    """The direct searches of read_direct with the rows of new searches in place of the file's rows of the
    same search, and the merged table's rows in the table's order, which nothing has written yet.

    As tables.merge does, rows of a left-out model are dropped and a grid of two states is refused.
    """
    replaced = {tuple(row[name] for name in tables.KEY) for row in added}
    if len(replaced) != len(added):
        raise WuqritError(f"{path}: the rows to merge hold one search twice")
    found = [(number, row) for number, row in _direct_rows(path, view)
             if tuple(row[name] for name in tables.KEY) not in replaced] + [(None, row) for row in added]
    left = left_out.read()
    found = sorted(((number, row) for number, row in found if left_out.key(row) not in left),
                   key=lambda item: tables._order(item[1]))
    rows = [row for _, row in found]
    tables._check_grids(rows, path)
    return _direct_values(path, found), rows


def direct_title(design):
    return (f"# Direct Qcrit searches of {design.name}'s points outside the model's range, written by "
            f"`wuqrit nets {design.argument}`")


def search_direct(design, wanted, jobs=None, runs=None):
    """Search every wanted point directly on the project's netlists, one table job for each driver,
    receiver, age and polarity with its own loads, and return the searches' rows, which merge_direct adds
    to the design's direct searches."""
    groups = {}
    for driver, node, cell, pin, age, polarity, load in wanted:
        groups.setdefault((driver, node, cell, pin, age, polarity), set()).add(load)

    # Read every netlist before the pool starts
    records = {}
    for driver, node, cell, pin, age, polarity in groups:
        for name in (driver, cell):
            if name not in records:
                records[name] = cells.load(name, VIEW)
                check_sizes(records[name])
    folder = run_folder(runs or design.build / "direct")
    work = [tables.Job(records[driver], node, records[cell], pin, age, (polarity,), check_loads(sorted(loads)),
                       str(folder / f"{short_name(driver)}_{short_name(cell)}_{pin}" / age / polarity))
            for (driver, node, cell, pin, age, polarity), loads in sorted(groups.items())]
    progress(f"nets: {len(wanted)} direct searches in {len(work)} jobs, run folders in {folder}")
    return tables.run_jobs(work, jobs)
