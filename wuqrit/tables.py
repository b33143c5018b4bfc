# Qcrit tables of drivers over states, loads and corners

import csv
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import WuqritError, logic, threshold
from .corners import CORNERS, corner
from .kit import cell_name, kit_spice, ports, short_name, subckt_text
from .netlists import netlist
from .spice import header
from .strike import Search, search, state_text

LOADS_FF = (0, 2, 5, 10, 20, 50, 100)
SCREEN_LOAD_FF = 5
POLARITIES = ("high", "low")
LEVEL = {"high": 1, "low": 0}
FIELDS = ("view", "driver", "fanout", "pin", "side", "corner", "polarity", "kind", "state", "load_ff",
          "threshold_v", "qcrit_fc", "low_fc", "high_fc", "transients")
KEY = ("view", "driver", "fanout", "pin", "corner")
TITLE = "# Qcrit tables, written by `wuqrit tables` (see the Makefile's tables target)"


def worst(outcomes):
    """The outcome with the least Qcrit, the first of them where several are equal."""
    if not outcomes:
        raise WuqritError("no outcome to choose the worst state from")
    return min(outcomes, key=lambda outcome: outcome.qcrit)


def _state(pins, vector):
    return tuple(zip(pins, vector))


def _row(view, driver, fanout, pin, corner_name, kind, outcome):
    item = outcome.search
    return {
        "view": view, "driver": driver, "fanout": fanout, "pin": pin,
        "side": state_text(item.side) or "-", "corner": corner_name, "polarity": item.polarity,
        "kind": kind, "state": state_text(item.state), "load_ff": f"{item.load * 1e15:g}",
        "threshold_v": f"{item.threshold:.4f}", "qcrit_fc": f"{outcome.qcrit * 1e15:.4f}",
        "low_fc": f"{outcome.low * 1e15:.4f}", "high_fc": f"{outcome.high * 1e15:.4f}",
        "transients": str(outcome.runs),
    }


def characterise(driver, fanout, pin, header_text, driver_netlist, fanout_netlist, vdd, folder, context,
                 polarities=POLARITIES, loads_ff=LOADS_FF, screen_load_ff=SCREEN_LOAD_FF):
    """Screen every holding state at one load, then run the worst state of each polarity over the loads.

    Returns the screening outcomes and the grid outcomes, both as lists.
    """
    folder = Path(folder)
    pins, table = logic.truth_table(driver, header_text, driver_netlist, vdd, folder / "logic")
    driver_ports = ports(subckt_text(driver, driver_netlist))
    fanout_ports = ports(subckt_text(fanout, fanout_netlist))

    # Measure the fan-out pin's threshold in every side state that lets it control the output
    others = [port for port in logic.input_pins(fanout_ports) if port != pin]
    if others:
        fanout_truth = logic.truth_table(fanout, header_text, fanout_netlist, vdd, folder / "fanout_logic")
        sides = threshold.side_states(fanout, pin, truth=fanout_truth)
    else:
        sides = [{}]
    results = threshold.measure(fanout, pin, sides, header_text, fanout_netlist, vdd, folder / "threshold")
    includes = [driver_netlist, fanout_netlist]

    # Screen every state that holds the output at each level
    screens = []
    for polarity in polarities:
        chosen = threshold.for_polarity(results, polarity)
        side = tuple(sorted(chosen.side.items()))
        states = logic.holding_states(table, LEVEL[polarity])
        if not states:
            raise WuqritError(f"{short_name(driver)} {context}: no input state holds the output {polarity}")
        screens += [Search(polarity, _state(pins, vector), screen_load_ff * 1e-15, chosen.threshold, side)
                    for vector in states]
    print(f"{short_name(driver)} {context}: screening {len(screens)} state(s) at {screen_load_ff:g} fF", flush=True)
    screened = search(driver, driver_ports, fanout, fanout_ports, pin, screens, header_text, includes, vdd,
                      folder / "screen", context)

    # Run the worst state of each polarity over the load grid
    grid, reused = [], {}
    for polarity in polarities:
        chosen = worst([outcome for outcome in screened if outcome.search.polarity == polarity])
        for load in loads_ff:
            if load == screen_load_ff:
                reused[(polarity, load)] = chosen
            else:
                grid.append(Search(polarity, chosen.search.state, load * 1e-15, chosen.search.threshold,
                                   chosen.search.side))
    print(f"{short_name(driver)} {context}: {len(grid)} searches over the load grid", flush=True)
    outcomes = search(driver, driver_ports, fanout, fanout_ports, pin, grid, header_text, includes, vdd,
                      folder / "grid", context) if grid else []
    found = {(outcome.search.polarity, round(outcome.search.load * 1e15, 6)): outcome for outcome in outcomes}
    found.update(reused)
    ordered = [found[(polarity, load)] for polarity in polarities for load in loads_ff]
    return screened, ordered


def _job(job):
    corner_info = corner(job["corner"])
    context = f"{job['corner']} {job['view']}"
    screened, grid = characterise(
        job["driver"], job["fanout"], job["pin"], header(corner_info), Path(job["driver_netlist"]),
        Path(job["fanout_netlist"]), corner_info.vdd, job["folder"], context,
        polarities=job["polarities"], loads_ff=job["loads_ff"])
    rows = [_row(job["view"], job["driver"], job["fanout"], job["pin"], job["corner"], "screen", outcome)
            for outcome in screened]
    rows += [_row(job["view"], job["driver"], job["fanout"], job["pin"], job["corner"], "grid", outcome)
             for outcome in grid]
    return rows


def build(drivers, corner_names, view, fanout="inv_1", pin="A", into=None, jobs=None,
          polarities=POLARITIES, loads_ff=LOADS_FF, runs=Path("build/runs")):
    """Characterise each driver at each corner in a pool of one worker per core, and merge the rows into a file."""
    drivers = [cell_name(driver) for driver in drivers]
    fanout = cell_name(fanout)
    for name in corner_names:
        corner(name)

    # Write every netlist before the pool starts, so that no two workers extract one cell
    paths = {cell: netlist(cell, view) for cell in drivers + [fanout]}
    work = [{
        "view": view, "driver": driver, "fanout": fanout, "pin": pin, "corner": name,
        "driver_netlist": str(paths[driver]), "fanout_netlist": str(paths[fanout]),
        "polarities": tuple(polarities), "loads_ff": tuple(loads_ff),
        "folder": str(runs / view / short_name(driver) / f"{short_name(fanout)}_{pin}" / name),
    } for driver in drivers for name in corner_names]

    workers = min(len(work), jobs or os.cpu_count() or 1)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        rows = [row for part in pool.map(_job, work) for row in part]
    if into:
        merge(into, rows)
    return rows


def read(path):
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no such Qcrit table")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise WuqritError(f"{path}: the columns are not {', '.join(FIELDS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value in (None, "") for value in row.values()):
            raise WuqritError(f"{path}: line {number} is incomplete")
        rows.append(row)
    return rows


def _order(row):
    corner_rank = list(CORNERS).index(row["corner"]) if row["corner"] in CORNERS else len(CORNERS)
    return (row["view"], row["driver"], row["fanout"], row["pin"], corner_rank, row["polarity"],
            row["kind"], row["state"], float(row["load_ff"]))


def merge(path, rows):
    """Replace the rows of each (view, driver, fan-out, pin, corner) that rows holds, and keep the rest."""
    path = Path(path)
    kept = read(path) if path.exists() else []
    replaced = {tuple(row[name] for name in KEY) for row in rows}
    kept = [row for row in kept if tuple(row[name] for name in KEY) not in replaced]
    merged = sorted(kept + list(rows), key=_order)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        handle.write(TITLE + "\n")
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(merged)
    temporary.replace(path)
