# Bench figures, held-out loads and the fresh header

from pathlib import Path

import pytest

from wuqrit import WuqritError, bench, cells, tables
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
