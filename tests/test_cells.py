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
    sizes = sorted((device.model, device.width, device.length) for device in record.devices)
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15)] * 3 + [("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)] * 3
    with pytest.raises(WuqritError, match="nor3_1 has no input pin D: the inputs are A, B, C"):
        record.check_input("D")


def test_output_named_x_or_y():
    buffer = cells.load("buf_4", "plain")
    assert buffer.output == "X" and buffer.inputs == ("A",)
    assert cells.load("nand2_1", "plain").output == "Y"


def test_struck_node_in_folder_names_and_messages():
    buffer = cells.load("buf_4", "plain")
    assert buffer.short + buffer.node_suffix("int_A") == "buf_4_int_A"
    assert buffer.short + buffer.node_suffix("X") == "buf_4"
    assert buffer.short + buffer.node_suffix(None, " node ") == "buf_4"
    assert buffer.short + buffer.node_suffix("int_A", " node ") == "buf_4 node int_A"


@pytest.mark.parametrize("header, message", [
    (".subckt odd A VGND VPWR Y", "odd has no port VNB, VPB"),
    (".subckt odd A VGND VNB VPB VPWR Z", "odd must have one output port, Y or X, and has none"),
    (".subckt odd A VGND VNB VPB VPWR X Y", "odd must have one output port, Y or X, and has Y, X"),
])
def test_missing_supply_or_output_is_refused(tmp_path, header, message):
    path = tmp_path / "cell.spice"
    path.write_text(f"{header}\nR1 A VGND 1k\n.ends\n")
    with pytest.raises(WuqritError, match=message):
        cells.read("odd", path, "case")
