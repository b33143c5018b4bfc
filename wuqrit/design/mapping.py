# Mapping onto the written Liberty

import json
from collections import Counter
from pathlib import Path

from .. import WuqritError, progress
from ..corners import FRESH
from ..files import replace_with
from ..kit import CELLS, short_name
from ..liberty import path as liberty_path
from . import netlist, tools

# ABC warns on every combinational design that it has no latches to sweep
EXPECTED = ("The network is combinational",)
VIEW = "extracted"

# Yosys's own storage cells, word-level and gate-level
FLIPFLOPS = {"$ff", "$dff", "$dffe", "$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe", "$sdffce", "$dffsr",
             "$dffsre"}
FLIPFLOP_PREFIXES = ("$_FF_", "$_DFF", "$_SDFF", "$_ALDFF")
LATCHES = {"$dlatch", "$adlatch", "$dlatchsr", "$sr"}
LATCH_PREFIXES = ("$_DLATCH", "$_SR_")


def _kind(master, cells):
    if master in cells:
        return None
    if master in FLIPFLOPS or master.startswith(FLIPFLOP_PREFIXES):
        return "flip-flop"
    if master in LATCHES or master.startswith(LATCH_PREFIXES):
        return "latch"
    return "other"


def _places(attributes):
    """Yosys's src attribute as (file, line) pairs, each place once."""
    places = []
    for place in str(attributes.get("src", "")).split("|"):
        file, _, span = place.rpartition(":")
        line = span.split(".")[0]
        entry = (file, int(line)) if file and line.isdigit() else (place, 0)
        if place and entry not in places:
            places.append(entry)
    return places


def _label(name, net, index):
    """One bit of a net named as in the RTL, with its declared index."""
    width = len(net["bits"])
    offset = int(net.get("offset", 0))
    if width == 1 and offset == 0:
        return name
    return f"{name}[{offset + (width - 1 - index if net.get('upto') else index)}]"


def _bit_names(module):
    """A name for every net bit, taken from a port first, then a visible net, then a hidden one."""
    names = {}
    nets = module.get("netnames", {})
    order = sorted(nets, key=lambda name: (name not in module["ports"], nets[name].get("hide_name", 0), name))
    for name in order:
        for index, bit in enumerate(nets[name]["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = _label(name, nets[name], index)
    return names


def _port_bits(module):
    """Each port bit in port order, as (name, direction, bit)."""
    nets = module.get("netnames", {})
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            yield _label(port, nets.get(port, entry), index), entry["direction"], bit


def _constant(bit):
    return f"1'b{bit}" + (", undriven or don't care" if bit == "x" else "")


def _findings(module, cells):
    names = _bit_names(module)
    refused = {"flip-flop": [], "latch": [], "other": []}
    tied = []

    # Find storage and foreign cells
    for instance, cell in sorted(module.get("cells", {}).items()):
        master = cell["type"]
        kind = _kind(master, cells)
        connections = cell["connections"]
        places = _places(cell.get("attributes", {}))
        source = ", ".join(f"{file}:{line}" if line else file for file, line in places)
        where = f", src {source}" if source else ""
        if kind in ("flip-flop", "latch"):
            directions = cell.get("port_directions", {"Q": "output"})
            nets = [names.get(bit, str(bit)) for pin, bits in connections.items() if directions.get(pin) == "output"
                    for bit in bits]
            refused[kind].append((places, f"{kind} {instance} ({master}, output {', '.join(nets) or 'none'}{where})"))
        elif kind == "other":
            refused[kind].append((places, f"cell {instance} ({master}, not a library cell{where})"))
        else:
            # Find pins tied to constants
            for pin, bits in connections.items():
                for index, bit in enumerate(bits):
                    if isinstance(bit, str):
                        label = pin if len(bits) == 1 else f"{pin}[{index}]"
                        tied.append(f"constant at pin {instance}/{label} ({_constant(bit)})")
    findings = [line for group in refused.values() for _, line in sorted(group)] + tied

    # Find constant and wired outputs
    inputs = {bit: name for name, direction, bit in _port_bits(module)
              if direction == "input" and isinstance(bit, int)}
    outputs = {}
    for name, direction, bit in _port_bits(module):
        if direction != "output":
            continue
        if not isinstance(bit, int):
            findings.append(f"constant at output {name} ({_constant(bit)})")
        elif bit in inputs:
            findings.append(f"output {name} wired to input {inputs[bit]}")
        elif bit in outputs:
            findings.append(f"output {name} wired to output {outputs[bit]}")
        else:
            outputs[bit] = name
    return findings


def classify(path, top, cells=CELLS):
    """What a design holds that the library can't map, one line each, from Yosys's JSON netlist."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise WuqritError(f"can't read the Yosys netlist {path}: {error.strerror}") from None
    except ValueError as error:
        raise WuqritError(f"{path} is not JSON ({error}), so the Yosys netlist can't be read") from None
    try:
        modules = data["modules"]
        if top not in modules:
            raise WuqritError(f"{path} holds no module {top}, so Yosys didn't write the design")
        return _findings(modules[top], set(cells))
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise WuqritError(f"{path} is not a Yosys netlist of module {top}: "
                          f"{type(error).__name__} {error}") from None


def check(mapped, source, cells=CELLS):
    """Refuse a mapped netlist with a cell that is not a library cell or a pin that is not connected."""
    foreign = Counter(instance.master for instance in mapped.instances.values() if instance.master not in cells)
    if foreign:
        listed = ", ".join(f"{master} ({count})" for master, count in sorted(foreign.items()))
        raise WuqritError(f"{source}: cells outside the library: {listed}; the library holds "
                          f"{', '.join(short_name(cell) for cell in CELLS)}")
    for instance in mapped.instances.values():
        loose = [pin for pin, net in instance.pins.items() if net is None]
        if loose:
            raise WuqritError(f"{source}: instance {instance.name} leaves {', '.join(loose)} unconnected")
    if not mapped.instances:
        raise WuqritError(f"{source}: no cells were mapped")


def map_design(design, liberty=None, out=None, runs=None, command=None):
    """Map a design onto one Liberty file with ABC, and write the netlist with the command that wrote it."""
    liberty = Path(liberty or liberty_path(VIEW, FRESH))
    out = design.check_out(out or design.mapped, design.mapped)
    runs = Path(runs or design.build / "map")
    if not liberty.is_file():
        raise WuqritError(f"{liberty} is missing: map onto a written Liberty file")
    raw = runs / f"{design.name}.v"
    raw_json = runs / f"{design.name}.json"

    # Synthesise and map
    sources = ", ".join(str(path) for path in design.rtl)
    raw_json.unlink(missing_ok=True)
    failed = None
    try:
        log = tools.run(["yosys", "-c", tools.script("map.tcl")], runs / "yosys.log", what=f"map {design.name}",
                        env={"WUQRIT_LIBERTY": str(liberty), "WUQRIT_TOP": design.name,
                             "WUQRIT_RTL": "\n".join(str(path) for path in design.rtl), "WUQRIT_NETLIST": str(raw),
                             "WUQRIT_JSON": str(raw_json),
                             "YOSYS_MAX_THREADS": "1"})
    except WuqritError as error:
        if not raw_json.is_file():
            raise
        failed = error

    # Refuse cells the library lacks
    # This goes ahead of the log's warnings, since Yosys warns of every latch it infers.
    findings = classify(raw_json, design.name)
    if findings:
        also = f"\nYosys failed as well (log {runs / 'yosys.log'})." if failed else ""
        raise WuqritError(f"{sources}: design {design.name} needs cells that the library does not hold. The "
                          f"library holds combinational cells only, with no flip-flop, latch or tie cell, and the "
                          f"mapping places no buffer between two ports. Change the design to do without each of "
                          f"these until the library grows:\n"
                          + "\n".join(f"  {finding}" for finding in findings) + also)
    if failed:
        raise failed
    bad = tools.warnings(log, EXPECTED)
    if bad:
        raise WuqritError(f"yosys mapping {sources} onto {liberty} (log {runs / 'yosys.log'}):\n" + "\n".join(bad))

    # Check and write
    text = raw.read_text()
    mapped = netlist.parse(text, str(raw))
    check(mapped, str(raw))
    command = command or f"wuqrit map {design.argument}"
    replace_with(out, lambda handle: handle.write(f"// Mapped netlist of {design.name} onto {liberty}, written by "
                                                  f"`{command}`\n" + text))
    progress(f"map: {out}, {len(mapped.instances)} cells")
    return mapped
