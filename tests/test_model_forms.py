# The model forms study: each driver's worst error and shift error, and the drivers that miss a bound

import importlib.util

import pytest

from conftest import synthetic
from wuqrit import model

SPEC = importlib.util.spec_from_file_location("model_forms", "scripts/model_forms.py")
model_forms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_forms)


def test_misses_just_past_each_bound():
    measured = {"a": (5.0, 20.0), "b": (5.001, 1.0), "c": (1.0, 20.001)}
    assert model_forms.misses(measured) == ["b", "c"]
    assert model_forms.misses(dict(reversed(measured.items()))) == ["b", "c"]


def test_cell_errors_by_hand():
    coefficients = model.Coefficients("high", {"qmin0@1": 40.0, "a0@1": 30.0, "b0": 1.5, "d0": 0.0, "e0": 0.0,
                                               "b1": 0.0}, 1.0, 2.0, 1.8 - 0.79, kappas={"all": 0.04})
    entries, found = synthetic(coefficients, "aged_strength")
    shared = model.Model("case", "aged_strength", {"high": coefficients}, entries)
    # Take 2 fC off inv_4's point at 10 fF and ten years: its error and its shift's error grow by hand
    target = next(point for point in found if point.driver.endswith("inv_4") and point.load_ff == 10.0
                  and point.corner == "tt_10y")
    fresh = next(point for point in found if point.driver.endswith("inv_4") and point.load_ff == 10.0
                 and point.corner == "tt")
    changed = [model.Point(**{**point.__dict__, "qcrit_fc": point.qcrit_fc - 2.0}) if point is target else point
               for point in found]
    measured = model_forms.cell_errors(shared, changed)
    shift = target.qcrit_fc - fresh.qcrit_fc
    assert measured["sky130_fd_sc_hd__inv_4"][0] == pytest.approx(100 * 2.0 / (target.qcrit_fc - 2.0), rel=1e-9)
    assert measured["sky130_fd_sc_hd__inv_4"][1] == pytest.approx(100 * 2.0 / abs(shift - 2.0), rel=1e-9)
    assert measured["sky130_fd_sc_hd__inv_2"] == pytest.approx((0.0, 0.0), abs=1e-9)
