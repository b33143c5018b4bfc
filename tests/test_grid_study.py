# The grid study: bilinear reading of a table between grid points and the error over the arcs allowance

import importlib.util

import pytest

from wuqrit import WuqritError, arcs

SPEC = importlib.util.spec_from_file_location("grid_study", "scripts/grid_study.py")
grid_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(grid_study)

# A table whose four corners of each cell all differ: v = 10 + 3 s + 5 l + 7 s l, exact under bilinear reading
SLEWS, LOADS = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]


def _value(slew, load):
    return 10 + 3 * slew + 5 * load + 7 * slew * load


ROWS = [[_value(slew, load) for load in LOADS] for slew in SLEWS]


@pytest.mark.parametrize("slew, load", [(0.5, 1.0), (2.0, 3.5), (2.5, 4.5), (1.0, 3.0), (0.25, 2.0)])
def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval(slew, load):
    assert grid_study.bilinear(SLEWS, LOADS, ROWS, slew, load) == pytest.approx(_value(slew, load), rel=1e-12)


def test_bilinear_against_a_hand_value():
    # The centre of the last cell is the mean of its corners, 37, 73, 71 and 149 by hand
    assert ROWS[1][1] == 37 and ROWS[1][2] == 73 and ROWS[2][1] == 71 and ROWS[2][2] == 149
    assert grid_study.bilinear(SLEWS, LOADS, ROWS, 2.0, 3.5) == pytest.approx((37 + 73 + 71 + 149) / 4, rel=1e-12)


def test_bilinear_refuses_a_point_off_the_table():
    with pytest.raises(WuqritError, match="outside the grid"):
        grid_study.bilinear(SLEWS, LOADS, ROWS, 3.5, 1.0)
    with pytest.raises(WuqritError, match="outside the grid"):
        grid_study.bilinear(SLEWS, LOADS, ROWS, 1.0, 5.5)


def _point(slew, load, delay):
    return arcs.Point(slew, load, delay, delay, delay, delay, 0, 0, 0, 0)


def test_error_over_the_allowance_just_either_side_of_its_limits():
    # Grid delays 100 ps at every point, so the table reads 100 ps at the centre
    on = [_point(slew, load, 100e-12) for slew in (1e-11, 2e-11) for load in (1e-15, 2e-15)]
    # 5% of 100 ps is 5 ps, over the 2 ps floor: 105.3 ps measured is just past it, 104.7 ps just inside
    for measured, over in ((104.7e-12, False), (105.3e-12, True)):
        ratio = grid_study.errors(on, [_point(1.5e-11, 1.5e-15, measured)])["delay_rise"][0][0]
        assert (ratio > 1) == over
    # Near zero the 2 ps floor holds: 1.9 ps off a 10 ps delay is inside, 2.1 ps is past it
    on = [_point(slew, load, 10e-12) for slew in (1e-11, 2e-11) for load in (1e-15, 2e-15)]
    for measured, over in ((11.9e-12, False), (12.1e-12, True)):
        ratio = grid_study.errors(on, [_point(1.5e-11, 1.5e-15, measured)])["delay_rise"][0][0]
        assert (ratio > 1) == over


def test_worst_in_both_orders():
    small, large = (0.3, -1e-12, 1e-10, 1e-11, 1e-15), (0.9, 2e-12, 1e-10, 2e-11, 1e-15)
    assert grid_study.worst([small, large]) == large and grid_study.worst([large, small]) == large
