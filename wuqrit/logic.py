# Truth tables from DC operating points

from itertools import product

from . import WuqritError, spice
from .levels import LEVEL, logic_level, read_level
from .states import describe
from .testbench import Testbench


def solve(cell, bench, probes, conditions, folder, name):
    """Solve one operating point per input vector of instance xcell in a single process.

    probes maps a name to the vector to read, such as v(y). Returns each vector, keyed by the levels of
    cell.inputs in order, with the voltage of every probe.
    """
    vectors = list(product((0, 1), repeat=len(cell.inputs)))
    cases = []
    for index, vector in enumerate(vectors):
        cases += bench.set_inputs("cell", zip(cell.inputs, vector))
        cases += ["op", *[f"let {probe}{index} = {value}" for probe, value in probes.items()]]
        cases.append("print " + " ".join(f"{probe}{index}" for probe in probes))
    values = spice.run_cases(f"Truth table of {cell.name} by DC operating points", cell, conditions,
                             bench.circuit(), cases, folder, f"{name}_{cell.name}")
    solved = {}
    for index, vector in enumerate(vectors):
        missing = [probe for probe in probes if f"{probe}{index}" not in values]
        if missing:
            raise WuqritError(f"{cell.name}: no {', '.join(missing)} printed for "
                              f"{describe(zip(cell.inputs, vector))}")
        solved[vector] = {probe: values[f"{probe}{index}"] for probe in probes}
    return solved


def truth_table(cell, conditions, folder):
    """Output level of every input vector of a cell, keyed by the levels of cell.inputs in order."""
    if not cell.inputs:
        raise WuqritError(f"{cell.netlist}: subcircuit {cell.name} has no input")
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    solved = solve(cell, bench, {"output": "v(y)"}, conditions, folder, "logic")

    # Read each output as a logic level
    return {vector: logic_level(values["output"], conditions.vdd,
                                f"{cell.name}: output at {describe(zip(cell.inputs, vector))}")
            for vector, values in solved.items()}


def holding_states(table, polarity):
    """Input vectors that hold the output at the polarity's level."""
    if polarity not in LEVEL:
        raise WuqritError(f"unknown polarity {polarity!r}: the polarities are {', '.join(LEVEL)}")
    return [vector for vector, output in table.items() if output == LEVEL[polarity]]


def node_table(cell, net, conditions, folder):
    """Output level, internal node level and the output level with the node forced to the other rail.

    Keyed like truth_table, each value is (output, node, flipped): a strike on the node can reach the
    output only in a vector whose flipped output differs from its output. Forcing an internal node can
    leave the output driven by neither network, between the rails, and flipped is then None: the output
    keeps its charge, and a strike on the node does not drive it across.
    """
    if not cell.inputs:
        raise WuqritError(f"{cell.netlist}: subcircuit {cell.name} has no input")
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y", exposed=(net, "n"))
    for level in (0, 1):
        bench.place(f"forced{level}", cell, f"y{level}", tied=bench.input_nets("cell"),
                    exposed=(net, f"n{level}"))
        bench.force(f"n{level}", level * conditions.vdd)

    # Solve the free cell and the two forced copies at each vector in a single process
    probes = {"output": "v(y)", "node": "v(n)", "forced0": "v(y0)", "forced1": "v(y1)"}
    solved = solve(cell, bench, probes, conditions, folder, "node")

    # Read each voltage as a logic level
    table = {}
    for vector, values in solved.items():
        where = describe(zip(cell.inputs, vector))
        output = logic_level(values["output"], conditions.vdd, f"{cell.name}: output at {where}")
        node = logic_level(values["node"], conditions.vdd, f"{cell.name}: {net} at {where}")
        flipped = read_level(values["forced0" if node else "forced1"], conditions.vdd)
        table[vector] = (output, node, flipped)
    return table


def sensitised_states(table, polarity):
    """Vectors of a node table that hold the node at the polarity's level and let its flip reach the output."""
    if polarity not in LEVEL:
        raise WuqritError(f"unknown polarity {polarity!r}: the polarities are {', '.join(LEVEL)}")
    return [vector for vector, (output, node, flipped) in table.items()
            if node == LEVEL[polarity] and flipped is not None and flipped != output]
