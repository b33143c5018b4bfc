# Whole timed paths replayed in ngspice from OpenSTA's write_path_spice decks

import csv
import os
import re
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np

from .. import WuqritError, netlists, progress, spice
from ..arcs import DELAY_SHARE, SLEW_HIGH, SLEW_LOW
from ..bench import signoff_context
from ..corners import corner
from ..files import RUNS, run_folder
from ..kit import CELLS, SUPPLIES, short_name
from ..levels import RAIL_MARGIN
from ..liberty import FUNCTIONS
from ..liberty import path as liberty_path
from ..liberty import evaluate as function_level
from ..pool import run_all
from . import tools
from .loads import check_spef
from .designs import design as bundled
from .wrappers import wrapped

# The replay's step: 1 ps, no coarser than the Liberty's (a twentieth of the input ramp, at most 5 ps)
STEP_S = 1e-12
# OpenSTA prints arrivals to 1e-6 ns, so a group's delay matches a stage's to this
MATCH_NS = 1.5e-6
EDGES = ("rise", "fall")
# Each path's waveforms, beside the other paths' decks of its design
WAVES = "waves_{index}.txt"
# Characters of OpenSTA's net and pin names that ngspice reads as operators in a vector's name
NODE_CHARACTERS = re.compile(r"[\[\]/:]")


@dataclass(frozen=True)
class Point:
    """A pin or port on a path, with the edge, arrival and slew that STA gives it, in ns."""
    pin: str
    port: bool
    edge: str
    arrival_ns: float
    slew_ns: float


@dataclass(frozen=True)
class Group:
    """A timing group between a stage's pins, with its condition (None for none) and its delay on the path's edges."""
    when: str
    delay_ns: float


@dataclass
class Stage:
    """One cell on a path: its input and output points, the group STA took and the side state replayed."""
    instance: str
    cell: str
    before: Point
    after: Point
    groups: list
    inputs: tuple = ()
    when: str = None
    side: dict = field(default_factory=dict)

    @property
    def delay_ns(self):
        return self.after.arrival_ns - self.before.arrival_ns

    @property
    def pin(self):
        return self.before.pin.rsplit("/", 1)[1]

    @property
    def output(self):
        return self.after.pin.rsplit("/", 1)[1]


@dataclass
class TimedPath:
    """One timed path of a design at a corner: its points and stages, and its deck."""
    design: str
    corner: str
    index: int
    points: list
    stages: list = field(default_factory=list)
    deck: object = None

    @property
    def delay_ns(self):
        return self.points[-1].arrival_ns - self.points[0].arrival_ns

    @property
    def label(self):
        last = self.points[-1]
        return f"{self.design} path {self.index} at {self.corner}: {self.points[0].pin} to {last.pin} ({last.edge})"


def _rows(path, fields):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise WuqritError(f"can't read {path}: {error.strerror}") from None
    with handle:
        reader = csv.reader(handle)
        if next(reader, None) != fields:
            raise WuqritError(f"{path}, line 1: the header is not {','.join(fields)}")
        for number, row in enumerate(reader, start=2):
            if len(row) != len(fields):
                raise WuqritError(f"{path}, line {number}: {len(row)} fields where {len(fields)} are expected")
            yield number, dict(zip(fields, row))


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise WuqritError(f"{where}: '{text}' is not a number") from None


def _edge(text, where):
    if text not in EDGES:
        raise WuqritError(f"{where}: edge '{text}' is neither rise nor fall")
    return text


def read_paths(folder, design, corner):
    """The paths that paths.tcl wrote into a folder, with each stage's timing groups."""
    folder = Path(folder)
    paths = {}
    for number, row in _rows(folder / "points.csv", ["path", "pin", "port", "edge", "arrival_ns", "slew_ns"]):
        where = f"{folder / 'points.csv'}, line {number}"
        index = int(_number(row["path"], where))
        if row["port"] not in ("0", "1"):
            raise WuqritError(f"{where}: port '{row['port']}' is neither 0 nor 1")
        point = Point(row["pin"], row["port"] == "1", _edge(row["edge"], where),
                      _number(row["arrival_ns"], where), _number(row["slew_ns"], where))
        paths.setdefault(index, TimedPath(design, corner, index, [])).points.append(point)
    if not paths:
        raise WuqritError(f"{folder / 'points.csv'}: no path")
    groups = {}
    for number, row in _rows(folder / "groups.csv", ["path", "from_pin", "to_pin", "when", "from_edge", "to_edge",
                                                     "delay_ns"]):
        where = f"{folder / 'groups.csv'}, line {number}"
        key = (int(_number(row["path"], where)), row["from_pin"], row["to_pin"])
        groups.setdefault(key, []).append(Group(row["when"] or None, _number(row["delay_ns"], where)))
    for index, path in sorted(paths.items()):
        path.stages = stages_of(path, groups)
        path.deck = folder / f"path_{index}_1.sp"
    return [paths[index] for index in sorted(paths)]


def stages_of(path, groups):
    """The stages of a path: each instance's input point followed by its output point."""
    points = path.points
    if len(points) < 3 or not points[0].port or not points[-1].port:
        raise WuqritError(f"{path.label}: a path runs from a port through one cell or more to a port")
    stages = []
    for before, after in zip(points[1:-1:2], points[2:-1:2]):
        instance, _ = before.pin.rsplit("/", 1)
        if after.pin.rsplit("/", 1)[0] != instance:
            raise WuqritError(f"{path.label}: {before.pin} and {after.pin} are not one cell's input and output")
        found = groups.get((path.index, before.pin, after.pin))
        if not found:
            raise WuqritError(f"{path.label}: STA gave no timing group from {before.pin} to {after.pin}")
        stages.append(Stage(instance, "", before, after, found))
    if len(points) != 2 * len(stages) + 2:
        raise WuqritError(f"{path.label}: {len(points)} points are not two ports around pairs of cell pins")
    return stages


def condition_levels(when, where):
    """The levels of a condition that is a conjunction of pins, each maybe negated: 'A1*!S' or 'A1&!S'."""
    levels = {}
    if re.search(r"[|+^]", when):
        raise WuqritError(f"{where}: condition '{when}' is not a conjunction of pins")
    for term in re.split(r"[*&]", re.sub(r"[\s()]", "", when)):
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not match:
            raise WuqritError(f"{where}: condition '{when}' is not a conjunction of pins")
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


def sensitising_states(cell, inputs, pin, positive):
    """The levels of the other inputs at which the pin decides the output with the given sense, in order."""
    function = FUNCTIONS[short_name(cell)]
    others = [name for name in inputs if name != pin]
    found = []
    for levels in product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = function_level(function, {**state, pin: 0})
        high = function_level(function, {**state, pin: 1})
        if low != high and (high == 1) == positive:
            found.append(state)
    return found


def choose_side(stage, inputs):
    """Set the side state that the stage replays, from the timing group that STA took.

    STA takes the group whose delay is the stage's. A group with a condition gives its levels; where only the
    group without one matches, the pin's states agree within the arcs bound (else the Liberty would hold a
    group per state), and the first state that sensitises the pin with the stage's sense is replayed.
    """
    where = f"{stage.instance} ({short_name(stage.cell)}) {stage.pin} to {stage.output}"
    matching = [group for group in stage.groups if abs(group.delay_ns - stage.delay_ns) <= MATCH_NS]
    if not matching:
        raise WuqritError(f"{where}: no timing group gives the stage's delay of {stage.delay_ns:.6f} ns "
                          f"({', '.join(f'{group.delay_ns:.6f}' for group in stage.groups)})")
    stage.inputs = tuple(inputs)
    positive = stage.before.edge == stage.after.edge
    conditioned = [group for group in matching if group.when]
    if conditioned:
        stage.when = conditioned[0].when
        levels = condition_levels(stage.when, where)
        others = [name for name in inputs if name != stage.pin]
        if sorted(levels) != sorted(others):
            raise WuqritError(f"{where}: condition '{stage.when}' does not set each of {', '.join(others)}")
        function = FUNCTIONS[short_name(stage.cell)]
        low, high = (function_level(function, {**levels, stage.pin: level}) for level in (0, 1))
        if low == high or (high == 1) != positive:
            raise WuqritError(f"{where}: at '{stage.when}' the pin does not switch the output "
                              f"{'with' if positive else 'against'} its edge")
        stage.side = levels
    else:
        states = sensitising_states(stage.cell, inputs, stage.pin, positive)
        if not states:
            raise WuqritError(f"{where}: no side state lets the pin switch the output "
                              f"{'with' if positive else 'against'} its edge")
        stage.side = states[0]
    return stage


# The deck

@dataclass(frozen=True)
class Subckt:
    name: str
    lines: list


def _subckts(text, source):
    """The deck's lines outside subcircuits, and each stage subcircuit, in order."""
    top, found, current = [], [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = Subckt(words[1], [line])
        elif head == ".ends":
            if current is None:
                raise WuqritError(f"{source}: .ends outside a subcircuit")
            current.lines.append(line)
            found.append(current)
            current = None
        elif current is not None:
            current.lines.append(line)
        else:
            top.append(line)
    if current is not None:
        raise WuqritError(f"{source}: subcircuit {current.name} has no .ends")
    return top, found


GATE = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)$")


def gates(subckts, source):
    """Each stage's gate as the deck holds it: (subcircuit, instance, pin, output, cell, pins in port order)."""
    found = []
    for subckt in subckts:
        for index, line in enumerate(subckt.lines):
            match = GATE.match(line)
            if not match:
                continue
            call = subckt.lines[index + 1].split() if index + 1 < len(subckt.lines) else []
            instance, pin, output = match.groups()
            if not call or call[0] != f"x{instance}":
                raise WuqritError(f"{source}: the gate {instance} of {subckt.name} has no instance line after it")
            pins = [word.rsplit("/", 1)[1] for word in call[1:-1]]
            found.append((subckt, instance, pin, output, call[-1], pins))
    return found


def node_names(text):
    """A map of each node name that holds an operator character of ngspice to a name without one."""
    tokens = set(text.split())
    renamed = {}
    for token in sorted(tokens):
        if NODE_CHARACTERS.search(token) and not token.startswith(("+", "*", "(", '"')):
            renamed[token] = NODE_CHARACTERS.sub("_", token)
    clashes = sorted({new for new in renamed.values() if new in tokens}
                     | {new for new in renamed.values() if list(renamed.values()).count(new) > 1})
    if clashes:
        raise WuqritError(f"renamed nodes clash with others: {', '.join(clashes)}")
    return renamed


def deck_text(path, text, port_loads_f, vdd, step_s=STEP_S, stop_s=None):
    """The deck to replay: the side inputs of each stage from the group STA took, a capacitor of each output
    port's load, the analysis at the step, and every point's voltage written to WAVES.

    Returns the text and the node of each point.
    """
    source = str(path.deck)
    top, subckts = _subckts(text, source)
    found = gates(subckts, source)
    expected = [(stage.instance, stage.pin, stage.output) for stage in path.stages]
    if [(instance, pin, output) for _, instance, pin, output, _, _ in found] != expected:
        raise WuqritError(f"{source}: the deck's gates are not the stages that STA timed on {path.label}")

    # Side inputs from the group STA took
    for stage, (subckt, instance, pin, output, cell, pins) in zip(path.stages, found):
        stage.cell = cell
        choose_side(stage, [name for name in pins if name not in SUPPLIES and name != output])
        set_pins = set()
        for index, line in enumerate(subckt.lines):
            words = line.split()
            if len(words) == 4 and words[0].lower().startswith("v") and words[2] == "0" and "/" in words[1]:
                owner, name = words[1].rsplit("/", 1)
                if owner == instance and name in stage.side:
                    subckt.lines[index] = f"{words[0]} {words[1]} 0 {stage.side[name] * vdd:.3f}"
                    set_pins.add(name)
        if set_pins != set(stage.side):
            raise WuqritError(f"{source}: gate {instance} has no source on {', '.join(sorted(set(stage.side) - set_pins))}")

    # The output ports' loads, in the subcircuit whose net reaches them
    for number, (port, load) in enumerate(sorted(port_loads_f.items())):
        for subckt in subckts:
            if any(port in line.split() for line in subckt.lines[1:] if not line.startswith("*")):
                subckt.lines.insert(-1, f"cport{number} {port} 0 {load:.6g}")

    # The analysis and the points' voltages
    kept = [_absolute(line, Path(path.deck).parent) for line in top
            if not line.lower().startswith((".tran", ".print", ".end"))]
    body = "\n".join(kept + [line for subckt in subckts for line in subckt.lines])
    renamed = node_names(body)
    for old, new in sorted(renamed.items(), key=lambda item: -len(item[0])):
        body = re.sub(rf"(?<!\S){re.escape(old)}(?!\S)", new, body)
    nodes = [renamed.get(point.pin, point.pin) for point in path.points]
    stop = _stop(top, source) if stop_s is None else stop_s
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran {step_s:.4g} {stop:.6g} 0 {step_s:.4g}",
               f"wrdata {WAVES.format(index=path.index)} " + " ".join(f"v({node})" for node in nodes), "quit 0", ".endc", ".end"]
    return body + "\n\n" + "\n".join(control) + "\n", nodes


def _absolute(line, folder):
    """An .include of a file beside the deck, as its absolute path, so that the deck runs in a folder of its own."""
    match = re.fullmatch(r'\.include\s+"?([^"]+)"?\s*', line, re.IGNORECASE)
    if not match or Path(match.group(1)).is_absolute():
        return line
    return f'.include "{(folder / match.group(1)).resolve()}"'


def _stop(top, source):
    for line in top:
        words = line.split()
        if words and words[0].lower() == ".tran" and len(words) >= 3:
            return _number(words[2], f"{source}, {line}")
    raise WuqritError(f"{source}: no .tran line")


# Measurement

def crossings(times, values, level):
    """Each time at which the curve crosses the level, by linear interpolation, with its direction."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


@dataclass(frozen=True)
class Replayed:
    """What ngspice gives at one point: the time it crosses the delay threshold and its slew, in ns; or why not."""
    time_ns: float = None
    slew_ns: float = None
    wrong: str = None


def measure_point(times, values, edge, vdd):
    """The point's delay crossing and 20-80% slew in ns, or the reason its edge is not the one STA timed."""
    low, high = RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd
    start, end = values[0], values[-1]
    rising = edge == "rise"
    if (start > low if rising else start < high) or (end < high if rising else end > low):
        return Replayed(wrong=f"starts at {start:.3f} V and ends at {end:.3f} V, where STA times a {edge}")
    middle = [time for time, direction in crossings(times, values, DELAY_SHARE * vdd) if direction == edge]
    if not middle:
        return Replayed(wrong=f"never crosses {DELAY_SHARE * vdd:.3f} V on a {edge}")
    at = middle[-1]
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    before = [time for time, direction in crossings(times, values, first * vdd) if direction == edge and time <= at]
    after = [time for time, direction in crossings(times, values, second * vdd) if direction == edge and time >= at]
    if not before or not after:
        return Replayed(wrong=f"has no {SLEW_LOW:.0%} to {SLEW_HIGH:.0%} {edge} around its delay crossing")
    return Replayed(at * 1e9, (after[0] - before[-1]) * 1e9)


def read_waves(path, count):
    """Time and each point's voltage from the wrdata file."""
    if not Path(path).exists():
        raise WuqritError(f"{path}: the replay wrote no waveforms")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise WuqritError(f"{path}: unreadable waveforms ({error})") from None
    if data.shape[1] != count + 1 or data.shape[0] < 2:
        raise WuqritError(f"{path}: {data.shape[1]} columns where time and {count} voltages are expected")
    return data[:, 0], [data[:, column] for column in range(1, count + 1)]


def percent(replayed, timed):
    if timed <= 0:
        raise WuqritError(f"STA gives {timed:g} ns, and an error needs a positive time")
    return 100 * (replayed - timed) / timed


@dataclass
class Outcome:
    """A replayed path: each point's measure, and whether every stage switched as STA timed it."""
    path: TimedPath
    points: list

    @property
    def wrong(self):
        return [(point, replayed) for point, replayed in zip(self.path.points, self.points) if replayed.wrong]

    @property
    def delay_ns(self):
        return self.points[-1].time_ns - self.points[0].time_ns

    @property
    def error_pct(self):
        return percent(self.delay_ns, self.path.delay_ns)

    def stage_errors(self):
        """Each stage's delay and output slew, STA's and the replay's, with their errors in percent."""
        found = []
        for index, stage in enumerate(self.path.stages):
            before, after = self.points[1 + 2 * index], self.points[2 + 2 * index]
            delay = after.time_ns - before.time_ns
            found.append((stage, delay, percent(delay, stage.delay_ns), after.slew_ns,
                          percent(after.slew_ns, stage.after.slew_ns)))
        return found


def replay_deck(job):
    """Run one path's deck and measure every point."""
    path, text, vdd, folder = job
    spice.run(text, folder, name=f"replay_{path.index}")
    times, curves = read_waves(Path(folder) / WAVES.format(index=path.index), len(path.points))
    return Outcome(path, [measure_point(times, values, point.edge, vdd) for point, values in zip(path.points, curves)])


# Whole designs

def write_decks(design, liberty, cells_netlist, header_path, count, folder, corner):
    """Run OpenSTA on the routed design: the count worst paths, their groups and a write_path_spice deck each."""
    for source in (design.routed, design.spef, design.sdc, Path(liberty)):
        if not Path(source).is_file():
            raise WuqritError(f"{source} is missing: path replay reads it")
    check_spef(design)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "paths.log"
    text = tools.run(["sta", "-no_init", "-no_splash", "-exit", tools.script("paths.tcl")], log,
                     what=f"paths of {design.name} at {corner}",
                     env={"WUQRIT_LIBERTY": str(Path(liberty).resolve()), "WUQRIT_NETLIST": str(design.routed.resolve()),
                          "WUQRIT_TOP": design.name, "WUQRIT_SPEF": str(design.spef.resolve()),
                          "WUQRIT_SDC": str(design.sdc.resolve()), "WUQRIT_OUT": str(folder.resolve()),
                          "WUQRIT_COUNT": str(count), "WUQRIT_CELLS": str(Path(cells_netlist).resolve()),
                          "WUQRIT_MODELS": str(Path(header_path).resolve())})
    bad = tools.warnings(text)
    if bad:
        raise WuqritError(f"OpenSTA on {design.name} (log {log}):\n" + "\n".join(bad))
    paths = read_paths(folder, design.name, corner)
    if len(paths) != count:
        raise WuqritError(f"{design.name} at {corner}: OpenSTA found {len(paths)} paths where {count} are asked for")
    loads = {row["port"]: _number(row["load_f"], f"{folder / 'ports.csv'}, line {number}")
             for number, row in _rows(folder / "ports.csv", ["port", "load_f"])}
    return paths, loads


def write_cells(netlist, out):
    """The cells' netlist view that write_path_spice reads, from a netlist of their subcircuits."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise WuqritError(f"can't read {netlist}: {error.strerror}") from None
    out.write_text(wrapped(text, str(netlist)))
    return out


def replay(designs, corner, netlist, header_path, liberty, vdd, count, folder, step_s=STEP_S, jobs=None):
    """Replay the count worst paths of each design at one corner; the outcomes, in order."""
    folder = Path(folder)
    cells = write_cells(netlist, folder / "cells_wrapped.spice")
    work = []
    for design in designs:
        paths, loads = write_decks(design, liberty, cells, header_path, count, folder / design.name, corner)
        for path in paths:
            text = path.deck.read_text()
            replayed, _ = deck_text(path, text, loads, vdd, step_s)
            work.append((path, replayed, vdd, path.deck.parent / f"replay_{path.index}"))
    progress(f"paths: {len(work)} decks at {corner}, a {step_s * 1e12:g} ps step")
    return run_all(replay_deck, work, jobs)


def print_outcomes(outcomes, stream=sys.stderr):
    """Every path's delay, STA's and the replay's, and under it each stage's delay and slew with their errors."""
    for outcome in outcomes:
        path = outcome.path
        if outcome.wrong:
            print(f"{path.label}: FAILS, a stage switches the wrong way", file=stream)
            for point, replayed in outcome.wrong:
                print(f"  {point.pin}: {replayed.wrong}", file=stream)
            continue
        print(f"{path.label}: STA {path.delay_ns * 1e3:.1f} ps, ngspice {outcome.delay_ns * 1e3:.1f} ps, "
              f"error {outcome.error_pct:+.2f}%", file=stream)
        print(f"  {'stage':28} {'cell':9} {'arc':10} {'side':14} {'STA ps':>8} {'ngspice':>8} {'error %':>8} "
              f"{'slew STA':>8} {'ngspice':>8} {'error %':>8}", file=stream)
        for stage, delay, delay_error, slew, slew_error in outcome.stage_errors():
            arc = f"{stage.pin}{'^' if stage.before.edge == 'rise' else 'v'}{stage.output}" \
                  f"{'^' if stage.after.edge == 'rise' else 'v'}"
            side = " ".join(f"{name}={level}" for name, level in stage.side.items()) or "-"
            print(f"  {stage.instance:28} {short_name(stage.cell):9} {arc:10} {side:14} "
                  f"{stage.delay_ns * 1e3:8.1f} {delay * 1e3:8.1f} {delay_error:+8.2f} "
                  f"{stage.after.slew_ns * 1e3:8.1f} {slew * 1e3:8.1f} {slew_error:+8.2f}", file=stream)


def figures(outcomes):
    """The bench's figures: the worst path error, and the worst stage delay and slew errors, in percent.

    A path with a stage on the wrong edge fails the bench, which then prints no figure.
    """
    if not outcomes:
        raise WuqritError("no path was replayed")
    failed = [outcome.path.label for outcome in outcomes if outcome.wrong]
    if failed:
        raise WuqritError(f"{len(failed)} of {len(outcomes)} paths have a stage that switches the wrong way: "
                          + "; ".join(failed))
    stages = [item for outcome in outcomes for item in outcome.stage_errors()]
    return [("error_pct", max(abs(outcome.error_pct) for outcome in outcomes)),
            ("stage_delay_error_pct", max(abs(item[2]) for item in stages)),
            ("stage_slew_error_pct", max(abs(item[4]) for item in stages)),
            ("paths", float(len(outcomes)))]


def run_bench(names, count, environment=None, step_s=STEP_S, corner_name=None, runs=RUNS):
    """The figures of the count worst paths of each named design at one corner, each path printed.

    Under signoff the paths are replayed on signoff's netlist, with its header as the model file. With a
    corner instead, they are replayed on the project's extracted netlists with the corner's own header, in a
    run folder of their own.
    """
    if count < 1:
        raise WuqritError(f"--count {count}: a bench replays one path or more of each design")
    designs = [bundled(name) for name in dict.fromkeys(names)]
    if corner_name is None:
        context = signoff_context(os.environ if environment is None else environment)
        corner_name, netlist, vdd, folder = context.corner, context.netlist, context.conditions.vdd, context.folder
        header_text = context.conditions.header
    else:
        chosen = corner(corner_name)
        folder = run_folder(runs)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(Path(netlists.netlist(name, "extracted")).read_text() for name in CELLS))
        header_text, vdd = spice.header(chosen), chosen.vdd
        progress(f"paths: run folder {folder}")
    header_path = Path(folder) / "header.spice"
    header_path.parent.mkdir(parents=True, exist_ok=True)
    header_path.write_text(header_text)
    outcomes = replay(designs, corner_name, netlist, header_path, liberty_path("extracted", corner_name), vdd, count,
                      folder, step_s)
    print_outcomes(outcomes)
    return figures(outcomes)

