# Wiring of cells into a testbench

import pytest

from conftest import VDD, case_cell
from wuqrit import WuqritError, cells, testbench


def test_driver_fanout_and_load():
    bench = testbench.Testbench(VDD)
    bench.place("driver", cells.load("nor3_1", "plain"), "y")
    bench.place("fanout", cells.load("nand4_2", "plain"), "z", tied={"A": "y"})
    bench.load("y")
    lines = bench.circuit().splitlines()
    print("\n".join(lines))
    assert lines[0] == "vsupply vpwr 0 1.8"
    assert lines[1:7] == ["vdriver_a driver_a 0 0", "vdriver_b driver_b 0 0", "vdriver_c driver_c 0 0",
                          "vfanout_b fanout_b 0 0", "vfanout_c fanout_c 0 0", "vfanout_d fanout_d 0 0"]
    assert lines[7] == "xdriver driver_a driver_b driver_c 0 0 vpwr vpwr y sky130_fd_sc_hd__nor3_1"
    assert lines[8] == "xfanout y fanout_b fanout_c fanout_d 0 0 vpwr vpwr z sky130_fd_sc_hd__nand4_2"
    assert lines[9] == "cload y 0 1e-21"
    assert bench.set_inputs("fanout", {"D": 1, "B": 1, "C": 0}) == [
        "alter vfanout_b = 1.8", "alter vfanout_c = 0", "alter vfanout_d = 1.8"]
    assert bench.set_load(0) == "alter cload = 1e-21"
    assert bench.set_load(5e-15) == "alter cload = 5e-15"


def test_output_x_and_bad_states():
    bench = testbench.Testbench(VDD)
    bench.place("cell", cells.load("buf_4", "plain"), "y")
    assert bench.instances == ["xcell cell_a 0 0 vpwr vpwr y sky130_fd_sc_hd__buf_4"]
    for state in ({}, {"A": 1, "B": 0}, {"A": 2}):
        with pytest.raises(WuqritError, match="must give 0 or 1 to each of A"):
            bench.set_inputs("cell", state)
    with pytest.raises(WuqritError, match="no instance xother"):
        bench.set_inputs("other", {"A": 0})
    with pytest.raises(WuqritError, match="xcell has no source on pin B"):
        bench.sweep("cell", "B", 0.001)
    with pytest.raises(WuqritError, match="capnode_high has no input pin A"):
        bench.place("struck", case_cell("capnode_high", "capnode.spice"), "w", tied={"A": "y"})
