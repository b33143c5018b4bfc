# The project's Magic extraction of the kit cells, checked against the kit's schematics

import itertools
from collections import Counter

import pytest

import wuqrit.extract as extract_module
from wuqrit import WuqritError, cells
from wuqrit.corners import corner
from wuqrit.extract import extract, netlist
from wuqrit.kit import CELLS, PREFIX, devices, kit_spice, ports, subckt_text
from wuqrit.logic import truth_table
from wuqrit.spice import corner_conditions


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """Folder with the extraction of all the library's cells, from one Magic run."""
    folder = tmp_path_factory.mktemp("extracted")
    extract(CELLS, folder)
    return folder


def _subckt(folder, cell):
    return subckt_text(cell, folder / f"{cell}.spice")


def _elements(subckt):
    """Lines of a subcircuit's body, by their first letter."""
    lines = subckt.splitlines()[1:-1]
    return Counter(line[0].upper() for line in lines)


@pytest.mark.parametrize("cell", CELLS)
def test_devices_match_schematic(extracted, cell):
    schematic = Counter((device.model, device.width, device.length)
                        for device in devices(subckt_text(cell, kit_spice())))
    layout = Counter((device.model, device.width, device.length) for device in devices(_subckt(extracted, cell)))
    assert schematic, f"{cell}: no transistor read from the kit's schematic"
    assert layout == schematic, (f"{cell}: only in the extraction {layout - schematic}, "
                                 f"only in the schematic {schematic - layout}")


@pytest.mark.parametrize("cell", CELLS)
def test_ports_in_schematic_order(extracted, cell):
    assert ports(_subckt(extracted, cell)) == ports(subckt_text(cell, kit_spice()))


@pytest.mark.parametrize("cell", CELLS)
def test_capacitors_and_no_resistor(extracted, cell):
    text = (extracted / f"{cell}.spice").read_text()
    first = text.splitlines()[0]
    assert first.startswith("* ") and "written by the project's Magic extraction" in first
    kinds = _elements(_subckt(extracted, cell))
    assert kinds["C"] > 0, f"{cell}: no capacitor"
    assert kinds["R"] == 0, f"{cell}: {kinds['R']} resistors"
    assert set(kinds) == {"X", "C"}, f"{cell}: lines other than transistors and capacitors: {kinds}"


def test_wrong_cell_name(tmp_path):
    with pytest.raises(WuqritError, match="nor9_9"):
        extract(["inv_1", "nor9_9"], tmp_path)


def test_wrong_kit_name(tmp_path):
    with pytest.raises(WuqritError, match="nokit"):
        extract(["inv_1"], tmp_path, kit="nokit")


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(WuqritError, match="magic is not on PATH"):
        extract(["inv_1"], tmp_path)


def test_missing_gds(tmp_path, monkeypatch):
    gds = tmp_path / "none.gds"
    monkeypatch.setattr(extract_module, "kit_gds", lambda kit: gds)
    with pytest.raises(WuqritError, match="none.gds"):
        extract(["inv_1"], tmp_path / "out")


def test_garbled_gds(tmp_path, monkeypatch):
    # Magic reads no cell from a file that is not GDS, and the Tcl refuses the cell; the failed
    # run's scratch folder, kept for its log, goes in tmp_path rather than build/
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a GDS stream\n" * 8)
    monkeypatch.setattr(extract_module, "kit_gds", lambda kit: gds)
    monkeypatch.setattr(extract_module, "SCRATCH", tmp_path / "scratch")
    with pytest.raises(WuqritError, match="no cell sky130_fd_sc_hd__inv_1 in .*garbled.gds"):
        extract(["inv_1"], tmp_path / "out")
    assert not (tmp_path / "out" / f"{PREFIX}inv_1.spice").exists()


def test_missing_output(tmp_path, monkeypatch):
    # A script that reports success but writes no netlist
    script = tmp_path / "silent.tcl"
    script.write_text('foreach cell $env(WUQRIT_CELLS) {puts "wuqrit-extracted $cell"}\n'
                      'puts "wuqrit-done"\nquit -noprompt\n')
    monkeypatch.setattr(extract_module, "SCRIPT", script)
    monkeypatch.setattr(extract_module, "SCRATCH", tmp_path / "scratch")
    with pytest.raises(WuqritError, match=f"{PREFIX}inv_1.raw.spice"):
        extract(["inv_1"], tmp_path / "out")


def test_refuses_resistor_and_unknown_ports():
    raw = (".subckt x_flat A Y VGND\n"
           "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n")
    with pytest.raises(WuqritError, match="R0 A Y 10"):
        netlist("x", raw + "R0 A Y 10\n.ends\n", ["A", "VGND", "Y"])
    with pytest.raises(WuqritError, match="ports"):
        netlist("x", raw + ".ends\n", ["A", "B", "VGND", "Y"])
    with pytest.raises(WuqritError, match="unreadable transistor"):
        netlist("x", raw.replace(" l=0.15", "") + ".ends\n", ["A", "VGND", "Y"])


LOGIC = {
    PREFIX + "inv_1": lambda a: not a,
    PREFIX + "nor3_1": lambda a, b, c: not (a or b or c),
}


@pytest.mark.parametrize("name", LOGIC)
def test_dc_logic_in_ngspice(extracted, tmp_path, name):
    record = cells.read(name, extracted / f"{name}.spice", "extracted")
    table = truth_table(record, corner_conditions(corner("tt")), tmp_path)
    print(f"extracted {name}: {len(table)} vectors over {' '.join(record.inputs)}")
    expected = {vector: int(LOGIC[name](*vector))
                for vector in itertools.product((0, 1), repeat=len(record.inputs))}
    assert table == expected
