# Cell records

import pytest

from wuqrit import WuqritError, cells

NOR3 = "sky130_fd_sc_hd__nor3_1"


def test_record_of_nor3_1():
    record = cells.load("nor3_1", "plain")
    print(record)
    assert record.name == NOR3 and record.view == "plain"
    assert record.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert record.inputs == ("A", "B", "C") and record.output == "Y"
    sizes = sorted((model, w, l) for _, model, w, l in record.devices)
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15)] * 3 + [("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)] * 3
    with pytest.raises(WuqritError, match="nor3_1 has no input pin D: the inputs are A, B, C"):
        record.check_input("D")


def test_missing_supply_or_output_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt odd A VGND VPWR Z\nR1 A Z 1k\n.ends\n")
    with pytest.raises(WuqritError, match="odd has no port VNB, VPB, Y"):
        cells.read("odd", path, "case")
