# Subcircuits of the kit's and the project's netlists, and the package data

import tomllib
from fnmatch import fnmatch
from pathlib import Path

import pytest

from wuqrit import WuqritError, spice
from wuqrit.corners import CORNERS
from wuqrit.kit import CELLS, kit_spice, library_section, model_library, model_section, subckt_text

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


# The model library's process section, written out in each header

def test_section_of_the_kit_library_names_whole_paths():
    lines = model_section("tt")
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    print("\n".join(lines))
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert any(path.endswith("parameters_fet_tt.spice") for path in includes)
    assert not any(line.lower().startswith((".lib", ".endl")) for line in lines)
    assert str(model_library()) in spice.header(CORNERS["tt"])


def test_section_missing_cut_off_or_nested_is_refused(tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib ff\n.include ff.spice\n.endl ff\n.lib tt\n.param a=1\n.include sub/tt.spice\n.endl tt\n")
    assert library_section(library, "tt") == (".param a=1", f".include {tmp_path / 'sub' / 'tt.spice'}")
    with pytest.raises(WuqritError, match="models.lib.spice: no section ss$"):
        library_section(library, "ss")
    cut = tmp_path / "cut.lib.spice"
    cut.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(WuqritError, match="cut.lib.spice: no section tt that ends with .endl"):
        library_section(cut, "tt")
    nested = tmp_path / "nested.lib.spice"
    nested.write_text(".lib tt\n.lib other.spice tt\n.endl tt\n")
    with pytest.raises(WuqritError, match="nested.lib.spice: line 2 of section tt holds .lib"):
        library_section(nested, "tt")
