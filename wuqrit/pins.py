# Input pin capacitance of every cell, the load that a fan-out pin adds to the node that drives it

from itertools import product
from pathlib import Path

from . import WuqritError, progress, spice, threshold
from .corners import CORNERS, FRESH, corner
from .csvfile import numbered_rows
from .files import merged, replace_file
from .kit import CELLS, VIEWS, short_name
from .levels import LEVEL, POLARITIES
from .paths import FOLDER, PINS, THRESHOLDS, model_path
from .pool import run_all
from .states import side_text, state_text
from .testbench import FREQUENCY, Testbench

FIELDS = ("view", "cell", "pin", "side", "polarity", "cap_ff")
TITLE = ("# Input pin capacitance at each rail and side state, the load that a fan-out pin adds to its "
         "driver's node, written by `wuqrit drivers`")
THRESHOLD_FIELDS = ("view", "cell", "pin", "side", "corner", "threshold_v", "sense")
THRESHOLD_TITLE = ("# Switching threshold of every input pin at each side state in which it decides the output, "
                   "at each corner, written by `wuqrit drivers`")


def measure(cell, conditions, folder):
    """Capacitance in F of each input pin, held at each rail, at every state of the other inputs: dQ/dV at
    the rail, taken as Cout is.

    Each pin at each rail drives a copy of the cell of its own, tied to the shared sources of the other
    inputs, so that one AC analysis per input vector gives every pin at both rails. Keyed by (pin, side
    text, polarity), where polarity is the level of the node that drives the pin.
    """
    if not cell.inputs:
        raise WuqritError(f"{cell.netlist}: subcircuit {cell.name} has no input")
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    shared = bench.input_nets("cell")

    # One copy per pin and rail, its pin on a source that carries the AC signal
    sources = {}
    for pin, polarity in product(cell.inputs, POLARITIES):
        net = f"p{pin.lower()}{LEVEL[polarity]}"
        sources[(pin, polarity)] = bench.force(net, f"dc {LEVEL[polarity] * conditions.vdd:.10g} ac 1")
        bench.place(net, cell, f"{net}_y", tied={**shared, pin: net})

    # Set every vector of the shared sources, and print each copy's capacitance
    vectors = list(product((0, 1), repeat=len(cell.inputs)))
    cases = []
    for index, vector in enumerate(vectors):
        cases += bench.set_inputs("cell", zip(cell.inputs, vector))
        cases.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        names = []
        for number, source in enumerate(sources.values()):
            cases.append(f"let c{index}_{number} = real(-imag({source}) / (2 * pi * frequency))")
            names.append(f"c{index}_{number}")
        cases += [f"print {' '.join(names)}", "destroy all"]
    title = f"Input pin capacitance of {cell.name}: each pin held at each rail, at every state of the other inputs"
    values = spice.run_cases(title, cell, conditions, bench.circuit(), cases, folder, f"pins_{cell.name}")

    # Key each value by its pin, side state and rail
    found = {}
    for index, vector in enumerate(vectors):
        state = dict(zip(cell.inputs, vector))
        for number, (pin, polarity) in enumerate(sources):
            name = f"c{index}_{number}"
            if name not in values:
                raise WuqritError(f"{cell.name}: no capacitance of pin {pin} printed at {state_text(state.items())}")
            if values[name] <= 0:
                raise WuqritError(f"{cell.name}: pin {pin} at {state_text(state.items())} held {polarity} has a "
                                  f"capacitance of {values[name]:.4g} F, not positive")
            side = side_text({other: level for other, level in state.items() if other != pin})
            found.setdefault((pin, side, polarity), values[name])
    return found


def _measure(job):
    record, folder = job
    return measure(record, spice.corner_conditions(corner(FRESH)), folder)


def build(records, invocation, folder=FOLDER, views=VIEWS, chosen=CELLS):
    """Pin capacitances of the chosen cells in each view, one file per view, keeping the other cells' rows;
    records are keyed by (view, name)."""
    keys = [(view, name) for view in views for name in chosen]
    progress(f"pins: {len(keys)} cells at {FRESH}")
    work = [(records[key], invocation / key[0] / short_name(key[1]) / "pins") for key in keys]
    rows = []
    for (view, name), found in zip(keys, run_all(_measure, work)):
        for (pin, side, polarity), value in found.items():
            rows.append({"view": view, "cell": name, "pin": pin, "side": side, "polarity": polarity,
                         "cap_ff": f"{value * 1e15:.4f}"})
    for view in views:
        path = model_path(view, PINS, folder)
        replace_file(path, merged(path, [row for row in rows if row["view"] == view], chosen, FIELDS, "cell"), TITLE, FIELDS)
        progress(f"pins: {path}")
    return rows


def _thresholds(job):
    record, corner_name, folder = job
    conditions = spice.corner_conditions(corner(corner_name))
    return [result for pin in record.inputs
            for result in threshold.measure_pin(record, pin, conditions, folder / pin)]


def build_thresholds(records, invocation, folder=FOLDER, views=VIEWS, chosen=CELLS):
    """Thresholds of every input pin of the chosen cells at every corner, one file per view, keeping the
    other cells' rows; records are keyed by (view, name)."""
    keys = [(view, name, corner_name) for view in views for name in chosen for corner_name in CORNERS]
    progress(f"thresholds: {len(keys)} cells and corners")
    work = [(records[key[:2]], key[2], invocation / key[0] / short_name(key[1]) / "thresholds" / key[2])
            for key in keys]
    rows = []
    for (view, name, corner_name), results in zip(keys, run_all(_thresholds, work)):
        for result in results:
            rows.append({"view": view, "cell": name, "pin": result.pin, "side": side_text(result.side),
                         "corner": corner_name, "threshold_v": f"{result.threshold:.4f}", "sense": result.sense})
    for view in views:
        path = model_path(view, THRESHOLDS, folder)
        replace_file(path, merged(path, [row for row in rows if row["view"] == view], chosen, THRESHOLD_FIELDS,
                                  "cell"), THRESHOLD_TITLE, THRESHOLD_FIELDS)
        progress(f"thresholds: {path}")
    return rows


def read_thresholds(path):
    """Each pin's threshold in V and sense, keyed by (cell, pin, side text, corner)."""
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no thresholds; run `wuqrit drivers`")
    found = {}
    for number, row in numbered_rows(path, THRESHOLD_FIELDS):
        where = f"{path}: line {number}"
        if row["corner"] not in CORNERS:
            raise WuqritError(f"{where}: corner '{row['corner']}' is not one of {', '.join(CORNERS)}")
        if row["sense"] not in ("inverting", "non-inverting"):
            raise WuqritError(f"{where}: sense '{row['sense']}' is neither inverting nor non-inverting")
        try:
            value = float(row["threshold_v"])
        except ValueError:
            raise WuqritError(f"{where}: threshold '{row['threshold_v']}' is not a number") from None
        if not 0 < value < corner(row["corner"]).vdd:
            raise WuqritError(f"{where}: threshold {value:g} V lies outside the rails")
        key = (row["cell"], row["pin"], row["side"], row["corner"])
        if key in found:
            raise WuqritError(f"{where} repeats {short_name(row['cell'])} pin {row['pin']} at {row['side']}, "
                              f"{row['corner']}")
        found[key] = (value, row["sense"])
    if not found:
        raise WuqritError(f"{path}: no threshold")
    return found


def read(path):
    """Each pin's capacitance in fF, keyed by (cell, pin, side text, polarity)."""
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no pin capacitances; run `wuqrit drivers`")
    found = {}
    for number, row in numbered_rows(path, FIELDS):
        where = f"{path}: line {number}"
        if row["polarity"] not in POLARITIES:
            raise WuqritError(f"{where}: polarity '{row['polarity']}' is not one of {', '.join(POLARITIES)}")
        try:
            value = float(row["cap_ff"])
        except ValueError:
            raise WuqritError(f"{where}: capacitance '{row['cap_ff']}' is not a number") from None
        if not value > 0:
            raise WuqritError(f"{where}: capacitance {value:g} fF is not positive")
        key = (row["cell"], row["pin"], row["side"], row["polarity"])
        if key in found:
            raise WuqritError(f"{where} repeats {short_name(row['cell'])} pin {row['pin']} at {row['side']}, "
                              f"{row['polarity']}")
        found[key] = value
    if not found:
        raise WuqritError(f"{path}: no pin capacitance")
    return found
