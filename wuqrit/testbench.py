# Wiring of cells into a testbench

from . import WuqritError
from .kit import subckt_text, with_port
from .states import describe

SUPPLY = "vsupply"
SUPPLY_CURRENT = f"i({SUPPLY})"
POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# The net of each rail, by logic level
RAILS = {1: POWER["VPWR"], 0: POWER["VGND"]}
LOAD = "cload"
# A capacitor of zero farads is refused by ngspice, so no load is this much
LEAST_LOAD = 1e-21
# A capacitance is the charge over a vanishing swing of a held node, dQ/dV at its rail, taken as the
# imaginary part of the node's admittance at a frequency far below any of the cell's own
FREQUENCY = 1e7


class Testbench:
    """Supplies, one source for each input that is not tied to another net, the cells and a load."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.sources = []
        self.instances = []
        self.loads = []
        self.driven = {}
        self.copies = {}

    def place(self, name, cell, output, tied=None, exposed=None):
        """Place a cell as instance xNAME with its output on the given net.

        Each input in tied goes to the net given there, and every other input gets a source of its own.
        exposed, a pair (internal net, net), brings one internal net of the cell out onto a net of the
        testbench, through a copy of the cell's subcircuit that has it as one more port.
        """
        tied = dict(tied or {})
        for pin in tied:
            cell.check_input(pin)
        nets = []
        for port in cell.ports:
            if port in POWER:
                nets.append(POWER[port])
            elif port == cell.output:
                nets.append(output)
            elif port in tied:
                nets.append(tied[port])
            else:
                nets.append(self._source(name, port))
        subckt = cell.name
        if exposed is not None:
            internal, net = exposed
            subckt = self._copy(cell, internal)
            nets.append(net)
        self.instances.append(f"x{name} {' '.join(nets)} {subckt}")
        self.driven[name] = [pin for pin in cell.inputs if pin not in tied]

    def _copy(self, cell, internal):
        key = (cell.name, internal)
        if key not in self.copies:
            copy = f"{cell.name}__port{len(self.copies)}"
            self.copies[key] = (copy, with_port(subckt_text(cell.name, cell.netlist), internal, copy))
        return self.copies[key][0]

    def _source(self, name, pin):
        net = _net(name, pin)
        self.sources.append(f"v{net} {net} 0 0")
        return net

    def load(self, net, name=LOAD):
        self.loads.append(f"{name} {net} 0 {LEAST_LOAD:g}")

    def force(self, net, voltage):
        """Hold a net at a voltage, or at a waveform given as SPICE text, through a source of its own.

        Returns the vector of the source's current, which flows out of the net into the source.
        """
        value = voltage if isinstance(voltage, str) else f"{voltage:.10g}"
        self.loads.append(f"{forced(net)} {net} 0 {value}")
        return f"i({forced(net)})"

    def input_nets(self, name):
        """The nets of the sources of an instance's inputs, to tie a second instance to them."""
        if name not in self.driven:
            raise WuqritError(f"no instance x{name} in the testbench")
        return {pin: _net(name, pin) for pin in self.driven[name]}

    def circuit(self):
        lines = [text for _, text in self.copies.values()]
        lines += [f"{SUPPLY} vpwr 0 {self.vdd:.10g}", *self.sources, *self.instances, *self.loads]
        return "\n".join(lines)

    def set_inputs(self, name, state):
        """Control lines that set the sources of an instance to the logic levels of a state.

        The state names every input of the instance that has a source, each with 0 or 1.
        """
        state = dict(state)
        driven = self.driven.get(name)
        if driven is None:
            raise WuqritError(f"no instance x{name} in the testbench")
        if sorted(state) != sorted(driven) or any(level not in (0, 1) for level in state.values()):
            raise WuqritError(f"x{name}: state {describe(state)} must give 0 or 1 to each of "
                              f"{', '.join(driven) or 'no input'}")
        return [f"alter v{_net(name, pin)} = {state[pin] * self.vdd:.10g}" for pin in driven]

    def sweep(self, name, pin, step):
        """Control line of a DC sweep of one input of an instance from 0 to the supply."""
        if pin not in self.driven.get(name, ()):
            raise WuqritError(f"x{name} has no source on pin {pin}")
        return f"dc v{_net(name, pin)} 0 {self.vdd:.10g} {step:g}"

    def set_load(self, load, name=LOAD):
        return f"alter {name} = {max(load, LEAST_LOAD):.6g}"


def forced(net):
    """The name of the source that holds a forced net."""
    return f"vforce_{net}"


def _net(name, pin):
    """The net of the source on one input of an instance."""
    return f"{name}_{pin.lower()}"
