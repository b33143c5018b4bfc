# Driver strength, output capacitance and critical area of each holding state

from dataclasses import dataclass
from itertools import product

from . import WuqritError, cells, pins, progress, spice
from .aging import EXPONENT, check_sizes
from .corners import FRESH, corner
from .files import RUNS, merged, replace_file, run_folder
from .kit import CELLS, REFERENCE, SUPPLIES, VIEWS, cell_name, short_name
from .levels import LEVEL, POLARITIES, check_polarity, logic_level
from .paths import AREAS, DRIVERS, FOLDER, model_path
from .pool import run_all
from .states import state_text
from .testbench import FREQUENCY, Testbench

# The strength's aging is measured at the oldest corner, as kappa of S (1 - kappa t^(1/6)), the t^(1/6)
# law of Impact of Bias Temperature Instability on Soft Error Susceptibility, Section II.A
AGED = "tt_10y"
FIELDS = ("view", "driver", "node", "polarity", "state", "current_ua", "strength_um", "weakest", "depth",
          "aging_kappa", "cout_ff", "area_um2")
TITLE = ("# Driver strength, capacitance and critical area of every holding state of each struck node, "
         "written by `wuqrit drivers`")
AREA_FIELDS = ("view", "cell", "devices", "gate_um2", "junction_um2")
AREA_TITLE = ("# Gate and junction area of every transistor of each cell, from the extracted netlist, written by "
              "`wuqrit drivers`")
COLLECTING = {"high": "n", "low": "p"}
# The network that restores a node held high is the pull-up of pfets to VPWR, and one held low the
# pull-down of nfets to VGND
RESTORING = {"high": ("p", "VPWR"), "low": ("n", "VGND")}


@dataclass(frozen=True)
class Point:
    """One input vector of a cell: its struck node's level, restoring current at vdd/2, gate levels and Cout."""
    state: tuple
    level: int
    current: float
    gates: dict
    capacitance: float


def _held(bench, name, cell, node, value):
    """Place the cell again, tied to the first one's inputs, with its struck node on a source of its own.

    Returns the vector of the source's current.
    """
    if node == cell.output:
        bench.place(name, cell, name, tied=bench.input_nets("cell"))
    else:
        bench.place(name, cell, f"{name}_y", tied=bench.input_nets("cell"), exposed=(cell.node(node), name))
    return bench.force(name, value)


def operating_points(cell, conditions, folder, node=None):
    """Solve every input vector of a cell with its struck node free, held at vdd/2 and held at each rail.

    The struck node is the output, or the internal node of that label.
    """
    if not cell.inputs:
        raise WuqritError(f"{cell.netlist}: subcircuit {cell.name} has no input")
    node = node or cell.output
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    current = _held(bench, "h", cell, node, f"{conditions.vdd / 2:.10g}")

    # Hold the node at each rail by a source that also carries the AC signal
    rails = {level: _held(bench, net, cell, node, f"dc {level * conditions.vdd:.10g} ac 1")
             for level, net in ((1, "up"), (0, "down"))}
    free = "v(y)" if node == cell.output else f"v(xcell.{cell.node(node)})"
    internal = sorted({device.gate for device in cell.devices} - set(cell.ports))
    vectors = list(product((0, 1), repeat=len(cell.inputs)))

    # Print the output, the held output's current, every internal gate and the capacitance at each rail
    cases = []
    for index, vector in enumerate(vectors):
        cases += bench.set_inputs("cell", zip(cell.inputs, vector))
        cases += ["op", f"let level{index} = {free}", f"let current{index} = {current}"]
        cases += [f"let gate{index}_{number} = v(xcell.{node})" for number, node in enumerate(internal)]
        cases.append(f"print level{index} current{index}"
                     + "".join(f" gate{index}_{number}" for number in range(len(internal))))
        cases.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for level, source in rails.items():
            cases.append(f"let capacitance{index}_{level} = real(-imag({source}) / (2 * pi * frequency))")
        cases += [f"print capacitance{index}_1 capacitance{index}_0", "destroy all"]
    title = f"Holding states of {cell.name}: output level, restoring current at vdd/2 and gate levels"
    name = f"drivers_{cell.name}{cell.node_suffix(node)}"
    values = spice.run_cases(title, cell, conditions, bench.circuit(), cases, folder, name)

    # Read each output and gate as a logic level
    points = []
    for index, vector in enumerate(vectors):
        state = tuple(zip(cell.inputs, vector))
        names = [f"level{index}", f"current{index}", f"capacitance{index}_1", f"capacitance{index}_0"]
        names += [f"gate{index}_{number}" for number in range(len(internal))]
        missing = [name for name in names if name not in values]
        if missing:
            raise WuqritError(f"{cell.name}: no {', '.join(missing)} printed at {state_text(state)}")
        gates = dict(state)
        for number, gate in enumerate(internal):
            gates[gate] = logic_level(values[f"gate{index}_{number}"], conditions.vdd,
                                      f"{cell.name}: gate {gate} at {state_text(state)}")
        level = logic_level(values[f"level{index}"], conditions.vdd, f"{cell.name}: node {node} at {state_text(state)}")
        capacitance = values[f"capacitance{index}_{level}"]
        if capacitance <= 0:
            raise WuqritError(f"{cell.name}: capacitance {capacitance:.4g} F of node {node} at {state_text(state)} "
                              f"is not positive")
        points.append(Point(state, level, values[f"current{index}"], gates, capacitance))
    return points


def restoring_current(point, polarity):
    """Current that the restoring network drives into a node held at vdd/2, in A, positive.

    A node held high is restored by a current into it, which the holding source draws out; a node
    held low by a current out of it.
    """
    check_polarity(polarity)
    if point.level != LEVEL[polarity]:
        raise WuqritError(f"state {state_text(point.state)} holds the struck node "
                          f"{'high' if point.level else 'low'}, not {polarity}")
    current = point.current if polarity == "high" else -point.current
    if current <= 0:
        raise WuqritError(f"state {state_text(point.state)} holds the struck node {polarity} but drives "
                          f"{current:.4g} A into it at half supply")
    return current


def per_um(reference_points, reference, polarity):
    """Restoring current of one um of the network type of a polarity, from inv_1."""
    channel = "p" if polarity == "high" else "n"
    width = sum(device.width for device in reference.devices if device.channel == channel)
    point = next(point for point in reference_points if point.level == LEVEL[polarity])
    return restoring_current(point, polarity) / width


def critical_area(cell, point, polarity, node=None):
    """Area in um^2 of every diffusion that collects for a node held at the polarity's level.

    The walk starts at the struck node (the output, or the internal node of that label) and goes on
    through every device that is on in the point's state, and stops at the rails. A node held high
    collects through its n+ diffusions and one held low through its p+ diffusions, whether their own
    device is on or off, and each counts once.
    """
    check_polarity(polarity)
    node = node or cell.output
    if point.level != LEVEL[polarity]:
        raise WuqritError(f"{cell.short}: state {state_text(point.state)} does not hold node {node} {polarity}")
    collecting = COLLECTING[polarity]
    start = cell.node(node)
    reached, queue, counted, area = {start}, [start], set(), 0.0
    while queue:
        node = queue.pop()
        for device in cell.devices:
            on = point.gates[device.gate] == (1 if device.channel == "n" else 0)
            for terminal, other, diffusion in ((device.drain, device.source, device.drain_area),
                                               (device.source, device.drain, device.source_area)):
                if terminal != node:
                    continue
                if device.channel == collecting and (device.name, terminal) not in counted:
                    counted.add((device.name, terminal))
                    area += diffusion
                if on and other not in SUPPLIES and other not in reached:
                    reached.add(other)
                    queue.append(other)
    return area


def series_depth(cell, point, polarity, node=None):
    """The least number of on devices in series from the struck node to its rail through the restoring network."""
    check_polarity(polarity)
    node = node or cell.output
    channel, rail = RESTORING[polarity]
    start = cell.node(node)
    depth, reached, frontier = 0, {start}, [start]
    while frontier:
        depth += 1
        following = []
        for net in frontier:
            for device in cell.devices:
                if device.channel != channel or point.gates[device.gate] != (1 if channel == "n" else 0):
                    continue
                for terminal, other in ((device.drain, device.source), (device.source, device.drain)):
                    if terminal != net:
                        continue
                    if other == rail:
                        return depth
                    if other not in SUPPLIES and other not in reached:
                        reached.add(other)
                        following.append(other)
        frontier = following
    raise WuqritError(f"{cell.short}: no path of on {channel}fets from node {node} to {rail} at "
                      f"{state_text(point.state)}")


def weakest(strengths):
    """The (state, strength) of least strength, the first of them where several are equal.

    Its network is the worst sensitised restoring network of the polarity, whose strength the model takes.
    """
    strengths = list(strengths)
    if not strengths:
        raise WuqritError("no strength to choose the weakest from")
    return min(strengths, key=lambda item: item[1])


def _measure(job):
    record, node, corner_name, folder = job
    return operating_points(record, spice.corner_conditions(corner(corner_name)), folder, node)


def aging_kappa(fresh, aged, years):
    """kappa of S (1 - kappa t^(1/6)) from the restoring currents at t = 0 and at an age in years."""
    if fresh <= 0 or aged <= 0 or years <= 0:
        raise WuqritError(f"no aging from currents of {fresh:.4g} and {aged:.4g} A after {years:g} years")
    return (1 - aged / fresh) / years ** EXPONENT


def cell_area(layout):
    """The summed gate area (W L) and junction area (drain and source) of a cell's transistors, in um^2."""
    if not layout.devices:
        raise WuqritError(f"{layout.netlist}: {layout.name} has no transistor")
    gate = sum(device.width * device.length for device in layout.devices)
    junction = sum(device.drain_area + device.source_area for device in layout.devices)
    if junction <= 0:
        raise WuqritError(f"{layout.netlist}: {layout.name} has no drain or source area")
    return gate, junction


def build(folder=FOLDER, runs=RUNS, views=VIEWS, chosen=CELLS):
    """Strength, Cout and critical area of every holding state of every struck node of the chosen cells, in
    each view, one file per view, and the capacitance of every input pin (pins.build).

    With fewer than every cell, the other cells' rows of each file are kept.
    """
    chosen = tuple(cell_name(name) for name in chosen)
    # Read every netlist before the pool starts, so that no two workers extract one cell
    names = list(dict.fromkeys([*chosen, REFERENCE]))
    records = {(view, name): cells.load(name, view) for view in views for name in names}
    invocation = run_folder(runs)
    for record in records.values():
        check_sizes(record)
    keys = [(view, name, node, corner_name) for (view, name), record in records.items()
            for node in record.struck_nodes() for corner_name in (FRESH, AGED)]
    progress(f"drivers: {len(keys)} struck nodes and corners of {len(records)} cells at {FRESH} and {AGED}, "
             f"run folders in {invocation}")
    work = [(records[(view, name)], node, corner_name,
             invocation / view / (short_name(name) + records[(view, name)].node_suffix(node)) / corner_name)
            for view, name, node, corner_name in keys]
    solved = dict(zip(keys, run_all(_measure, work)))
    points = {key[:3]: value for key, value in solved.items() if key[3] == FRESH}
    aged = {key[:3]: {point.state: point for point in value} for key, value in solved.items() if key[3] == AGED}

    # Critical areas come from the extracted netlist, the only one with diffusion areas
    rows = []
    for view in views:
        reference = records[(view, REFERENCE)]
        for name in chosen:
            layout = records[("extracted", name)]
            for node in records[(view, name)].struck_nodes():
                layout_points = {point.state: point for point in points[("extracted", name, node)]}
                for polarity in POLARITIES:
                    unit = per_um(points[(view, reference.name, reference.output)], reference, polarity)
                    holding = [point for point in points[(view, name, node)] if point.level == LEVEL[polarity]]
                    currents = [restoring_current(point, polarity) for point in holding]
                    least, _ = weakest((point.state, current) for point, current in zip(holding, currents))
                    for point, current in zip(holding, currents):
                        area = critical_area(layout, layout_points[point.state], polarity, node)
                        depth = series_depth(records[(view, name)], point, polarity, node)
                        kappa = aging_kappa(current, restoring_current(aged[(view, name, node)][point.state], polarity),
                                            corner(AGED).years)
                        rows.append({
                            "view": view, "driver": name, "node": node, "polarity": polarity,
                            "state": state_text(point.state), "current_ua": f"{current * 1e6:.3f}",
                            "strength_um": f"{current / unit:.4f}", "weakest": int(point.state == least),
                            "depth": depth, "aging_kappa": f"{kappa:.5f}", "cout_ff": f"{point.capacitance * 1e15:.4f}", "area_um2": f"{area:.5f}",
                        })
    for view in views:
        path = model_path(view, DRIVERS, folder)
        replace_file(path, merged(path, [row for row in rows if row["view"] == view], chosen, FIELDS, "driver"), TITLE, FIELDS)
        progress(f"drivers: {path}")

    # Transistor areas of each cell, the terms of a design's total area
    for view in views:
        areas = []
        for name in chosen:
            layout = records[("extracted", name)]
            gate, junction = cell_area(layout)
            areas.append({"view": view, "cell": name, "devices": len(layout.devices), "gate_um2": f"{gate:.5f}",
                          "junction_um2": f"{junction:.5f}"})
        path = model_path(view, AREAS, folder)
        replace_file(path, merged(path, areas, chosen, AREA_FIELDS, "cell"), AREA_TITLE, AREA_FIELDS)
        progress(f"areas: {path}")
    pins.build(records, invocation, folder, views, chosen)
    pins.build_thresholds(records, invocation, folder, views, chosen)
    return rows
