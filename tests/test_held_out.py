# The held-out list: what it holds, that no fit reads it, and garbled lists

import pytest

from wuqrit import WuqritError, fit, held_out, model
from wuqrit.bench import HELD_OUT_LOADS_FF
from wuqrit.kit import CELLS, short_name
from wuqrit.tables import FIT_DRIVERS, FIT_FANOUTS, LOADS_FF

HEADER = ",".join(held_out.FIELDS) + "\n"
ROW = "inv_2,inv_1,A,-,7,between\n"


def test_committed_list_holds_what_the_fit_must_not_read():
    held = held_out.read()
    between = {(point.driver, point.load_ff) for point in held if point.why == "between"}
    for cell in CELLS:
        loads = sorted(load for driver, load in between if driver == short_name(cell))
        assert loads and all(load not in LOADS_FF for load in loads), short_name(cell)
        assert loads[-1] > LOADS_FF[-2], f"{short_name(cell)} has no held-out load in the last interval"
    # At least one fan-out pin outside the fit's, and whole driver cells that the fit's pins never take
    fitted = {("inv_1", "A")} | {(fanout, pin) for fanout, pin in FIT_FANOUTS}
    assert {(point.fanout, point.pin) for point in held} - fitted
    cells = held_out.cells(held)
    assert cells and not set(cells) & set(FIT_DRIVERS)
    for cell in cells:
        assert sorted(point.load_ff for point in held if point.driver == cell and point.why == "cell") == list(LOADS_FF)


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_fit_data_and_list_are_disjoint(view):
    held = held_out.read()
    found = model.points(view)
    data = held_out.fit_data(found, held)
    keys = {point.key for point in held}
    assert data and not [point for point in data if held_out.key(point) in keys]
    assert not {short_name(point.driver) for point in data} & set(held_out.cells(held))
    assert len(data) + len(held_out.overlap(found, held)) == len(found)


def test_fit_refuses_data_that_overlap_the_list():
    held = held_out.read()
    found = model.points("plain")
    entries = model.drivers_file("models/plain/drivers.csv")
    with pytest.raises(WuqritError, match="the fit's data hold 84 held-out points, the first inv_2 into inv_1 A"):
        fit.fit(found, entries, held, "high")
    # One point of a load between grid points, which the tables never hold, is refused too
    point = next(point for point in found if point.driver.endswith("nor3_1") and point.polarity == "high")
    stray = model.Point(**{**point.__dict__, "load_ff": 7.0})
    data = held_out.fit_data(found, held) + [stray]
    with pytest.raises(WuqritError, match="hold 1 held-out points, the first nor3_1 into inv_1 A at 7 fF"):
        fit.fit(data, entries, held, "high")


@pytest.mark.parametrize("text, message", [
    (HEADER.replace("why", "reason") + ROW, "the columns are not"),
    (HEADER + ROW.replace(",between", ","), "line 3 is incomplete"),
    (HEADER + ROW.replace("inv_2,", "inv_3,", 1), "line 3: driver inv_3 is not a cell of the library"),
    (HEADER + ROW.replace("between", "nearby"), "line 3: why 'nearby' is not one of"),
    (HEADER + ROW.replace(",7,", ",-7,"), "line 3: -7 fF is negative"),
    (HEADER + ROW + ROW, "line 4 repeats inv_2 into inv_1 A at 7 fF"),
    (HEADER, "no held-out point"),
])
def test_garbled_list_is_refused(tmp_path, text, message):
    path = tmp_path / "held_out.csv"
    path.write_text("# case\n" + text)
    with pytest.raises(WuqritError, match=message):
        held_out.read(path)
    with pytest.raises(WuqritError, match="no held-out list"):
        held_out.read(tmp_path / "none.csv")
