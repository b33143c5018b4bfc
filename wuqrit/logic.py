# Truth tables from DC operating points

from itertools import product
from pathlib import Path

from . import WuqritError, spice
from .corners import corner
from .kit import SUPPLIES, cell_name, check_view, ports, subckt_text
from .netlists import netlist

OUTPUT = "Y"
RAIL_MARGIN = 0.1
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def cell_ports(cell, netlist_path):
    """Ports of the cell's subcircuit in a netlist, which must include the supplies and Y."""
    path = Path(netlist_path)
    try:
        found = ports(subckt_text(cell, path))
    except OSError as error:
        raise WuqritError(f"{path}: cannot read the netlist of {cell} ({error.strerror})") from None
    missing = [name for name in (*SUPPLIES, OUTPUT) if name not in found]
    if missing:
        raise WuqritError(f"{path}: subcircuit {cell} has no port {', '.join(missing)}")
    return found


def input_pins(port_names):
    return [name for name in port_names if name not in SUPPLIES and name != OUTPUT]


def source(pin):
    return f"v_{pin}"


def testbench(port_names):
    """Source lines and instance nets: supplies on their rails, each input on its own source."""
    pins = input_pins(port_names)
    sources = "\n".join(f"{source(pin)} in_{pin} 0 0" for pin in pins)
    nets = " ".join(RAILS.get(name, "y" if name == OUTPUT else f"in_{name}") for name in port_names)
    return sources, nets


def apply(state, vdd):
    """Control lines that set each named input to its logic level."""
    return [f"alter {source(pin)} = {level * vdd:.10g}" for pin, level in state.items()]


def describe(pins, vector):
    return " ".join(f"{pin}={level}" for pin, level in zip(pins, vector)) or "no inputs"


def run_cell(deck, folder, name, cell, netlist_path):
    """Run a deck of one cell, naming the cell and its netlist in any failure."""
    try:
        return spice.run(deck, folder, name=name)
    except WuqritError as error:
        raise WuqritError(f"{cell} from {netlist_path}: {error}") from None


def truth_table(cell, header_text, netlist_path, vdd, folder):
    """Input pins in port order and the output level of every input vector."""
    port_names = cell_ports(cell, netlist_path)
    pins = input_pins(port_names)
    if not pins:
        raise WuqritError(f"{netlist_path}: subcircuit {cell} has no input")
    vectors = list(product((0, 1), repeat=len(pins)))

    # Solve one operating point per vector in a single process
    cases = []
    for index, vector in enumerate(vectors):
        cases += apply(dict(zip(pins, vector)), vdd)
        cases += ["op", f"let case{index} = v(y)", f"print case{index}"]
    sources, nets = testbench(port_names)
    deck = spice.fill("logic.sp", {
        "HEADER": header_text, "NETLIST": Path(netlist_path).resolve(), "VDD": f"{vdd:.10g}",
        "SOURCES": sources, "PORTS": nets, "CELL": cell, "CASES": "\n".join(cases),
    })
    values = dict(spice.printed(run_cell(deck, folder, f"logic_{cell}", cell, netlist_path)))

    # Read each output as a logic level
    table = {}
    for index, vector in enumerate(vectors):
        output = values.get(f"case{index}")
        if output is None:
            raise WuqritError(f"{cell}: no output printed for {describe(pins, vector)}")
        if output < RAIL_MARGIN * vdd:
            table[vector] = 0
        elif output > (1 - RAIL_MARGIN) * vdd:
            table[vector] = 1
        else:
            raise WuqritError(f"{cell}: output {output:.4g} V at {describe(pins, vector)} "
                              f"is not within {RAIL_MARGIN:.0%} of a rail (vdd {vdd:g} V)")
    return pins, table


def truth_table_for(cell, view, corner_name, folder):
    cell = cell_name(cell)
    check_view(view)
    chosen = corner(corner_name)
    return truth_table(cell, spice.header(chosen), netlist(cell, view), chosen.vdd, folder)


def holding_states(table, level):
    """Input vectors that hold the output at the given level."""
    if level not in (0, 1):
        raise WuqritError(f"logic level must be 0 or 1, not {level!r}")
    return [vector for vector, output in table.items() if output == level]
