# Fit of the shared Qcrit model

import statistics
from dataclasses import replace

from . import WuqritError, pins
from .corners import FRESH
from .kit import REFERENCE, cell_name, short_name
from .levels import POLARITIES, check_polarity
from .model import (SHIPPED, Coefficients, Model, allowance, drivers_file, features, fitted_ranges, margin, points,
                    qcrit)
from .paths import DRIVERS, FOLDER, HELD_OUT_TABLES, PINS, model_path

# The shift from t = 0 that a point may be off by, as a share of the shift: the specification's aging bound
SHIFT_SHARE = 0.20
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
    base = _one(found, REFERENCE, polarity, FRESH, 0.0, "its reference point")
    reference = entries[REFERENCE][polarity]
    return Coefficients(polarity, {}, reference.strength_um, reference.cout_ff + base.pin_ff,
                        margin(polarity, base.threshold_v), kappas=None if measured else {"all": 0.0})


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
             for point in found if point.corner == FRESH}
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
    ranges = fitted_ranges(points(view, folder) + points(view, folder, HELD_OUT_TABLES), entries)
    return Model(view, form, coefficients, entries, forms, capacitances, ranges), data


def _own(mine, entries, held, shared):
    """A per-cell form: the own form's terms fitted on one cell's points, at the shared form's references."""
    from .held_out import overlap

    if overlap(mine, held):
        raise WuqritError("a per-cell form may not read held-out points")
    chosen = [point for point in mine if point.polarity == shared.polarity]
    blank = Coefficients(shared.polarity, {}, shared.smin, shared.cmin, shared.mref, shared.vdd, {"all": 0.0})
    return _solve(chosen, entries, blank, FORMS["own"], "own")[0]
