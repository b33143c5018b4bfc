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

    def internal_nodes(self):
        """Each internal net that drives a gate, keyed by a label that every netlist of the cell shares.

        Kit, extraction and signoff name internal nets differently, so a node is found by its connections
        and labelled by the input pins that gate the devices on it: int_A for buf_4's first stage.
        """
        found = {}
        for net in sorted({device.gate for device in self.devices} - set(self.ports)):
            gates = {device.gate for device in self.devices if net in (device.drain, device.source)}
            if not gates or not gates <= set(self.inputs):
                raise WuqritError(f"{self.netlist}: internal node {net} of {self.name} is driven by devices gated "
                                  f"by {', '.join(sorted(gates)) or 'nothing'}, not by input pins alone, so it "
                                  f"has no label that every netlist of the cell shares")
            label = "int_" + "_".join(pin for pin in self.inputs if pin in gates)
            if label in found:
                raise WuqritError(f"{self.netlist}: internal nodes {found[label]} and {net} of {self.name} are "
                                  f"both driven by devices gated by {', '.join(sorted(gates))}, so {label} "
                                  f"names neither")
            found[label] = net
        return found

    def struck_nodes(self):
        """The output and each internal node, keyed by label: the output's is its port name."""
        return {self.output: self.output, **self.internal_nodes()}

    def node_suffix(self, node, separator="_"):
        """What a struck node adds to the cell's name in run folders, deck names and messages: nothing for
        the output, and the separator and the node's label for an internal node."""
        return "" if node is None or node == self.output else f"{separator}{node}"

    def node(self, label):
        """The net of a struck node from its label."""
        nodes = self.struck_nodes()
        if label not in nodes:
            raise WuqritError(f"{self.short} has no struck node {label}: its nodes are {', '.join(nodes)}")
        return nodes[label]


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
