# The time-dependent Qcrit model of equations (14) and (15)

import csv
import json
from dataclasses import asdict, dataclass
from pathlib import Path

from . import WuqritError, pins
from .aging import EXPONENT
from .corners import CORNERS, FRESH
from .kit import OUTPUTS, cell_name, short_name
from .levels import check_polarity
from .paths import FOLDER, PINS, TABLES, model_path
# The names of the model's own files, which the per-net flow takes from here
from .paths import HELD_OUT_TABLES, MODEL
from .tables import read

# The least error that a point may carry: max(5%, 0.3 fC)
ALLOWANCE_SHARE = 0.05
ALLOWANCE_FC = 0.3
VDD = CORNERS[FRESH].vdd

# Terms of the model, each a coefficient times a feature of (S - Smin, C - Cmin, t^(1/6), threshold margin).
# The aging of a strength term is a term of its own: a0 (1 - k2 t^(1/6)) (S - Smin) for S >= Smin and
# a0 (1 + k2 t^(1/6)) (S - Smin) below it are both a0 dS - a0 k2 t^(1/6) |dS|.
TERMS = {
    "qmin0": lambda ds, dc, age, dm: 1.0,
    "qmin0_k1": lambda ds, dc, age, dm: -age,
    "a0": lambda ds, dc, age, dm: ds,
    "a0_k2": lambda ds, dc, age, dm: -age * abs(ds),
    "b0": lambda ds, dc, age, dm: dc,
    "d0": lambda ds, dc, age, dm: ds * dc,
    "d0_k3": lambda ds, dc, age, dm: -age * abs(ds) * dc,
    "e0": lambda ds, dc, age, dm: dm,
    "b1": lambda ds, dc, age, dm: dc * dc,
    # The charge of the load across the change of the fan-out's threshold
    "e1": lambda ds, dc, age, dm: dc * dm,
    "b0_k4": lambda ds, dc, age, dm: -age * dc,
}
# The form that `wuqrit fit` writes and the benches judge
SHIPPED = "measured_shifts"
# The parts of a pin's key in the model's file: cell, pin, side state and polarity
PIN_KEY = ";"


@dataclass(frozen=True)
class Driver:
    """What the model takes of a driver for one polarity: its weakest state's strength, Cout, depth and
    the measured kappa of its strength's aging."""
    state: str
    strength_um: float
    cout_ff: float
    depth: int
    kappa: float = 0.0


@dataclass(frozen=True)
class Point:
    """One grid point of an output's Qcrit table.

    load_ff is the table's load; the fan-out pin adds pin_ff of its own, and the two are the point's
    external load.
    """
    view: str
    driver: str
    fanout: str
    pin: str
    side: str
    corner: str
    polarity: str
    state: str
    load_ff: float
    qcrit_fc: float
    threshold_v: float
    pin_ff: float

    @property
    def years(self):
        return CORNERS[self.corner].years

    @property
    def external_ff(self):
        return self.load_ff + self.pin_ff


@dataclass(frozen=True)
class Coefficients:
    """One polarity's coefficients, by term, with the reference strength, capacitance and threshold margin.

    The margin is the distance of the fan-out's threshold from the rail at which the node is held.
    """
    polarity: str
    terms: dict
    smin: float
    cmin: float
    mref: float
    vdd: float = VDD
    # The strength ages as S (1 - kappa t^(1/6)) before it enters any term, with kappa by series depth
    # (the key "all" stands for every depth), or, where kappas is None, the driver's own measured kappa
    kappas: dict = None

    def kappa(self, depth, measured=0.0):
        if self.kappas is None:
            return measured
        return self.kappas.get(str(depth), self.kappas.get("all", 0.0))

    def value(self, name):
        return self.terms.get(name, 0.0)

    @property
    def k1(self):
        return self.value("qmin0_k1") / self.value("qmin0")

    @property
    def k2(self):
        return self.value("a0_k2") / self.value("a0") if self.value("a0") else 0.0


def allowance(direct_fc):
    """The error that a point may carry: 5% of its direct Qcrit, and never less than 0.3 fC."""
    return max(ALLOWANCE_SHARE * direct_fc, ALLOWANCE_FC)


def margin(polarity, threshold_v, vdd=VDD):
    """How far the fan-out's threshold lies from the rail at which the node is held, in V."""
    return vdd - threshold_v if check_polarity(polarity) == "high" else threshold_v


def features(coefficients, strength_um, capacitance_ff, threshold_v, years, depth, kappa=0.0):
    """Every term's feature at a point, and each depth-split term's feature at the point's depth.

    kappa is the driver's measured aging of its strength, which forms without kappas of their own take.
    """
    if years < 0:
        raise WuqritError(f"{years:g} years: an age is 0 or more")
    age = years ** EXPONENT
    ds = strength_um * (1 - coefficients.kappa(depth, kappa) * age) - coefficients.smin
    dc = capacitance_ff - coefficients.cmin
    dm = margin(coefficients.polarity, threshold_v, coefficients.vdd) - coefficients.mref
    values = {name: term(ds, dc, age, dm) for name, term in TERMS.items()}
    values.update({f"{name}@{depth}": value for name, value in list(values.items())})
    return values


def evaluate(coefficients, polarity, strength_um, capacitance_ff, threshold_v, years, depth=1, kappa=0.0):
    """Qcrit in fC of a driver of that strength and series depth whose node has that capacitance.

    capacitance_ff is the driver's Cout plus the external load (see qcrit, which adds them).
    """
    check_polarity(polarity)
    if coefficients.polarity != polarity:
        raise WuqritError(f"coefficients of a node held {coefficients.polarity}, not {polarity}")
    values = features(coefficients, strength_um, capacitance_ff, threshold_v, years, depth, kappa)
    split = {name.split("@")[0] for name in coefficients.terms if "@" in name}
    missing = [name for name in split if f"{name}@{depth}" not in coefficients.terms]
    if missing:
        raise WuqritError(f"the {polarity} model has no coefficient of {', '.join(sorted(missing))} at series "
                          f"depth {depth}")
    # Sum in the order of the names, so that a model read back from its file gives the same last bit
    return sum(coefficients.terms[name] * values.get(name, 0.0) for name in sorted(coefficients.terms))


@dataclass(frozen=True)
class Model:
    """One view's shared model: the coefficients of each polarity and what it takes of each driver.

    own holds the per-cell forms of the fitted cells that the shared form misses, by cell then polarity.
    pins holds each input pin's capacitance in fF by cell, pin, side state and polarity (pins.read).
    """
    view: str
    form: str
    coefficients: dict
    drivers: dict
    own: dict = None
    pins: dict = None

    def driver(self, cell, polarity):
        name = cell_name(cell)
        if name not in self.drivers or polarity not in self.drivers[name]:
            raise WuqritError(f"the {self.view} model has no {check_polarity(polarity)} entry for {short_name(name)}")
        return self.drivers[name][polarity]


def pin_load(model, cell, pin, side, polarity):
    """The capacitance in fF that an input pin adds to the node that drives it, held at a polarity."""
    key = (cell_name(cell), pin, side, check_polarity(polarity))
    if key not in (model.pins or {}):
        raise WuqritError(f"the {model.view} model has no capacitance of {short_name(cell)} pin {pin} at side "
                          f"{side}, {polarity}")
    return model.pins[key]


def qcrit(model, cell, polarity, load_ff, threshold_v, years):
    """Qcrit in fC of a cell's output held at a polarity, with an external load, into a fan-out threshold.

    The external load is every capacitance on the node outside the driver: wires and each fan-out pin's
    capacitance (pin_load). This is the function that the fit's residuals use and that the per-net flow
    calls. It is the one place where the driver's Cout is added to the external load.
    """
    entry = model.driver(cell, polarity)
    coefficients = (model.own or {}).get(cell_name(cell), model.coefficients)[polarity]
    return evaluate(coefficients, polarity, entry.strength_um, entry.cout_ff + load_ff, threshold_v, years,
                    entry.depth, entry.kappa)


def drivers_file(path):
    """Each output's weakest state, its strength, Cout and series depth, keyed by driver then polarity."""
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no drivers file; run `wuqrit drivers`")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    found = {}
    for row in rows:
        if row.get("node") not in OUTPUTS or row.get("weakest") != "1":
            continue
        try:
            entry = Driver(row["state"], float(row["strength_um"]), float(row["cout_ff"]), int(row["depth"]),
                           float(row["aging_kappa"]))
        except (KeyError, TypeError, ValueError):
            raise WuqritError(f"{path}: unreadable row of {row.get('driver')} {row.get('polarity')}") from None
        found.setdefault(row["driver"], {})[row["polarity"]] = entry
    return found


def points(view, folder=FOLDER, table=TABLES):
    """Every grid point of every output's table of a view (or of its table of held-out loads), each with
    its fan-out pin's capacitance from models/VIEW/pins.csv."""
    source = model_path(view, PINS, folder)
    capacitances = pins.read(source)
    found = []
    for row in read(model_path(view, table, folder)):
        if row["kind"] == "grid" and row["node"] in OUTPUTS:
            key = (row["fanout"], row["pin"], row["side"], row["polarity"])
            if key not in capacitances:
                raise WuqritError(f"{source}: no capacitance of {short_name(row['fanout'])} pin "
                                  f"{row['pin']} at side {row['side']}, {row['polarity']}")
            found.append(Point(view, row["driver"], row["fanout"], row["pin"], row["side"], row["corner"],
                               row["polarity"], row["state"], float(row["load_ff"]), float(row["qcrit_fc"]),
                               float(row["threshold_v"]), capacitances[key]))
    return found


def write(model, path):
    """The model as JSON: its form, each polarity's coefficients and what it takes of each driver."""
    data = {
        "title": "Shared Qcrit model, written by `wuqrit fit`",
        "view": model.view, "form": model.form,
        "coefficients": {polarity: asdict(item) for polarity, item in model.coefficients.items()},
        "drivers": {name: {polarity: asdict(entry) for polarity, entry in polarities.items()}
                    for name, polarities in model.drivers.items()},
        "own": {name: {polarity: asdict(item) for polarity, item in polarities.items()}
                for name, polarities in (model.own or {}).items()},
        "pins": {PIN_KEY.join(key): value for key, value in (model.pins or {}).items()},
    }
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def load(path):
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no model; run `wuqrit fit`")
    try:
        data = json.loads(path.read_text())
        coefficients = {polarity: Coefficients(**item) for polarity, item in data["coefficients"].items()}
        drivers = {name: {polarity: Driver(**entry) for polarity, entry in polarities.items()}
                   for name, polarities in data["drivers"].items()}
        own = {name: {polarity: Coefficients(**item) for polarity, item in polarities.items()}
               for name, polarities in data["own"].items()}
        capacitances = {}
        for key, value in data["pins"].items():
            cell, pin, side, polarity = key.split(PIN_KEY)
            capacitances[(cell, pin, side, polarity)] = float(value)
        return Model(data["view"], data["form"], coefficients, drivers, own, capacitances)
    except (ValueError, KeyError, TypeError) as error:
        raise WuqritError(f"{path}: unreadable model ({error})") from None
