# Switching thresholds of fan-out pins

from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from . import WuqritError, spice
from .corners import corner
from .kit import cell_name, check_view
from .logic import apply, cell_ports, input_pins, run_cell, source, testbench, truth_table_for
from .netlists import BUILD, netlist

STEP = 0.001
RAIL_MARGIN = 0.1
SENSES = ("inverting", "non-inverting")
POLARITIES = ("high", "low")


@dataclass
class Threshold:
    cell: str
    pin: str
    side: dict
    threshold: float
    sense: str


def describe_side(side):
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "no side inputs"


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

    if not RAIL_MARGIN * vdd <= threshold <= (1 - RAIL_MARGIN) * vdd:
        raise WuqritError(f"threshold {threshold:.4g} V is within {RAIL_MARGIN:.0%} of a rail "
                          f"(vdd {vdd:g} V)")
    return float(threshold), sense


def controlling(pins, table, pin):
    """Levels of the other inputs at which the pin decides the output."""
    if pin not in pins:
        raise WuqritError(f"no input pin {pin}: the inputs are {', '.join(pins)}")
    position = pins.index(pin)
    others = [name for name in pins if name != pin]
    states = []
    for levels in product((0, 1), repeat=len(others)):
        low = levels[:position] + (0,) + levels[position:]
        high = levels[:position] + (1,) + levels[position:]
        if low not in table or high not in table:
            raise WuqritError(f"truth table lacks the vectors around {describe_side(dict(zip(others, levels)))}")
        if table[low] != table[high]:
            states.append(dict(zip(others, levels)))
    return states


def side_states(cell, pin, truth=None, folder=None):
    """Side states of a pin, from a given truth table or else from the plain view at tt."""
    if truth is None:
        cell = cell_name(cell)
        truth = truth_table_for(cell, "plain", "tt", folder or BUILD / "logic" / cell)
    pins, table = truth
    return controlling(pins, table, pin)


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


def measure(cell, pin, side_states, header_text, netlist_path, vdd, folder):
    """Threshold and sense of a pin at each side state, all swept in one process."""
    port_names = cell_ports(cell, netlist_path)
    pins = input_pins(port_names)
    if pin not in pins:
        raise WuqritError(f"{cell} has no input pin {pin}: the inputs are {', '.join(pins)}")
    others = [name for name in pins if name != pin]
    states = [dict(state) for state in side_states]
    if not states:
        raise WuqritError(f"{cell} pin {pin}: no side state to measure")
    for state in states:
        if sorted(state) != sorted(others) or any(level not in (0, 1) for level in state.values()):
            raise WuqritError(f"{cell} pin {pin}: side state {state} must give 0 or 1 to each "
                              f"of {', '.join(others) or 'no other input'}")

    # Clear old data so that a sweep that was not written cannot be read
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"threshold_{cell}_{pin}"
    files = [folder / f"{stem}_{index}.txt" for index in range(len(states))]
    for path in files:
        path.unlink(missing_ok=True)

    # Sweep the pin once per side state
    sweeps = []
    for state, path in zip(states, files):
        sweeps += apply({name: state[name] for name in others}, vdd)
        sweeps += [f"dc {source(pin)} 0 {vdd:.10g} {STEP:g}", f"wrdata {path.name} v(y)"]
    sources, nets = testbench(port_names)
    deck = spice.fill("threshold.sp", {
        "HEADER": header_text, "NETLIST": Path(netlist_path).resolve(), "VDD": f"{vdd:.10g}",
        "SOURCES": sources, "PORTS": nets, "CELL": cell, "SWEEPS": "\n".join(sweeps),
    })
    run_cell(deck, folder, stem, cell, netlist_path)

    # Find each crossing
    results = []
    for state, path in zip(states, files):
        ordered = {name: state[name] for name in others}
        try:
            threshold, sense = crossing(*read_sweep(path, vdd), vdd)
        except WuqritError as error:
            raise WuqritError(f"{cell} pin {pin} at {describe_side(ordered)}: {error}") from None
        results.append(Threshold(cell, pin, ordered, threshold, sense))
    return results


def measure_for(cell, pin, side_states, view, corner_name, folder):
    """Thresholds of a kit cell's pin in a view and corner, at every side state if none are given."""
    cell = cell_name(cell)
    check_view(view)
    chosen = corner(corner_name)
    if side_states is None:
        pins, table = truth_table_for(cell, view, corner_name, folder)
        side_states = controlling(pins, table, pin)
    return measure(cell, pin, side_states, spice.header(chosen), netlist(cell, view),
                   chosen.vdd, folder)


def for_polarity(results, polarity):
    """The threshold a strike must reach: the highest for a node held high, the lowest for one held low."""
    results = list(results)
    if polarity not in POLARITIES:
        raise WuqritError(f"unknown polarity '{polarity}': the polarities are {', '.join(POLARITIES)}")
    if not results:
        raise WuqritError(f"no thresholds to choose from for a node held {polarity}")
    pins = {(result.cell, result.pin) for result in results}
    if len(pins) > 1:
        raise WuqritError("thresholds of more than one fan-out pin: "
                          + ", ".join(f"{cell} pin {pin}" for cell, pin in sorted(pins)))
    choose = max if polarity == "high" else min
    return choose(results, key=lambda result: result.threshold)
