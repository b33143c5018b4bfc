# Switching thresholds of fan-out pins

from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from . import WuqritError, spice
from .levels import RAIL_MARGIN, check_polarity, clear_of_rails
from .logic import truth_table
from .states import describe
from .testbench import Testbench

STEP = 0.001


@dataclass
class Threshold:
    cell: str
    pin: str
    side: dict
    threshold: float
    sense: str


def crossing(vin, vout, vdd):
    """Input voltage at which the output crosses vdd/2, and whether the curve inverts there."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 2:
        raise WuqritError(f"sweep needs two equal curves of two or more points, "
                          f"not {vin.shape} and {vout.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise WuqritError("sweep holds a value that is not a number")
    if np.any(np.diff(vin) <= 0):
        raise WuqritError("sweep input does not rise at every point")

    # Locate every change of side of vdd/2
    half = vdd / 2
    above = vout > half
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise WuqritError(f"output never crosses vdd/2 ({half:g} V), "
                          f"it stays between {vout.min():.4g} V and {vout.max():.4g} V")
    if len(changes) > 1:
        places = ", ".join(f"{vin[index]:.4g} V" for index in changes)
        raise WuqritError(f"output crosses vdd/2 {len(changes)} times, near {places}")

    # Interpolate between the two points around the crossing
    index = changes[0]
    x0, x1 = vin[index], vin[index + 1]
    y0, y1 = vout[index], vout[index + 1]
    threshold = x0 + (half - y0) * (x1 - x0) / (y1 - y0)
    sense = "inverting" if above[index] else "non-inverting"

    if not clear_of_rails(threshold, vdd):
        raise WuqritError(f"threshold {threshold:.4g} V is within {RAIL_MARGIN:.0%} of a rail "
                          f"(vdd {vdd:g} V)")
    return float(threshold), sense


def side_states(cell, pin, table):
    """Levels of the other inputs at which the pin decides the output, from the cell's truth table."""
    cell.check_input(pin)
    position = cell.inputs.index(pin)
    others = [name for name in cell.inputs if name != pin]
    states = []
    for levels in product((0, 1), repeat=len(others)):
        low = levels[:position] + (0,) + levels[position:]
        high = levels[:position] + (1,) + levels[position:]
        if low not in table or high not in table:
            raise WuqritError(f"truth table of {cell.short} lacks the vectors around "
                              f"{describe(zip(others, levels))}")
        if table[low] != table[high]:
            states.append(dict(zip(others, levels)))
    return states


def read_sweep(path, vdd):
    """Input and output curves that a wrdata line wrote, checked against the sweep asked for."""
    if not path.exists():
        raise WuqritError(f"{path}: sweep data not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "v(y)"]:
        raise WuqritError(f"{path}: unexpected heading {lines[:1]}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WuqritError(f"{path}: unreadable sweep data ({error})") from None
    points = round(vdd / STEP) + 1
    if data.shape != (points, 2) or abs(data[0, 0]) > 1e-9 or abs(data[-1, 0] - vdd) > 1e-6:
        raise WuqritError(f"{path}: expected {points} points from 0 to {vdd:g} V, "
                          f"found shape {data.shape}")
    return data[:, 0], data[:, 1]


def measure(cell, pin, states, conditions, folder):
    """Threshold and sense of a pin at each of the given side states, all swept in one process."""
    cell.check_input(pin)
    others = [name for name in cell.inputs if name != pin]
    if not states:
        raise WuqritError(f"{cell.short} pin {pin}: no side state to measure")
    ordered = []
    for state in states:
        if sorted(state) != sorted(others):
            raise WuqritError(f"{cell.short} pin {pin}: side state {describe(state)} must set each of "
                              f"{', '.join(others) or 'no other input'}")
        ordered.append({name: state[name] for name in others})
    states = ordered

    # Clear old data so that a sweep that was not written cannot be read
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"threshold_{cell.name}_{pin}"
    files = [folder / f"{stem}_{index}.txt" for index in range(len(states))]
    for path in files:
        path.unlink(missing_ok=True)

    # Sweep the pin once per side state
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    sweeps = []
    for state, path in zip(states, files):
        sweeps += bench.set_inputs("cell", {**state, pin: 0})
        sweeps += [bench.sweep("cell", pin, STEP), f"wrdata {path.name} v(y)"]
    deck = spice.fill("threshold.sp", {
        "CELL": cell.name, "PIN": pin, "HEADER": conditions.header, "NETLIST": cell.netlist,
        "CIRCUIT": bench.circuit(), "SWEEPS": "\n".join(sweeps),
    })
    spice.run_cell(deck, folder, stem, cell)

    # Find each crossing
    results = []
    for state, path in zip(states, files):
        try:
            threshold, sense = crossing(*read_sweep(path, conditions.vdd), conditions.vdd)
        except WuqritError as error:
            raise WuqritError(f"{cell.name} pin {pin} at {describe(state)}: {error}") from None
        results.append(Threshold(cell.name, pin, state, threshold, sense))
    return results


def measure_pin(cell, pin, conditions, folder):
    """Thresholds of a pin at every side state in which it decides the output."""
    folder = Path(folder)
    cell.check_input(pin)
    if len(cell.inputs) == 1:
        return measure(cell, pin, [{}], conditions, folder)
    table = truth_table(cell, conditions, folder / "logic")
    return measure(cell, pin, side_states(cell, pin, table), conditions, folder)


def for_polarity(results, polarity):
    """The threshold a strike must reach: the highest for a node held high, the lowest for one held low."""
    results = list(results)
    check_polarity(polarity)
    if not results:
        raise WuqritError(f"no thresholds to choose from for a node held {polarity}")
    pins = {(result.cell, result.pin) for result in results}
    if len(pins) > 1:
        raise WuqritError("thresholds of more than one fan-out pin: "
                          + ", ".join(f"{cell} pin {pin}" for cell, pin in sorted(pins)))
    choose = max if polarity == "high" else min
    return choose(results, key=lambda result: result.threshold)
