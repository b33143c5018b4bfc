# Aging parameters and their readback in ngspice

import tomllib

import pytest

from wuqrit import WuqritError, aging, cells, corners, spice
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
    """delvto of the inv_1 devices and of an nfet of w = 0.52 (as in buf_1), in that order."""
    deck = "\n".join([
        "* delvto readback",
        spice.header(corner),
        subckt_text("sky130_fd_sc_hd__inv_1", kit_spice()),
        "vsupply vpwr 0 1.8",
        "va a 0 0.9",
        "xcell a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1",
        "xsmall y a 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print @m.xcell.x0.msky130_fd_pr__nfet_01v8[delvto]",
        "print @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]",
        "print @m.xsmall.msky130_fd_pr__nfet_01v8[delvto]",
        ".endc",
        ".end",
    ])
    values = spice.printed(spice.run(deck, folder))
    names = [name for name, _ in values]
    assert names == ["@m.xcell.x0.msky130_fd_pr__nfet_01v8[delvto]", "@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]",
                     "@m.xsmall.msky130_fd_pr__nfet_01v8[delvto]"]
    return [value for _, value in values]


def test_delvto_readback_at_ten_years(tmp_path):
    print("reading delvto back at tt and tt_10y")
    fresh = _delvto(corners.corner("tt"), tmp_path / "tt")
    aged = _delvto(corners.corner("tt_10y"), tmp_path / "tt_10y")
    nfet, pfet, small = (1e3 * (after - before) for before, after in zip(fresh, aged))
    print(f"nfet shift {nfet:.3f} mV, pfet shift {pfet:.3f} mV, nfet of w = 0.52 {small:.3f} mV")
    assert pfet == pytest.approx(-50.0, abs=0.1)
    assert nfet == pytest.approx(+25.0, abs=0.1)

    # The kit scales the parameter by a factor of w and l, so a smaller nfet shifts further
    assert small == pytest.approx(29.2, abs=0.1)
    ratio = aging.geometry_factor(aging.NFET, 0.52, 0.15) / aging.geometry_factor(aging.NFET, 0.65, 0.15)
    assert small == pytest.approx(25.0 * ratio, abs=0.05)


def test_cells_of_other_sizes_are_refused():
    for name in ("nor3_1", "nand4_2", "o22ai_1", "mux2i_2", "xnor2_1", "inv_1", "inv_2", "inv_4", "inv_8",
                 "nand2_1", "nor2_1", "buf_4"):
        aging.check_sizes(cells.load(name, "plain"))
    buffer = cells.read("sky130_fd_sc_hd__buf_1", kit_spice(), "plain")
    sizes = sorted({(device.model, device.width) for device in buffer.devices})
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.52), ("sky130_fd_pr__pfet_01v8_hvt", 0.79)]
    with pytest.raises(WuqritError, match=r"buf_1: device \S+ is sky130_fd_pr__nfet_01v8 w=0.52 l=0.15"):
        aging.check_sizes(buffer)
    pfets_only = cells.Cell(buffer.name, "plain", buffer.netlist, buffer.ports, buffer.inputs, buffer.output,
                            tuple(device for device in buffer.devices if device.channel == "p"))
    with pytest.raises(WuqritError, match=r"buf_1: device \S+ is sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15"):
        aging.check_sizes(pfets_only)
