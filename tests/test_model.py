# The time-dependent Qcrit model: the evaluation path, the drivers file and the written model

import pytest

from wuqrit import WuqritError, fit, model, paths, pins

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


def test_garbled_drivers_file_is_refused(tmp_path):
    path = tmp_path / "drivers.csv"
    path.write_text("# case\nview,driver,node,polarity,state,strength_um,weakest,depth,cout_ff\n"
                    "plain,sky130_fd_sc_hd__inv_1,Y,high,A=0,strong,1,1,1.2\n")
    with pytest.raises(WuqritError, match="unreadable row of sky130_fd_sc_hd__inv_1 high"):
        model.drivers_file(path)
    with pytest.raises(WuqritError, match="no drivers file"):
        model.drivers_file(tmp_path / "none.csv")


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_evaluation_path_from_the_written_model(tmp_path, view):
    shared, data = fit.build(view)
    path = tmp_path / "model.json"
    model.write(shared, path)
    loaded = model.load(path)
    # A grid point of the fit, through the file, gives what the fit's residuals give, to the last bit
    point = next(point for point in data if point.driver.endswith("nor3_1") and point.load_ff == 20.0
                 and point.corner == "tt_10y" and point.polarity == "high")
    residual = next(value for found, value, _ in fit.errors(shared, [point]))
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


@pytest.mark.parametrize("view", ["extracted", "plain"])
def test_recorded_margin_covers_every_pin_of_the_library(view):
    # Every input pin at every side state and corner, held high and held low
    shipped = model.load(paths.model_path(view, paths.MODEL))
    thresholds = pins.read_thresholds(paths.model_path(view, paths.THRESHOLDS))
    outside = []
    for (cell, pin, side, corner), (threshold_v, _) in sorted(thresholds.items()):
        for polarity in ("high", "low"):
            least, greatest = shipped.ranges[polarity]["margin"]
            value = model.margin(polarity, threshold_v)
            if not least <= value <= greatest:
                outside.append(f"{cell} {pin} ({side}, {corner}) held {polarity}: {value:.4f} V")
    print(f"\n{view}: {len(thresholds)} pins and side states, margins "
          f"{shipped.ranges['high']['margin']} held high and {shipped.ranges['low']['margin']} held low")
    assert not outside, "\n".join(outside)
