# The speed study's comparison of the two runs' values

import importlib.util

import pytest

from wuqrit import arcs

SPEC = importlib.util.spec_from_file_location("speed_study", "scripts/speed_study.py")
speed_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(speed_study)


def _point(delay, energy):
    return arcs.Point(1e-11, 1e-15, delay, delay, delay, delay, energy, energy, 1e-15, 1e-15)


def test_largest_difference_in_both_orders():
    one = {"a": _point(100e-12, 1e-14), "b": _point(50e-12, 2e-14)}
    # b's energy differs by 1%, a's delay by 0.1%
    two = {"a": _point(100.1e-12, 1e-14), "b": _point(50e-12, 2.02e-14)}
    assert speed_study.largest_difference(one, two) == pytest.approx(0.02 / 2.02, rel=1e-9)
    assert speed_study.largest_difference(two, one) == pytest.approx(0.02 / 2.02, rel=1e-9)
    assert speed_study.largest_difference(one, one) == 0.0


def test_a_point_missing_from_the_other_run_fails():
    with pytest.raises(KeyError):
        speed_study.largest_difference({"a": _point(1e-12, 1e-15)}, {})
