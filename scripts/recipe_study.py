# The reference document's fitting recipe as a study: Markdown tables of its coefficients and errors

import sys
from collections import defaultdict

from wuqrit import WuqritError, fit, model
from wuqrit.corners import CORNERS, FRESH
from wuqrit.kit import CELLS, REFERENCE, VIEWS, cell_name, short_name

USAGE = "usage: python3 scripts/recipe_study.py coefficients | cells | corners"
# The kit has no 3X inverter, so inv_4 stands in for the stronger driver of the recipe; inv_2, the other
# neighbour, is a driver cell that the model fit holds out, so no fit reads it
STAND_INS = ("inv_4",)


def recipe(found, entries, polarity, strong="inv_4", load_ff=5.0):
    """The document's recipe (Section V) on inverter pairs, for one polarity.

    Qmin0 is inv_1 into inv_1 at t = 0; a0 the slope to a stronger inverter (the document's 3X, which the
    kit lacks: strong stands in); b0 the slope to a heavier load (the document's 3X fan-out: an external
    load of load_ff stands in); k1 and k2 come from the same pairs at one year.
    """
    strong = cell_name(strong)
    blank = fit._blank(found, entries, polarity)
    base = fit._one(found, REFERENCE, polarity, FRESH, 0.0, "Qmin0")
    driven = fit._one(found, strong, polarity, FRESH, 0.0, "a0")
    loaded = fit._one(found, REFERENCE, polarity, FRESH, load_ff, "b0")
    base_1y = fit._one(found, REFERENCE, polarity, "tt_1y", 0.0, "k1")
    driven_1y = fit._one(found, strong, polarity, "tt_1y", 0.0, "k2")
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
    return model.Coefficients(polarity, terms, blank.smin, blank.cmin, blank.mref, kappas={"all": 0.0})


def _fits():
    """The recipe's coefficients and every point's error, by (view, stand-in)."""
    fits = {}
    for view in VIEWS:
        found = model.points(view)
        entries = model.drivers_file(f"models/{view}/drivers.csv")
        for strong in STAND_INS:
            coefficients = {polarity: recipe(found, entries, polarity, strong) for polarity in ("high", "low")}
            followed = model.Model(view, "recipe", coefficients, entries)
            fits[(view, strong)] = (coefficients, fit.errors(followed, found))
    return fits


def coefficients(fits):
    print("| View | 3X stand-in | Polarity | Qmin0 (fC) | a0 (fC/um) | b0 (fC/fF) | k1 | k2 | Smin (um) | Cmin (fF) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for (view, strong), (found, _) in fits.items():
        for polarity, item in found.items():
            print(f"| {view} | {strong} | {polarity} | {item.value('qmin0'):.3f} | {item.value('a0'):.3f} | "
                  f"{item.value('b0'):.4f} | {item.k1:.4f} | {item.k2:.4f} | {item.smin:.4f} | {item.cmin:.4f} |")


def cells(fits):
    """Worst and median error of each cell over all its points (corners, fan-out pins, loads), per view."""
    header = " | ".join(f"{view} {strong} worst / median" for view, strong in fits)
    print(f"| Driver | {header} |")
    print("|---|" + "---|" * len(fits))
    for cell in CELLS:
        values = []
        for _, results in fits.values():
            mine = [result for result in results if result[0].driver == cell]
            worst, median, _ = fit.summary(mine)
            values.append(f"{worst:.1f}% / {median:.1f}%")
        print(f"| {short_name(cell)} | {' | '.join(values)} |")


def corners(fits):
    """Worst and median error over every point of each corner, per view, and the worst over allowance."""
    print("| View | 3X stand-in | Corner | Points | Worst | Median | Worst error / allowance |")
    print("|---|---|---|---|---|---|---|")
    for (view, strong), (_, results) in fits.items():
        grouped = defaultdict(list)
        for result in results:
            grouped[result[0].corner].append(result)
        for name in CORNERS:
            worst, median, scaled = fit.summary(grouped[name])
            print(f"| {view} | {strong} | {name} | {len(grouped[name])} | {worst:.1f}% | {median:.1f}% | {scaled:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("coefficients", "cells", "corners"):
        sys.exit(USAGE)
    {"coefficients": coefficients, "cells": cells, "corners": corners}[sys.argv[1]](_fits())
