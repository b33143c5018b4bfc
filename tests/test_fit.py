# The fit of the shared Qcrit model: recovery of a known model, per-cell forms and the summary

import pytest

from conftest import synthetic
from wuqrit import WuqritError, fit, model


def test_summary_picks_the_worst_in_both_orders():
    results = [(None, 2.0, 0.4), (None, 7.0, 1.4), (None, 3.0, 0.6)]
    assert fit.summary(results) == (7.0, 3.0, 1.4)
    assert fit.summary(results[::-1]) == (7.0, 3.0, 1.4)
    with pytest.raises(WuqritError):
        fit.summary([])


@pytest.mark.parametrize("form, coefficients", [
    ("document", model.Coefficients("high", {"qmin0": 40.0, "qmin0_k1": 2.0, "a0": 30.0, "a0_k2": 1.8, "b0": 1.5},
                                    1.0, 2.0, 1.8 - 0.79)),
    ("aged_strength", model.Coefficients("high", {"qmin0@1": 40.0, "a0@1": 30.0, "b0": 1.5, "d0": 0.05, "e0": 0.0,
                                                  "b1": -0.002}, 1.0, 2.0, 1.8 - 0.79, kappas={"all": 0.04})),
    # The shipped form, whose strength ages by each driver's measured kappa (0 here)
    (model.SHIPPED, model.Coefficients("high", {"qmin0@1": 40.0, "qmin0_k1@1": 1.2, "a0@1": 30.0, "b0": 1.5,
                                                "b0_k4": 0.01, "d0": 0.05, "e0": 0.0, "e1": 0.0, "b1": -0.002},
                                       1.0, 2.0 + 1.5, 1.8 - 0.79, kappas=None)),
])
def test_fit_recovers_a_model_from_its_own_points(form, coefficients):
    entries, found = synthetic(coefficients, form)
    fitted = fit.fit(found, entries, [], "high", form)
    print(form, fitted)
    assert fitted.kappa(1) == pytest.approx(coefficients.kappa(1), abs=1e-12)
    # The fit's reference capacitance is inv_1's Cout and its fan-out pin's
    assert fitted.cmin == pytest.approx(2.0 + 1.5, rel=1e-12, abs=0)
    shared = model.Model("case", form, {"high": fitted}, entries)
    worst, _, _ = fit.summary(fit.errors(shared, found))
    assert worst < 1e-6


def test_per_cell_form_of_a_fitted_cell_and_never_of_a_held_out_one():
    shared, data = fit.build("plain", own=["nor3_1"])
    assert list(shared.own) == ["sky130_fd_sc_hd__nor3_1"]
    mine = [point for point in data if point.driver.endswith("nor3_1")]
    worst, _, _ = fit.summary(fit.errors(shared, mine))
    print(f"nor3_1 on its own form: worst {worst:.2f}% over {len(mine)} points")
    assert worst < 100 * model.ALLOWANCE_SHARE
    other = next(point for point in data if point.driver.endswith("inv_4"))
    assert model.qcrit(shared, other.driver, other.polarity, other.external_ff, other.threshold_v, other.years) == \
        model.evaluate(shared.coefficients[other.polarity], other.polarity,
                       *(lambda entry: (entry.strength_um, entry.cout_ff + other.external_ff))(
                           shared.drivers[other.driver][other.polarity]),
                       other.threshold_v, other.years, shared.drivers[other.driver][other.polarity].depth,
                       shared.drivers[other.driver][other.polarity].kappa)
    with pytest.raises(WuqritError, match="inv_2: a held-out driver cell never gets a per-cell form"):
        fit.build("plain", own=["inv_2"])
