# The time-dependent Qcrit model of equations (14) and (15)

import csv
import json
import statistics
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import WuqritError, pins
from .corners import CORNERS
from .kit import OUTPUTS, cell_name, short_name
from .levels import POLARITIES, check_polarity
from .paths import DRIVERS, FOLDER, HELD_OUT_TABLES, MODEL, PINS, TABLES, model_path
from .tables import read

# Impact of Bias Temperature Instability on Soft Error Susceptibility, Section V: the strength terms age
# as t^(1/6), t in years
AGING_EXPONENT = 1 / 6
# The least error that a point may carry: max(5%, 0.3 fC)
ALLOWANCE_SHARE = 0.05
ALLOWANCE_FC = 0.3
# The shift from t = 0 that a point may be off by, as a share of the shift: the specification's aging bound
SHIFT_SHARE = 0.20
# The minimum-sized driver and fan-out of the document's recipe, and the model's reference point
REFERENCE = cell_name("inv_1")
VDD = CORNERS["tt"].vdd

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
# The document's form and its extensions: the architecture's three in its order (S x C, threshold
# margin, coefficients by series depth), then those tried after them. A term named NAME@depth takes its
# own coefficient for each series depth of the restoring network.
DEPTH = ("qmin0@depth", "qmin0_k1@depth", "a0@depth", "a0_k2@depth", "b0", "d0", "d0_k3", "e0")
# The fresh terms of the aged-strength forms: the same S, C, margin, depth and curvature terms, with no
# aging term of their own, because the strength itself ages (see Coefficients.kappas)
AGED_STRENGTH = ("qmin0@depth", "a0@depth", "b0", "d0", "e0", "b1")
FORMS = {
    "document": ("qmin0", "qmin0_k1", "a0", "a0_k2", "b0"),
    "s_x_c": ("qmin0", "qmin0_k1", "a0", "a0_k2", "b0", "d0", "d0_k3"),
    "margin": ("qmin0", "qmin0_k1", "a0", "a0_k2", "b0", "d0", "d0_k3", "e0"),
    "depth": DEPTH,
    "depth_load": ("qmin0@depth", "qmin0_k1@depth", "a0@depth", "a0_k2@depth", "b0@depth", "d0", "d0_k3", "e0"),
    "load_aging": DEPTH + ("b0_k4",),
    "curvature": DEPTH + ("b1",),
    "aged_strength": AGED_STRENGTH,
    "aged_strength_depth": AGED_STRENGTH,
    "aged_strength_shifts": AGED_STRENGTH,
    # The strength ages by each driver's own measured kappa (drivers.csv, aging_kappa), with one strength
    # slope for every depth and the load's charge across the fan-out's threshold change
    "measured_aging": ("qmin0@depth", "a0", "b0", "d0", "e0", "e1", "b1"),
    # The same with a constant, its aging and a strength slope for each series depth and the aging of the
    # load slope, fitted with each aged point's shift from t = 0 held in the linear program too
    "measured_shifts": ("qmin0@depth", "qmin0_k1@depth", "a0@depth", "b0", "b0_k4", "d0", "e0", "e1", "b1"),
    # A cell of its own: one strength, so its aging is written on the constant and on the load
    "own": ("qmin0", "qmin0_k1", "b0", "b0_k4", "b1", "e0"),
}
# Forms whose strength ages as S (1 - kappa t^(1/6)), with kappa found by a search around the linear
# program: one kappa for every depth, or one for each series depth, found depth by depth
KAPPA_FORMS = ("aged_strength", "aged_strength_depth", "aged_strength_shifts")
# Forms whose strength ages by each driver's measured kappa
MEASURED_FORMS = ("measured_aging", "measured_shifts")
# Forms whose linear program also holds each aged point's shift from t = 0 to SHIFT_SHARE of itself
SHIFT_FORMS = ("aged_strength_shifts", "measured_shifts")
KAPPAS = tuple(round(0.005 * step, 3) for step in range(41))
KAPPA_ROUNDS = 3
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
    age = years ** AGING_EXPONENT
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


def _one(found, driver, polarity, corner, load_ff, what):
    chosen = [point for point in found if point.driver == driver and point.polarity == polarity
              and point.corner == corner and point.load_ff == load_ff and point.fanout == REFERENCE
              and point.pin == "A"]
    if len(chosen) != 1:
        raise WuqritError(f"the recipe needs {what}: {short_name(driver)} {polarity} into inv_1 A at {corner} "
                          f"and {load_ff:g} fF, and the tables hold {len(chosen)}")
    return chosen[0]


def _blank(found, entries, polarity, measured=False):
    """Coefficients with no terms, at the reference point: inv_1 into inv_1 A at tt and +0 fF, whose
    capacitance is inv_1's Cout and its fan-out pin's.

    Unless measured, the strength does not age, and a form's own terms or kappas carry its aging.
    """
    base = _one(found, REFERENCE, polarity, "tt", 0.0, "its reference point")
    reference = entries[REFERENCE][polarity]
    return Coefficients(polarity, {}, reference.strength_um, reference.cout_ff + base.pin_ff,
                        margin(polarity, base.threshold_v), kappas=None if measured else {"all": 0.0})


def recipe(found, entries, polarity, strong="inv_4", load_ff=5.0):
    """The document's recipe (Section V) on inverter pairs, for one polarity.

    Qmin0 is inv_1 into inv_1 at t = 0; a0 the slope to a stronger inverter (the document's 3X, which the
    kit lacks: strong stands in); b0 the slope to a heavier load (the document's 3X fan-out: an external
    load of load_ff stands in); k1 and k2 come from the same pairs at one year.
    """
    strong = cell_name(strong)
    blank = _blank(found, entries, polarity)
    base = _one(found, REFERENCE, polarity, "tt", 0.0, "Qmin0")
    driven = _one(found, strong, polarity, "tt", 0.0, "a0")
    loaded = _one(found, REFERENCE, polarity, "tt", load_ff, "b0")
    base_1y = _one(found, REFERENCE, polarity, "tt_1y", 0.0, "k1")
    driven_1y = _one(found, strong, polarity, "tt_1y", 0.0, "k2")
    stronger = entries[strong][polarity]
    delta_s = stronger.strength_um - blank.smin
    delta_c = stronger.cout_ff + driven.pin_ff - blank.cmin
    if delta_s == 0:
        raise WuqritError(f"{short_name(strong)} is as strong as inv_1, so it gives no a0")
    qmin0 = base.qcrit_fc
    # The two drivers' Cout differ, so b0 comes first and takes that difference out of a0
    b0 = (loaded.qcrit_fc - qmin0) / load_ff
    a0 = (driven.qcrit_fc - qmin0 - b0 * delta_c) / delta_s
    k1 = 1 - base_1y.qcrit_fc / qmin0
    a_1y = (driven_1y.qcrit_fc - base_1y.qcrit_fc - b0 * delta_c) / delta_s
    k2 = (1 - a_1y / a0) * (1 if delta_s >= 0 else -1)
    terms = {"qmin0": qmin0, "qmin0_k1": qmin0 * k1, "a0": a0, "a0_k2": a0 * k2, "b0": b0}
    return Coefficients(polarity, terms, blank.smin, blank.cmin, blank.mref, kappas={"all": 0.0})


def _expand(names, depths):
    """A form's term names, each depth-split term once for each series depth present."""
    expanded = []
    for name in names:
        if name.endswith("@depth"):
            expanded += [f"{name.split('@')[0]}@{depth}" for depth in depths]
        else:
            expanded.append(name)
    return expanded


def shift_pairs(found):
    """Each aged point with the point at t = 0 of the same driver, fan-out pin, polarity and load."""
    fresh = {(point.driver, point.fanout, point.pin, point.polarity, point.load_ff): point
             for point in found if point.corner == "tt"}
    return [(point, fresh[(point.driver, point.fanout, point.pin, point.polarity, point.load_ff)])
            for point in found if point.years > 0
            and (point.driver, point.fanout, point.pin, point.polarity, point.load_ff) in fresh]


def _solve(mine, entries, blank, names, form, shifts=False):
    """The linear program of one polarity at the blank's kappas: coefficients and the largest scaled error.

    With shifts, each aged point's shift from t = 0 is held to SHIFT_SHARE of itself on the same scale as
    each point to its allowance, so that t = 1 meets both bounds.
    """
    from scipy.optimize import linprog

    def row(point):
        entry = entries[point.driver][blank.polarity]
        values = features(blank, entry.strength_um, entry.cout_ff + point.external_ff, point.threshold_v,
                          point.years, entry.depth, entry.kappa)
        return [values.get(name, 0.0) for name in names]

    # Minimise t with |f . theta - q| <= t x allowance at every point
    rows, bounds = [], []
    targets = [(row(point), point.qcrit_fc, allowance(point.qcrit_fc)) for point in mine]
    if shifts:
        for aged, fresh in shift_pairs(mine):
            change = aged.qcrit_fc - fresh.qcrit_fc
            targets.append(([a - b for a, b in zip(row(aged), row(fresh))], change, SHIFT_SHARE * abs(change)))
    for features_row, value, share in targets:
        rows.append(features_row + [-share])
        bounds.append(value)
        rows.append([-item for item in features_row] + [-share])
        bounds.append(-value)
    result = linprog([0.0] * len(names) + [1.0], A_ub=rows, b_ub=bounds,
                     bounds=[(None, None)] * len(names) + [(0, None)], method="highs")
    if result.status != 0:
        raise WuqritError(f"the {form} fit of the {blank.polarity} polarity did not solve: {result.message}")
    terms = dict(zip(names, (float(value) for value in result.x[:len(names)])))
    return Coefficients(blank.polarity, terms, blank.smin, blank.cmin, blank.mref, blank.vdd, blank.kappas), \
        float(result.x[-1])


def fit(found, entries, held, polarity, form="document"):
    """The coefficients of one polarity's form that minimise the largest error over each point's allowance.

    A linear program, since every term is linear in its coefficient; an aged-strength form runs it at
    each kappa of KAPPAS and keeps the least largest error, the first of them where several are equal;
    with a kappa for each depth, it does so depth by depth for KAPPA_ROUNDS rounds.
    The fit refuses points that the held-out list holds out.
    """
    from .held_out import overlap

    check_polarity(polarity)
    if form not in FORMS:
        raise WuqritError(f"unknown form '{form}': the forms are {', '.join(FORMS)}")
    read_out = overlap(found, held)
    if read_out:
        first = read_out[0]
        raise WuqritError(f"the fit's data hold {len(read_out)} held-out points, the first "
                          f"{short_name(first.driver)} into {short_name(first.fanout)} {first.pin} at "
                          f"{first.load_ff:g} fF, {first.corner}")
    mine = [point for point in found if point.polarity == polarity]
    blank = _blank(mine, entries, polarity, form in MEASURED_FORMS)
    present = sorted({entries[point.driver][polarity].depth for point in mine})
    names = _expand(FORMS[form], present)
    shifts = form in SHIFT_FORMS
    if form not in KAPPA_FORMS:
        return _solve(mine, entries, blank, names, form, shifts)[0]
    depths = ["all"] if form == "aged_strength" else [str(depth) for depth in present]
    kappas = {depth: KAPPAS[0] for depth in depths}
    for _ in range(KAPPA_ROUNDS if len(depths) > 1 else 1):
        for depth in depths:
            solved = [(_solve(mine, entries, replace(blank, kappas={**kappas, depth: kappa}), names, form, shifts),
                       kappa) for kappa in KAPPAS]
            kappas[depth] = min(solved, key=lambda item: item[0][1])[1]
    return _solve(mine, entries, replace(blank, kappas=kappas), names, form, shifts)[0]


def errors(model, found):
    """Each point's error in percent of its direct Qcrit, and scaled by its allowance."""
    results = []
    for point in found:
        value = qcrit(model, point.driver, point.polarity, point.external_ff, point.threshold_v, point.years)
        results.append((point, 100 * abs(value - point.qcrit_fc) / point.qcrit_fc,
                        abs(value - point.qcrit_fc) / allowance(point.qcrit_fc)))
    return results


def summary(results):
    """Worst and median percent error, and the worst error over allowance, of a list of errors."""
    if not results:
        raise WuqritError("no points to sum up")
    percents = [percent for _, percent, _ in results]
    return max(percents), statistics.median(percents), max(scaled for _, _, scaled in results)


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


def build(view, form=SHIPPED, folder=FOLDER, held=None, own=()):
    """Fit one view's shared model on every point of its tables that the held-out list does not hold out.

    Each cell of own is left out of the shared fit and gets a per-cell form fitted on its own points; a
    held-out driver cell never does.
    """
    from . import held_out

    held = held_out.read() if held is None else held
    entries = drivers_file(model_path(view, DRIVERS, folder))
    capacitances = pins.read(model_path(view, PINS, folder))
    data = held_out.fit_data(points(view, folder), held)
    missing = sorted({short_name(point.driver) for point in data if point.driver not in entries})
    if missing:
        raise WuqritError(f"{model_path(view, DRIVERS, folder)}: no weakest state of {', '.join(missing)}")
    own = [cell_name(cell) for cell in own]
    unseen = [short_name(cell) for cell in own if short_name(cell) in held_out.cells(held)]
    if unseen:
        raise WuqritError(f"{', '.join(unseen)}: a held-out driver cell never gets a per-cell form")
    shared = [point for point in data if point.driver not in own]
    coefficients = {polarity: fit(shared, entries, held, polarity, form) for polarity in POLARITIES}
    forms = {}
    for cell in own:
        mine = [point for point in data if point.driver == cell]
        if not mine:
            raise WuqritError(f"no points of {short_name(cell)} in the {view} tables for its own form")
        forms[cell] = {polarity: _own(mine, entries, held, coefficients[polarity]) for polarity in POLARITIES}
    return Model(view, form, coefficients, entries, forms, capacitances), data


def _own(mine, entries, held, shared):
    """A per-cell form: the own form's terms fitted on one cell's points, at the shared form's references."""
    from .held_out import overlap

    if overlap(mine, held):
        raise WuqritError("a per-cell form may not read held-out points")
    chosen = [point for point in mine if point.polarity == shared.polarity]
    blank = Coefficients(shared.polarity, {}, shared.smin, shared.cmin, shared.mref, shared.vdd, {"all": 0.0})
    return _solve(chosen, entries, blank, FORMS["own"], "own")[0]


def by_polarity(found):
    return {polarity: [point for point in found if point.polarity == polarity] for polarity in POLARITIES}


def cell_errors(shared, found):
    """Each driver's worst error in percent and worst shift error in percent of the tables' shift."""
    worst = {}
    for point, percent, _ in errors(shared, found):
        worst.setdefault(point.driver, [0.0, 0.0])[0] = max(worst.get(point.driver, [0.0, 0.0])[0], percent)
    for aged, fresh in shift_pairs(found):
        change = aged.qcrit_fc - fresh.qcrit_fc
        if change == 0:
            raise WuqritError(f"{short_name(aged.driver)} {aged.polarity} at {aged.load_ff:g} fF: no shift at "
                              f"{aged.corner}, so no relative error exists")
        modelled = (qcrit(shared, aged.driver, aged.polarity, aged.external_ff, aged.threshold_v, aged.years)
                    - qcrit(shared, fresh.driver, fresh.polarity, fresh.external_ff, fresh.threshold_v, 0))
        entry = worst.setdefault(aged.driver, [0.0, 0.0])
        entry[1] = max(entry[1], 100 * abs(modelled - change) / abs(change))
    return {driver: tuple(values) for driver, values in worst.items()}


def misses(measured, bound_pct=100 * ALLOWANCE_SHARE, shift_pct=100 * SHIFT_SHARE):
    """The drivers whose worst error or worst shift error lies over its bound."""
    return sorted(driver for driver, (error, shift) in measured.items() if error > bound_pct or shift > shift_pct)
