# The time-dependent Qcrit model: the evaluation path and the document's recipe

import pytest

from wuqrit import WuqritError, model, pins

# Qmin0 40 fC, a0 30 fC/um, b0 1.5 fC/fF, k1 0.05, k2 0.06, Smin 1 um, Cmin 2 fF, at a 0.79 V threshold
HIGH = model.Coefficients("high", {"qmin0": 40.0, "qmin0_k1": 40.0 * 0.05, "a0": 30.0, "a0_k2": 30.0 * 0.06,
                                   "b0": 1.5}, smin=1.0, cmin=2.0, mref=1.8 - 0.79, vdd=1.8)


def test_evaluation_by_hand():
    # S above Smin: 40 (1 - 0.05 x 10^(1/6)) + 30 (1 - 0.06 x 10^(1/6)) x 1 + 1.5 x 4
    age = 10 ** (1 / 6)
    expected = 40 * (1 - 0.05 * age) + 30 * (1 - 0.06 * age) * 1.0 + 1.5 * 4.0
    assert model.evaluate(HIGH, "high", 2.0, 6.0, 0.79, 10) == pytest.approx(expected, rel=1e-12, abs=0)
    # S under Smin: the strength term's loss grows with age too, so the sign turns
    expected = 40 * (1 - 0.05 * age) + 30 * (1 + 0.06 * age) * -0.5 + 1.5 * 4.0
    assert model.evaluate(HIGH, "high", 0.5, 6.0, 0.79, 10) == pytest.approx(expected, rel=1e-12, abs=0)
    # Both sides lose Qcrit with age
    for strength in (0.5, 2.0):
        fresh, aged = (model.evaluate(HIGH, "high", strength, 6.0, 0.79, years) for years in (0, 10))
        assert aged < fresh
    assert HIGH.k1 == pytest.approx(0.05, rel=1e-12, abs=0) and HIGH.k2 == pytest.approx(0.06, rel=1e-12, abs=0)
    # The S x C term and the threshold margin: 0.2 x 1 x 4 aged by its own 0.1, and 3 fC/V x (1.8 - 0.70 - 1.01)
    extended = model.Coefficients("high", dict(HIGH.terms, d0=0.2, d0_k3=0.2 * 0.1, e0=3.0), 1.0, 2.0, 1.01, 1.8)
    expected = (40 * (1 - 0.05 * age) + 30 * (1 - 0.06 * age) * 1.0 + 1.5 * 4.0 + 0.2 * (1 - 0.1 * age) * 4.0
                + 3.0 * (1.8 - 0.70 - 1.01))
    assert model.evaluate(extended, "high", 2.0, 6.0, 0.70, 10) == pytest.approx(expected, rel=1e-12, abs=0)
    low = model.Coefficients("low", {"e0": 3.0}, 0.65, 2.0, 0.79, 1.8)
    assert model.evaluate(low, "low", 0.65, 2.0, 0.70, 0) == pytest.approx(3.0 * (0.70 - 0.79), rel=1e-12, abs=0)
    with pytest.raises(WuqritError, match="coefficients of a node held high, not low"):
        model.evaluate(HIGH, "low", 2.0, 6.0, 0.79, 0)
    with pytest.raises(WuqritError, match="an age is 0 or more"):
        model.evaluate(HIGH, "high", 2.0, 6.0, 0.79, -1)


def test_allowance_just_either_side_of_six_fc():
    assert model.allowance(5.9) == pytest.approx(0.3, abs=0)
    assert model.allowance(6.1) == pytest.approx(0.305, rel=1e-12, abs=0)


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_recipe_reproduces_its_own_pairs(view):
    found = model.points(view)
    entries = model.drivers_file(f"models/{view}/drivers.csv")
    coefficients = {polarity: model.recipe(found, entries, polarity, "inv_4") for polarity in ("high", "low")}
    recipe = model.Model(view, "recipe", coefficients, entries)
    for polarity in ("high", "low"):
        print(view, coefficients[polarity])
        for driver, corner, load in (("inv_1", "tt", 0.0), ("inv_4", "tt", 0.0), ("inv_1", "tt", 5.0),
                                     ("inv_1", "tt_1y", 0.0), ("inv_4", "tt_1y", 0.0)):
            point = model._one(found, f"sky130_fd_sc_hd__{driver}", polarity, corner, load, "a test")
            value = model.qcrit(recipe, driver, polarity, point.external_ff, point.threshold_v, point.years)
            assert value == pytest.approx(point.qcrit_fc, rel=1e-9, abs=0)


def test_recipe_needs_its_pairs():
    found = [point for point in model.points("plain") if point.driver != "sky130_fd_sc_hd__inv_4"]
    entries = model.drivers_file("models/plain/drivers.csv")
    with pytest.raises(WuqritError, match="the recipe needs a0: inv_4 high into inv_1 A at tt and 0 fF"):
        model.recipe(found, entries, "high", "inv_4")


def test_summary_picks_the_worst_in_both_orders():
    results = [(None, 2.0, 0.4), (None, 7.0, 1.4), (None, 3.0, 0.6)]
    assert model.summary(results) == (7.0, 3.0, 1.4)
    assert model.summary(results[::-1]) == (7.0, 3.0, 1.4)
    with pytest.raises(WuqritError):
        model.summary([])


def test_garbled_drivers_file_is_refused(tmp_path):
    path = tmp_path / "drivers.csv"
    path.write_text("# case\nview,driver,node,polarity,state,strength_um,weakest,depth,cout_ff\n"
                    "plain,sky130_fd_sc_hd__inv_1,Y,high,A=0,strong,1,1,1.2\n")
    with pytest.raises(WuqritError, match="unreadable row of sky130_fd_sc_hd__inv_1 high"):
        model.drivers_file(path)
    with pytest.raises(WuqritError, match="no drivers file"):
        model.drivers_file(tmp_path / "none.csv")


def _synthetic(coefficients, form, pin_ff=1.5):
    """Points made by the model itself, from three depth-one drivers, loads and ages, into a fan-out pin
    of pin_ff."""
    entries = {model.REFERENCE: {"high": model.Driver("A=0", 1.0, 2.0, 1)},
               "sky130_fd_sc_hd__inv_2": {"high": model.Driver("A=0", 2.0, 3.0, 1)},
               "sky130_fd_sc_hd__inv_4": {"high": model.Driver("A=0", 4.0, 6.0, 1)}}
    shared = model.Model("case", form, {"high": coefficients}, entries)
    found = []
    for driver in entries:
        for corner in ("tt", "tt_1y", "tt_10y"):
            for load in (0.0, 10.0, 50.0):
                value = model.qcrit(shared, driver, "high", load + pin_ff, 0.79, model.CORNERS[corner].years)
                found.append(model.Point("case", driver, model.REFERENCE, "A", "-", corner, "high", "A=0", load,
                                         value, 0.79, pin_ff))
    return entries, found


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
    entries, found = _synthetic(coefficients, form)
    fitted = model.fit(found, entries, [], "high", form)
    print(form, fitted)
    assert fitted.kappa(1) == pytest.approx(coefficients.kappa(1), abs=1e-12)
    # The fit's reference capacitance is inv_1's Cout and its fan-out pin's
    assert fitted.cmin == pytest.approx(2.0 + 1.5, rel=1e-12, abs=0)
    shared = model.Model("case", form, {"high": fitted}, entries)
    worst, _, _ = model.summary(model.errors(shared, found))
    assert worst < 1e-6


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_evaluation_path_from_the_written_model(tmp_path, view):
    shared, data = model.build(view)
    path = tmp_path / "model.json"
    model.write(shared, path)
    loaded = model.load(path)
    # A grid point of the fit, through the file, gives what the fit's residuals give, to the last bit
    point = next(point for point in data if point.driver.endswith("nor3_1") and point.load_ff == 20.0
                 and point.corner == "tt_10y" and point.polarity == "high")
    residual = next(value for found, value, _ in model.errors(shared, [point]))
    value = model.qcrit(loaded, point.driver, "high", point.external_ff, point.threshold_v, 10)
    assert value == model.qcrit(shared, point.driver, "high", point.external_ff, point.threshold_v, 10)
    assert 100 * abs(value - point.qcrit_fc) / point.qcrit_fc == residual
    # A held-out point by hand from the coefficients: inv_2 held low at 35 fF and 1 year, into inv_1 A,
    # whose pin held low adds its capacitance from the pins file
    entry = loaded.drivers["sky130_fd_sc_hd__inv_2"]["low"]
    pin = pins.read(f"models/{view}/pins.csv")[("sky130_fd_sc_hd__inv_1", "A", "-", "low")]
    assert model.pin_load(loaded, "inv_1", "A", "-", "low") == pin
    low = loaded.coefficients["low"]
    age = 1.0
    ds = entry.strength_um * (1 - low.kappa(entry.depth, entry.kappa) * age) - low.smin
    dc = entry.cout_ff + 35.0 + pin - low.cmin
    dm = 0.79 - low.mref
    terms = low.terms
    depth = entry.depth
    assert loaded.form == model.SHIPPED and low.kappas is None and entry.kappa > 0
    assert set(terms) == {f"{name}@{number}" for name in ("qmin0", "qmin0_k1", "a0") for number in (1, 2, 4)} | {
        "b0", "b0_k4", "d0", "e0", "e1", "b1"}
    by_hand = (terms[f"qmin0@{depth}"] - terms[f"qmin0_k1@{depth}"] * age + terms[f"a0@{depth}"] * ds
               + terms["b0"] * dc - terms["b0_k4"] * age * dc + terms["d0"] * ds * dc + terms["e0"] * dm
               + terms["e1"] * dc * dm + terms["b1"] * dc * dc)
    print(view, loaded.form, entry, pin, by_hand)
    assert model.qcrit(loaded, "inv_2", "low", 35.0 + pin, 0.79, 1) == pytest.approx(by_hand, rel=1e-12, abs=0)
    with pytest.raises(WuqritError, match="no capacitance of inv_1 pin B"):
        model.pin_load(loaded, "inv_1", "B", "-", "low")


def test_unreadable_model_is_refused(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"view": "plain"}')
    with pytest.raises(WuqritError, match="no form, coefficients, drivers, own, pins, ranges"):
        model.load(path)
    path.write_text('{"view": ')
    with pytest.raises(WuqritError, match="model.json: not JSON"):
        model.load(path)
    with pytest.raises(WuqritError, match="no model; run `wuqrit fit`"):
        model.load(tmp_path / "none.json")


def test_misses_just_past_each_bound():
    measured = {"a": (5.0, 20.0), "b": (5.001, 1.0), "c": (1.0, 20.001)}
    assert model.misses(measured) == ["b", "c"]
    assert model.misses(dict(reversed(measured.items()))) == ["b", "c"]


def test_cell_errors_by_hand():
    coefficients = model.Coefficients("high", {"qmin0@1": 40.0, "a0@1": 30.0, "b0": 1.5, "d0": 0.0, "e0": 0.0,
                                               "b1": 0.0}, 1.0, 2.0, 1.8 - 0.79, kappas={"all": 0.04})
    entries, found = _synthetic(coefficients, "aged_strength")
    shared = model.Model("case", "aged_strength", {"high": coefficients}, entries)
    # Take 2 fC off inv_4's point at 10 fF and ten years: its error and its shift's error grow by hand
    target = next(point for point in found if point.driver.endswith("inv_4") and point.load_ff == 10.0
                  and point.corner == "tt_10y")
    fresh = next(point for point in found if point.driver.endswith("inv_4") and point.load_ff == 10.0
                 and point.corner == "tt")
    changed = [model.Point(**{**point.__dict__, "qcrit_fc": point.qcrit_fc - 2.0}) if point is target else point
               for point in found]
    measured = model.cell_errors(shared, changed)
    shift = target.qcrit_fc - fresh.qcrit_fc
    assert measured["sky130_fd_sc_hd__inv_4"][0] == pytest.approx(100 * 2.0 / (target.qcrit_fc - 2.0), rel=1e-9)
    assert measured["sky130_fd_sc_hd__inv_4"][1] == pytest.approx(100 * 2.0 / abs(shift - 2.0), rel=1e-9)
    assert measured["sky130_fd_sc_hd__inv_2"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_per_cell_form_of_a_fitted_cell_and_never_of_a_held_out_one():
    shared, data = model.build("plain", own=["nor3_1"])
    assert list(shared.own) == ["sky130_fd_sc_hd__nor3_1"]
    mine = [point for point in data if point.driver.endswith("nor3_1")]
    worst, _, _ = model.summary(model.errors(shared, mine))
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
        model.build("plain", own=["inv_2"])
