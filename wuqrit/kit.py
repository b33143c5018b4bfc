# The process kit, its cells and their netlists

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import WuqritError

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"

# The first release's cells, the inverters of the fit, and the cells that ABC needs to map a design
CELLS = [PREFIX + name for name in (
    "nor3_1", "nand4_2", "o22ai_1", "mux2i_2", "xnor2_1",
    "inv_1", "inv_2", "inv_4", "inv_8",
    "nand2_1", "nor2_1", "buf_4",
)]
# The minimum-sized inverter: every driver's strength is its restoring current at half supply over that
# of one um of the same network here, and the model's reference point is this driver into its pin A
REFERENCE = PREFIX + "inv_1"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
# The hd cells name an inverting output Y and a non-inverting one X
OUTPUTS = ("Y", "X")
VIEWS = ("plain", "extracted")


def kit_root(kit=KIT):
    """Folder of the named kit under $PDK_ROOT."""
    if kit != KIT:
        raise WuqritError(f"unknown kit '{kit}': Wuqrit characterises {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WuqritError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise WuqritError(f"kit {kit} not found in PDK_ROOT ({pdk_root})")
    return root


def cell_name(name):
    """Full kit name of a cell of the library, from its full or short name."""
    full = name if name.startswith(PREFIX) else PREFIX + name
    if full not in CELLS:
        raise WuqritError(f"unknown cell '{name}': the library's cells are "
                          + ", ".join(cell.removeprefix(PREFIX) for cell in CELLS))
    return full


def short_name(cell):
    return cell.removeprefix(PREFIX)


def check_view(view):
    if view not in VIEWS:
        raise WuqritError(f"unknown view '{view}': the views are {', '.join(VIEWS)}")
    return view


def model_library(kit=KIT):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def model_section(process, kit=KIT):
    """The lines of one process section of the kit's model library, each include with its whole path.

    ngspice reads every section of a library that .lib names, which costs each process about 8 s where
    the one section's includes take under half a second, and gives the same models.
    """
    return library_section(model_library(kit), process)


QUOTES = "\"'"


@lru_cache(maxsize=None)
def library_section(library, process):
    """The lines between .lib PROCESS and .endl PROCESS of a library file, each include with its whole path."""
    library = Path(library)
    try:
        lines = library.read_text().splitlines()
    except OSError as error:
        raise WuqritError(f"{library}: cannot read the model library ({error.strerror})") from None
    section, inside = [], False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not inside:
            inside = len(words) == 2 and words[0].lower() == ".lib" and words[1] == process
            continue
        if len(words) == 2 and words[0].lower() == ".endl" and words[1] == process:
            return tuple(section)
        if words and words[0].lower() in (".lib", ".endl"):
            raise WuqritError(f"{library}: line {number} of section {process} holds {words[0]}, which the "
                              f"header can't expand")
        if words and words[0].lower() == ".include" and len(words) == 2:
            line = f".include {(library.parent / words[1].strip(QUOTES)).resolve()}"
        section.append(line)
    raise WuqritError(f"{library}: no section {process}" + (" that ends with .endl" if inside else ""))


def spice_init(kit=KIT):
    return kit_root(kit) / "libs.tech" / "combined" / "spinit"


def kit_spice(kit=KIT):
    return kit_root(kit) / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def kit_gds(kit=KIT):
    return kit_root(kit) / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"


def subckt_text(cell, path):
    """The .subckt block of one cell from a SPICE file, joined continuation lines included."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WuqritError(f"{path}: cannot read the netlist of {cell} ({error.strerror})") from None
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
        elif start is not None and words and words[0].lower() in (".ends", ".subckt"):
            if words[0].lower() == ".ends":
                return "\n".join(lines[start:index + 1]) + "\n"
            break
    if start is not None:
        raise WuqritError(f"{path}: subcircuit {cell} is cut off at line {index + 1}, before its .ends; "
                          f"write the netlist again (`wuqrit extract --cells {short_name(cell)}` "
                          f"for the extracted view)")
    raise WuqritError(f"{path}: no subcircuit {cell}")


def ports(subckt):
    """Port names of a .subckt block, in order."""
    header = []
    for line in subckt.splitlines():
        if header and not line.startswith("+"):
            break
        header.extend(line.lstrip("+").split())
    return [word for word in header[2:] if "=" not in word]


def with_port(subckt, net, name):
    """A copy of a .subckt block named name, with one of its internal nets added as its last port.

    A strike or a source at the top level reaches an internal net only through a port.
    """
    lines = subckt.splitlines()
    count = 1 + next((index for index, line in enumerate(lines[1:]) if not line.startswith("+")), len(lines) - 1)
    words = " ".join(line.lstrip("+") for line in lines[:count]).split()
    if any("=" in word for word in words):
        raise WuqritError(f"subcircuit {words[1]}: a header with parameters cannot take another port")
    if net in words[2:]:
        raise WuqritError(f"subcircuit {words[1]}: {net} is a port already")
    if not any(net in line.split()[1:5] for line in lines[count:]):
        raise WuqritError(f"subcircuit {words[1]} has no device on net {net}")
    return "\n".join([" ".join([words[0], name, *words[2:], net]), *lines[count:]]) + "\n"


@dataclass(frozen=True)
class Device:
    """One transistor: its terminals, its size in um and its drain and source areas in um^2."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    drain_area: float = 0.0
    source_area: float = 0.0

    @property
    def channel(self):
        """n for an nfet, whose diffusions are n+, and p for a pfet."""
        return "n" if "nfet" in self.model else "p"


def devices(subckt):
    """The transistors of a .subckt block, in the order of the netlist."""
    found = []
    for line in subckt.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        model = positional[5] if len(positional) > 5 else positional[-1]
        if "fet" not in model:
            continue
        drain, gate, source, body = positional[1:5]
        found.append(Device(words[0], model, drain, gate, source, body, _um(params["w"]), _um(params["l"]),
                            _area(params.get("ad", "0")), _area(params.get("as", "0"))))
    return found


def _area(value):
    """An area in um^2 from Magic's plain 0.135 or a 0.135p in square metres times 1e12."""
    match = re.fullmatch(r"([0-9.eE+-]+)(p?)", value)
    if not match:
        raise WuqritError(f"unreadable device area '{value}'")
    return round(float(match.group(1)), 6)


def _um(value):
    """A size in um from the kit's 650000u form (scale 1u) or Magic's plain 0.65."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        raise WuqritError(f"unreadable device size '{value}'")
    number = float(match.group(1))
    return round(number * 1e-6 if match.group(2) else number, 6)
