# Mapping onto the written Liberty

from pathlib import Path

from .. import WuqritError, progress
from ..corners import FRESH
from ..files import replace_with
from ..kit import CELLS
from ..liberty import path as liberty_path
from . import netlist, tools

# ABC warns on every combinational design that it has no latches to sweep
EXPECTED = ("The network is combinational",)
VIEW = "extracted"


def check(mapped, source, cells=CELLS):
    """Refuse a mapped netlist with a cell that is not a library cell or a pin that is not connected."""
    foreign = sorted({instance.master for instance in mapped.instances.values()} - set(cells))
    if foreign:
        raise WuqritError(f"{source}: cells outside the library: {', '.join(foreign)}")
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

    # Synthesise and map
    log = tools.run(["yosys", "-c", tools.script("map.tcl")], runs / "yosys.log", what=f"map {design.name}",
                    env={"WUQRIT_LIBERTY": str(liberty), "WUQRIT_TOP": design.name,
                         "WUQRIT_RTL": "\n".join(str(path) for path in design.rtl), "WUQRIT_NETLIST": str(raw),
                         "YOSYS_MAX_THREADS": "1"})
    bad = tools.warnings(log, EXPECTED)
    if bad:
        raise WuqritError(f"yosys mapping {', '.join(str(path) for path in design.rtl)} onto {liberty} (log {runs / 'yosys.log'}):\n" + "\n".join(bad))

    # Check and write
    text = raw.read_text()
    mapped = netlist.parse(text, str(raw))
    check(mapped, str(raw))
    command = command or f"wuqrit map {design.argument}"
    replace_with(out, lambda handle: handle.write(f"// Mapped netlist of {design.name} onto {liberty}, written by "
                                                  f"`{command}`\n" + text))
    progress(f"map: {out}, {len(mapped.instances)} cells")
    return mapped
