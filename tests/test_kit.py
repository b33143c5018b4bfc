# Subcircuits of the kit's and the project's netlists, and the package data

import tomllib
from fnmatch import fnmatch
from pathlib import Path

import pytest

from wuqrit import WuqritError, spice
from wuqrit.kit import CELLS, kit_spice, subckt_text

NOR3 = "sky130_fd_sc_hd__nor3_1"


def test_netlist_cut_off_is_refused(tmp_path):
    text = subckt_text(NOR3, kit_spice())
    lines = text.splitlines()
    device = next(index for index, line in enumerate(lines) if line.startswith("X"))
    path = tmp_path / f"{NOR3}.spice"

    # Cut in the middle of a device line, and again just before .ends
    for cut in (lines[:device] + [lines[device][:20]], lines[:-1]):
        path.write_text("\n".join(cut) + "\n")
        with pytest.raises(WuqritError, match=r"nor3_1 is cut off at line \d+, before its \.ends.*wuqrit extract"):
            subckt_text(NOR3, path)
    path.write_text(text)
    assert subckt_text(NOR3, path) == text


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


def test_makefile_names_the_library_cells():
    line = next(line for line in Path("Makefile").read_text().splitlines() if line.startswith("CELLS :="))
    assert ["sky130_fd_sc_hd__" + name for name in line.split(":=")[1].split()] == CELLS
