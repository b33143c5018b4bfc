# Strike decks and the critical charge search

from dataclasses import dataclass

from . import WuqritError, progress
from .levels import RAIL_MARGIN, check_polarity
from .spice import fill, printed, run
from .states import state_text
from .testbench import Testbench

# Impact of Bias Temperature Instability on Soft Error Susceptibility, Section II.B
TAU_ALPHA = 1.64e-10
TAU_BETA = 5e-11
# The unit double exponential integrates to TAU_ALPHA - TAU_BETA, so this gain gives a strike of one coulomb
GAIN_PER_COULOMB = 1 / (TAU_ALPHA - TAU_BETA)

DELAY = 20e-12
STOP = 3e-9
STEP = 2e-12
START_CHARGE = 1e-15
DOUBLINGS = 14
BISECTIONS = 12
# A sense check only, so the least push lies near ngspice's voltage resolution. A 1 fC strike moves
# even a 13 pF node by 77 uV, and a strike of the wrong sign moves the node away from the other rail.
LEAST_PUSH = 1e-5


@dataclass(frozen=True)
class Search:
    polarity: str
    state: tuple
    load: float
    threshold: float
    side: tuple = ()
    # Level at which the state holds the output, for a strike on an internal node; on the output it is polarity
    output: str = None

    @property
    def crossing(self):
        """The polarity of the output, whose glitch must cross the fan-out's threshold."""
        return check_polarity(self.output or self.polarity)


@dataclass(frozen=True)
class Outcome:
    search: Search
    low: float
    high: float
    runs: int

    @property
    def qcrit(self):
        return 0.5 * (self.low + self.high)


def strike_sense(polarity):
    """Sign of the injected current: +1 draws charge out of a node held high, -1 adds it to one held low."""
    return {"high": +1, "low": -1}[check_polarity(polarity)]


def injected_current(charge, sense=+1):
    """Peak amplitude I0 of the double exponential whose integral is the charge."""
    return sense * charge * GAIN_PER_COULOMB


def _search_block(index, search, sense, bench, label, struck):
    high = search.polarity == "high"
    output_high = search.crossing == "high"
    vdd = bench.vdd
    alters = bench.set_inputs("driver", search.state) + bench.set_inputs("fanout", search.side)
    return fill("strike_search.sp", {
        "ID": index,
        "LABEL": label,
        "ALTERS": "\n".join(alters + [bench.set_load(search.load)]),
        "VTH": f"{search.threshold:.6g}",
        "START": f"{START_CHARGE:g}",
        "GAIN": f"{injected_current(1.0, sense):.17g}",
        "STEP": f"{STEP:g}",
        "STOP": f"{DELAY + STOP:g}",
        "DELAY": f"{DELAY:g}",
        "NODE": struck,
        "PUSHED": "min" if high else "max",
        "EXTREME": "min" if output_high else "max",
        "RAIL": search.polarity,
        "MARGIN": f"{RAIL_MARGIN:.0%}",
        "NOT_HELD": (f"vstart < {(1 - RAIL_MARGIN) * vdd:g}" if high else f"vstart > {RAIL_MARGIN * vdd:g}"),
        "OUTPUT_RAIL": search.crossing,
        "OUTPUT_NOT_HELD": (f"voutput < {(1 - RAIL_MARGIN) * vdd:g}" if output_high
                            else f"voutput > {RAIL_MARGIN * vdd:g}"),
        "NOT_PUSHED": (f"vstart - vpushed < {LEAST_PUSH:g}" if high else f"vpushed - vstart < {LEAST_PUSH:g}"),
        "CROSSED": "vextreme < vth" if output_high else "vextreme > vth",
        "DOUBLINGS": DOUBLINGS,
        "BISECTIONS": BISECTIONS,
    })


def search(driver, fanout, pin, searches, conditions, folder, context, node=None):
    """Run every search of one driver and fan-out pin in one ngspice process and return their outcomes.

    The fan-out's pin is on the driver's output, and each search holds the fan-out's side inputs at its
    own levels. The strike goes onto the output, or onto the internal node of that label, which a copy
    of the driver's subcircuit brings out as net s.
    """
    if not searches:
        raise WuqritError(f"{driver.short} {context}: no search to run")
    bench = Testbench(conditions.vdd)
    where = driver.node_suffix(node, " node ")
    if node is None or node == driver.output:
        struck = "y"
        bench.place("driver", driver, "y")
    else:
        struck = "s"
        bench.place("driver", driver, "y", exposed=(driver.node(node), "s"))
    bench.place("fanout", fanout, "z", tied={pin: "y"})
    bench.load("y")

    labels, blocks = [], []
    for index, item in enumerate(searches):
        label = (f"{driver.short}{where} {item.polarity} state {state_text(item.state)} "
                 f"load {item.load * 1e15:g} fF, {context}")
        labels.append(label)
        try:
            blocks.append(_search_block(index, item, strike_sense(item.polarity), bench, label, struck))
        except WuqritError as error:
            raise WuqritError(f"{label}: {error}") from None

    deck = fill("strike.sp", {
        "DRIVER": driver.name,
        "FANOUT": fanout.name,
        "PIN": pin,
        "LABEL": context,
        "HEADER": conditions.header,
        "INCLUDES": "\n".join(f".include {path}" for path in dict.fromkeys((driver.netlist, fanout.netlist))),
        "CIRCUIT": bench.circuit(),
        "STRUCK": struck,
        "DELAY": f"{DELAY:g}",
        "TAU_ALPHA": f"{TAU_ALPHA:g}",
        "TAU_BETA": f"{TAU_BETA:g}",
        "SEARCHES": "\n".join(blocks),
    })

    def report(line):
        if line.startswith("done "):
            progress(f"  searched {labels[int(line.split()[1])]}")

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
