# RC networks of a SPEF file, and its checks before OpenSTA reads it

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import WuqritError

# Units of the SPEF's capacitances and resistances, in farads and ohms
C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
# A net's *D_NET total agrees with the sum of its capacitances to this share
TOTAL_SHARE = 1e-4

# Capacitance in pF/um and resistance in kohm/um of each routing layer, from the OpenROAD flow scripts'
# sky130hd platform, its set_layer_rc values, which are in the Liberty's units of pF and kohm
LAYERS = {
    "li1": (1.499e-4, 7.176e-2),
    "met1": (1.72375e-4, 8.929e-4),
    "met2": (1.36233e-4, 8.929e-4),
    "met3": (2.14962e-4, 1.567e-4),
    "met4": (1.48128e-4, 1.567e-4),
    "met5": (1.54087e-4, 1.781e-5),
}
# Capacitance over resistance of each layer in F/ohm, the same for any length of wire
LAYER_RATIOS = {layer: capacitance * 1e-12 / (resistance * 1e3)
                for layer, (capacitance, resistance) in LAYERS.items()}
# The unit rule: the median over the nets with a resistance above 0 of each net's total capacitance over its
# total resistance lies within the span of the layers' ratios. Vias and couplings move a net's ratio a little,
# and a *C_UNIT that is wrong by a factor of 1000 moves the median out of the span.
RATIO_SPAN = (min(LAYER_RATIOS.values()), max(LAYER_RATIOS.values()))

# Keywords of a SPEF's header
HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER",
          "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT", "*NAME_MAP", "*PORTS", "*POWER_NETS",
          "*GROUND_NETS"}


@dataclass(frozen=True)
class Connection:
    """A pin of a net: an instance pin (instance, pin, cell) or a port (port, None, None), and its direction."""
    node: str
    direction: str
    instance: str = None
    pin: str = None
    cell: str = None

    @property
    def port(self):
        return self.instance is None


@dataclass(frozen=True)
class Network:
    """One net: its pins, each capacitance to ground in F (coupling ones grounded) and each resistor in ohms."""
    name: str
    total_f: float
    connections: tuple
    capacitors: tuple
    resistors: tuple

    @property
    def capacitance_f(self):
        return sum(value for _, value in self.capacitors)

    @property
    def nodes(self):
        found = {connection.node for connection in self.connections}
        found |= {node for node, _ in self.capacitors}
        found |= {node for a, b, _ in self.resistors for node in (a, b)}
        return found

    @property
    def driver(self):
        drivers = [connection for connection in self.connections if connection.direction == "O"
                   and not connection.port]
        if len(drivers) != 1:
            raise WuqritError(f"net {self.name} has {len(drivers)} driving cell pins, where a struck net has one")
        return drivers[0]

    @property
    def receivers(self):
        """Each instance input and each output port of the design on the net."""
        return [connection for connection in self.connections
                if (connection.direction == "I") != connection.port]


def _unit(words, units, where):
    if len(words) != 3 or words[2].upper() not in units:
        raise WuqritError(f"{where}: '{' '.join(words)}' is not a unit of {', '.join(units)}")
    return float(words[1]) * units[words[2].upper()]


def _value(text, where, what="value"):
    try:
        value = float(text)
    except ValueError:
        raise WuqritError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise WuqritError(f"{where}: {text} is not a {what} of 0 or more")
    return value


def read_net(path, name):
    """The RC network of one net of a SPEF file, its names resolved through the name map."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WuqritError(f"can't read {path}: {error.strerror}") from None
    names, c_unit, r_unit = {}, None, None
    section, found = None, None
    for number, line in enumerate(lines, start=1):
        where = f"{path}, line {number}"
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        head = words[0]
        if head == "*C_UNIT":
            c_unit = _unit(words, C_UNITS, where)
        elif head == "*R_UNIT":
            r_unit = _unit(words, R_UNITS, where)
        elif head == "*NAME_MAP":
            section = "names"
        elif head == "*D_NET":
            if found is not None:
                break
            section = None
            if len(words) != 3:
                raise WuqritError(f"{where}: a *D_NET line holds a net and its total")
            if _name(words[1], names, where) == name:
                if c_unit is None or r_unit is None:
                    raise WuqritError(f"{where}: the SPEF gives no *C_UNIT or *R_UNIT before its nets")
                found = {"total": _value(words[2], where) * c_unit, "conn": [], "cap": [], "res": [],
                         "line": number}
        elif section == "names" and head.startswith("*") and head[1:].isdigit():
            if len(words) != 2:
                raise WuqritError(f"{where}: a name map line holds an index and a name")
            names[head] = words[1]
        elif found is not None:
            if head in ("*CONN", "*CAP", "*RES"):
                section = head
            elif head == "*END":
                break
            elif section == "*CONN" and head in ("*I", "*P"):
                found["conn"].append(_connection(words, names, where))
            elif section == "*CAP" and len(words) in (3, 4):
                nodes = [_node(word, names, where) for word in words[1:-1]]
                found["cap"].append((nodes, _value(words[-1], where) * c_unit, where))
            elif section == "*RES" and len(words) == 4:
                found["res"].append((_node(words[1], names, where), _node(words[2], names, where),
                                     _value(words[3], where) * r_unit))
            elif not head.startswith("*"):
                raise WuqritError(f"{where}: '{line.strip()}' is not a line of {section or 'a net'}")
    if found is None:
        raise WuqritError(f"{path}: no *D_NET of net {name}")
    return _network(name, found, path)


@dataclass(frozen=True)
class Totals:
    """One net of a SPEF: its *D_NET total and the sums of its capacitances in F and its resistances in ohms."""
    name: str
    line: int
    total_f: float
    capacitance_f: float = 0.0
    resistance_ohm: float = 0.0


def read_totals(path):
    """Every net of a SPEF file by name, refused at the first line that can't be read or holds a negative value."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WuqritError(f"can't read {path}: {error.strerror}") from None
    names, c_unit, r_unit = {}, None, None
    nets, section, net = {}, "header", None
    for number, line in enumerate(lines, start=1):
        where = f"{path}, line {number}"
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        head = words[0]

        # Header, name map and ports
        if net is None and head in HEADER and not nets:
            section = head
            if head == "*C_UNIT":
                c_unit = _unit(words, C_UNITS, where)
            elif head == "*R_UNIT":
                r_unit = _unit(words, R_UNITS, where)
        elif net is None and section == "*NAME_MAP" and head.startswith("*") and head[1:].isdigit():
            if len(words) != 2:
                raise WuqritError(f"{where}: a name map line holds an index and a name")
            names[head] = words[1]
        elif net is None and section in ("*PORTS", "*POWER_NETS", "*GROUND_NETS") and not head.startswith("*"):
            continue

        # Nets
        elif net is None and head == "*D_NET":
            if c_unit is None or r_unit is None:
                raise WuqritError(f"{where}: the SPEF gives no *C_UNIT or *R_UNIT before its nets")
            if len(words) != 3:
                raise WuqritError(f"{where}: a *D_NET line holds a net and its total")
            name = _name(words[1], names, where).replace("\\", "")
            if name in nets:
                raise WuqritError(f"{where}: net {name} is given twice (first on line {nets[name].line})")
            net = {"name": name, "line": number, "total_f": _value(words[2], where, "*D_NET total") * c_unit,
                   "capacitance_f": 0.0, "resistance_ohm": 0.0}
            section = head
        elif net is not None and head in ("*CONN", "*CAP", "*RES"):
            section = head
        elif net is not None and head == "*END":
            nets[net["name"]] = Totals(**net)
            net, section = None, None
        elif section == "*CONN" and head in ("*I", "*P", "*N") and len(words) >= 3:
            continue
        elif section == "*CAP" and len(words) in (3, 4) and head.isdigit():
            net["capacitance_f"] += _value(words[-1], where, "capacitance") * c_unit
        elif section == "*RES" and len(words) == 4 and head.isdigit():
            net["resistance_ohm"] += _value(words[-1], where, "resistance") * r_unit
        else:
            place = f"net {net['name']}" if net else f"the {section} section" if section else "a SPEF between nets"
            raise WuqritError(f"{where}: '{line.strip()}' is not a line of {place}")
    if net is not None:
        raise WuqritError(f"{path}, line {net['line']}: net {net['name']} has no *END before the file ends")
    return nets


def check(path, nets):
    """Refuse a SPEF that OpenSTA would read without a word but wrongly: a net of the netlist left out, a
    negative value, a *D_NET total that its capacitances don't sum to, or a *C_UNIT against the unit rule.
    Returns the median ratio of the unit rule in F/ohm."""
    found = read_totals(path)

    # Every net of the netlist
    missing = sorted(set(nets) - set(found))
    if missing:
        raise WuqritError(f"{path}: no *D_NET of {'net' if len(missing) == 1 else 'nets'} {', '.join(missing)} "
                          f"of the routed netlist, which OpenSTA would take as a net without wire")

    # Totals against their sums
    for net in found.values():
        if not math.isclose(net.capacitance_f, net.total_f, rel_tol=TOTAL_SHARE, abs_tol=1e-21):
            raise WuqritError(f"{path}, line {net.line}: the capacitances of net {net.name} sum to "
                              f"{net.capacitance_f:.6g} F, and its *D_NET total is {net.total_f:.6g} F")

    # Units against the routing layers
    ratios = [net.total_f / net.resistance_ohm for net in found.values() if net.resistance_ohm > 0]
    if not ratios:
        raise WuqritError(f"{path}: no net has a resistance above 0, so its *C_UNIT can't be judged")
    median = statistics.median(ratios)
    low, high = RATIO_SPAN
    if not low <= median <= high:
        raise WuqritError(f"{path}: the median over its nets of total capacitance over total resistance is "
                          f"{median * 1e12:.3g} pF/ohm, outside the routing layers' {low * 1e12:.3g} to "
                          f"{high * 1e12:.3g} pF/ohm, so its *C_UNIT or *R_UNIT disagrees with its values")
    return median


def _name(word, names, where):
    if word.startswith("*"):
        if word not in names:
            raise WuqritError(f"{where}: {word} is not in the name map")
        return names[word]
    return word


def _node(word, names, where):
    """A node as instance:pin, net:index or port, its mapped parts resolved."""
    head, colon, tail = word.partition(":")
    return _name(head, names, where) + colon + tail


def _connection(words, names, where):
    if words[0] == "*P":
        if len(words) < 3:
            raise WuqritError(f"{where}: a port line holds the port and its direction")
        return Connection(_node(words[1], names, where), words[2])
    if len(words) < 5 or words[3] != "*D" or ":" not in words[1]:
        raise WuqritError(f"{where}: an instance pin line holds the pin, its direction, *D and its cell")
    node = _node(words[1], names, where)
    instance, pin = node.rsplit(":", 1)
    return Connection(node, words[2], instance, pin, words[4])


def _network(name, found, path):
    where = f"{path}, net {name} (line {found['line']})"
    connections = tuple(found["conn"])
    if not connections:
        raise WuqritError(f"{where}: no *CONN pins")
    own = {connection.node for connection in connections}
    own |= {node for a, b, _ in found["res"] for node in (a, b)}
    own |= {nodes[0] for nodes, _, _ in found["cap"] if len(nodes) == 1}
    own |= {node for nodes, _, _ in found["cap"] for node in nodes if node.split(":")[0] == name}
    capacitors = []
    for nodes, value, line in found["cap"]:
        mine = [node for node in nodes if node in own]
        if len(mine) != 1:
            raise WuqritError(f"{line}: a capacitance between {' and '.join(nodes)} has {len(mine)} ends on net {name}")
        capacitors.append((mine[0], value))
    network = Network(name, found["total"], connections, tuple(capacitors), tuple(found["res"]))
    if not math.isclose(network.capacitance_f, network.total_f, rel_tol=TOTAL_SHARE, abs_tol=1e-21):
        raise WuqritError(f"{where}: its capacitances sum to {network.capacitance_f:.6g} F, and its *D_NET total "
                          f"is {network.total_f:.6g} F")
    unreached = _unreached(network)
    if unreached:
        raise WuqritError(f"{where}: no resistor path joins {', '.join(sorted(unreached))} to its driver")
    return network


def _unreached(network):
    """The pins that no resistor joins to the first pin: a net is one piece."""
    links = {}
    for a, b, _ in network.resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    start = network.connections[0].node
    seen, waiting = {start}, [start]
    while waiting:
        for other in links.get(waiting.pop(), ()):
            if other not in seen:
                seen.add(other)
                waiting.append(other)
    return {connection.node for connection in network.connections} - seen


def safe_node(node):
    """A node's name as ngspice reads it in a vector: no brackets, slashes or colons."""
    return "n_" + re.sub(r"[\[\]/:]", "_", node)
