# Truth tables from DC operating points

from itertools import product

from . import WuqritError, spice
from .levels import LEVEL, logic_level
from .testbench import Testbench, describe


def truth_table(cell, conditions, folder):
    """Output level of every input vector of a cell, keyed by the levels of cell.inputs in order."""
    if not cell.inputs:
        raise WuqritError(f"{cell.netlist}: subcircuit {cell.name} has no input")
    bench = Testbench(conditions.vdd)
    bench.place("cell", cell, "y")
    vectors = list(product((0, 1), repeat=len(cell.inputs)))

    # Solve one operating point per vector in a single process
    cases = []
    for index, vector in enumerate(vectors):
        cases += bench.set_inputs("cell", zip(cell.inputs, vector))
        cases += ["op", f"let case{index} = v(y)", f"print case{index}"]
    deck = spice.fill("logic.sp", {
        "CELL": cell.name, "HEADER": conditions.header, "NETLIST": cell.netlist,
        "CIRCUIT": bench.circuit(), "CASES": "\n".join(cases),
    })
    values = dict(spice.printed(spice.run_cell(deck, folder, f"logic_{cell.name}", cell)))

    # Read each output as a logic level
    table = {}
    for index, vector in enumerate(vectors):
        output = values.get(f"case{index}")
        where = describe(zip(cell.inputs, vector))
        if output is None:
            raise WuqritError(f"{cell.name}: no output printed for {where}")
        level = logic_level(output, conditions.vdd, f"{cell.name}: output at {where}")
        table[vector] = level
    return table


def holding_states(table, polarity):
    """Input vectors that hold the output at the polarity's level."""
    if polarity not in LEVEL:
        raise WuqritError(f"unknown polarity {polarity!r}: the polarities are {', '.join(LEVEL)}")
    return [vector for vector, output in table.items() if output == LEVEL[polarity]]
