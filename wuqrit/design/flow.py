# Place and route with the flow scripts

import os
import re
from pathlib import Path

from .. import WuqritError, progress
from ..files import replace_with
from ..kit import CELLS, PREFIX
from . import netlist, tools
from .designs import floorplan
from .mapping import check

PLATFORM = "sky130hd"
TAP = PREFIX + "tapvpwrvgnd_1"
FILLS = tuple(PREFIX + f"fill_{width}" for width in (1, 2, 4, 8))
# The flow's 6_final.v leaves taps and fills out, and a check allows them should a later flow keep them
PHYSICAL = (TAP,) + FILLS
POWER_UNCONNECTED = "ODB-0383"

# Settings that keep the mapped netlist whole
# The flow copies SYNTH_NETLIST_FILES in place of its own synthesis. Ports stay unbuffered, and no
# repair, tie or antenna step may add or swap a cell; the pre-floorplan script marks every instance
# dont_touch after it connects power. repair_design in the resize step has no switch and changes
# nothing under dont_touch.
SETTINGS = {
    "DONT_BUFFER_PORTS": 1,
    "GPL_TIMING_DRIVEN": 0,
    "SKIP_REPAIR_TIE_FANOUT": 1,
    "SKIP_CTS_REPAIR_TIMING": 1,
    "SKIP_INCREMENTAL_REPAIR": 1,
    "SKIP_ANTENNA_REPAIR": 1,
    "SKIP_ANTENNA_REPAIR_POST_DRT": 1,
    "RECOVER_POWER": 0,
    "PLACE_DENSITY": 0.6,
    "OR_SEED": 1,
}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise WuqritError("FLOW_HOME is not set to the flow scripts' folder (it must hold their Makefile)")
    return Path(home)


def platform_lef(home):
    lef = home / "platforms" / PLATFORM / "lef" / "sky130_fd_sc_hd_merged.lef"
    try:
        return lef, lef.read_text()
    except OSError as error:
        raise WuqritError(f"can't read the platform's cells from {lef}: {error.strerror}") from None


def platform_cells(home):
    """Every cell of the platform's merged LEF."""
    lef, text = platform_lef(home)
    cells = re.findall(r"^MACRO\s+(\S+)", text, re.MULTILINE)
    missing = sorted(set(CELLS + list(PHYSICAL)) - set(cells))
    if missing:
        raise WuqritError(f"{lef} lacks {', '.join(missing)}")
    return cells


def cell_areas(home):
    """The area in um^2 of every cell of the platform's merged LEF, from its SIZE."""
    lef, text = platform_lef(home)
    found = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.MULTILINE | re.DOTALL):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(2), re.MULTILINE)
        if size:
            found[match.group(1)] = float(size.group(1)) * float(size.group(2))
    missing = sorted(set(CELLS) - set(found))
    if missing:
        raise WuqritError(f"{lef} gives no SIZE of {', '.join(missing)}")
    return found


def design_floorplan(design, home):
    """Die and core of a mapped design from its cells' area, utilisation and aspect ratio."""
    mapped = netlist.read(design.mapped)
    areas = cell_areas(home)
    area = sum(areas[instance.master] for instance in mapped.instances.values())
    return floorplan(area, design.utilisation, design.aspect_ratio)


def config_text(design, home, command):
    """The flow configuration of a design, with every platform cell outside the library kept out of use."""
    dont_use = [cell for cell in platform_cells(home) if cell not in CELLS and cell not in PHYSICAL]
    die, core = design_floorplan(design, home)
    # Name the script relative to a bundled design, so that its committed configuration holds no checkout path
    tcl = tools.script("pre_floorplan.tcl").resolve()
    tcl = "$(HERE)" + os.path.relpath(tcl, design.folder) if design.bundled else str(tcl)
    lines = [
        f"# Flow configuration of {design.name} for the flow scripts' {PLATFORM} platform, written by `{command}`",
        "HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))",
        f"export DESIGN_NAME = {design.name}",
        f"export PLATFORM = {PLATFORM}",
        "export VERILOG_FILES = " + " ".join(f"$(HERE){os.path.relpath(path, design.folder)}" for path in design.rtl),
        f"export SYNTH_NETLIST_FILES = $(HERE){design.mapped.name}",
        f"export SDC_FILE = $(HERE){design.sdc.name}",
        f"export PRE_FLOORPLAN_TCL = {tcl}",
        "export DIE_AREA = " + " ".join(str(value) for value in die),
        "export CORE_AREA = " + " ".join(str(value) for value in core),
    ]
    lines += [f"export {name} = {value}" for name, value in SETTINGS.items()]
    lines.append("export DONT_USE_CELLS = \\")
    lines += [f"    {cell} \\" for cell in dont_use[:-1]] + [f"    {dont_use[-1]}"]
    return "\n".join(lines) + "\n"


def compare(mapped, routed, source="routed netlist"):
    """Refuse a routed netlist whose ports, instances, masters or connections differ from the mapped one."""
    if routed.ports != mapped.ports:
        raise WuqritError(f"{source}: its ports differ from the mapped netlist's")
    added = [name for name in routed.instances if name not in mapped.instances]
    physical = [name for name in added if routed.instances[name].master in PHYSICAL]
    foreign = sorted(set(added) - set(physical))
    if foreign:
        raise WuqritError(f"{source}: instances not in the mapped netlist: {', '.join(foreign[:8])}")
    lost = sorted(set(mapped.instances) - set(routed.instances))
    if lost:
        raise WuqritError(f"{source}: mapped instances lost in the flow: {', '.join(lost[:8])}")
    for name, instance in mapped.instances.items():
        other = routed.instances[name]
        if other.master != instance.master:
            raise WuqritError(f"{source}: instance {name} is {other.master}, mapped as {instance.master}")
        if other.pins != instance.pins:
            raise WuqritError(f"{source}: instance {name} is connected {other.pins}, mapped as {instance.pins}")
    return len(physical)


def check_power(logs, name):
    """Refuse a flow whose logs report power pins left unconnected, or that left no logs."""
    logs = Path(logs)
    found = sorted(logs.glob("*.log"))
    if not found:
        raise WuqritError(f"route {name}: the flow left no logs in {logs}")
    unconnected = [log.name for log in found if POWER_UNCONNECTED in log.read_text(errors="replace")]
    if unconnected:
        raise WuqritError(f"route {name}: power pins left unconnected ({POWER_UNCONNECTED}) in "
                          f"{', '.join(unconnected)} under {logs}")


def route(design, jobs=1, command=None):
    """Place and route a mapped design, and write its routed netlist, SPEF and flow configuration."""
    home = flow_home()
    command = command or f"wuqrit route {design.argument}"
    mapped = netlist.read(design.mapped)
    check(mapped, str(design.mapped))

    # Write the configuration and constraints
    replace_with(design.config, lambda handle: handle.write(config_text(design, home, command)))
    design.write_constraints()

    # Run the flow from its start
    work = (design.build / "flow").resolve()
    for stale in ("results", "logs", "reports", "objects"):
        tools.remove_tree(work / stale)
    tools.run(["make", "-f", home / "Makefile", f"DESIGN_CONFIG={design.config.resolve()}", f"WORK_HOME={work}",
               f"NUM_CORES={jobs}", "finish"], design.build / "flow.log", what=f"route {design.name}",
              env={"FLOW_HOME": str(home)})

    # Check the logs
    check_power(work / "logs" / PLATFORM / design.name / "base", design.name)

    # Check the routed netlist
    results = work / "results" / PLATFORM / design.name / "base"
    routed_text = (results / "6_final.v").read_text()
    routed = netlist.parse(routed_text, str(results / "6_final.v"))
    physical = compare(mapped, routed, str(results / "6_final.v"))

    # Write the netlist and the SPEF
    spef_text = (results / "6_final.spef").read_text()
    origin = f"from the flow scripts' {PLATFORM} platform, written by `{command}`"
    replace_with(design.routed, lambda handle: handle.write(f"// Routed netlist of {design.name} (6_final.v) "
                                                            f"{origin}\n" + routed_text))
    replace_with(design.spef, lambda handle: handle.write(f"// Parasitics of {design.name} from OpenRCX (6_final.spef) "
                                                          f"{origin}\n" + spef_text))
    progress(f"route: {design.routed} and {design.spef}, {len(mapped.instances)} cells as mapped"
             + (f" and {physical} tap and fill cells" if physical else ""))
