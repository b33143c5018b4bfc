# Strike decks and the critical charge search

from dataclasses import dataclass

from . import WuqritError
from .kit import short_name
from .logic import input_pins
from .spice import fill, printed, run

# Impact of Bias Temperature Instability on Soft Error Susceptibility, Section II.B
TAU_ALPHA = 1.64e-10
TAU_BETA = 5e-11

DELAY = 20e-12
STOP = 3e-9
STEP = 2e-12
START_CHARGE = 1e-15
DOUBLINGS = 14
BISECTIONS = 12
RAIL_MARGIN = 0.1
# A sense check only, so the least push lies near ngspice's voltage resolution. A 1 fC strike moves
# even a 13 pF node by 77 uV, and a strike of the wrong sign moves the node away from the other rail.
LEAST_PUSH = 1e-5
LEAST_LOAD = 1e-21


@dataclass(frozen=True)
class Search:
    polarity: str
    state: tuple
    load: float
    threshold: float
    side: tuple = ()


@dataclass(frozen=True)
class Outcome:
    search: Search
    low: float
    high: float
    runs: int

    @property
    def qcrit(self):
        return 0.5 * (self.low + self.high)


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state)


def strike_sense(driver, polarity):
    """Sign of the injected current: +1 draws charge out of a node held high, -1 adds it to one held low."""
    senses = {"high": +1, "low": -1}
    if polarity not in senses:
        raise WuqritError(f"unknown polarity '{polarity}': the polarities are high and low")
    return senses[polarity]


def injected_current(charge):
    """Peak amplitude I0 of the double exponential whose integral is the charge."""
    return charge / (TAU_ALPHA - TAU_BETA)


def _connect(ports, inputs, output):
    nets = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            nets.append("vpwr")
        elif port in ("VGND", "VNB"):
            nets.append("0")
        elif port == "Y":
            nets.append(output)
        else:
            nets.append(inputs[port])
    return " ".join(nets)


def _search_block(index, search, sense, vdd, label, inputs):
    high = search.polarity == "high"
    alters = "\n".join([f"alter vin_{pin.lower()} = {level * vdd:g}" for pin, level in search.state]
                       + [f"alter vside_{pin.lower()} = {level * vdd:g}" for pin, level in search.side])
    unknown = set(pin for pin, _ in search.state) - set(inputs)
    if unknown or len(search.state) != len(inputs):
        raise WuqritError(f"{label}: state {state_text(search.state)} does not set the inputs {', '.join(inputs)}")
    return fill("strike_search.sp", {
        "ID": index,
        "LABEL": label,
        "ALTERS": alters,
        "LOAD": f"{max(search.load, LEAST_LOAD):.6g}",
        "VTH": f"{search.threshold:.6g}",
        "START": f"{START_CHARGE:g}",
        "SENSE": sense,
        "TAU_ALPHA": f"{TAU_ALPHA:g}",
        "TAU_BETA": f"{TAU_BETA:g}",
        "STEP": f"{STEP:g}",
        "STOP": f"{DELAY + STOP:g}",
        "DELAY": f"{DELAY:g}",
        "EXTREME": "min" if high else "max",
        "RAIL": search.polarity,
        "NOT_HELD": (f"vstart < {(1 - RAIL_MARGIN) * vdd:g}" if high else f"vstart > {RAIL_MARGIN * vdd:g}"),
        "NOT_PUSHED": (f"vstart - vextreme < {LEAST_PUSH:g}" if high else f"vextreme - vstart < {LEAST_PUSH:g}"),
        "CROSSED": "vextreme < vth" if high else "vextreme > vth",
        "DOUBLINGS": DOUBLINGS,
        "BISECTIONS": BISECTIONS,
    })


def search(driver, driver_ports, fanout, fanout_ports, pin, searches, header_text, includes, vdd,
           folder, context, progress=print):
    """Run every search of one driver and fan-out pin in one ngspice process and return their outcomes.

    The fan-out's pin is on the struck node, and each search holds its side inputs at its own levels.
    """
    if not searches:
        raise WuqritError(f"{short_name(driver)} {context}: no search to run")
    inputs = input_pins(driver_ports)
    driver_nets = _connect(driver_ports, {port: f"in_{port.lower()}" for port in inputs}, "y")
    fanout_inputs = {port: f"side_{port.lower()}" for port in input_pins(fanout_ports)}
    if pin not in fanout_inputs:
        raise WuqritError(f"{short_name(fanout)} has no input pin {pin}")
    fanout_inputs[pin] = "y"
    fanout_nets = _connect(fanout_ports, fanout_inputs, "z")
    sides = set(fanout_inputs) - {pin}
    for item in searches:
        if set(name for name, _ in item.side) != sides:
            raise WuqritError(f"{short_name(fanout)} pin {pin}: side state {state_text(item.side)} "
                              f"does not hold the other inputs")

    sources = [f"vin_{port.lower()} in_{port.lower()} 0 0" for port in inputs]
    sources += [f"vside_{port.lower()} side_{port.lower()} 0 0" for port in sorted(sides)]

    labels, blocks = [], []
    for index, item in enumerate(searches):
        label = (f"{short_name(driver)} {item.polarity} state {state_text(item.state)} "
                 f"load {item.load * 1e15:g} fF, {context}")
        labels.append(label)
        blocks.append(_search_block(index, item, strike_sense(driver, item.polarity), vdd, label, inputs))

    deck = fill("strike.sp", {
        "DRIVER": driver,
        "FANOUT": fanout,
        "PIN": pin,
        "LABEL": context,
        "HEADER": header_text,
        "INCLUDES": "\n".join(f".include {path}" for path in dict.fromkeys(str(path) for path in includes)),
        "VDD": f"{vdd:g}",
        "SOURCES": "\n".join(sources),
        "DRIVER_PORTS": driver_nets,
        "FANOUT_PORTS": fanout_nets,
        "DELAY": f"{DELAY:g}",
        "TAU_ALPHA": f"{TAU_ALPHA:g}",
        "TAU_BETA": f"{TAU_BETA:g}",
        "SEARCHES": "\n".join(blocks),
    })

    def report(line):
        if line.startswith("done ") and progress:
            index = int(line.split()[1])
            progress(f"  searched {labels[index]}")

    output = run(deck, folder, "strike", on_line=report)
    return _outcomes(output, searches, labels, folder)


def _outcomes(output, searches, labels, folder):
    blocks = output.split("\ndone ")[1:]
    if len(blocks) != len(searches):
        raise WuqritError(f"{folder}/strike.log: {len(blocks)} results for {len(searches)} searches")
    results = []
    for item, label, block in zip(searches, labels, blocks):
        values = printed(block)[:3]
        if [name for name, _ in values] != ["lo", "hi", "runs"]:
            raise WuqritError(f"{folder}/strike.log: unreadable result of {label}")
        (_, low), (_, high), (_, runs) = values
        if not 0 <= low < high:
            raise WuqritError(f"{label}: bracket {low:g} to {high:g} C is not a crossing")
        results.append(Outcome(item, low, high, int(runs)))
    return results
