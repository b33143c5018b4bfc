# Timing arcs of a cell and their measurement: delay, slew and energy over a grid of input slews and loads

import math
import re
from dataclasses import dataclass

from . import WuqritError, logic, spice
from .levels import logic_level
from .states import state_text
from .testbench import RAILS, SUPPLY_CURRENT, Testbench, forced

# The library's thresholds: delay from 50% of the input to 50% of the output, slew from 20% to 80%
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# A straight ramp between the rails whose 20% to 80% time is the slew takes the slew over this share
RAMP_SHARE = SLEW_HIGH - SLEW_LOW
# Input slews in ns, and loads in pF of a cell of drive strength 1, scaled by the drive strength. The fall
# delay of the inverting cells bends hard at slow inputs into light loads, where the output's fall starts
# before the input's midpoint: eight slews by seven loads left 18 of the 42 cell centres of inv_1's
# cell_fall over 0.8 of the arcs bound, and with the light loads and slow slews added here no centre of
# any cell's table lies over 0.72 (runs grid-1 and grid-2: plain at tt_10y, extracted at tt)
SLEWS_NS = (0.01, 0.025, 0.06, 0.1, 0.15, 0.25, 0.35, 0.5, 0.7, 1.0, 1.25, 1.5)
LOADS_PF = (0.0005, 0.00085, 0.0015, 0.0025, 0.004, 0.0065, 0.01, 0.016, 0.027, 0.07, 0.2)
# The input rises after this delay, and each edge has this time to settle after its ramp. Half the load
# part is too short for the weak pull-up of nor3_1 (1.76 V after its rise into 70 fF, run liberty-4), and
# the settled check below refuses any point that has not settled
START_NS = 0.1
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 120.0
# The transient's longest step: a twentieth of the input's ramp, and never over 5 ps, since 20 ps made
# the slew of buf_4 into 2 fF 20% too slow (30.9 ps at 5 ps, 30.5 ps at 1 ps, 36.8 ps at 20 ps)
STEPS_PER_RAMP = 20
LONGEST_STEP_S = 5e-12
# The output has settled when it lies within this share of the supply from its rail
SETTLED_SHARE = 0.02
# The transient runs this far past the last window, so that a measure at its end lies inside it
END_S = 10e-12
# The pin capacitance is the charge over the swing at this grid point (slew and load indices)
CAPACITANCE_POINT = (2, 0)
DRIVE = re.compile(r"_(\d+)$")
# The largest output slew that the library allows, in ns, is its largest input slew, so that every slew
# it allows lies on the tables. Each cell's tables stop at the load where the slowest of its arcs reaches
# it at that input slew, bisected this many times on a log scale between the grid's least and largest load
MAX_TRANSITION_NS = SLEWS_NS[-1]
LOAD_BISECTIONS = 12
# Each edge of the pin with its levels before and after it
EDGES = (("rise", 0, 1), ("fall", 1, 0))


@dataclass(frozen=True)
class Arc:
    """One input pin to the output, at one side state of the other inputs.

    sense is 'negative_unate' when the output falls as the pin rises, 'positive_unate' when it rises.
    """
    pin: str
    side: tuple
    sense: str

    @property
    def label(self):
        return f"{self.pin} at {state_text(self.side) or 'no side input'}"


def drive_strength(cell):
    """The drive strength of a cell from its name (inv_4 is 4)."""
    match = DRIVE.search(cell.name)
    if not match:
        raise WuqritError(f"{cell.name}: no drive strength at the end of its name")
    return int(match.group(1))


def grid(cell, largest=None):
    """The input slews in ns and the loads in pF of a cell's tables, the loads cut at largest (pF) if given.

    A cut grid holds every load under largest and then largest itself.
    """
    strength = drive_strength(cell)
    loads = tuple(round(load * strength, 6) for load in LOADS_PF)
    if largest is not None:
        if not loads[0] < largest <= loads[-1]:
            raise WuqritError(f"{cell.name}: a largest load of {largest:g} pF lies outside the grid's "
                              f"{loads[0]:g} to {loads[-1]:g} pF")
        loads = tuple(load for load in loads if load < largest) + (largest,)
    return SLEWS_NS, loads


def arcs(cell, table):
    """Every sensitised (pin, side state) of a cell, from its truth table keyed like logic.truth_table."""
    found = []
    for position, pin in enumerate(cell.inputs):
        others = [name for name in cell.inputs if name != pin]
        for vector in sorted(table):
            if vector[position] != 0:
                continue
            rising = vector[:position] + (1,) + vector[position + 1:]
            if table[vector] == table[rising]:
                continue
            side = tuple((name, vector[cell.inputs.index(name)]) for name in others)
            found.append(Arc(pin, side, "positive_unate" if table[rising] else "negative_unate"))
    if not found:
        raise WuqritError(f"{cell.name}: no input decides the output")
    return found


def still_load(cell):
    """The load in F of the edges that leave the output still: the grid's least."""
    return grid(cell)[1][0] * 1e-12


@dataclass(frozen=True)
class Still:
    """One input pin at one side state of the other inputs in which its edges leave the output still."""
    pin: str
    side: tuple

    @property
    def label(self):
        return f"{self.pin} at {state_text(self.side)}"


def still(cell, table):
    """Every (pin, side state) whose edges leave the output still, from the truth table."""
    found = []
    for position, pin in enumerate(cell.inputs):
        others = [name for name in cell.inputs if name != pin]
        for vector in sorted(table):
            rising = vector[:position] + (1,) + vector[position + 1:]
            if vector[position] == 0 and table[vector] == table[rising]:
                found.append(Still(pin, tuple((name, vector[cell.inputs.index(name)]) for name in others)))
    return found


@dataclass(frozen=True)
class Point:
    """What one transient gives at one input slew and load, in s, J and C."""
    slew: float
    load: float
    delay_rise: float
    delay_fall: float
    transition_rise: float
    transition_fall: float
    energy_rise: float
    energy_fall: float
    charge_rise: float
    charge_fall: float


def _ramp(slew):
    return slew / RAMP_SHARE


def window_s(slew, load, strength):
    """Time in s that one edge of the input takes with the output's settling after it."""
    return _ramp(slew) + (SETTLE_NS + SETTLE_NS_PER_PF * load * 1e12 / strength) * 1e-9


def output_edge(edge, sense):
    """The way the output moves on an edge of the pin."""
    if sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def measure(cell, arc, conditions, folder, slews_ns=None, loads_pf=None):
    """Delay, slew, supply energy and input charge of one arc at every slew and load, in one process.

    Each edge of the pin is a transient of its own along a straight ramp between the rails, from the
    operating point of the state before it, so the series nodes of a stack start where leakage leaves them
    in a cell whose input has stood still. Energy is what the supply delivers over the edge's window, and
    charge what the pin's source moves over it (into the pin as it rises, out as it falls), both positive
    when they flow that way. Each edge's window lasts window_s(slew, load).
    """
    default_slews, default_loads = grid(cell)
    slews_ns = slews_ns or default_slews
    loads_pf = loads_pf or default_loads
    strength = drive_strength(cell)
    vdd = conditions.vdd
    bench = Testbench(vdd)
    source = bench.force("pin", f"pulse(0 {vdd:.10g} 1n 1n 1n 1n 10n)")
    tied = {name: RAILS[level] for name, level in arc.side}
    tied[arc.pin] = "pin"
    bench.place("cell", cell, "y", tied=tied)
    bench.load("y")
    supply = SUPPLY_CURRENT
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd

    # Two transients per point, one per edge, their measures named by the point's index
    lines, points = [], []
    for slew_ns in slews_ns:
        for load_pf in loads_pf:
            index = len(points)
            slew, load = slew_ns * 1e-9, load_pf * 1e-12
            ramp, window = _ramp(slew), window_s(slew, load, strength)
            step = min(ramp / STEPS_PER_RAMP, LONGEST_STEP_S)
            start = START_NS * 1e-9
            stop = start + window
            lines.append(bench.set_load(load))
            for edge, before, after in EDGES:
                output = output_edge(edge, arc.sense)
                first, last = (low, high) if output == "rise" else (high, low)
                lines += [
                    f"alter @{forced('pin')}[pulse] = [ {before * vdd:.10g} {after * vdd:.10g} {start:.6e} "
                    f"{ramp:.6e} {ramp:.6e} {2 * stop:.6e} {4 * stop:.6e} ]",
                    f"tran {step:.4e} {stop + END_S:.6e} 0 {step:.4e}",
                    f"meas tran d{index}_{output} trig v(pin) val={DELAY_SHARE * vdd:.6g} {edge}=1 "
                    f"targ v(y) val={DELAY_SHARE * vdd:.6g} {output}=1",
                    f"meas tran t{index}_{output} trig v(y) val={first:.6g} {output}=1 "
                    f"targ v(y) val={last:.6g} {output}=1",
                    f"meas tran e{index}_{output} integ {supply} from={start:.6e} to={stop:.6e}",
                    f"meas tran q{index}_{edge} integ {source} from={start:.6e} to={stop:.6e}",
                    f"meas tran v{index}_{edge}_start find v(y) at={start:.6e}",
                    f"meas tran v{index}_{edge}_end find v(y) at={stop:.6e}",
                    f"print d{index}_{output} t{index}_{output} e{index}_{output} q{index}_{edge} "
                    f"v{index}_{edge}_start v{index}_{edge}_end",
                    "destroy all",
                ]
            points.append((slew, load))
    title = f"Timing arc of {cell.name}: pin {arc.label}, over the grid of input slews and loads"
    name = f"arc_{cell.name}_{arc.pin}_" + "".join(f"{pin}{level}" for pin, level in arc.side)
    values = spice.run_cases(title, cell, conditions, bench.circuit(), lines, folder, name)
    return [_point(values, index, slew, load, cell, arc, vdd) for index, (slew, load) in enumerate(points)]


def _point(values, index, slew, load, cell, arc, vdd):
    where = f"{cell.name} arc {arc.label} at {slew * 1e9:g} ns and {load * 1e12:g} pF"
    names = [f"{kind}{index}_{edge}" for kind in "dteq" for edge in ("rise", "fall")]
    settled = [f"v{index}_{edge}_{moment}" for edge in ("rise", "fall") for moment in ("start", "end")]
    missing = [name for name in names + settled if name not in values]
    if missing:
        raise WuqritError(f"{where}: no {', '.join(missing)} measured")

    # Each edge must start and end with the output at its rails
    for edge, _, _ in EDGES:
        rising = output_edge(edge, arc.sense) == "rise"
        rails = {"start": 0.0, "end": vdd} if rising else {"start": vdd, "end": 0.0}
        for moment, rail in rails.items():
            value = values[f"v{index}_{edge}_{moment}"]
            if abs(value - rail) > SETTLED_SHARE * vdd:
                raise WuqritError(f"{where}: the output is at {value:.4g} V at the {moment} of the pin's {edge}, "
                                  f"not within {SETTLED_SHARE:.0%} of its rail")
    # A delay may be negative (a slow input whose output crosses half supply first), a slew may not
    for name in names:
        if name[0] == "t" and not values[name] > 0:
            raise WuqritError(f"{where}: {name} is {values[name]:.4g} s, not positive")
    return Point(slew, load, values[f"d{index}_rise"], values[f"d{index}_fall"], values[f"t{index}_rise"],
                 values[f"t{index}_fall"], -vdd * values[f"e{index}_rise"], -vdd * values[f"e{index}_fall"],
                 -values[f"q{index}_rise"], values[f"q{index}_fall"])


def largest_load(cell, found, conditions, folder):
    """The largest load in pF of a cell's tables: the least over its arcs of the load at which the slower
    output slew at the largest input slew reaches MAX_TRANSITION_NS, or the grid's largest load where no
    arc reaches it there.

    Each edge of every arc is an instance of its own in one testbench, with its own load: one driven by a
    ramp up and one by a ramp down, both from the operating point before them, as the tables are measured.
    Each arc's load is bisected on its own, and the lower end of its bracket is a load whose slew was
    measured within the limit.
    """
    _, loads_pf = grid(cell)
    least, largest = loads_pf[0] * 1e-12, loads_pf[-1] * 1e-12
    vdd = conditions.vdd
    limit = MAX_TRANSITION_NS * 1e-9
    slew = SLEWS_NS[-1] * 1e-9
    ramp, window = _ramp(slew), window_s(slew, largest, drive_strength(cell))
    start = START_NS * 1e-9
    stop = start + window
    step = min(ramp / STEPS_PER_RAMP, LONGEST_STEP_S)
    bench = Testbench(vdd)
    for edge, before, after in EDGES:
        bench.force(f"pin_{edge}", f"pulse({before * vdd:.10g} {after * vdd:.10g} {start:.6e} {ramp:.6e} "
                                   f"{ramp:.6e} {2 * stop:.6e} {4 * stop:.6e})")
    # The output of each arc's instance that rises, and of the one that falls
    outputs = []
    for index, arc in enumerate(found):
        made = {}
        for edge, _, _ in EDGES:
            tied = {name: RAILS[level] for name, level in arc.side}
            tied[arc.pin] = f"pin_{edge}"
            bench.place(f"arc{index}_{edge}", cell, f"y{index}_{edge}", tied=tied)
            bench.load(f"y{index}_{edge}", f"cload{index}_{edge}")
            made[output_edge(edge, arc.sense)] = f"v(y{index}_{edge})"
        outputs.append(made)

    # Try the largest load first, then bisect each bracket
    lines = ["setplot const"]
    lines += [line for index in range(len(found))
              for line in (f"let lo{index} = {least:.10g}", f"let hi{index} = {largest:.10g}")]
    for run in range(LOAD_BISECTIONS + 1):
        for index in range(len(found)):
            value = f"hi{index}" if run == 0 else f"sqrt(lo{index} * hi{index})"
            lines += [f"let c{index} = {value}", f"alter cload{index}_rise = $&c{index}",
                      f"alter cload{index}_fall = $&c{index}"]
        lines.append(f"tran {step:.4e} {stop + END_S:.6e} 0 {step:.4e}")
        for index, made in enumerate(outputs):
            rising, falling = made["rise"], made["fall"]
            lines += [f"meas tran r{index} trig {rising} val={SLEW_LOW * vdd:.6g} rise=1 targ {rising} "
                      f"val={SLEW_HIGH * vdd:.6g} rise=1",
                      f"meas tran f{index} trig {falling} val={SLEW_HIGH * vdd:.6g} fall=1 targ {falling} "
                      f"val={SLEW_LOW * vdd:.6g} fall=1",
                      f"let w{index} = r{index}", f"if f{index} > r{index}", f"let w{index} = f{index}", "end",
                      f"if w{index} > {limit:.10g}", f"let hi{index} = c{index}", "else",
                      f"let lo{index} = c{index}", "end"]
        lines.append("destroy all")
    lines += ["setplot const"] + [f"print lo{index}" for index in range(len(found))]
    title = f"Largest load of {cell.name}: each arc's load where its output slew reaches {MAX_TRANSITION_NS:g} ns"
    values = spice.run_cases(title, cell, conditions, bench.circuit(), lines, folder, f"load_{cell.name}")

    # The least of the arcs' loads, refused where the least load is already too slow
    ends = {}
    for index, arc in enumerate(found):
        if f"lo{index}" not in values:
            raise WuqritError(f"{cell.name} arc {arc.label}: no largest load printed")
        if values[f"lo{index}"] <= least * (1 + 1e-9):
            raise WuqritError(f"{cell.name} arc {arc.label}: the output slew is past {MAX_TRANSITION_NS:g} ns at "
                              f"{SLEWS_NS[-1]:g} ns and the least load of {loads_pf[0]:g} pF already")
        ends[arc] = values[f"lo{index}"]
    # Round down to the attofarad, and give the grid's own largest load where no arc reaches the limit
    if min(ends.values()) >= largest:
        return loads_pf[-1]
    return math.floor(min(ends.values()) * 1e18) / 1e6


@dataclass(frozen=True)
class StillPoint:
    """What the supply delivers over each edge of a pin that leaves the output still, in J, at one slew."""
    slew: float
    energy_rise: float
    energy_fall: float


def measure_still(cell, pin, table, conditions, folder):
    """Supply energy of each edge of one pin at every side state in which it leaves the output still, over
    every input slew, into the grid's least load, in one process.

    Each edge is a transient of its own from the operating point before it, so a floating internal node
    starts where leakage leaves it, as it does for an edge that comes long after the last. Returns the
    points of each state, keyed by its Still. The output must stay within SETTLED_SHARE of its rail at the
    start and the end of each edge.
    """
    states = [found for found in still(cell, table) if found.pin == pin]
    if not states:
        raise WuqritError(f"{cell.name} pin {pin}: no side state leaves the output still")
    load = still_load(cell)
    strength = drive_strength(cell)
    vdd = conditions.vdd
    bench = Testbench(vdd)
    bench.force("pin", f"pulse(0 {vdd:.10g} 1n 1n 1n 1n 10n)")
    bench.place("cell", cell, "y", tied={pin: "pin"})
    bench.load("y")

    # One transient per state, slew and edge, its measures named by its index
    lines, cases = [bench.set_load(load)], []
    for state in states:
        lines += bench.set_inputs("cell", state.side)
        for slew_ns in SLEWS_NS:
            index = len(cases)
            slew = slew_ns * 1e-9
            ramp, window = _ramp(slew), window_s(slew, load, strength)
            step = min(ramp / STEPS_PER_RAMP, LONGEST_STEP_S)
            start = START_NS * 1e-9
            stop = start + window
            for edge, before, after in EDGES:
                lines += [
                    f"alter @{forced('pin')}[pulse] = [ {before * vdd:.10g} {after * vdd:.10g} {start:.6e} {ramp:.6e} "
                    f"{ramp:.6e} {2 * stop:.6e} {4 * stop:.6e} ]",
                    f"tran {step:.4e} {stop + END_S:.6e} 0 {step:.4e}",
                    f"meas tran e{index}_{edge} integ {SUPPLY_CURRENT} from={start:.6e} to={stop:.6e}",
                    f"meas tran v{index}_{edge}_start find v(y) at={start:.6e}",
                    f"meas tran v{index}_{edge}_end find v(y) at={stop:.6e}",
                    f"print e{index}_{edge} v{index}_{edge}_start v{index}_{edge}_end",
                    "destroy all",
                ]
            cases.append((state, slew))
    title = f"Edges of {cell.name} pin {pin} that leave the output still, over the input slews"
    values = spice.run_cases(title, cell, conditions, bench.circuit(), lines, folder, f"still_{cell.name}_{pin}")
    return _still_points(values, cases, cell, table, vdd)


def _still_points(values, cases, cell, table, vdd):
    # Each edge must leave the output at its rail
    found = {state: [] for state, _ in cases}
    for index, (state, slew) in enumerate(cases):
        where = f"{cell.name} pin {state.label} at {slew * 1e9:g} ns"
        names = [name for edge in ("rise", "fall")
                 for name in (f"e{index}_{edge}", f"v{index}_{edge}_start", f"v{index}_{edge}_end")]
        missing = [name for name in names if name not in values]
        if missing:
            raise WuqritError(f"{where}: no {', '.join(missing)} measured")
        vector = dict(state.side)
        vector[state.pin] = 0
        rail = table[tuple(vector[name] for name in cell.inputs)] * vdd
        for edge in ("rise", "fall"):
            for moment in ("start", "end"):
                value = values[f"v{index}_{edge}_{moment}"]
                if abs(value - rail) > SETTLED_SHARE * vdd:
                    raise WuqritError(f"{where}: the output is at {value:.4g} V at the {moment} of the {edge}, "
                                      f"not within {SETTLED_SHARE:.0%} of its rail")
        found[state].append(StillPoint(slew, -vdd * values[f"e{index}_rise"], -vdd * values[f"e{index}_fall"]))
    return found


def logic_and_leakage(cell, conditions, folder):
    """The truth table and the power in W that the supply delivers at every input vector, keyed like
    logic.truth_table, from one operating point per vector in one process."""
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    probes = {"output": "v(y)", "power": f"-{SUPPLY_CURRENT} * {conditions.vdd:.10g}"}
    solved = logic.solve(cell, bench, probes, conditions, folder, "leakage")
    table, power = {}, {}
    for vector, values in solved.items():
        where = state_text(zip(cell.inputs, vector))
        table[vector] = logic_level(values["output"], conditions.vdd, f"{cell.name}: output at {where}")
        if not values["power"] > 0:
            raise WuqritError(f"{cell.name}: the supply delivers {values['power']:.4g} W at {where}, not a "
                              f"positive leakage")
        power[vector] = values["power"]
    return table, power
