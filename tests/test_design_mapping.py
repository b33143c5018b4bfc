# The bundled designs mapped onto the written Liberty

import json
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from wuqrit import WuqritError
from wuqrit.corners import CORNERS
from wuqrit.design import netlist
from wuqrit.design.designs import NAMES, design
from wuqrit.design.mapping import check, classify, map_design
from wuqrit.kit import CELLS
from wuqrit.liberty import path as liberty_path

LIBERTY = [liberty_path(view, age) for view in ("extracted", "plain") for age in CORNERS]
FRESH = liberty_path("extracted", "tt")
# The state table of b02: present state to the next state at linea = 0 and 1, and the next u
STATES = {0: (1, 1, 0), 1: (2, 5, 0), 2: (3, 6, 0), 3: (4, 4, 0), 4: (1, 1, 1), 5: (6, 6, 0), 6: (4, 0, 0),
          7: (0, 0, 0)}
CASES = Path("tests/cases")
HEADER = ("needs cells that the library does not hold. The library holds combinational cells only, with no "
          "flip-flop, latch or tie cell")
# Each refused case's lines, as patterns, since Yosys numbers its own cell names
REFUSED = {
    "map_latch": [r"latch \S+ \(\$_DLATCH_P_, output q, src tests/cases/map_latch\.v:3\)"],
    "map_constant": [r"constant at output k\[0\] \(1'b0\)", r"constant at output k\[1\] \(1'b1\)",
                     r"constant at output u \(1'bx, undriven or don't care\)"],
    "map_wire": [r"output y wired to input a", r"output w wired to output z"],
}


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


# Designs that need a cell the library lacks

def case(name):
    """A design record for one of the test cases, whose RTL is tests/cases/NAME.v."""
    return replace(design("b02"), name=name, folder=CASES, rtl=(CASES / f"{name}.v",), bundled=False)


def refusal(name, tmp_path, out=None):
    """The message of a refused mapping, checked to name the RTL and to have written nothing at out."""
    out = out or tmp_path / f"{name}_mapped.v"
    before = out.read_bytes() if out.exists() else None
    print(f"\nmapping {CASES / name}.v, expected to be refused")
    with pytest.raises(WuqritError) as caught:
        map_design(case(name), out=out, runs=tmp_path / "runs")
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{CASES / name}.v: design {name} {HEADER}"), message
    assert (out.read_bytes() if out.exists() else None) == before
    assert (tmp_path / "runs" / f"{name}.json").is_file()
    return message


def lines_match(message, patterns):
    lines = message.splitlines()[1:]
    assert len(lines) == len(patterns), message
    for line, pattern in zip(lines, patterns):
        assert re.fullmatch("  " + pattern, line), f"'{line}' is not '{pattern}'"


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_design_with_a_missing_cell_is_refused(name, tmp_path):
    message = refusal(name, tmp_path)
    lines_match(message, REFUSED[name])
    assert not (tmp_path / f"{name}_mapped.v").exists()


def test_both_flipflops_are_named(tmp_path):
    message = refusal("map_flipflop", tmp_path)
    lines_match(message, [r"flip-flop (\S+) \(\$_DFF_P_, output q, src tests/cases/map_flipflop\.v:3\)",
                          r"flip-flop (\S+) \(\$_DFFE_PP0P_, output r, src tests/cases/map_flipflop\.v:6\)"])
    names = [line.split()[1] for line in message.splitlines()[1:]]
    assert names[0] != names[1]


def test_every_kind_is_named_in_one_refusal(tmp_path):
    # Leave an earlier netlist at out, which the refusal must not touch
    out = tmp_path / "earlier.v"
    out.write_text("// an earlier netlist\nmodule map_everything();\nendmodule\n")
    message = refusal("map_everything", tmp_path, out=out)
    lines_match(message, [
        r"flip-flop \S+ \(\$_DFF_P_, output q, src tests/cases/map_everything\.v:3\)",
        r"latch \S+ \(\$_DLATCH_P_, output l, src tests/cases/map_everything\.v:6\)",
        r"constant at output k \(1'b1\)",
        r"output y wired to input b",
        r"output w wired to output z",
    ])


def test_refusal_survives_a_failed_check(tmp_path):
    # A flip-flop and a NAND gate both drive y, which check -assert refuses after the JSON is written
    message = refusal("map_conflict", tmp_path)
    assert "ERROR: Found 1 problems in 'check -assert'" in (tmp_path / "runs" / "yosys.log").read_text()
    assert re.search(r"\n  flip-flop \S+ \(\$_DFF_P_, output y, src tests/cases/map_conflict\.v:4\)\n"
                     r"Yosys failed as well \(log .*yosys\.log\)\.$", message), message


def test_yosys_failure_before_the_json_is_its_own(tmp_path):
    # Leave a JSON with a flip-flop where the broken design's run writes its own
    folder = tmp_path / "designs" / "broken"
    folder.mkdir(parents=True)
    (folder / "broken.v").write_text("module broken(input a, output y);\n  assign y = ;\nendmodule\n")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "broken.json").write_text(json.dumps({"modules": {"broken": NETLIST["modules"]["top"]}}))
    record = replace(design("b02"), name="broken", folder=folder.parent)
    print("\nmapping a design that Yosys can't read")
    with pytest.raises(WuqritError, match=r"map broken exited with 1 \(log .*yosys\.log\)"):
        map_design(record, out=tmp_path / "broken_mapped.v", runs=runs)
    assert not (runs / "broken.json").exists()
    assert not (tmp_path / "broken_mapped.v").exists()


# The classifier on a hand-written Yosys netlist

NETLIST = {"modules": {"top": {
    "ports": {
        "a": {"direction": "input", "bits": [2]},
        "v": {"direction": "output", "bits": [3, "z"]},
        "u": {"direction": "output", "bits": [4]},
        "p": {"direction": "output", "bits": [2]},
        "w": {"direction": "output", "bits": [3]},
        "n": {"direction": "output", "bits": [7]},
    },
    "cells": {
        "mystery": {"type": "$_MUX_", "attributes": {"src": "top.v:7.3-7.20"},
                    "connections": {"A": [2], "B": [2], "S": [2], "Y": [3]}},
        "word": {"type": "$dff", "attributes": {"src": "top.v:12.3-14.6|top.v:9.1-9.8"},
                 "port_directions": {"CLK": "input", "D": "input", "Q": "output"},
                 "connections": {"CLK": [2], "D": [2, 2], "Q": [5, 6]}},
        "hold": {"type": "$_SR_PP_", "connections": {"S": [2], "R": [2], "Q": [4]}},
        "one": {"type": "sky130_fd_sc_hd__nand2_1",
                "port_directions": {"A": "input", "B": "input", "Y": "output"},
                "connections": {"A": [5], "B": ["1"], "Y": [7]}},
    },
    "netnames": {
        "a": {"hide_name": 0, "bits": [2]},
        "v": {"hide_name": 0, "bits": [3, "z"], "offset": 4},
        "u": {"hide_name": 0, "bits": [4]},
        "p": {"hide_name": 0, "bits": [2]},
        "w": {"hide_name": 0, "bits": [3]},
        "n": {"hide_name": 0, "bits": [7]},
        "$auto$hidden": {"hide_name": 1, "bits": [5, 6]},
        "state": {"hide_name": 0, "bits": [5, 6], "upto": 1},
    },
}}}


def test_classify_names_every_kind_in_a_written_netlist(tmp_path):
    path = tmp_path / "top.json"
    path.write_text(json.dumps(NETLIST))
    print(f"\nclassifying {path}")
    assert classify(path, "top") == [
        "flip-flop word ($dff, output state[1], state[0], src top.v:12, top.v:9)",
        "latch hold ($_SR_PP_, output u)",
        "cell mystery ($_MUX_, not a library cell, src top.v:7)",
        "constant at pin one/B (1'b1)",
        "constant at output v[5] (1'bz)",
        "output p wired to input a",
        "output w wired to output v[4]",
    ]


def test_classify_refuses_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(WuqritError, match=r"can't read the Yosys netlist .*missing\.json"):
        classify(tmp_path / "missing.json", "top")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(NETLIST)[:200])
    with pytest.raises(WuqritError, match=r"garbled\.json is not JSON"):
        classify(garbled, "top")
    other = tmp_path / "other.json"
    other.write_text(json.dumps(NETLIST))
    with pytest.raises(WuqritError, match=r"other\.json holds no module b02"):
        classify(other, "b02")
    shapeless = tmp_path / "shapeless.json"
    shapeless.write_text(json.dumps({"modules": {"top": {"ports": {"a": {"bits": [2]}}}}}))
    with pytest.raises(WuqritError, match=r"shapeless\.json is not a Yosys netlist of module top"):
        classify(shapeless, "top")


def test_combinational_loop_is_refused_by_its_warning(tmp_path):
    # Two NAND gates in a set-reset latch: Yosys warns of the loop, and the warning refuses the mapping
    out = tmp_path / "map_loop_mapped.v"
    with pytest.raises(WuqritError) as caught:
        map_design(case("map_loop"), out=out, runs=tmp_path / "runs")
    print(caught.value)
    assert "found logic loop in module map_loop" in str(caught.value)
    assert not out.exists()
