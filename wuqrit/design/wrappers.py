# The cells as OpenSTA's write_path_spice reads them

import re

from .. import WuqritError

# write_path_spice takes the last word of the line after each X line as the name of a subcircuit that the
# file must define (error 1605 otherwise), and the kit's device calls end in parameters. So every device
# call goes through a wrapper of its model, size and diffusion geometry, defined before the cells, and
# every X line is followed by a comment line that names the subcircuit it calls.
WRAPPER_PORTS = ("d", "g", "s", "b")
DEVICE_MODEL = re.compile(r"^sky130_fd_pr__\w*fet\w*$")
TITLE = ("* The library's cells for OpenSTA's write_path_spice, written by wuqrit/design/wrappers.py from {source}.\n"
         "* Each device call goes through a wrapper of its model, size and diffusion geometry, and each X line is\n"
         "* followed by a comment naming the subcircuit that it calls, since write_path_spice reads the last word\n"
         "* of the line after each X line as a subcircuit name. Generated: do not edit.\n")


def _number_text(value):
    """A parameter's value as a part of a subcircuit name: 0.15 as 0p15, 1e-6 as 1em6."""
    if not re.fullmatch(r"[0-9.eE+-]+[a-zA-Z]?", value):
        raise WuqritError(f"device parameter value '{value}' is not a number")
    return value.replace(".", "p").replace("-", "m").replace("+", "")


def wrapper_name(model, params):
    """The wrapper's name: the model's short name and each parameter in the call's order."""
    short = model.removeprefix("sky130_fd_pr__")
    return short + "__" + "_".join(f"{name}{_number_text(value)}" for name, value in params)


def _joined(text):
    """The lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise WuqritError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device_call(words, where):
    """The terminals, model and parameters of a device call, refused unless it is a transistor of the kit."""
    positional = [word for word in words if "=" not in word]
    params = [tuple(word.split("=", 1)) for word in words if "=" in word]
    if len(positional) != 6 or not DEVICE_MODEL.match(positional[5]):
        raise WuqritError(f"{where}: '{' '.join(words)}' is not a call of a transistor of the kit with four "
                          f"terminals, which is all that the wrappers stand for")
    if words.index(positional[5]) != 5:
        raise WuqritError(f"{where}: '{' '.join(words)}' has a parameter before its model")
    return positional[1:5], positional[5], params


def wrapped(text, source):
    """The netlist view of write_path_spice from a netlist of the cells' subcircuits, as text.

    Each transistor call X... d g s b MODEL params becomes a call of its wrapper, followed by a comment that
    names it; each wrapper holds the one call, followed by the same comment, and is defined before the cells.
    """
    wrappers, body = {}, []
    inside = None
    for number, line in enumerate(_joined(text), start=1):
        words = line.split()
        where = f"{source}, line {number}"
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1]
            body.append(line)
        elif head == ".ends":
            inside = None
            body.append(line)
        elif head.startswith("x"):
            if inside is None:
                raise WuqritError(f"{where}: a device call outside any subcircuit")
            terminals, model, params = _device_call(words, where)
            name = wrapper_name(model, params)
            wrappers.setdefault(name, (model, params))
            body += [f"{words[0]} {' '.join(terminals)} {name}", f"* {name}"]
        else:
            body.append(line)
    if inside is not None:
        raise WuqritError(f"{source}: subcircuit {inside} has no .ends")
    if not wrappers:
        raise WuqritError(f"{source}: no transistor call to wrap")
    lines = []
    for name, (model, params) in sorted(wrappers.items()):
        call = " ".join([f"X0 {' '.join(WRAPPER_PORTS)} {model}", *(f"{key}={value}" for key, value in params)])
        lines += [f".subckt {name} {' '.join(WRAPPER_PORTS)}", call, f"* {name}", ".ends"]
    return TITLE.format(source=source) + "\n".join(lines + body) + "\n"

