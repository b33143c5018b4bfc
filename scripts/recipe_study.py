# The reference document's fitting recipe as a study: Markdown tables of its coefficients and errors

import sys
from collections import defaultdict

from wuqrit import model
from wuqrit.corners import CORNERS
from wuqrit.kit import CELLS, VIEWS, short_name

USAGE = "usage: python3 scripts/recipe_study.py coefficients | cells | corners"
# The kit has no 3X inverter, so inv_4 stands in for the stronger driver of the recipe; inv_2, the other
# neighbour, is a driver cell that the model fit holds out, so no fit reads it
STAND_INS = ("inv_4",)


def _fits():
    """The recipe's coefficients and every point's error, by (view, stand-in)."""
    fits = {}
    for view in VIEWS:
        found = model.points(view)
        entries = model.drivers_file(f"models/{view}/drivers.csv")
        for strong in STAND_INS:
            coefficients = {polarity: model.recipe(found, entries, polarity, strong) for polarity in ("high", "low")}
            recipe = model.Model(view, "recipe", coefficients, entries)
            fits[(view, strong)] = (coefficients, model.errors(recipe, found))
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
            worst, median, _ = model.summary(mine)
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
            worst, median, scaled = model.summary(grouped[name])
            print(f"| {view} | {strong} | {name} | {len(grouped[name])} | {worst:.1f}% | {median:.1f}% | {scaled:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("coefficients", "cells", "corners"):
        sys.exit(USAGE)
    {"coefficients": coefficients, "cells": cells, "corners": corners}[sys.argv[1]](_fits())
