# Qcrit tables of drivers over states, loads and corners

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import WuqritError, cells, left_out, logic, progress, threshold
from .csvfile import numbered_rows
from .aging import check_sizes
from .corners import CORNERS, corner
from .files import INTERNAL_LOADS_FF, LOADS_FF, RUNS, check_load, check_loads, locked, replace_file, run_folder, write
from .kit import CELLS, VIEWS, cell_name
from .levels import POLARITIES, check_polarity
from .paths import FOLDER, TABLES, model_path
from .pool import run_all
from .spice import corner_conditions
from .states import side_key, side_text, state_text
from .strike import Search, search

SCREEN_LOAD_FF = 5
FIELDS = ("view", "driver", "node", "fanout", "pin", "side", "corner", "polarity", "kind", "state", "load_ff",
          "threshold_v", "qcrit_fc", "low_fc", "high_fc", "transients")
# A row stands for one search, so a merge replaces a kept row only where the new rows hold this key
KEY = ("view", "driver", "node", "fanout", "pin", "side", "corner", "polarity", "kind", "state", "load_ff")
# What a row stands for: a search at the screening load, or a point of the load grid
KINDS = ("screen", "grid")
# The grid of a (view, driver, node, fan-out, pin, corner, polarity) is one worst state at one side state
GRID = ("view", "driver", "node", "fanout", "pin", "corner", "polarity")
# Which struck nodes of each driver a run takes: the output, the internal nodes, or both
NODES = ("all", "output", "internal")
TITLE = "# Qcrit tables, written by `wuqrit library` or `wuqrit tables` (see the Makefile's library target)"
# The model fit's drivers and the fan-out pins, other than inv_1 A, that it needs them into
# nor3_1 C has the threshold nearest each rail of any pin (1.0308 V of margin held high, 0.7692 V held low),
# so its points carry the model's recorded margin over every pin of the library, nor2_1 B and nor3_1 B too.
FIT_DRIVERS = ("inv_1", "inv_4", "nor3_1", "nand4_2")
FIT_FANOUTS = (("nor3_1", "A"), ("nand4_2", "A"), ("nor3_1", "C"))


@dataclass(frozen=True)
class Job:
    driver: cells.Cell
    node: str
    fanout: cells.Cell
    pin: str
    corner: str
    polarities: tuple
    loads_ff: tuple
    folder: str


def searched(rows):
    """The rows that stand for a search that ran: the grid row at the screening load repeats a screened one."""
    return [row for row in rows
            if not (row["kind"] == "grid" and float(row["load_ff"]) == SCREEN_LOAD_FF)]


def worst(outcomes):
    """The outcome with the least Qcrit, the first of them where several are equal."""
    if not outcomes:
        raise WuqritError("no outcome to choose the worst state from")
    return min(outcomes, key=lambda outcome: outcome.qcrit)


def _row(driver, node, fanout, pin, corner_name, kind, outcome):
    item = outcome.search
    return {
        "view": driver.view, "driver": driver.name, "node": node, "fanout": fanout.name, "pin": pin,
        "side": side_text(item.side), "corner": corner_name, "polarity": item.polarity,
        "kind": kind, "state": state_text(item.state), "load_ff": f"{item.load * 1e15:g}",
        "threshold_v": f"{item.threshold:.4f}", "qcrit_fc": f"{outcome.qcrit * 1e15:.4f}",
        "low_fc": f"{outcome.low * 1e15:.4f}", "high_fc": f"{outcome.high * 1e15:.4f}",
        "transients": str(outcome.runs),
    }


def _screens(driver, node, results, polarities, load, conditions, folder, context):
    """A search at the screening load of every state that holds the struck node at each polarity.

    On the output the states are those that hold it. On an internal node they are those that hold the
    node and whose output flips when the node does, each with the threshold of the output's own level.
    """
    screens = []
    if node == driver.output:
        table = logic.truth_table(driver, conditions, folder / "logic")
    else:
        table = logic.node_table(driver, driver.node(node), conditions, folder / "logic")
    for polarity in polarities:
        if node == driver.output:
            states = [(vector, polarity) for vector in logic.holding_states(table, polarity)]
        else:
            states = [(vector, POLARITIES[1 - table[vector][0]]) for vector in logic.sensitised_states(table, polarity)]
        if not states:
            raise WuqritError(f"{driver.short} {context}: no input state holds the struck node {polarity}"
                              + ("" if node == driver.output else " and lets its flip reach the output"))
        for vector, output in states:
            chosen = threshold.for_polarity(results, output)
            screens.append(Search(polarity, tuple(zip(driver.inputs, vector)), load * 1e-15, chosen.threshold,
                                  side_key(chosen.side), None if node == driver.output else output))
    return screens


def characterise(driver, fanout, pin, conditions, folder, polarities=POLARITIES, loads_ff=LOADS_FF,
                 screen_load_ff=SCREEN_LOAD_FF, node=None):
    """Screen every holding state at one load, then run the worst state of each polarity over the loads.

    The struck node is the driver's output, or the internal node of that label. Returns the screening
    outcomes and the grid outcomes, both as lists.
    """
    folder = Path(folder)
    node = node or driver.output
    context = f"{conditions.name}, {driver.view} view"

    # Measure the fan-out pin's threshold in every side state that lets it control the output
    results = threshold.measure_pin(fanout, pin, conditions, folder / "threshold")

    # Screen every state that holds the struck node at each level
    screens = _screens(driver, node, results, polarities, screen_load_ff, conditions, folder, context)
    where = driver.node_suffix(node, " node ")
    progress(f"{driver.short}{where} {context}: screening {len(screens)} state(s) at {screen_load_ff:g} fF")
    screened = search(driver, fanout, pin, screens, conditions, folder / "screen", context, node)

    # Run the worst state of each polarity over the load grid
    grid, reused = [], {}
    for polarity in polarities:
        chosen = worst([outcome for outcome in screened if outcome.search.polarity == polarity])
        for load in loads_ff:
            if load == screen_load_ff:
                reused[(polarity, load)] = chosen
            else:
                grid.append(Search(polarity, chosen.search.state, load * 1e-15, chosen.search.threshold,
                                   chosen.search.side, chosen.search.output))
    progress(f"{driver.short}{where} {context}: {len(grid)} searches over the load grid")
    outcomes = search(driver, fanout, pin, grid, conditions, folder / "grid", context, node) if grid else []
    found = {(outcome.search.polarity, round(outcome.search.load * 1e15, 6)): outcome for outcome in outcomes}
    found.update(reused)
    ordered = [found[(polarity, load)] for polarity in polarities for load in loads_ff]
    return screened, ordered


def _job(job):
    conditions = corner_conditions(corner(job.corner))
    screened, grid = characterise(job.driver, job.fanout, job.pin, conditions, job.folder,
                                  polarities=job.polarities, loads_ff=job.loads_ff, node=job.node)
    rows = [_row(job.driver, job.node, job.fanout, job.pin, job.corner, "screen", outcome) for outcome in screened]
    rows += [_row(job.driver, job.node, job.fanout, job.pin, job.corner, "grid", outcome) for outcome in grid]
    return rows


@dataclass(frozen=True)
class Part:
    """One view's drivers into one fan-out pin, struck on the nodes that nodes names (see NODES)."""
    view: str
    drivers: tuple
    fanout: str
    pin: str
    nodes: str = "all"


def _library():
    # Every struck node of every driver into inv_1 A, and the fit's drivers' outputs into the other
    # fan-out pins, in both views
    parts = [Part(view, tuple(CELLS), "inv_1", "A") for view in VIEWS]
    parts += [Part(view, FIT_DRIVERS, fanout, pin, "output") for view in VIEWS for fanout, pin in FIT_FANOUTS]
    return parts


def struck(driver, nodes):
    """Labels of the struck nodes of a driver that a run takes, refused when it has none of them."""
    if nodes not in NODES:
        raise WuqritError(f"unknown choice of nodes '{nodes}': the choices are {', '.join(NODES)}")
    labels = {"all": list(driver.struck_nodes()), "output": [driver.output],
              "internal": list(driver.internal_nodes())}[nodes]
    if not labels:
        raise WuqritError(f"{driver.short} has no internal node that drives a gate")
    return labels


def _cost(job):
    # Longest jobs first, so that the pool's last jobs are short ones: the searches of a table
    # (every input vector screened, then the grid) times the devices that each transient solves
    searches = 2 ** len(job.driver.inputs) + len(job.polarities) * (len(job.loads_ff) - 1)
    return searches * (len(job.driver.devices) + len(job.fanout.devices))


def grid_loads(driver, node):
    """The load grid of a struck node: LOADS_FF on the output, INTERNAL_LOADS_FF on an internal node."""
    return LOADS_FF if node == driver.output else INTERNAL_LOADS_FF


def characterise_parts(parts, corner_names, jobs=None, polarities=POLARITIES, loads_ff=None, runs=RUNS):
    """Characterise every driver of each part at each corner in one pool of one worker per core.

    The loads are each node's own grid (grid_loads) unless loads_ff names them. Every input is checked
    before the first run. Returns the rows of every part.
    """
    loads_ff = None if loads_ff is None else check_loads(loads_ff)
    polarities = tuple(check_polarity(polarity) for polarity in dict.fromkeys(polarities))
    corner_names = list(dict.fromkeys(corner(name).name for name in corner_names))
    aged = any(corner(name).years > 0 for name in corner_names)

    # Read every netlist before the pool starts, so that no two workers extract one cell
    records = []
    for part in parts:
        drivers = [cells.load(name, part.view) for name in dict.fromkeys(cell_name(name) for name in part.drivers)]
        receiver = cells.load(part.fanout, part.view)
        receiver.check_input(part.pin)
        for record in drivers + [receiver] if aged else []:
            check_sizes(record)
        records += [(driver, node, receiver, part.pin) for driver in drivers for node in struck(driver, part.nodes)]
    if not records:
        raise WuqritError("no driver to characterise")

    folder = run_folder(runs)
    work = [Job(driver, node, receiver, pin, name, polarities, loads_ff or grid_loads(driver, node),
                str(folder / driver.view / (driver.short + driver.node_suffix(node))
                    / f"{receiver.short}_{pin}" / name))
            for driver, node, receiver, pin in records for name in corner_names]
    progress(f"tables: {len(work)} tables, run folders in {folder}")
    return run_jobs(work, jobs)


def run_jobs(work, jobs=None):
    """The rows of every job, in the order of the work, from one pool that takes the longest jobs first."""
    order = sorted(range(len(work)), key=lambda index: -_cost(work[index]))
    results = dict(zip(order, run_all(_job, [work[index] for index in order], jobs)))
    return [row for index in range(len(work)) for row in results[index]]


def build(drivers, corner_names, view, fanout="inv_1", pin="A", into=None, jobs=None,
          polarities=POLARITIES, loads_ff=None, runs=RUNS, nodes="all"):
    """Characterise the struck nodes of each driver at each corner into one fan-out pin, and merge the rows.

    Nothing is written unless every run succeeds.
    """
    if into is not None and Path(into).exists():
        read(into, view)
    left_out.read()
    rows = characterise_parts([Part(view, tuple(drivers), fanout, pin, nodes)], corner_names, jobs=jobs,
                              polarities=polarities, loads_ff=loads_ff, runs=runs)
    if into is not None:
        merge(into, rows)
        progress(f"tables: {len(rows)} rows merged into {into}")
    return rows


def library(corner_names, folder=FOLDER, jobs=None, runs=RUNS):
    """Characterise the whole library in one pool, and merge each view's rows into its table."""
    parts = _library()
    paths = {view: model_path(view, TABLES, folder) for view in dict.fromkeys(part.view for part in parts)}
    for view, path in paths.items():
        if path.exists():
            read(path, view)
    left_out.read()
    rows = characterise_parts(parts, corner_names, jobs=jobs, runs=runs)
    for view, path in paths.items():
        merged = [row for row in rows if row["view"] == view]
        merge(path, merged)
        progress(f"library: {len(merged)} rows merged into {path}")
    return rows


def read(path, view=None):
    """The rows of a Qcrit table, refused with the line of a row of another view (where view is given)
    or of a value that is not what its column holds."""
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no such Qcrit table")
    rows = []
    for number, row in numbered_rows(path, FIELDS):
        where = f"{path}: line {number}"
        if row["view"] not in VIEWS:
            raise WuqritError(f"{where}: view {row['view']} is not one of {', '.join(VIEWS)}")
        if view is not None and row["view"] != view:
            raise WuqritError(f"{where} is a row of the {row['view']} view, in a table that only the {view} view "
                              f"may fill")
        for name, allowed in (("corner", CORNERS), ("polarity", POLARITIES), ("kind", KINDS)):
            if row[name] not in allowed:
                raise WuqritError(f"{where}: {name} {row[name]} is not one of {', '.join(allowed)}")
        try:
            check_load(row["load_ff"])
        except WuqritError as error:
            raise WuqritError(f"{where}: load_ff {error}") from None
        for name in ("threshold_v", "qcrit_fc", "low_fc", "high_fc"):
            try:
                value = float(row[name])
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise WuqritError(f"{where}: {name} is {row[name]}, and a {name.split('_')[0]} is a finite "
                                  f"number above 0")
        if not row["transients"].isdigit():
            raise WuqritError(f"{where}: transients is {row['transients']}, not a count")
        rows.append(row)
    return rows


def _order(row):
    corner_rank = list(CORNERS).index(row["corner"]) if row["corner"] in CORNERS else len(CORNERS)
    return (row["view"], row["driver"], row["node"], row["fanout"], row["pin"], corner_rank, row["polarity"],
            row["kind"], row["state"], float(row["load_ff"]))


def _check_grids(rows, path):
    """Refuse a table in which one grid holds rows of two states or side states."""
    states = {}
    for row in rows:
        if row["kind"] != "grid":
            continue
        group = tuple(row[name] for name in GRID)
        found = states.setdefault(group, (row["state"], row["side"]))
        if found != (row["state"], row["side"]):
            raise WuqritError(
                f"{path}: the {row['polarity']} grid of {row['driver']} node {row['node']} into {row['fanout']} "
                f"pin {row['pin']} "
                f"at {row['corner']} ({row['view']}) would hold state {found[0]} (side {found[1]}) and "
                f"state {row['state']} (side {row['side']}), because the worst state changed; run the whole "
                f"load grid of that corner again")


def merge(path, rows, left=None, title=TITLE):
    """Replace the rows that rows holds again, by KEY, and keep every other row of the file, under title.

    Rows of a left-out model (left, by default models/left_out.csv) are not written. The file is locked
    for the whole merge, and the merged table goes to a temporary file of this process that is then
    renamed over it, so a reader never sees half a table.
    """
    left = left_out.read() if left is None else left
    path = Path(path)
    with locked(path):
        kept = read(path) if path.exists() else []
        replaced = {tuple(row[name] for name in KEY) for row in rows}
        if len(replaced) != len(rows):
            raise WuqritError(f"{path}: the rows to merge hold one search twice")
        merged = [row for row in kept if tuple(row[name] for name in KEY) not in replaced] + list(rows)
        shipped = left_out.shipped(merged, left)
        if len(shipped) != len(merged):
            progress(f"tables: {len(merged) - len(shipped)} rows of left-out models not written to {path} "
                     f"(see {left_out.PATH})")
        merged = sorted(shipped, key=_order)
        _check_grids(merged, path)
        replace_file(path, merged, title, FIELDS)


def print_rows(rows):
    """The measured rows as CSV on standard output, for a run that merges them into no file."""
    write(sys.stdout, sorted(rows, key=_order), TITLE, FIELDS)
