# Gate-level Verilog netlists

import re
from dataclasses import dataclass, field

from .. import WuqritError

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
# An escaped name runs to the next white space; a plain one is a word with an optional bit index
NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"^({NAME})\s*(\[\s*\d+\s*\])?$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.DOTALL)
INSTANCE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
MODULE = re.compile(rf"^\s*module\s+({NAME})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.DOTALL | re.MULTILINE)


@dataclass
class Instance:
    name: str
    master: str
    pins: dict


@dataclass
class Netlist:
    """One flat module: its ports by bit with their directions, and its instances with their connections."""
    module: str
    ports: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)


def _line(text, offset):
    return text.count("\n", 0, offset) + 1


def _bits(names, low, high):
    if low is None:
        return list(names)
    step = 1 if int(high) >= int(low) else -1
    return [f"{name}[{bit}]" for name in names for bit in range(int(low), int(high) + step, step)]


def _net(expression, where):
    match = NET.match(expression)
    if not match:
        raise WuqritError(f"{where}: '{expression}' is not a net; a constant or a concatenation has no place here")
    name, index = match.groups()
    name = name.removeprefix("\\")
    return name + re.sub(r"\s", "", index) if index else name


def parse(text, source="netlist"):
    """The one module of a gate-level netlist, refused at the first statement it can't read."""
    clean = COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)
    modules = list(MODULE.finditer(clean))
    if len(modules) != 1:
        raise WuqritError(f"{source}: a flat netlist holds one module, and this holds {len(modules)}")
    module = modules[0]
    netlist = Netlist(module.group(1))
    offset = module.start(3)
    for statement in module.group(3).split(";"):
        where = f"{source}, line {_line(clean, offset + len(statement) - len(statement.lstrip()))}"
        offset += len(statement) + 1
        body = " ".join(statement.split())
        if not body:
            continue

        # Ports and wires
        declaration = DECLARATION.match(body)
        if declaration:
            kind, _, high, low, names = declaration.groups()
            for bit in _bits([name.strip().removeprefix("\\") for name in names.split(",")], low, high):
                if kind != "wire":
                    netlist.ports[bit] = kind
            continue
        if body.startswith("assign"):
            raise WuqritError(f"{where}: an assign statement joins two nets outside any cell")

        # Instances
        instance = INSTANCE.match(body)
        if not instance:
            raise WuqritError(f"{where}: can't read '{body[:60]}'")
        master, name, connections = instance.groups()
        name = name.removeprefix("\\")
        if name in netlist.instances:
            raise WuqritError(f"{where}: instance {name} is given twice")
        pins = {}
        for pin, expression in PIN.findall(connections):
            pins[pin] = _net(expression, f"{where}, pin {name}/{pin}") if expression else None
        if PIN.sub("", connections).strip(" ,"):
            raise WuqritError(f"{where}: instance {name} has a connection that is not by pin name")
        netlist.instances[name] = Instance(name, master, pins)
    return netlist


def read(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise WuqritError(f"can't read the netlist {path}: {error.strerror}") from None
    return parse(text, str(path))
