# Bench figures, held-out loads and the fresh header

from dataclasses import replace
from pathlib import Path

import pytest

from wuqrit import WuqritError, bench, cells, held_out, model, pins, tables
from wuqrit.tables import INTERNAL_LOADS_FF, LOADS_FF


@pytest.mark.parametrize("node, grid, held_out", [
    ("X", LOADS_FF, bench.HELD_OUT_LOADS_FF), ("int_A", INTERNAL_LOADS_FF, bench.INTERNAL_HELD_OUT_LOADS_FF)])
def test_held_out_loads_lie_between_grid_points(node, grid, held_out):
    buffer = cells.load("buf_4", "plain")
    assert bench.held_out_loads(buffer, node) == held_out and tables.grid_loads(buffer, node) == grid
    for load in held_out:
        assert load not in grid
        assert grid[0] < load < grid[-1]
    assert any(load > grid[-2] for load in held_out), "no held-out load in the last interval"


def test_fresh_header_zeroes_both_aging_parameters():
    text = Path("tests/cases/aged_header.spice").read_text()
    fresh = bench.fresh_header(text)
    print(fresh)
    assert ".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc=0\n" in fresh
    assert ".param sw_vth0_sky130_fd_pr__nfet_01v8_mc=0\n" in fresh
    assert ".param vdd=1.8" in fresh
    with pytest.raises(WuqritError, match="found 1"):
        bench.fresh_header(text.replace(".param sw_vth0_sky130_fd_pr__nfet_01v8_mc=0.0083465\n", ""))


def test_floor_just_below_six_fc_is_refused():
    bench.check_floor({("high", 1): 6.0, ("low", 1): 80.0}, "case")
    with pytest.raises(WuqritError, match="5.999 fC at high 1 fF"):
        bench.check_floor({("high", 1): 5.999, ("low", 1): 80.0}, "case")
    with pytest.raises(WuqritError, match="5.999 fC at buf_4 int_A low 75 fF"):
        bench.check_floor({("buf_4", "int_A", "high", 75): 50.0, ("buf_4", "int_A", "low", 75): 5.999}, "case")


def test_error_figures_by_hand():
    direct = {("high", 1): 20.0, ("low", 1): 80.0}
    model = {("high", 1): 21.0, ("low", 1): 78.0}
    relative, absolute = bench.error_figures(model, direct)
    assert relative == pytest.approx(5.0)
    assert absolute == pytest.approx(2.0)

    # Swap which point is worse, so that the pick does not depend on order
    model = {("high", 1): 20.2, ("low", 1): 72.0}
    relative, absolute = bench.error_figures(model, direct)
    assert relative == pytest.approx(10.0)
    assert absolute == pytest.approx(8.0)
    with pytest.raises(WuqritError):
        bench.error_figures({("high", 1): 20.0}, direct)


def test_aging_figure_by_hand():
    direct_fresh = {("high", 1): 20.0, ("low", 1): 80.0}
    direct = {("high", 1): 19.0, ("low", 1): 78.0}
    model_fresh = {("high", 1): 20.1, ("low", 1): 80.2}
    model = {("high", 1): 19.2, ("low", 1): 78.6}
    # shifts: direct -1.0 and -2.0, model -0.9 and -1.6, errors 10% and 20%
    assert bench.aging_figure(model, model_fresh, direct, direct_fresh) == pytest.approx(20.0)
    model = {("high", 1): 19.6, ("low", 1): 78.4}
    # model shifts -0.5 and -1.8, errors 50% and 10%
    assert bench.aging_figure(model, model_fresh, direct, direct_fresh) == pytest.approx(50.0)

    # A model with the shift's sign inverted misses by 200%
    inverted = {key: 2 * model_fresh[key] - (model_fresh[key] + direct[key] - direct_fresh[key])
                for key in direct}
    assert bench.aging_figure(inverted, model_fresh, direct, direct_fresh) == pytest.approx(200.0)
    with pytest.raises(WuqritError, match="zero"):
        bench.aging_figure(model, model_fresh, direct_fresh, direct_fresh)


def test_model_table_needs_both_polarities_of_its_node():
    high = [{"kind": "grid", "view": "extracted", "driver": "d", "node": "Y", "fanout": "f", "pin": "A",
             "corner": "tt", "polarity": "high", "load_ff": str(load), "qcrit_fc": str(10 + load)}
            for load in (10, 0, 5)]
    low = [dict(row, polarity="low", qcrit_fc=str(50 + float(row["load_ff"]))) for row in high]
    internal = [dict(row, node="int_A", qcrit_fc=str(90 + float(row["load_ff"]))) for row in high + low]
    table = bench.model_table(internal + high + low, "extracted", "d", "Y", "f", "A", "tt")
    assert table["high"] == ([0.0, 5.0, 10.0], [10.0, 15.0, 20.0])
    assert table["low"] == ([0.0, 5.0, 10.0], [50.0, 55.0, 60.0])
    assert bench.model_table(internal, "extracted", "d", "int_A", "f", "A", "tt")["low"][1] == [90.0, 95.0, 100.0]
    with pytest.raises(WuqritError, match="no low grid of d node Y"):
        bench.model_table(high + internal, "extracted", "d", "Y", "f", "A", "tt")


def test_bench_outside_signoff_is_refused():
    with pytest.raises(WuqritError, match="SIGNOFF_CORNER"):
        bench.run_bench(["nor3_1"], "inv_1", "A", "extracted", "models/extracted/qcrit_tables.csv", environment={})


def test_model_value_adds_the_fan_out_pin_at_the_struck_side():
    shipped = model.load("models/extracted/qcrit_model.json")
    capacitances = pins.read("models/extracted/pins.csv")
    value = bench._modelled(shipped, "tt_10y")
    # inv_4 held high into inv_1 A at 35 fF and ten years, at a threshold of 0.80 V
    key = ("inv_4", "Y", "inv_1.A", "high", 35.0)
    pin = capacitances[("sky130_fd_sc_hd__inv_1", "A", "-", "high")]
    assert value(key, bench.Direct(60.0, 0.80, "-")) == model.qcrit(shipped, "inv_4", "high", 35.0 + pin, 0.80, 10)
    # nor2_1 held low into nand2_1 B at side A=1, fresh
    key = ("nor2_1", "Y", "nand2_1.B", "low", 7.0)
    pin = capacitances[("sky130_fd_sc_hd__nand2_1", "B", "A=1", "low")]
    fresh = bench._modelled(shipped, "tt")(key, bench.Direct(40.0, 0.79, "A=1"))
    assert fresh == model.qcrit(shipped, "nor2_1", "low", 7.0 + pin, 0.79, 0)
    # The pin's capacitance is taken at the polarity's rail: held low, inv_1 A takes more
    low, high = (bench._modelled(shipped, "tt")(("inv_2", "Y", "inv_1.A", polarity, 0.0),
                                                   bench.Direct(40.0, 0.79, "-")) for polarity in ("low", "high"))
    assert low == model.qcrit(shipped, "inv_2", "low", capacitances[("sky130_fd_sc_hd__inv_1", "A", "-", "low")],
                              0.79, 0)
    assert high == model.qcrit(shipped, "inv_2", "high", capacitances[("sky130_fd_sc_hd__inv_1", "A", "-", "high")],
                               0.79, 0)
    # A side state that the cell has not is refused
    with pytest.raises(WuqritError, match="no capacitance of nand2_1 pin B at side C=1"):
        bench._modelled(shipped, "tt")(key, bench.Direct(40.0, 0.79, "C=1"))


def test_unseen_bench_refuses_a_held_out_cell_with_a_form_of_its_own(tmp_path):
    shipped = model.load("models/plain/qcrit_model.json")
    path = tmp_path / "model.json"
    model.write(replace(shipped, own={"sky130_fd_sc_hd__inv_2": shipped.coefficients}), path)
    with pytest.raises(WuqritError, match="a form of its own for the held-out cell inv_2"):
        bench.run_unseen("plain", path, environment={})
    held = [point for point in held_out.read() if point.why != "cell"]
    with pytest.raises(WuqritError, match="no driver cell is held out whole"):
        bench.run_unseen("plain", environment={}, held=held)
    with pytest.raises(WuqritError, match="SIGNOFF_CORNER"):
        bench.run_unseen("plain", environment={})
