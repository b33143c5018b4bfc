# Qcrit bench: the model against direct strikes on signoff's netlist

import os
import re
import sys
from pathlib import Path

from . import WuqritError, cells, left_out
from .aging import check_sizes
from .corners import CORNERS
from .interpolate import in_load
from .kit import cell_name, short_name
from .levels import POLARITIES
from .pool import run_all
from .spice import Conditions
from .tables import characterise, read, struck

# Loads between grid points, one in the last interval of each node's grid (tables.grid_loads)
HELD_OUT_LOADS_FF = (1, 7, 35, 75)
INTERNAL_HELD_OUT_LOADS_FF = (1, 7, 35, 75, 95)
LEAST_DIRECT_FC = 6.0
AGING_PARAMETER = re.compile(r"^(\.param[ \t]+sw_vth0_sky130_fd_pr__\w+_mc[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def fresh_header(text, source="header"):
    """The same header with every aging parameter set back to zero."""
    text, count = AGING_PARAMETER.subn(lambda match: match.group(1) + "0", text)
    if count != 2:
        raise WuqritError(f"{source}: expected the two aging parameters, found {count}")
    return text


def model_table(rows, view, driver, node, fanout, pin, corner_name, source="table", polarities=POLARITIES):
    """Grid loads and Qcrit of each polarity of one struck node, in fF and fC."""
    table = {}
    for polarity in polarities:
        points = sorted((float(row["load_ff"]), float(row["qcrit_fc"])) for row in rows
                        if row["kind"] == "grid" and row["view"] == view and row["driver"] == driver
                        and row["node"] == node and row["fanout"] == fanout and row["pin"] == pin
                        and row["corner"] == corner_name and row["polarity"] == polarity)
        if len(points) < 2:
            raise WuqritError(f"{source}: no {polarity} grid of {short_name(driver)} node {node} into "
                              f"{short_name(fanout)} pin {pin} at {corner_name} in the {view} view")
        table[polarity] = ([load for load, _ in points], [value for _, value in points])
    return table


def point_text(key):
    """A point (..., polarity, load) as its words and its load in fF."""
    return " ".join([*key[:-1], f"{key[-1]:g} fF"])


def check_floor(direct_fc, where):
    """Refuse a direct Qcrit under the floor, where the absolute arm of the bound would bind."""
    for key, value in direct_fc.items():
        if value < LEAST_DIRECT_FC:
            raise WuqritError(f"{where}: direct Qcrit {value:.3f} fC at {point_text(key)} lies under "
                              f"{LEAST_DIRECT_FC:g} fC, where the bound's 0.3 fC arm would bind")


def error_figures(model_fc, direct_fc):
    """Worst relative and absolute error of the model over the points."""
    if set(model_fc) != set(direct_fc) or not model_fc:
        raise WuqritError("model and direct values cover different points")
    relative = max(100 * abs(model_fc[key] - direct_fc[key]) / direct_fc[key] for key in direct_fc)
    absolute = max(abs(model_fc[key] - direct_fc[key]) for key in direct_fc)
    return relative, absolute


def aging_figure(model_fc, model_fresh_fc, direct_fc, direct_fresh_fc):
    """Worst error of the model's shift from t = 0 against the direct shift, in percent of the direct shift."""
    worst = 0.0
    for key in direct_fc:
        direct_shift = direct_fc[key] - direct_fresh_fc[key]
        model_shift = model_fc[key] - model_fresh_fc[key]
        if direct_shift == 0:
            raise WuqritError(f"the direct shift at {point_text(key)} is zero, so no relative error exists")
        worst = max(worst, 100 * abs(model_shift - direct_shift) / abs(direct_shift))
    return worst


def held_out_loads(driver, node):
    """The held-out loads of a struck node: HELD_OUT_LOADS_FF on the output, the internal ones otherwise."""
    return HELD_OUT_LOADS_FF if node == driver.output else INTERNAL_HELD_OUT_LOADS_FF


def _direct(arguments):
    driver, node, fanout, pin, conditions, folder = arguments
    loads = held_out_loads(driver, node)
    _, grid = characterise(driver, fanout, pin, conditions, folder, loads_ff=loads, screen_load_ff=loads[0],
                           node=node)
    return {(driver.short, node, outcome.search.polarity, round(outcome.search.load * 1e15, 6)): outcome.qcrit * 1e15
            for outcome in grid}


def _interpolated(rows, view, driver, node, fanout, pin, corner_name, source, polarities):
    table = model_table(rows, view, driver.name, node, fanout, pin, corner_name, source, polarities)
    return {(driver.short, node, polarity, load): in_load(*table[polarity], load, f"{source} {polarity}")
            for polarity in polarities for load in held_out_loads(driver, node)}


def judged(left, view, driver, node, corner_name):
    """The polarities of a node that a bench judges at a corner: those not left out there, nor at tt when aged."""
    corners = (corner_name,) if CORNERS[corner_name].years == 0 else (corner_name, "tt")
    return [polarity for polarity in POLARITIES
            if not any((view, driver, node, polarity, name) in left for name in corners)]


def _print_points(model, direct, model_fresh, direct_fresh):
    """Every point's model and direct Qcrit on standard error, with its errors, and at an aged corner the shifts."""
    head = f"{'driver':10} {'node':8} {'polarity':8} {'load fF':>8} {'model fC':>10} {'direct fC':>10} {'error %':>8}"
    if direct_fresh:
        head += f" {'model dQ':>9} {'direct dQ':>9} {'dQ error %':>10}"
    print(head, file=sys.stderr)
    for key in sorted(direct):
        error, _ = error_figures({key: model[key]}, {key: direct[key]})
        line = f"{key[0]:10} {key[1]:8} {key[2]:8} {key[3]:8g} {model[key]:10.3f} {direct[key]:10.3f} {error:8.3f}"
        if direct_fresh:
            shift_error = aging_figure({key: model[key]}, model_fresh, {key: direct[key]}, direct_fresh)
            line += (f" {model[key] - model_fresh[key]:+9.3f} {direct[key] - direct_fresh[key]:+9.3f}"
                     f" {shift_error:10.3f}")
        print(line, file=sys.stderr)


def run_bench(drivers, fanout, pin, view, table_path, nodes="output", environment=os.environ):
    """Print error_pct, error_fc and, at an aged corner, aging_shift_error_pct for one corner of signoff.

    The figures are the worst over the struck nodes that nodes names (see tables.NODES) of every driver.
    """
    drivers, fanout = [cell_name(driver) for driver in dict.fromkeys(drivers)], cell_name(fanout)
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise WuqritError(f"the bench runs under signoff (signoff run signoff/wuqrit.toml), and "
                          f"{', '.join(missing)} {'is' if len(missing) == 1 else 'are'} not set")
    corner_name = environment["SIGNOFF_CORNER"]
    if corner_name not in CORNERS:
        raise WuqritError(f"signoff corner '{corner_name}' is not one of the project's corners ({', '.join(CORNERS)})")
    header_path = Path(environment["SIGNOFF_HEADER"])
    header_text = header_path.read_text()
    netlist = environment["SIGNOFF_NETLIST"]
    conditions = Conditions(corner_name, header_text, float(environment["SIGNOFF_VDD"]))
    folder = Path(environment["SIGNOFF_DIR"])
    aged = CORNERS[corner_name].years > 0

    # Struck nodes of each driver, found on signoff's netlist by their connections
    fanout_cell = cells.read(fanout, netlist, "signoff")
    driver_cells = [cells.read(driver, netlist, "signoff") for driver in drivers]
    if aged:
        for record in driver_cells + [fanout_cell]:
            check_sizes(record)
    points = [(record, node) for record in driver_cells for node in struck(record, nodes)]

    # Model: the committed table, interpolated in load, for every polarity that is not left out
    rows = read(table_path)
    left = left_out.read()
    model, model_fresh = {}, {}
    for record, node in points:
        polarities = judged(left, view, record.name, node, corner_name)
        model.update(_interpolated(rows, view, record, node, fanout, pin, corner_name, table_path, polarities))
        if aged:
            model_fresh.update(_interpolated(rows, view, record, node, fanout, pin, "tt", table_path, polarities))
    if not model:
        raise WuqritError(f"every struck node of {', '.join(short_name(driver) for driver in drivers)} at "
                          f"{corner_name} is left out ({left_out.PATH}), so the bench has nothing to judge")

    # Direct: screen and search on signoff's netlist, at the corner and with its aging set to zero
    def subfolder(record, node, name):
        return folder / name / (record.short if node == record.output else f"{record.short}_{node}")

    runs = [(record, node, fanout_cell, pin, conditions, subfolder(record, node, "aged" if aged else "direct"))
            for record, node in points]
    if aged:
        fresh = Conditions(f"{corner_name} with aging set to zero", fresh_header(header_text, str(header_path)),
                           conditions.vdd)
        runs += [(record, node, fanout_cell, pin, fresh, subfolder(record, node, "fresh")) for record, node in points]
    results = run_all(_direct, runs)
    direct = {key: value for result in results[:len(points)] for key, value in result.items()}
    direct_fresh = {}
    if aged:
        direct_fresh = {key: value for result in results[len(points):] for key, value in result.items()}

    # Judge the points of the shipped models only, and name the others
    for key in sorted(set(direct) - set(model)):
        print(f"left out ({left_out.PATH}): {point_text(key)}, direct {direct[key]:.3f} fC", file=sys.stderr)
    direct = {key: value for key, value in direct.items() if key in model}
    direct_fresh = {key: value for key, value in direct_fresh.items() if key in model}
    check_floor(direct, f"at {corner_name}")
    if aged:
        check_floor(direct_fresh, f"at {corner_name} with aging set to zero")
    _print_points(model, direct, model_fresh, direct_fresh)
    relative, absolute = error_figures(model, direct)
    figures = [("error_pct", relative), ("error_fc", absolute)]
    if aged:
        figures.append(("aging_shift_error_pct", aging_figure(model, model_fresh, direct, direct_fresh)))
    return figures
