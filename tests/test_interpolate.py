# Interpolation of Qcrit in load

import pytest

from wuqrit import WuqritError
from wuqrit.interpolate import in_load

LOADS = [0, 2, 5, 10, 20, 50, 100]
VALUES = [15.0, 17.5, 21.0, 26.0, 36.5, 64.0, 105.0]


@pytest.mark.parametrize("load, expected", [
    (0, 15.0),
    (1, 15.0 + 0.5 * 2.5),
    (7, 21.0 + 0.4 * 5.0),
    (35, 36.5 + 0.5 * 27.5),
    (75, 64.0 + 0.5 * 41.0),
    (99, 64.0 + 0.98 * 41.0),
    (100, 105.0),
])
def test_off_grid_and_last_interval(load, expected):
    value = in_load(LOADS, VALUES, load)
    print(f"{load} fF: {value:.4f} fC")
    assert value == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("loads, values, load, message", [
    (LOADS, VALUES, 100.5, "outside the grid"),
    (LOADS, VALUES, -0.5, "outside the grid"),
    ([0, 5, 5, 10], [1, 2, 3, 4], 6, "do not rise strictly"),
    ([0, 10, 5], [1, 2, 3], 6, "do not rise strictly"),
    ([0, 5], [1, float("nan")], 2, "not a number"),
    ([0, 5, 10], [1, 2], 2, "one value"),
    ([0], [1], 0, "two or more"),
])
def test_refused(loads, values, load, message):
    with pytest.raises(WuqritError, match=message):
        in_load(loads, values, load)
