# Cell records from the netlists of the kit and the project

import tomllib
from fnmatch import fnmatch
from pathlib import Path

import pytest

from wuqrit import WuqritError, cells, spice
from wuqrit.kit import kit_spice, subckt_text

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


def test_netlist_cut_off_is_refused(tmp_path):
    text = subckt_text(NOR3, kit_spice())
    lines = text.splitlines()
    device = next(index for index, line in enumerate(lines) if line.startswith("X"))
    path = tmp_path / f"{NOR3}.spice"

    # Cut in the middle of a device line, and again just before .ends
    for cut in (lines[:device] + [lines[device][:20]], lines[:-1]):
        path.write_text("\n".join(cut) + "\n")
        with pytest.raises(WuqritError, match=r"nor3_1 is cut off at line \d+, before its \.ends.*wuqrit extract"):
            cells.read(NOR3, path, "extracted")
    path.write_text(text)
    assert cells.read(NOR3, path, "extracted").inputs == ("A", "B", "C")


def test_missing_supply_or_output_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt odd A VGND VPWR Z\nR1 A Z 1k\n.ends\n")
    with pytest.raises(WuqritError, match="odd has no port VNB, VPB, Y"):
        cells.read("odd", path, "case")


def test_decks_and_scripts_are_package_data():
    with open("pyproject.toml", "rb") as handle:
        patterns = tomllib.load(handle)["tool"]["setuptools"]["package-data"]["wuqrit"]
    package = Path(spice.__file__).parent
    data = [path.relative_to(package).as_posix() for folder in ("decks", "tcl")
            for path in (package / folder).iterdir()]
    print(f"package data {sorted(data)} against {patterns}")
    assert "decks/strike.sp" in data and "tcl/extract.tcl" in data
    assert all(any(fnmatch(name, pattern) for pattern in patterns) for name in data)
    assert Path(str(spice.DECKS)).parent == package
