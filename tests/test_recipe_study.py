# The document's recipe as a study: its coefficients reproduce the pairs they come from

import importlib.util

import pytest

from wuqrit import WuqritError, fit, model

SPEC = importlib.util.spec_from_file_location("recipe_study", "scripts/recipe_study.py")
recipe_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(recipe_study)


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_recipe_reproduces_its_own_pairs(view):
    found = model.points(view)
    entries = model.drivers_file(f"models/{view}/drivers.csv")
    coefficients = {polarity: recipe_study.recipe(found, entries, polarity, "inv_4") for polarity in ("high", "low")}
    recipe = model.Model(view, "recipe", coefficients, entries)
    for polarity in ("high", "low"):
        print(view, coefficients[polarity])
        for driver, corner, load in (("inv_1", "tt", 0.0), ("inv_4", "tt", 0.0), ("inv_1", "tt", 5.0),
                                     ("inv_1", "tt_1y", 0.0), ("inv_4", "tt_1y", 0.0)):
            point = fit._one(found, f"sky130_fd_sc_hd__{driver}", polarity, corner, load, "a test")
            value = model.qcrit(recipe, driver, polarity, point.external_ff, point.threshold_v, point.years)
            assert value == pytest.approx(point.qcrit_fc, rel=1e-9, abs=0)


def test_recipe_needs_its_pairs():
    found = [point for point in model.points("plain") if point.driver != "sky130_fd_sc_hd__inv_4"]
    entries = model.drivers_file("models/plain/drivers.csv")
    with pytest.raises(WuqritError, match="the recipe needs a0: inv_4 high into inv_1 A at tt and 0 fF"):
        recipe_study.recipe(found, entries, "high", "inv_4")
