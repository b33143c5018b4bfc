# A study of a two-stage fit: the fresh terms on tt alone, then each series depth's kappa on the shifts

import sys
from dataclasses import replace

from wuqrit import fit, held_out, model
from wuqrit.kit import CELLS, VIEWS, short_name
from wuqrit.levels import POLARITIES

from model_forms import cell_errors

USAGE = "usage: python3 scripts/two_stage_study.py"
# The fresh terms: one strength slope for every depth, so that each depth's kappa alone sets its shifts
FRESH = ("qmin0@depth", "a0", "b0", "d0", "e0", "b1")


def shift_error(coefficients, entries, found):
    """Worst shift error, as a share of the tables' shift, of one polarity's coefficients over the points."""
    shared = model.Model("study", "two_stage", {coefficients.polarity: coefficients}, entries)
    worst = 0.0
    for aged, fresh in fit.shift_pairs([point for point in found if point.polarity == coefficients.polarity]):
        modelled = (model.qcrit(shared, aged.driver, aged.polarity, aged.external_ff, aged.threshold_v, aged.years)
                    - model.qcrit(shared, fresh.driver, fresh.polarity, fresh.external_ff, fresh.threshold_v, 0))
        change = aged.qcrit_fc - fresh.qcrit_fc
        worst = max(worst, abs(modelled - change) / abs(change))
    return worst


def two_stage(view, held):
    """Stage one fits the fresh terms to the tt points; stage two picks each depth's kappa by its shifts."""
    entries = model.drivers_file(f"models/{view}/drivers.csv")
    data = held_out.fit_data(model.points(view), held)
    coefficients = {}
    for polarity in POLARITIES:
        mine = [point for point in data if point.polarity == polarity]
        depths = sorted({entries[point.driver][polarity].depth for point in mine})
        blank = fit._blank(mine, entries, polarity)
        fresh, _ = fit._solve([point for point in mine if point.corner == "tt"], entries, blank,
                              fit._expand(FRESH, depths), "two_stage")
        kappas = {}
        for depth in depths:
            group = [point for point in mine if entries[point.driver][polarity].depth == depth]
            scored = [(shift_error(replace(fresh, kappas={str(depth): kappa}), entries, group), kappa)
                      for kappa in fit.KAPPAS]
            kappas[str(depth)] = min(scored)[1]
        coefficients[polarity] = replace(fresh, kappas=kappas)
    return model.Model(view, "two_stage", coefficients, entries)


def main():
    held = held_out.read()
    measured = {view: cell_errors(two_stage(view, held), model.points(view, table=model.HELD_OUT_TABLES))
                for view in VIEWS}
    print(f"| Driver | {' | '.join(f'{view} worst | {view} worst shift' for view in VIEWS)} |")
    print("|---|" + "---|---|" * len(VIEWS))
    for cell in CELLS:
        print(f"| {short_name(cell)} | "
              + " | ".join(f"{measured[view][cell][0]:.2f}% | {measured[view][cell][1]:.1f}%" for view in VIEWS) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit(USAGE)
    main()
