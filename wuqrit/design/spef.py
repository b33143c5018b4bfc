# One net's RC network from a SPEF file

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import WuqritError

# Units of the SPEF's capacitances and resistances, in farads and ohms
C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
# A net's *D_NET total agrees with the sum of its capacitances to this share
TOTAL_SHARE = 1e-4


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


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WuqritError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise WuqritError(f"{where}: {text} is not a value of 0 or more")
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
