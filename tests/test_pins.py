# Input pin capacitance: a second simulation and the pins file

import csv
import re

import pytest

from wuqrit import WuqritError, cells, drivers, pins, spice, threshold
from wuqrit.corners import CORNERS
from wuqrit.kit import CELLS
from wuqrit import testbench

TT = spice.corner_conditions(CORNERS["tt"])
# A 10 mV ramp over 10 ns at the rail: slow beside the cell's own time, so the pin's current is C dV/dt
RAMP_V = 0.01
RAMP_S = 10e-9
SECOND_SIMULATION = """* inv_1 pin A: charge over a slow 10 mV ramp off each rail
@HEADER@
.include @NETLIST@

@CIRCUIT@

.control
set num_threads=1
set numdgt=10
tran 0.01n @STOP@
meas tran ilow avg @LOW@ from=@FROM@ to=@TO@
meas tran ihigh avg @HIGH@ from=@FROM@ to=@TO@
print ilow ihigh
quit 0
.endc

.end
"""


def _ramped(cell, folder):
    """Capacitance in F of inv_1 pin A held at each rail, from the mean current of a slow ramp off it."""
    bench = testbench.Testbench(TT.vdd)
    currents, slopes = {}, {}
    for polarity, level in (("low", 0), ("high", 1)):
        start = level * TT.vdd
        end = start + (RAMP_V if level == 0 else -RAMP_V)
        currents[polarity] = bench.force(f"pin{level}", f"pwl(0 {start:.10g} 1n {start:.10g} "
                                                        f"{1e-9 + RAMP_S:.10g} {end:.10g})")
        slopes[polarity] = (end - start) / RAMP_S
        bench.place(f"cell{level}", cell, f"y{level}", tied={"A": f"pin{level}"})
    deck = spice.fill(SECOND_SIMULATION, {
        "HEADER": TT.header, "NETLIST": cell.netlist, "CIRCUIT": bench.circuit(), "LOW": currents["low"],
        "HIGH": currents["high"], "STOP": f"{1e-9 + RAMP_S:.10g}", "FROM": f"{1e-9 + 0.2 * RAMP_S:.10g}",
        "TO": f"{1e-9 + 0.8 * RAMP_S:.10g}"})
    values = dict(spice.printed(spice.run(deck, folder, "ramp")))
    # The source's current flows out of the pin, so charging it draws a negative current
    return {polarity: -values[f"i{polarity}"] / slopes[polarity] for polarity in slopes}


def test_inverter_pin_against_a_slow_ramp(tmp_path):
    cell = cells.load("inv_1", "extracted")
    measured = pins.measure(cell, TT, tmp_path / "ac")
    assert sorted(measured) == [("A", "-", "high"), ("A", "-", "low")]
    second = _ramped(cell, tmp_path / "ramp")
    for polarity in ("high", "low"):
        print(f"inv_1 A held {polarity}: {measured[('A', '-', polarity)] * 1e15:.4f} fF by AC, "
              f"{second[polarity] * 1e15:.4f} fF over the ramp")
        assert measured[("A", "-", polarity)] == pytest.approx(second[polarity], rel=0.02, abs=0)
    # The pin held low takes more than held high, in both simulations
    assert measured[("A", "-", "low")] > 1.1 * measured[("A", "-", "high")]
    assert second["low"] > 1.1 * second["high"]


def test_every_side_state_of_a_two_input_cell(tmp_path):
    measured = pins.measure(cells.load("nand2_1", "plain"), TT, tmp_path)
    assert sorted(measured) == sorted((pin, f"{other}={level}", polarity) for pin, other in (("A", "B"), ("B", "A"))
                                      for level in (0, 1) for polarity in ("high", "low"))
    assert all(value > 0 for value in measured.values())


HEADER = "# case\nview,cell,pin,side,polarity,cap_ff\n"
ROW = "plain,sky130_fd_sc_hd__inv_1,A,-,high,1.5950\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + ROW.replace("high", "up"), "line 3: polarity 'up'"),
    (HEADER + ROW.replace("1.5950", "small"), "line 3: capacitance 'small' is not a number"),
    (HEADER + ROW.replace("1.5950", "0"), "line 3: capacitance 0 fF is not positive"),
    (HEADER + ROW + ROW, "line 4 repeats inv_1 pin A at -, high"),
    (HEADER + ROW.replace(",high,", ",,"), "line 3 is incomplete"),
    (HEADER.replace("cap_ff", "c_ff") + ROW, "the columns are not"),
    (HEADER, "no pin capacitance"),
])
def test_garbled_pins_file_is_refused(tmp_path, text, message):
    path = tmp_path / "pins.csv"
    path.write_text(text)
    with pytest.raises(WuqritError, match=message):
        pins.read(path)


def test_pins_file_read_back():
    found = pins.read("models/extracted/pins.csv")
    # Every input pin of the library at both rails and every side state: 2^inputs x inputs x 2 per cell
    assert len(found) == 2 * sum(len(cells.load(name, "extracted").inputs) * 2 ** (len(cells.load(name, "extracted").inputs) - 1)
                                 for name in pins.CELLS)
    with pytest.raises(WuqritError, match="no pin capacitances; run `wuqrit drivers`"):
        pins.read("models/extracted/none.csv")


THRESHOLD_HEADER = "# thresholds\nview,cell,pin,side,corner,threshold_v,sense\n"


@pytest.mark.parametrize("text, message", [
    ("extracted,inv,A,-,ss,0.79,inverting\n", "line 3: corner 'ss'"),
    ("extracted,inv,A,-,tt,0.79,upward\n", "line 3: sense 'upward'"),
    ("extracted,inv,A,-,tt,high,inverting\n", "line 3: threshold 'high' is not a number"),
    ("extracted,inv,A,-,tt,1.9,inverting\n", "line 3: threshold 1.9 V lies outside the rails"),
    ("extracted,inv,A,-,tt,0.79,inverting\nextracted,inv,A,-,tt,0.8,inverting\n", "line 4 repeats inv pin A"),
    ("", "no threshold"),
])
def test_garbled_thresholds_file_is_refused(tmp_path, text, message):
    path = tmp_path / "thresholds.csv"
    path.write_text(THRESHOLD_HEADER + text)
    with pytest.raises(WuqritError, match=message):
        pins.read_thresholds(path)


def test_missing_thresholds_file_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="no thresholds; run `wuqrit drivers`"):
        pins.read_thresholds(tmp_path / "thresholds.csv")


def test_committed_thresholds_cover_every_pin_at_every_corner():
    found = pins.read_thresholds("models/extracted/thresholds.csv")
    for name in CELLS:
        record = cells.load(name, "extracted")
        for pin in record.inputs:
            for corner_name in CORNERS:
                assert any(key[:2] == (name, pin) and key[3] == corner_name for key in found), (name, pin, corner_name)


def test_committed_inverter_threshold_is_a_new_measurement(tmp_path):
    # A second sweep of inv_1 A at tt_10y gives the committed value
    record = cells.load("inv_1", "extracted")
    measured = threshold.measure_pin(record, "A", spice.corner_conditions(CORNERS["tt_10y"]), tmp_path)
    found = pins.read_thresholds("models/extracted/thresholds.csv")
    assert found[(record.name, "A", "-", "tt_10y")][0] == pytest.approx(measured[0].threshold, abs=1e-4)


def test_cell_area_by_hand():
    # Sum W L and the drain and source areas of inv_1's two devices from its netlist's own text
    record = cells.load("inv_1", "extracted")
    gate = junction = 0.0
    for line in record.netlist.read_text().splitlines():
        values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
        if line[:1] in "XxMm" and "w" in values:
            gate += float(values["w"]) * float(values["l"])
            junction += float(values.get("ad", 0)) + float(values.get("as", 0))
    assert len(record.devices) == 2
    assert drivers.cell_area(record) == pytest.approx((gate, junction), rel=1e-9)
    with open("models/extracted/areas.csv") as handle:
        rows = {row["cell"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    assert float(rows[record.name]["gate_um2"]) == pytest.approx(gate, abs=1e-5)
    assert float(rows[record.name]["junction_um2"]) == pytest.approx(junction, abs=1e-5)
