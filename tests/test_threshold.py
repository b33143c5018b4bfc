# Switching thresholds of fan-out pins

from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, LIGHT, VDD, case_cell
from wuqrit import WuqritError, cells, spice
from wuqrit.corners import corner
from wuqrit.logic import truth_table
from wuqrit.threshold import Threshold, crossing, for_polarity, measure, measure_pin, side_states

TT = spice.corner_conditions(corner("tt"))

DEVICES = """* Drain currents of the inv_1 devices at half supply
@HEADER@
vn nfet_drain 0 @HALF@
vp pfet_drain 0 @HALF@
vs pfet_source 0 @VDD@
vg gate 0 0
xn nfet_drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp pfet_drain gate pfet_source pfet_source sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
dc vg 0 @VDD@ 0.001
let nfet = -i(vn)
let pfet = i(vp)
wrdata currents.txt nfet pfet
quit 0
.endc

.end
"""


def balance_point(folder):
    """Gate voltage at which the two devices of inv_1 carry equal current at half supply."""
    tt = corner("tt")
    deck = spice.fill(DEVICES, {"HEADER": spice.header(tt), "HALF": tt.vdd / 2, "VDD": tt.vdd})
    spice.run(deck, folder, name="devices")
    lines = (Path(folder) / "currents.txt").read_text().splitlines()
    assert lines[0].split() == ["v-sweep", "nfet", "pfet"]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    assert data.shape == (1801, 3)

    # Interpolate the zero of the current difference, which rises with the gate voltage
    gate, difference = data[:, 0], data[:, 1] - data[:, 2]
    assert np.all(np.diff(difference) > 0)
    index = np.flatnonzero(difference > 0)[0]
    low, high = index - 1, index
    return gate[low] - difference[low] * (gate[high] - gate[low]) / (difference[high] - difference[low])


def test_inv_1_against_devices(tmp_path):
    result, = measure_pin(cells.load("inv_1", "plain"), "A", TT, tmp_path / "cell")
    reference = balance_point(tmp_path / "devices")
    print(f"threshold inv_1 A: {result.threshold:.5f} V, devices {reference:.5f} V")
    assert result.sense == "inverting"
    assert abs(result.threshold - reference) < 0.005


@pytest.mark.parametrize("name, threshold, sense", [
    ("behav_inv", 0.7373, "inverting"),
    ("behav_buf", 1.0219, "non-inverting"),
])
def test_behavioural_exact(name, threshold, sense, tmp_path):
    result, = measure(case_cell(name, "behavioural.spice"), "A", [{}], LIGHT, tmp_path)
    print(f"threshold {name} A: {result.threshold:.6f} V {result.sense}")
    assert result.sense == sense
    assert abs(result.threshold - threshold) < 0.001


def test_double_crossing_names_cell_pin_state(tmp_path):
    print("threshold behav_window A: two crossings must be refused")
    with pytest.raises(WuqritError, match=r"behav_window pin A at B=1: .*2 times"):
        measure(case_cell("behav_window", "behavioural.spice"), "A", [{"B": 1}], LIGHT, tmp_path)


def test_xnor2_1_pin_b(tmp_path):
    xnor = cells.load("xnor2_1", "plain")
    states = side_states(xnor, "B", truth_table(xnor, TT, tmp_path / "logic"))
    assert states == [{"A": 0}, {"A": 1}]
    results = measure(xnor, "B", states, TT, tmp_path / "sweeps")
    for result in results:
        print(f"threshold xnor2_1 B at {result.side}: {result.threshold:.5f} V {result.sense}")
        assert 0.3 * VDD < result.threshold < 0.7 * VDD
    assert [result.sense for result in results] == ["inverting", "non-inverting"]
    highest = max(results, key=lambda result: result.threshold)
    lowest = min(results, key=lambda result: result.threshold)
    assert highest.threshold != lowest.threshold
    assert for_polarity(results, "high") is highest
    assert for_polarity(results, "low") is lowest


def test_mux2i_2_pin_s(tmp_path):
    states = [{"A0": 1, "A1": 0}, {"A0": 0, "A1": 1}]
    results = measure(cells.load("mux2i_2", "plain"), "S", states, TT, tmp_path)
    for result in results:
        print(f"threshold mux2i_2 S at {result.side}: {result.threshold:.5f} V {result.sense}")
    assert [result.sense for result in results] == ["non-inverting", "inverting"]


def test_side_states_from_table():
    mux = cells.load("mux2i_2", "plain")
    assert mux.inputs == ("A0", "A1", "S")
    table = {(a0, a1, s): int(not (a1 if s else a0))
             for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)}
    print("threshold side states of a mux2i table")
    assert side_states(mux, "S", table) == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert side_states(mux, "A0", table) == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    with pytest.raises(WuqritError):
        side_states(mux, "B", table)


def ramp(threshold, inverting=True):
    """A steep linear curve through vdd/2 at the given input, clipped to the rails."""
    vin = np.linspace(0, VDD, 1801)
    slope = -20 if inverting else 20
    return vin, np.clip(VDD / 2 + slope * (vin - threshold), 0, VDD)


def test_crossing_accepts_and_refuses():
    print("threshold crossing on made-up curves")
    vin, vout = ramp(0.8123)
    assert crossing(vin, vout, VDD) == (pytest.approx(0.8123, abs=1e-9), "inverting")
    vin, vout = ramp(0.6, inverting=False)
    assert crossing(vin, vout, VDD)[1] == "non-inverting"

    # Refuse a flat curve, two crossings and a threshold near a rail
    with pytest.raises(WuqritError, match="never crosses"):
        crossing(vin, np.full_like(vin, 0.3), VDD)
    with pytest.raises(WuqritError, match="2 times"):
        crossing(vin, VDD * (np.abs(vin - VDD / 2) < 0.3), VDD)
    with pytest.raises(WuqritError, match="within 10%"):
        crossing(*ramp(0.05 * VDD), VDD)
    with pytest.raises(WuqritError, match="within 10%"):
        crossing(*ramp(0.95 * VDD, inverting=False), VDD)
    with pytest.raises(WuqritError, match="within 10%"):
        crossing(*ramp(0.1 * VDD - 0.0005), VDD)
    with pytest.raises(WuqritError, match="within 10%"):
        crossing(*ramp(0.9 * VDD + 0.0005), VDD)

    # Accept thresholds just inside the limits
    assert crossing(*ramp(0.1 * VDD + 0.0005), VDD)[0] == pytest.approx(0.1 * VDD + 0.0005, abs=1e-9)
    assert crossing(*ramp(0.9 * VDD - 0.0005), VDD)[0] == pytest.approx(0.9 * VDD - 0.0005, abs=1e-9)


def test_for_polarity():
    print("threshold choice by strike polarity")
    first = Threshold("cell", "B", {"A": 0}, 0.78, "inverting")
    second = Threshold("cell", "B", {"A": 1}, 0.80, "non-inverting")
    for results in ([first, second], [second, first]):
        assert for_polarity(results, "high") is second
        assert for_polarity(results, "low") is first
    with pytest.raises(WuqritError, match="no thresholds"):
        for_polarity([], "high")
    with pytest.raises(WuqritError, match="unknown polarity"):
        for_polarity([first], "rising")


def test_garbled_netlist_named(tmp_path):
    garbled = CASES / "garbled.spice"
    print(f"threshold garbled netlist {garbled.name}")
    with pytest.raises(WuqritError, match="garbled.spice"):
        measure(cells.read("behav_inv", garbled, "case"), "A", [{}], LIGHT, tmp_path)


def test_missing_netlist_named(tmp_path):
    missing = tmp_path / "absent.spice"
    print(f"threshold missing netlist {missing.name}")
    with pytest.raises(WuqritError, match="absent.spice"):
        cells.read("behav_inv", missing, "case")
