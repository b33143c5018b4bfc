# The bundled designs mapped onto the written Liberty

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from wuqrit import WuqritError
from wuqrit.corners import CORNERS
from wuqrit.design import netlist
from wuqrit.design.designs import NAMES, design
from wuqrit.design.mapping import check, map_design
from wuqrit.kit import CELLS
from wuqrit.liberty import path as liberty_path

LIBERTY = [liberty_path(view, age) for view in ("extracted", "plain") for age in CORNERS]
FRESH = liberty_path("extracted", "tt")
# The state table of b02: present state to the next state at linea = 0 and 1, and the next u
STATES = {0: (1, 1, 0), 1: (2, 5, 0), 2: (3, 6, 0), 3: (4, 4, 0), 4: (1, 1, 1), 5: (6, 6, 0), 6: (4, 0, 0),
          7: (0, 0, 0)}


def yosys(script, quiet=True):
    run = subprocess.run(["yosys"] + (["-q"] if quiet else []) + ["-p", script], capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp", "YOSYS_MAX_THREADS": "1"})
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("source", ["designs/b02/b02.v", "designs/b02/b02_mapped.v"])
def test_b02_holds_the_state_table(source):
    # Evaluate every present state and linea
    print(f"\nevaluating {source} at 16 inputs")
    lines = [f"eval -set stato {state} -set linea {linea} -show stato_next -show u_next"
             for state in STATES for linea in (0, 1)]
    code, text = yosys(f"read_liberty {FRESH}; read_verilog {source}; hierarchy -top b02; proc; flatten; "
                       + "; ".join(lines), quiet=False)
    assert code == 0, text[-2000:]

    # Compare with the table
    values = [int(line.split("'")[-1].rstrip("."), 2) for line in text.splitlines()
              if line.startswith("Eval result:")]
    assert len(values) == 32, text[-2000:]
    for index, (state, linea) in enumerate((state, linea) for state in STATES for linea in (0, 1)):
        expected = STATES[state][linea], STATES[state][2]
        assert (values[2 * index], values[2 * index + 1]) == expected, f"state {state}, linea {linea}"


def equivalence(rtl, mapped, top):
    """Yosys's proof that a mapped netlist equals its RTL with the cells' Liberty functions."""
    sources = " ".join(str(path) for path in rtl)
    return yosys(
        f"read_liberty {FRESH}; read_verilog {sources}; hierarchy -top {top}; proc; flatten; opt_clean; "
        f"rename {top} gold; design -stash gold; read_liberty {FRESH}; read_verilog {mapped}; flatten; "
        f"rename {top} gate; design -stash gate; design -copy-from gold -as gold gold; "
        f"design -copy-from gate -as gate gate; equiv_make gold gate equiv; hierarchy -top equiv; flatten; "
        f"equiv_simple; equiv_induct; equiv_status -assert")


@pytest.mark.parametrize("name", NAMES)
def test_mapped_netlist_equals_its_rtl(name):
    # Prove the committed mapping equal to the RTL
    record = design(name)
    print(f"\nequivalence of {record.mapped} and {', '.join(str(path) for path in record.rtl)}")
    code, text = equivalence(record.rtl, record.mapped, name)
    assert code == 0, text[-2000:]


def test_equivalence_catches_swapped_mux_inputs(tmp_path):
    # Swap one mux2i_2's data inputs in a copy
    text = Path("designs/alu/alu_mapped.v").read_text()
    start = text.index("sky130_fd_sc_hd__mux2i_2")
    body = text[start:].replace(".A0(", ".SWAP(", 1).replace(".A1(", ".A0(", 1).replace(".SWAP(", ".A1(", 1)
    broken = tmp_path / "alu_mapped.v"
    broken.write_text(text[:start] + body)
    code, output = equivalence(["designs/alu/alu.v"], broken, "alu")
    assert code != 0 and "unproven" in output


@pytest.mark.parametrize("liberty", LIBERTY, ids=lambda path: path.name)
@pytest.mark.parametrize("name", NAMES)
def test_design_maps_with_every_liberty(name, liberty, tmp_path):
    # Map into a scratch folder, which refuses errors, Liberty warnings and foreign cells
    out = tmp_path / f"{name}.v"
    mapped = map_design(design(name), liberty=liberty, out=out, runs=tmp_path / "runs")
    masters = {instance.master for instance in mapped.instances.values()}
    print(f"\n{name} onto {liberty}: {len(mapped.instances)} cells of {len(masters)} kinds")
    assert masters <= set(CELLS)


def test_committed_mapping_is_written_again_the_same(tmp_path):
    # Map each design again onto the committed fresh Liberty
    for name in NAMES:
        record = design(name)
        out = tmp_path / f"{name}_mapped.v"
        map_design(record, out=out, runs=tmp_path / name)
        assert out.read_text() == record.mapped.read_text(), f"{record.mapped} differs from a new mapping"


def test_alu_uses_every_cell_and_loads_its_select():
    mapped = netlist.read(design("alu").mapped)
    masters = [instance.master for instance in mapped.instances.values()]
    assert set(masters) == set(CELLS)
    assert 110 <= len(masters) <= 130
    selects = [instance for instance in mapped.instances.values()
               if instance.master.endswith("mux2i_2") and instance.pins["S"] == "sel_n"]
    assert len(selects) == 16


@pytest.mark.parametrize("name", NAMES)
def test_designs_hold_no_constant(name):
    # A constant would be tied to the flow's own power nets, since the library has no tie cell
    text = design(name).mapped.read_text()
    assert "1'h" not in text and "1'b" not in text
    netlist.read(design(name).mapped)


def test_check_refuses_a_foreign_cell_and_a_loose_pin():
    mapped = netlist.parse("module top(a, y);\n input a;\n output y;\n"
                           " sky130_fd_sc_hd__conb_1 tie (.HI(y));\nendmodule\n", "case.v")
    with pytest.raises(WuqritError, match="case.v: cells outside the library: sky130_fd_sc_hd__conb_1"):
        check(mapped, "case.v")
    loose = netlist.parse("module top(a, y);\n input a;\n output y;\n"
                          " sky130_fd_sc_hd__inv_1 one (.A(a), .Y());\nendmodule\n", "case.v")
    with pytest.raises(WuqritError, match="instance one leaves Y unconnected"):
        check(loose, "case.v")


@pytest.mark.parametrize("body, message", [
    (" assign y = a;\n", "line 4: an assign statement"),
    (" sky130_fd_sc_hd__inv_1 one (.A(1'b0), .Y(y));\n", "line 4, pin one/A: '1'b0' is not a net"),
    (" sky130_fd_sc_hd__inv_1 one (.A(a), .Y(y))\n sky130_fd_sc_hd__inv_1 two (.A(a), .Y(y));\n",
     "line 4: instance one has a connection"),
    (" this is not verilog;\n", "line 4: can't read 'this is not verilog'"),
    (" sky130_fd_sc_hd__inv_1 one (.A(a), .Y(y));\n sky130_fd_sc_hd__inv_1 one (.A(a), .Y(y));\n",
     "line 5: instance one is given twice"),
])
def test_netlist_refuses_what_it_cannot_read(body, message):
    text = "module top(a, y);\n input a;\n output y;\n" + body + "endmodule\n"
    with pytest.raises(WuqritError, match=message.replace("(", r"\(").replace(")", r"\)")):
        netlist.parse(text, "case.v")


def test_netlist_refuses_a_missing_file_and_a_cut_file(tmp_path):
    with pytest.raises(WuqritError, match="can't read the netlist .*missing.v"):
        netlist.read(tmp_path / "missing.v")
    cut = tmp_path / "cut.v"
    cut.write_text(Path("designs/b02/b02_mapped.v").read_text()[:1500])
    with pytest.raises(WuqritError, match="holds 0"):
        netlist.read(cut)


def test_unknown_design_and_missing_rtl_refused(tmp_path):
    with pytest.raises(WuqritError, match="unknown design 'nodesign'"):
        design("nodesign")
    shutil.copytree("designs/b02", tmp_path / "b02")
    (tmp_path / "b02" / "b02.v").unlink()
    with pytest.raises(WuqritError, match=r"design\.toml, line 3: rtl file b02\.v is missing"):
        design(tmp_path / "b02")


@pytest.mark.parametrize("name", ["b02_routed.v", "b02_routed.spef", "b02.v", "constraint.sdc", "config.mk"])
def test_map_refuses_an_out_that_names_another_steps_file(name, tmp_path):
    target = Path("designs/b02") / name
    before = target.read_bytes()
    with pytest.raises(WuqritError, match=f"--out designs/b02/{name}: .* is a file of design b02"):
        map_design(design("b02"), out=f"designs/b02/{name}", runs=tmp_path)
    assert target.read_bytes() == before
    assert not (tmp_path / "yosys.log").exists()


def test_loads_refuses_an_out_that_names_the_spef(tmp_path):
    from wuqrit.design.loads import write_loads
    with pytest.raises(WuqritError, match="is a file of design b02"):
        write_loads(design("b02"), out="designs/b02/./b02_routed.spef")
