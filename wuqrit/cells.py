# One record per cell and view

from dataclasses import dataclass
from pathlib import Path

from . import WuqritError
from .netlists import netlist
from .kit import OUTPUTS, SUPPLIES, cell_name, check_view, devices, ports, short_name, subckt_text


@dataclass(frozen=True)
class Cell:
    name: str
    view: str
    netlist: Path
    ports: tuple
    inputs: tuple
    output: str
    devices: tuple

    @property
    def short(self):
        return short_name(self.name)

    def check_input(self, pin):
        if pin not in self.inputs:
            raise WuqritError(f"{self.short} has no input pin {pin}: the inputs are {', '.join(self.inputs)}")
        return pin


def read(name, netlist, view):
    """The record of a cell from the netlist that holds its subcircuit."""
    path = Path(netlist).resolve()
    subckt = subckt_text(name, path)
    found = tuple(ports(subckt))
    missing = [port for port in SUPPLIES if port not in found]
    if missing:
        raise WuqritError(f"{path}: subcircuit {name} has no port {', '.join(missing)}")
    outputs = [port for port in OUTPUTS if port in found]
    if len(outputs) != 1:
        raise WuqritError(f"{path}: subcircuit {name} must have one output port, {' or '.join(OUTPUTS)}, "
                          f"and has {', '.join(outputs) or 'none'}")
    inputs = tuple(port for port in found if port not in SUPPLIES and port not in OUTPUTS)
    return Cell(name, view, path, found, inputs, outputs[0], tuple(devices(subckt)))


def load(name, view):
    """The record of a library cell in a view, its netlist written first if need be."""
    name = cell_name(name)
    return read(name, netlist(name, check_view(view)), view)
