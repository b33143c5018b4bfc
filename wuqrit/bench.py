# Qcrit bench: what ships against direct strikes on signoff's netlist

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import WuqritError, cells, held_out, left_out, model, paths, progress, reuse
from .aging import PARAMETER_NAME, check_sizes
from .corners import CORNERS, FRESH
from .interpolate import in_load
from .kit import cell_name, short_name, subckt_text
from .levels import POLARITIES
from .pool import run_all
from .spice import Conditions
from .states import side_text
from .tables import characterise, read, struck

# Loads between grid points, one in the last interval of each node's grid (tables.grid_loads)
HELD_OUT_LOADS_FF = (1, 7, 35, 75)
INTERNAL_HELD_OUT_LOADS_FF = (1, 7, 35, 75, 95)
LEAST_DIRECT_FC = 6.0
# Folder of the searches that the bench's corners share, beside their own folders
KEPT = "kept_searches"
KEPT_VARIABLE = "WUQRIT_KEPT"
# The aging parameter of any device of the kit in a header line, and its value
ANY_AGING_PARAMETER = PARAMETER_NAME.format(device=r"sky130_fd_pr__\w+")
AGING_PARAMETER = re.compile(rf"^(\.param[ \t]+{ANY_AGING_PARAMETER}[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def fresh_header(text, source="header"):
    """The same header with every aging parameter set back to zero."""
    text, count = AGING_PARAMETER.subn(lambda match: match.group(1) + "0", text)
    if count != 2:
        raise WuqritError(f"{source}: expected the two aging parameters, found {count}")
    return text


def simulated_text(text):
    """A header as it bears on a simulation: its lines less comments, blank lines and aging parameters of 0."""
    kept = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = AGING_PARAMETER.match(line)
        if match and float(match.group(2)) == 0:
            continue
        kept.append(line)
    return "\n".join(kept)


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
    """A point (label..., polarity, load) as its words and its load in fF."""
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


@dataclass(frozen=True)
class Job:
    """One struck node of one driver into one fan-out pin, searched directly at its loads.

    Its points are keyed by label (driver, node and fan-out pin), then polarity and load.
    """
    driver: cells.Cell
    node: str
    fanout: cells.Cell
    pin: str
    loads_ff: tuple
    label: tuple


def job(driver, node, fanout, pin, loads_ff):
    return Job(driver, node, fanout, pin, tuple(loads_ff), (driver.short, node, f"{fanout.short}.{pin}"))


@dataclass(frozen=True)
class Direct:
    """A direct search's Qcrit in fC, with the fan-out's threshold and side state that it struck into."""
    qcrit_fc: float
    threshold_v: float
    side: str


def _search(job, conditions, folder):
    _, grid = characterise(job.driver, job.fanout, job.pin, conditions, folder, loads_ff=job.loads_ff,
                           screen_load_ff=job.loads_ff[0], node=job.node)
    return {(*job.label, outcome.search.polarity, round(outcome.search.load * 1e15, 6)):
            Direct(outcome.qcrit * 1e15, outcome.search.threshold, side_text(outcome.search.side))
            for outcome in grid}


def search_key(job, conditions):
    """Key of a job's direct search: the netlists of its cells, the header as simulated and the supply."""
    return reuse.key(subckt_text(job.driver.name, job.driver.netlist), subckt_text(job.fanout.name, job.fanout.netlist),
                     [job.driver.name, job.node, job.fanout.name, job.pin, list(job.loads_ff)],
                     simulated_text(conditions.header), conditions.vdd)


def _direct(arguments):
    """The direct search at every point of a job, under one set of conditions.

    With a folder of kept searches, a search that another corner of the bench, or signoff's own run before
    a fault's, has run on the same netlists and header with the same methods is taken from there, and one
    that none has run is kept there.
    """
    job, conditions, folder, kept = arguments
    if kept is None:
        return _search(job, conditions, folder)
    ran = []

    def run():
        ran.append(True)
        return _search(job, conditions, folder)

    name = search_key(job, conditions)
    found = reuse.fetch(kept, name, run,
                        encode=lambda found: [[list(key), value.qcrit_fc, value.threshold_v, value.side]
                                              for key, value in found.items()],
                        decode=lambda items: {tuple(key): Direct(qcrit, threshold, side)
                                              for key, qcrit, threshold, side in items})
    if not ran:
        progress(f"{' '.join(job.label)} {conditions.name}: the search that another run made, "
                 f"from {Path(kept) / name}.json")
    return found


def _interpolated(rows, view, job, corner_name, source, polarities):
    table = model_table(rows, view, job.driver.name, job.node, job.fanout.name, job.pin, corner_name, source,
                        polarities)
    return {(*job.label, polarity, load): in_load(*table[polarity], load, f"{source} {polarity}")
            for polarity in polarities for load in job.loads_ff}


def judged(left, view, driver, node, corner_name):
    """The polarities of a node that a bench judges at a corner: those not left out there, nor at tt when aged."""
    corners = (corner_name,) if CORNERS[corner_name].years == 0 else (corner_name, FRESH)
    return [polarity for polarity in POLARITIES
            if not any((view, driver, node, polarity, name) in left for name in corners)]


def _print_points(modelled, direct, modelled_fresh, direct_fresh):
    """Every point's model and direct Qcrit on standard error, with its errors, and at an aged corner the shifts."""
    head = (f"{'driver':10} {'node':10} {'fan-out':10} {'polarity':8} {'load fF':>8} {'model fC':>10} "
            f"{'direct fC':>10} {'error %':>8}")
    if direct_fresh:
        head += f" {'model dQ':>9} {'direct dQ':>9} {'dQ error %':>10}"
    print(head, file=sys.stderr)
    for key in sorted(direct):
        error, _ = error_figures({key: modelled[key]}, {key: direct[key]})
        line = (f"{key[0]:10} {key[1]:10} {key[2]:10} {key[3]:8} {key[4]:8g} {modelled[key]:10.3f} "
                f"{direct[key]:10.3f} {error:8.3f}")
        if direct_fresh:
            shift_error = aging_figure({key: modelled[key]}, modelled_fresh, {key: direct[key]}, direct_fresh)
            line += (f" {modelled[key] - modelled_fresh[key]:+9.3f} {direct[key] - direct_fresh[key]:+9.3f}"
                     f" {shift_error:10.3f}")
        print(line, file=sys.stderr)


@dataclass(frozen=True)
class Signoff:
    """What signoff gives a bench: the corner, its conditions and those with the aging set to zero."""
    corner: str
    netlist: str
    conditions: Conditions
    fresh: Conditions
    folder: Path

    @property
    def aged(self):
        return CORNERS[self.corner].years > 0


def signoff_context(environment):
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
    vdd = float(environment["SIGNOFF_VDD"])
    fresh = None
    if CORNERS[corner_name].years > 0:
        fresh = Conditions(f"{corner_name} with aging set to zero", fresh_header(header_text, str(header_path)), vdd)
    return Signoff(corner_name, environment["SIGNOFF_NETLIST"], Conditions(corner_name, header_text, vdd), fresh,
                   Path(environment["SIGNOFF_DIR"]))


def kept_folder(context, environment=os.environ):
    """Where searches are kept: KEPT_VARIABLE's folder, which the Makefile shares between signoff's own run
    and the runs of its faults in their copies of the project, or else beside the bench's corners."""
    shared = environment.get(KEPT_VARIABLE)
    if shared:
        if not Path(shared).is_absolute():
            raise WuqritError(f"{KEPT_VARIABLE}={shared}: the folder of kept searches must be an absolute path, "
                              f"since a fault's run starts in a copy of the project")
        return Path(shared)
    return context.folder.parent / KEPT


def _judge(jobs, context, value_of, fresh_value_of):
    """Run every job directly, at the corner and with its aging set to zero, and judge what ships there.

    value_of and fresh_value_of give what ships at a point, from the direct point (its own fan-out
    threshold and side state), or None for a left-out model, whose points are named on standard error.
    """
    def subfolder(job, name):
        return context.folder / name / "_".join(str(part) for part in job.label).replace(" ", "_")

    # Every search is kept by its content, so that each runs once in the bench and in the faults' runs
    kept = kept_folder(context)
    runs = [(job, context.conditions, subfolder(job, "aged" if context.aged else "direct"), kept) for job in jobs]
    if context.aged:
        runs += [(job, context.fresh, subfolder(job, "fresh"), kept) for job in jobs]
    results = run_all(_direct, runs)
    measured = {key: value for result in results[:len(jobs)] for key, value in result.items()}
    measured_fresh = {key: value for result in results[len(jobs):] for key, value in result.items()}

    # Judge the points of the shipped models only, and name the others
    direct, modelled, direct_fresh, modelled_fresh = {}, {}, {}, {}
    for key, point in sorted(measured.items()):
        found = value_of(key, point)
        if found is None:
            print(f"left out ({left_out.PATH}): {point_text(key)}, direct {point.qcrit_fc:.3f} fC", file=sys.stderr)
            continue
        direct[key], modelled[key] = point.qcrit_fc, found
        if context.aged:
            direct_fresh[key] = measured_fresh[key].qcrit_fc
            modelled_fresh[key] = fresh_value_of(key, measured_fresh[key])
    if not direct:
        raise WuqritError(f"every point at {context.corner} is left out ({left_out.PATH}), so the bench has "
                          f"nothing to judge")
    check_floor(direct, f"at {context.corner}")
    if context.aged:
        check_floor(direct_fresh, f"at {context.corner} with aging set to zero")
    _print_points(modelled, direct, modelled_fresh, direct_fresh)
    relative, absolute = error_figures(modelled, direct)
    figures = [("error_pct", relative), ("error_fc", absolute)]
    if context.aged:
        figures.append(("aging_shift_error_pct", aging_figure(modelled, modelled_fresh, direct, direct_fresh)))
    return figures


def _context_cells(names, context):
    """The cells of signoff's netlist, refused at an aged corner when their sizes are not the aging's."""
    records = {name: cells.read(name, context.netlist, "signoff") for name in dict.fromkeys(names)}
    if context.aged:
        for record in records.values():
            check_sizes(record)
    return records


def _modelled(shipped, corner_name):
    """What the model gives at a direct point of an output: its external load is the table's load and
    the fan-out pin's capacitance at the side state that the direct search struck into."""
    years = CORNERS[corner_name].years

    def value(key, point):
        driver, fanout = key[0], key[2]
        cell, pin = fanout.split(".")
        load = key[-1] + model.pin_load(shipped, cell, pin, point.side, key[-2])
        return model.qcrit(shipped, driver, key[-2], load, point.threshold_v, years)
    return value


def run_bench(drivers, fanout, pin, view, table_path, nodes="output", environment=os.environ, model_path=None):
    """Print error_pct, error_fc and, at an aged corner, aging_shift_error_pct for one corner of signoff.

    The figures are the worst over the struck nodes that nodes names (see tables.NODES) of every driver,
    at their held-out loads, of what ships: the model (model_path, by default models/VIEW/qcrit_model.json)
    on an output, and the committed table, interpolated in load, on an internal node.
    """
    drivers, fanout = [cell_name(driver) for driver in dict.fromkeys(drivers)], cell_name(fanout)
    context = signoff_context(environment)

    # Struck nodes of each driver, found on signoff's netlist by their connections
    records = _context_cells([*drivers, fanout], context)
    jobs = [job(records[driver], node, records[fanout], pin, held_out_loads(records[driver], node))
            for driver in drivers for node in struck(records[driver], nodes)]

    # What ships: the model on outputs, and on internal nodes the tables, less the left-out models
    shipped = model.load(model_path or paths.model_path(view, paths.MODEL))
    internal = [job for job in jobs if job.node != job.driver.output]
    rows = read(table_path) if internal else []
    left = left_out.read()
    tabled, tabled_fresh, out = {}, {}, set()
    for item in internal:
        polarities = judged(left, view, item.driver.name, item.node, context.corner)
        out |= {(*item.label, polarity) for polarity in POLARITIES if polarity not in polarities}
        tabled.update(_interpolated(rows, view, item, context.corner, table_path, polarities))
        if context.aged:
            tabled_fresh.update(_interpolated(rows, view, item, FRESH, table_path, polarities))
    outputs = {item.label for item in jobs if item.node == item.driver.output}

    def shipped_value(table, corner_name):
        # A point of a left-out model has no value, and any other point without one is an error
        of_model = _modelled(shipped, corner_name)

        def value(key, point):
            if key[:-2] in outputs:
                return of_model(key, point)
            if key[:-1] in out:
                return None
            if key not in table:
                raise WuqritError(f"{table_path}: no value at {point_text(key)}")
            return table[key]
        return value

    return _judge(jobs, context, shipped_value(tabled, context.corner), shipped_value(tabled_fresh, FRESH))


def run_unseen(view, model_path=None, environment=os.environ, held=None):
    """The figures of the shared model alone at every held-out point of the held-out driver cells and at
    every point into a fan-out pin that the fit never sees.

    Each driver's points into each fan-out pin are one job, at the loads that the held-out list gives them.
    """
    held = held_out.read() if held is None else held
    shipped = model.load(model_path or paths.model_path(view, paths.MODEL))
    unseen = held_out.cells(held)
    if not unseen:
        raise WuqritError(f"{held_out.PATH}: no driver cell is held out whole")
    own = sorted(set(unseen) & {short_name(name) for name in (shipped.own or {})})
    if own:
        raise WuqritError(f"the {view} model has a form of its own for the held-out cell {', '.join(own)}")
    context = signoff_context(environment)
    groups = {}
    for point in held:
        if point.driver in unseen or point.why == "fanout":
            groups.setdefault((point.driver, point.fanout, point.pin), set()).add(point.load_ff)
    records = _context_cells([cell_name(name) for name, _, _ in groups] + [cell_name(name) for _, name, _ in groups],
                             context)
    jobs = [job(records[cell_name(driver)], records[cell_name(driver)].output, records[cell_name(fanout)], pin,
                sorted(loads)) for (driver, fanout, pin), loads in sorted(groups.items())]
    return _judge(jobs, context, _modelled(shipped, context.corner), _modelled(shipped, FRESH))
