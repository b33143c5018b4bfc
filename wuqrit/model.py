# The time-dependent Qcrit model of equations (14) and (15)

import csv
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import WuqritError, pins
from .aging import EXPONENT
from .corners import CORNERS, FRESH
from .kit import OUTPUTS, cell_name, short_name
from .levels import POLARITIES, check_polarity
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
    ranges holds, by polarity, the least and greatest of each input over the fit's and the held-out data
    (fitted_ranges); qcrit refuses a point outside them. A model read from its file always has them.
    """
    view: str
    form: str
    coefficients: dict
    drivers: dict
    own: dict = None
    pins: dict = None
    ranges: dict = None

    def driver(self, cell, polarity):
        name = cell_name(cell)
        if name not in self.drivers or polarity not in self.drivers[name]:
            raise WuqritError(f"the {self.view} model has no {check_polarity(polarity)} entry for {short_name(name)}")
        return self.drivers[name][polarity]


# The inputs whose range a model records: the driver's strength, the external load, the fan-out's
# threshold margin and the age, each with its unit
INPUTS = {"strength": "um", "load": "fF", "margin": "V", "years": "years"}


def point_inputs(strength_um, load_ff, polarity, threshold_v, years):
    return {"strength": strength_um, "load": load_ff, "margin": margin(polarity, threshold_v), "years": years}


def fitted_ranges(found, entries):
    """The least and greatest of each input, by polarity, over a list of points with their drivers' entries."""
    ranges = {}
    for point in found:
        entry = entries.get(point.driver, {}).get(point.polarity)
        if entry is None:
            raise WuqritError(f"no weakest state of {short_name(point.driver)} {point.polarity} for the model's ranges")
        values = point_inputs(entry.strength_um, point.external_ff, point.polarity, point.threshold_v, point.years)
        mine = ranges.setdefault(point.polarity, {})
        for name, value in values.items():
            least, greatest = mine.get(name, (value, value))
            mine[name] = (min(least, value), max(greatest, value))
    missing = [polarity for polarity in POLARITIES if polarity not in ranges]
    if missing:
        raise WuqritError(f"no points held {', '.join(missing)} for the model's ranges")
    return ranges


def check_ranges(model, cell, polarity, values):
    """Refuse a point whose inputs lie outside the ranges that the model was fitted and held out on."""
    if model.ranges is None:
        return
    for name, value in values.items():
        least, greatest = model.ranges[polarity][name]
        if not least <= value <= greatest:
            unit = INPUTS[name]
            raise WuqritError(f"{short_name(cell)} held {polarity}: {name} {value:.6g} {unit} lies outside the "
                              f"{model.view} model's range of {least:.6g} to {greatest:.6g} {unit}, over its fit "
                              f"and held-out data; search that point directly")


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
    check_ranges(model, cell, polarity, point_inputs(entry.strength_um, load_ff, polarity, threshold_v, years))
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
    for row in read(model_path(view, table, folder), view):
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
        "ranges": {polarity: {name: list(pair) for name, pair in inputs.items()}
                   for polarity, inputs in (model.ranges or {}).items()},
    }
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def _number(value, key, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WuqritError(f"{path}: {key} is {json.dumps(value)}, not a finite number")
    return float(value)


def _table(data, key, path):
    if not isinstance(data, dict):
        raise WuqritError(f"{path}: {key} is not a table of names")
    return data


def _coefficients(item, key, path):
    item = _table(item, key, path)
    terms = _table(item.get("terms"), f"{key}.terms", path)
    for name in terms:
        if name.split("@")[0] not in TERMS:
            raise WuqritError(f"{path}: {key}.terms.{name} is not a term of the model")
    kappas = item.get("kappas")
    if kappas is not None:
        kappas = {depth: _number(value, f"{key}.kappas.{depth}", path)
                  for depth, value in _table(kappas, f"{key}.kappas", path).items()}
    polarity = item.get("polarity")
    if polarity not in POLARITIES:
        raise WuqritError(f"{path}: {key}.polarity is {json.dumps(polarity)}, not one of {', '.join(POLARITIES)}")
    return Coefficients(polarity, {name: _number(value, f"{key}.terms.{name}", path) for name, value in terms.items()},
                        *(_number(item.get(name), f"{key}.{name}", path) for name in ("smin", "cmin", "mref", "vdd")),
                        kappas=kappas)


def _driver(entry, key, path):
    entry = _table(entry, key, path)
    depth = entry.get("depth")
    if isinstance(depth, bool) or not isinstance(depth, int) or depth < 1:
        raise WuqritError(f"{path}: {key}.depth is {json.dumps(depth)}, not a series depth of 1 or more")
    if not isinstance(entry.get("state"), str):
        raise WuqritError(f"{path}: {key}.state is not a state")
    return Driver(entry["state"], _number(entry.get("strength_um"), f"{key}.strength_um", path),
                  _number(entry.get("cout_ff"), f"{key}.cout_ff", path), depth,
                  _number(entry.get("kappa"), f"{key}.kappa", path))


def _ranges(data, path):
    ranges = {}
    for polarity in POLARITIES:
        inputs = _table(data.get(polarity), f"ranges.{polarity}", path)
        ranges[polarity] = {}
        for name in INPUTS:
            pair = inputs.get(name)
            key = f"ranges.{polarity}.{name}"
            if not isinstance(pair, list) or len(pair) != 2:
                raise WuqritError(f"{path}: {key} is not a pair of least and greatest")
            least, greatest = (_number(value, key, path) for value in pair)
            if least > greatest:
                raise WuqritError(f"{path}: {key} runs from {least:g} down to {greatest:g}")
            ranges[polarity][name] = (least, greatest)
    return ranges


def load(path):
    """A model file, refused with the key at fault when any part of it is missing or not a number."""
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no model; run `wuqrit fit`")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise WuqritError(f"{path}: not JSON ({error})") from None
    data = _table(data, "the file", path)
    missing = [key for key in ("view", "form", "coefficients", "drivers", "own", "pins", "ranges") if key not in data]
    if missing:
        raise WuqritError(f"{path}: no {', '.join(missing)}; run `wuqrit fit`")
    coefficients = {polarity: _coefficients(item, f"coefficients.{polarity}", path)
                    for polarity, item in _table(data["coefficients"], "coefficients", path).items()}
    drivers = {name: {polarity: _driver(entry, f"drivers.{name}.{polarity}", path)
                      for polarity, entry in _table(polarities, f"drivers.{name}", path).items()}
               for name, polarities in _table(data["drivers"], "drivers", path).items()}
    own = {name: {polarity: _coefficients(item, f"own.{name}.{polarity}", path)
                  for polarity, item in _table(polarities, f"own.{name}", path).items()}
           for name, polarities in _table(data["own"], "own", path).items()}
    capacitances = {}
    for key, value in _table(data["pins"], "pins", path).items():
        parts = key.split(PIN_KEY)
        if len(parts) != 4:
            raise WuqritError(f"{path}: pins.{key} is not cell{PIN_KEY}pin{PIN_KEY}side{PIN_KEY}polarity")
        capacitances[tuple(parts)] = _number(value, f"pins.{key}", path)
    return Model(data["view"], data["form"], coefficients, drivers, own, capacitances,
                 _ranges(_table(data["ranges"], "ranges", path), path))
