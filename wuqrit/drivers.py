# Driver strength, output capacitance and critical area of each holding state

from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import WuqritError, cells, progress, spice
from .corners import corner
from .kit import CELLS, SUPPLIES, VIEWS, cell_name
from .levels import LEVEL, POLARITIES, check_polarity, logic_level
from .pool import run_all
from .strike import state_text
from .tables import RUNS, replace_file, run_folder
from .testbench import Testbench

# Strength is the cell's restoring current at half supply over that of one um of the same network in inv_1
REFERENCE = "inv_1"
CORNER = "tt"
# Output capacitance is the charge over a vanishing swing of the held output, dQ/dV at its rail, taken as
# the imaginary part of the output's admittance at a frequency far below any of the cell's own
FREQUENCY = 1e7
FIELDS = ("view", "driver", "node", "polarity", "state", "current_ua", "strength_um", "weakest", "cout_ff",
          "area_um2")
TITLE = "# Driver strength, output capacitance and critical area of every holding state, written by `wuqrit drivers`"
COLLECTING = {"high": "n", "low": "p"}


@dataclass(frozen=True)
class Point:
    """One input vector of a cell: its output level, restoring current at vdd/2, gate levels and Cout."""
    state: tuple
    level: int
    current: float
    gates: dict
    capacitance: float


def _rails(bench, cell, vdd):
    """Place the cell twice more, its output held at each rail by a source that also carries the AC signal.

    Returns the vector of each source's current, keyed by the level it holds.
    """
    currents = {}
    for level, net in ((1, "up"), (0, "down")):
        bench.place(net, cell, net, tied=bench.input_nets("cell"))
        currents[level] = bench.force(net, f"dc {level * vdd:.10g} ac 1")
    return currents


def operating_points(cell, conditions, folder):
    """Solve every input vector of a cell with its output free, held at vdd/2 and held at each rail."""
    if not cell.inputs:
        raise WuqritError(f"{cell.netlist}: subcircuit {cell.name} has no input")
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    bench.place("held", cell, "h", tied=bench.input_nets("cell"))
    current = bench.force("h", conditions.vdd / 2)
    rails = _rails(bench, cell, conditions.vdd)
    internal = sorted({device.gate for device in cell.devices} - set(cell.ports))
    vectors = list(product((0, 1), repeat=len(cell.inputs)))

    # Print the output, the held output's current, every internal gate and the capacitance at each rail
    cases = []
    for index, vector in enumerate(vectors):
        cases += bench.set_inputs("cell", zip(cell.inputs, vector))
        cases += ["op", f"let level{index} = v(y)", f"let current{index} = {current}"]
        cases += [f"let gate{index}_{number} = v(xcell.{node})" for number, node in enumerate(internal)]
        cases.append(f"print level{index} current{index}"
                     + "".join(f" gate{index}_{number}" for number in range(len(internal))))
        cases.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for level, source in rails.items():
            cases.append(f"let capacitance{index}_{level} = real(-imag({source}) / (2 * pi * frequency))")
        cases += [f"print capacitance{index}_1 capacitance{index}_0", "destroy all"]
    deck = spice.fill("drivers.sp", {
        "CELL": cell.name, "HEADER": conditions.header, "NETLIST": cell.netlist,
        "CIRCUIT": bench.circuit(), "CASES": "\n".join(cases),
    })
    values = dict(spice.printed(spice.run_cell(deck, folder, f"drivers_{cell.name}", cell)))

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
        for number, node in enumerate(internal):
            gates[node] = logic_level(values[f"gate{index}_{number}"], conditions.vdd,
                                      f"{cell.name}: gate {node} at {state_text(state)}")
        level = logic_level(values[f"level{index}"], conditions.vdd, f"{cell.name}: output at {state_text(state)}")
        capacitance = values[f"capacitance{index}_{level}"]
        if capacitance <= 0:
            raise WuqritError(f"{cell.name}: output capacitance {capacitance:.4g} F at {state_text(state)} "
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
        raise WuqritError(f"state {state_text(point.state)} holds the output "
                          f"{'high' if point.level else 'low'}, not {polarity}")
    current = point.current if polarity == "high" else -point.current
    if current <= 0:
        raise WuqritError(f"state {state_text(point.state)} holds the output {polarity} but drives "
                          f"{current:.4g} A into it at half supply")
    return current


def per_um(reference_points, reference, polarity):
    """Restoring current of one um of the network type of a polarity, from inv_1."""
    channel = "p" if polarity == "high" else "n"
    width = sum(device.width for device in reference.devices if device.channel == channel)
    point = next(point for point in reference_points if point.level == LEVEL[polarity])
    return restoring_current(point, polarity) / width


def critical_area(cell, point, polarity):
    """Area in um^2 of every diffusion that collects for a node held at the polarity's level.

    The walk starts at the output and goes on through every device that is on in the point's state,
    and stops at the rails. A node held high collects through its n+ diffusions and one held low
    through its p+ diffusions, whether their own device is on or off, and each counts once.
    """
    check_polarity(polarity)
    if point.level != LEVEL[polarity]:
        raise WuqritError(f"{cell.short}: state {state_text(point.state)} does not hold the output {polarity}")
    collecting = COLLECTING[polarity]
    reached, queue, counted, area = {cell.output}, [cell.output], set(), 0.0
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


def weakest(strengths):
    """The (state, strength) of least strength, the first of them where several are equal.

    Its network is the worst sensitised restoring network of the polarity, whose strength the model takes.
    """
    strengths = list(strengths)
    if not strengths:
        raise WuqritError("no strength to choose the weakest from")
    return min(strengths, key=lambda item: item[1])


def _measure(job):
    record, folder = job
    return operating_points(record, spice.corner_conditions(corner(CORNER)), folder)


def build(folder="models", runs=RUNS):
    """Strength, Cout and critical area of every holding state of every cell, both views, one file per view."""
    # Read every netlist before the pool starts, so that no two workers extract one cell
    names = list(dict.fromkeys([*CELLS, cell_name(REFERENCE)]))
    records = {(view, name): cells.load(name, view) for view in VIEWS for name in names}
    invocation = run_folder(runs)
    progress(f"drivers: {len(records)} cells at {CORNER}, run folders in {invocation}")
    work = [(record, invocation / view / record.short) for (view, _), record in records.items()]
    points = dict(zip(records, run_all(_measure, work)))

    # Critical areas come from the extracted netlist, the only one with diffusion areas
    rows = []
    for view in VIEWS:
        reference = cells.load(REFERENCE, view)
        for name in CELLS:
            record = cells.load(name, view)
            layout = cells.load(name, "extracted")
            layout_points = {point.state: point for point in points[("extracted", name)]}
            for polarity in POLARITIES:
                unit = per_um(points[(view, reference.name)], reference, polarity)
                holding = [point for point in points[(view, name)] if point.level == LEVEL[polarity]]
                currents = [restoring_current(point, polarity) for point in holding]
                least, _ = weakest((point.state, current) for point, current in zip(holding, currents))
                for point, current in zip(holding, currents):
                    rows.append({
                        "view": view, "driver": name, "node": record.output, "polarity": polarity,
                        "state": state_text(point.state), "current_ua": f"{current * 1e6:.3f}",
                        "strength_um": f"{current / unit:.4f}", "weakest": int(point.state == least),
                        "cout_ff": f"{point.capacitance * 1e15:.4f}",
                        "area_um2": f"{critical_area(layout, layout_points[point.state], polarity):.5f}",
                    })
    for view in VIEWS:
        path = Path(folder) / view / "drivers.csv"
        replace_file(path, [row for row in rows if row["view"] == view], TITLE, FIELDS)
        progress(f"drivers: {path}")
    return rows
