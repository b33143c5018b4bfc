# Aging parameters and their readback in ngspice

import tomllib

import pytest

from wuqrit import aging, corners, spice
from wuqrit.kit import kit_spice, subckt_text


def test_parameters_equal_the_specification():
    with open("signoff/wuqrit.limits.toml", "rb") as handle:
        specification = tomllib.load(handle)
    locked = {corner["name"]: corner.get("params", {}) for corner in specification["corner"]}
    assert set(locked) == set(corners.CORNERS)
    for name, corner in corners.CORNERS.items():
        print(f"corner {name}: {corner.params}")
        assert set(corner.params) == set(locked[name])
        for parameter, value in corner.params.items():
            assert abs(value - locked[name][parameter]) < 1e-6


def test_shift_law():
    assert aging.dvth_p(10) == pytest.approx(0.050, abs=1e-12)
    assert aging.dvth_n(10) == pytest.approx(0.025, abs=1e-12)
    assert aging.dvth_p(1) == pytest.approx(0.050 * 0.1 ** (1 / 6), rel=1e-12)
    assert aging.dvth_p(0) == 0
    with pytest.raises(ValueError):
        aging.dvth_p(-1)
    with pytest.raises(ValueError):
        aging.geometry_factor("sky130_fd_pr__nfet_01v8_lvt", 1, 0.15)


def _delvto(corner, folder):
    deck = "\n".join([
        "* delvto readback",
        spice.header(corner),
        subckt_text("sky130_fd_sc_hd__inv_1", kit_spice()),
        "vsupply vpwr 0 1.8",
        "va a 0 0.9",
        "xcell a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print @m.xcell.x0.msky130_fd_pr__nfet_01v8[delvto]",
        "print @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]",
        ".endc",
        ".end",
    ])
    values = spice.printed(spice.run(deck, folder))
    names = [name for name, _ in values]
    assert names == ["@m.xcell.x0.msky130_fd_pr__nfet_01v8[delvto]", "@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"]
    return values[0][1], values[1][1]


def test_delvto_readback_at_ten_years(tmp_path):
    print("reading delvto back at tt and tt_10y")
    fresh_n, fresh_p = _delvto(corners.corner("tt"), tmp_path / "tt")
    aged_n, aged_p = _delvto(corners.corner("tt_10y"), tmp_path / "tt_10y")
    print(f"nfet shift {1e3 * (aged_n - fresh_n):.3f} mV, pfet shift {1e3 * (aged_p - fresh_p):.3f} mV")
    assert 1e3 * (aged_p - fresh_p) == pytest.approx(-50.0, abs=0.1)
    assert 1e3 * (aged_n - fresh_n) == pytest.approx(+25.0, abs=0.1)
