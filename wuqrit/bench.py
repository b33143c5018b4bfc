# Qcrit bench: the model against direct strikes on signoff's netlist

import os
import re
import sys
from pathlib import Path

from . import WuqritError, cells
from .aging import check_sizes
from .corners import CORNERS
from .interpolate import in_load
from .kit import cell_name, short_name
from .levels import POLARITIES
from .pool import run_all
from .spice import Conditions
from .tables import characterise, read

# Loads between grid points, the last in the last interval of the grid
HELD_OUT_LOADS_FF = (1, 7, 35, 75)
LEAST_DIRECT_FC = 6.0
AGING_PARAMETER = re.compile(r"^(\.param[ \t]+sw_vth0_sky130_fd_pr__\w+_mc[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def fresh_header(text, source="header"):
    """The same header with every aging parameter set back to zero."""
    text, count = AGING_PARAMETER.subn(lambda match: match.group(1) + "0", text)
    if count != 2:
        raise WuqritError(f"{source}: expected the two aging parameters, found {count}")
    return text


def model_table(rows, view, driver, fanout, pin, corner_name, source="table"):
    """Grid loads and Qcrit of each polarity, in fF and fC."""
    table = {}
    for polarity in POLARITIES:
        points = sorted((float(row["load_ff"]), float(row["qcrit_fc"])) for row in rows
                        if row["kind"] == "grid" and row["view"] == view and row["driver"] == driver
                        and row["fanout"] == fanout and row["pin"] == pin and row["corner"] == corner_name
                        and row["polarity"] == polarity)
        if len(points) < 2:
            raise WuqritError(f"{source}: no {polarity} grid of {short_name(driver)} into {short_name(fanout)} "
                              f"pin {pin} at {corner_name} in the {view} view")
        table[polarity] = ([load for load, _ in points], [value for _, value in points])
    return table


def check_floor(direct_fc, where):
    """Refuse a direct Qcrit under the floor, where the absolute arm of the bound would bind."""
    for key, value in direct_fc.items():
        if value < LEAST_DIRECT_FC:
            raise WuqritError(f"{where}: direct Qcrit {value:.3f} fC at {key[0]} {key[1]:g} fF lies under "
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
            raise WuqritError(f"the direct shift at {key[0]} {key[1]:g} fF is zero, so no relative error exists")
        worst = max(worst, 100 * abs(model_shift - direct_shift) / abs(direct_shift))
    return worst


def _direct(arguments):
    driver, fanout, pin, conditions, folder = arguments
    _, grid = characterise(driver, fanout, pin, conditions, folder, loads_ff=HELD_OUT_LOADS_FF,
                           screen_load_ff=HELD_OUT_LOADS_FF[0])
    return {(outcome.search.polarity, round(outcome.search.load * 1e15, 6)): outcome.qcrit * 1e15 for outcome in grid}


def _interpolated(table, source):
    return {(polarity, load): in_load(*table[polarity], load, f"{source} {polarity}")
            for polarity in POLARITIES for load in HELD_OUT_LOADS_FF}


def run_bench(driver, fanout, pin, view, table_path, environment=os.environ):
    """Print error_pct, error_fc and, at an aged corner, aging_shift_error_pct for one corner of signoff."""
    driver, fanout = cell_name(driver), cell_name(fanout)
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

    # Model: the committed table, interpolated in load
    rows = read(table_path)
    model = _interpolated(model_table(rows, view, driver, fanout, pin, corner_name, str(table_path)), table_path)
    if aged:
        model_fresh = _interpolated(model_table(rows, view, driver, fanout, pin, "tt", str(table_path)), table_path)

    # Direct: screen and search on signoff's netlist, at the corner and with its aging set to zero
    driver_cell = cells.read(driver, netlist, "signoff")
    fanout_cell = cells.read(fanout, netlist, "signoff")
    if aged:
        check_sizes(driver_cell)
        check_sizes(fanout_cell)
    runs = [(driver_cell, fanout_cell, pin, conditions, folder / "aged" if aged else folder / "direct")]
    if aged:
        fresh = Conditions(f"{corner_name} with aging set to zero", fresh_header(header_text, str(header_path)),
                           conditions.vdd)
        runs.append((driver_cell, fanout_cell, pin, fresh, folder / "fresh"))
    results = run_all(_direct, runs)
    direct = results[0]
    check_floor(direct, f"{short_name(driver)} at {corner_name}")

    print(f"{'polarity':8} {'load fF':>8} {'model fC':>10} {'direct fC':>10}", file=sys.stderr)
    for key in sorted(direct):
        print(f"{key[0]:8} {key[1]:8g} {model[key]:10.3f} {direct[key]:10.3f}", file=sys.stderr)
    relative, absolute = error_figures(model, direct)
    figures = [("error_pct", relative), ("error_fc", absolute)]
    if aged:
        direct_fresh = results[1]
        check_floor(direct_fresh, f"{short_name(driver)} at {corner_name} with aging set to zero")
        figures.append(("aging_shift_error_pct", aging_figure(model, model_fresh, direct, direct_fresh)))
    return figures
