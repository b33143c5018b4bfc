# Each form of the shared Qcrit model tried, with its errors on the fit's points and on the held-out points

import sys

from wuqrit import WuqritError, fit, held_out, model
from wuqrit.bench import aging_figure
from wuqrit.kit import CELLS, VIEWS, short_name

USAGE = "usage: python3 scripts/model_forms.py [cells]"


def shift_error(shared, found):
    """Worst error of the model's shift from t = 0 against the tables', in percent of the tables' shift."""
    fresh = {(point.driver, point.fanout, point.pin, point.polarity, point.load_ff): point
             for point in found if point.corner == "tt"}
    model_fc, model_fresh_fc, direct_fc, direct_fresh_fc = {}, {}, {}, {}
    for point in found:
        key = (point.driver, point.fanout, point.pin, point.polarity, point.load_ff)
        if point.corner == "tt" or key not in fresh:
            continue
        base = fresh[key]
        index = (*key, point.corner)
        model_fc[index] = model.qcrit(shared, point.driver, point.polarity, point.external_ff, point.threshold_v,
                                      point.years)
        model_fresh_fc[index] = model.qcrit(shared, base.driver, base.polarity, base.external_ff, base.threshold_v, 0)
        direct_fc[index], direct_fresh_fc[index] = point.qcrit_fc, base.qcrit_fc
    return aging_figure(model_fc, model_fresh_fc, direct_fc, direct_fresh_fc)


def cell_errors(shared, found):
    """Each driver's worst error in percent and worst shift error in percent of the tables' shift."""
    worst = {}
    for point, percent, _ in fit.errors(shared, found):
        worst.setdefault(point.driver, [0.0, 0.0])[0] = max(worst.get(point.driver, [0.0, 0.0])[0], percent)
    for aged, fresh in fit.shift_pairs(found):
        change = aged.qcrit_fc - fresh.qcrit_fc
        if change == 0:
            raise WuqritError(f"{short_name(aged.driver)} {aged.polarity} at {aged.load_ff:g} fF: no shift at "
                              f"{aged.corner}, so no relative error exists")
        modelled = (model.qcrit(shared, aged.driver, aged.polarity, aged.external_ff, aged.threshold_v, aged.years)
                    - model.qcrit(shared, fresh.driver, fresh.polarity, fresh.external_ff, fresh.threshold_v, 0))
        entry = worst.setdefault(aged.driver, [0.0, 0.0])
        entry[1] = max(entry[1], 100 * abs(modelled - change) / abs(change))
    return {driver: tuple(values) for driver, values in worst.items()}


def misses(measured, bound_pct=100 * model.ALLOWANCE_SHARE, shift_pct=100 * fit.SHIFT_SHARE):
    """The drivers whose worst error or worst shift error lies over its bound."""
    return sorted(driver for driver, (error, shift) in measured.items() if error > bound_pct or shift > shift_pct)


def main():
    held = held_out.read()
    print("| View | Form | Coefficients | Fit worst | Fit median | Fit worst shift | Held-out worst | "
          "Held-out median | Held-out worst shift | Unseen cells worst | Unseen cells worst shift |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for view in VIEWS:
        table = model.points(view)
        # Held-out points: the grid points of the held-out cells, and every point at a held-out load
        out = held_out.overlap(table, held) + model.points(view, table=model.HELD_OUT_TABLES)
        keys = {point.key for point in held}
        strays = [point for point in out if held_out.key(point) not in keys
                  and short_name(point.driver) not in held_out.cells(held)]
        if strays:
            sys.exit(f"{view}: {len(strays)} points of the held-out tables are not on the held-out list")
        for form in [form for form in fit.FORMS if form != "own"]:
            shared, data = fit.build(view, form, held=held)
            fitted = fit.summary(fit.errors(shared, data))
            judged = fit.summary(fit.errors(shared, out))
            # Coefficients: the terms, and the kappas where the form fits them
            count = sum(len(item.terms) + (len(item.kappas) if form in fit.KAPPA_FORMS else 0)
                        for item in shared.coefficients.values())
            unseen = [point for point in out if short_name(point.driver) in held_out.cells(held)]
            print(f"| {view} | {form} | {count} | {fitted[0]:.2f}% | {fitted[1]:.2f}% | "
                  f"{shift_error(shared, data):.1f}% | {judged[0]:.2f}% | {judged[1]:.2f}% | "
                  f"{shift_error(shared, out):.1f}% | {fit.summary(fit.errors(shared, unseen))[0]:.2f}% | "
                  f"{shift_error(shared, unseen):.1f}% |")


def cells():
    """Each driver's worst error and shift error at the held-out loads, under the shipped form's candidate."""
    held = held_out.read()
    measured = {}
    for view in VIEWS:
        shared, _ = fit.build(view, held=held)
        measured[view] = cell_errors(shared, model.points(view, table=model.HELD_OUT_TABLES))
    print(f"| Driver | {' | '.join(f'{view} worst | {view} worst shift' for view in VIEWS)} | Misses a bound in |")
    print("|---|" + "---|---|" * len(VIEWS) + "---|")
    for cell in CELLS:
        values = [measured[view][cell] for view in VIEWS]
        missed = [view for view in VIEWS if cell in misses(measured[view])]
        print(f"| {short_name(cell)} | " + " | ".join(f"{error:.2f}% | {shift:.1f}%" for error, shift in values)
              + f" | {', '.join(missed) or '-'} |")


if __name__ == "__main__":
    if len(sys.argv) > 2 or sys.argv[1:] not in ([], ["cells"]):
        sys.exit(USAGE)
    cells() if sys.argv[1:] else main()
