# Path replay: the wrapped netlist, the timing group of each stage, the deck and the measures

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wuqrit import WuqritError, spice
from wuqrit.corners import CORNERS
from wuqrit.design import replay
from wuqrit.design.designs import design
from wuqrit.design.wrappers import wrapped, wrapper_name
from wuqrit.kit import CELLS
from wuqrit.liberty import path as liberty_path
from wuqrit.netlists import netlist

NETLIST = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
C0 A VGND 0.05f
.ends
.subckt other A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.169 as=0.169 pd=1.82 ps=1.82
.ends
"""


# The netlist view of write_path_spice

def test_every_call_goes_through_a_wrapper_named_on_the_next_line():
    text = wrapped(NETLIST, "cells.spice")
    lines = text.splitlines()
    calls = [index for index, line in enumerate(lines) if line.startswith("X")]
    for index in calls:
        # The line after each X line names a subcircuit that the file defines
        name = lines[index + 1].split()[-1]
        assert lines[index + 1].startswith("* ")
        assert f".subckt {name} d g s b" in text
    # One wrapper for each model and geometry, the continued call joined, and every wrapper before the cells
    names = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert names[:2] == sorted([wrapper_name("sky130_fd_pr__nfet_01v8", [("w", "0.65"), ("l", "0.15"), ("ad", "0.169"),
                                                                         ("as", "0.169"), ("pd", "1.82"), ("ps", "1.82")]),
                                wrapper_name("sky130_fd_pr__pfet_01v8_hvt", [("w", "1"), ("l", "0.15"), ("ad", "0.26"),
                                                                             ("as", "0.26"), ("pd", "2.52"), ("ps", "2.52")])])
    assert names[2:] == ["sky130_fd_sc_hd__inv_1", "other"]
    assert "nfet_01v8__w0p65_l0p15_ad0p169" in names[0]


def test_a_call_of_another_device_is_refused():
    with pytest.raises(WuqritError, match="line 3.*not a call of a transistor"):
        wrapped(".subckt c A Y\n* c\nX0 A Y sky130_fd_pr__res_generic_po w=0.48 l=0.45\n.ends\n", "c.spice")


def test_a_cell_without_its_ends_is_refused():
    with pytest.raises(WuqritError, match="no .ends"):
        wrapped(NETLIST.rsplit(".ends", 1)[0], "cut.spice")


def test_a_garbled_parameter_is_refused():
    with pytest.raises(WuqritError, match="not a number"):
        wrapped(NETLIST.replace("w=1 ", "w=one "), "garbled.spice")


@pytest.fixture(scope="module")
def cells_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    text = "".join(Path(netlist(name, "extracted")).read_text() for name in CELLS)
    (folder / "plain.spice").write_text(text)
    (folder / "wrapped.spice").write_text(wrapped(text, "the project's extracted netlists"))
    (folder / "header.spice").write_text(spice.header(CORNERS["tt"]))
    return folder


def _write_path_spice(folder, cells):
    script = folder / "one.tcl"
    b02 = design("b02")
    script.write_text(f"""read_liberty {liberty_path('extracted', 'tt').resolve()}
read_verilog {b02.routed.resolve()}
link_design b02
read_spef {b02.spef.resolve()}
read_sdc {b02.sdc.resolve()}
write_path_spice -path_args {{-sort_by_slack}} -spice_file {folder / 'path'} -lib_subckt_file {cells} \\
  -model_file {folder / 'header.spice'} -power VPWR -ground VGND -simulator ngspice
""")
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)


def test_write_path_spice_reads_the_wrapped_cells_and_refuses_the_kits_calls(cells_file):
    # The kit's calls end in parameters, which write_path_spice takes for subcircuit names (error 1605)
    refused = _write_path_spice(cells_file, cells_file / "plain.spice")
    assert "1605" in refused.stdout + refused.stderr
    passed = _write_path_spice(cells_file, cells_file / "wrapped.spice")
    assert "1605" not in passed.stdout + passed.stderr
    assert (cells_file / "path_1.sp").exists()


# The timing group of each stage

def _stage(cell, pin, before, after, groups, delay=0.1):
    return replay.Stage("u1", cell, replay.Point(f"u1/{pin}", False, before, 1.0, 0.05),
                        replay.Point("u1/Y", False, after, 1.0 + delay, 0.05), groups)


def test_a_condition_is_read_as_pin_levels():
    assert replay.condition_levels("A1*!S", "x") == {"A1": 1, "S": 0}
    assert replay.condition_levels("(!A2*B1)*B2", "x") == {"A2": 0, "B1": 1, "B2": 1}
    assert replay.condition_levels("!A&B", "x") == {"A": 0, "B": 1}
    for garbled in ("A+B", "A|B", "A^B", "1A"):
        with pytest.raises(WuqritError, match="not a conjunction"):
            replay.condition_levels(garbled, "x")


@pytest.mark.parametrize("order", [1, -1])
def test_the_group_whose_delay_is_the_stages_gives_the_side_state(order):
    # xnor2_1 A falling with Y falling is positive: the group when B, whatever the order of the groups
    groups = [replay.Group("!B", 0.0812), replay.Group("B", 0.1)][::order]
    stage = replay.choose_side(_stage("sky130_fd_sc_hd__xnor2_1", "A", "fall", "fall", groups), ["A", "B"])
    assert (stage.when, stage.side) == ("B", {"B": 1})


@pytest.mark.parametrize("order", [1, -1])
def test_a_conditioned_group_is_taken_over_the_one_without(order):
    groups = [replay.Group(None, 0.1), replay.Group("A1*!S", 0.1), replay.Group("!A1*!S", 0.09)][::order]
    stage = replay.choose_side(_stage("sky130_fd_sc_hd__mux2i_2", "A0", "rise", "fall", groups), ["A0", "A1", "S"])
    assert stage.side == {"A1": 1, "S": 0}


def test_a_stage_timed_by_the_group_without_a_condition_replays_its_first_sensitising_state():
    stage = replay.choose_side(_stage("sky130_fd_sc_hd__nor3_1", "C", "fall", "rise", [replay.Group(None, 0.1)]),
                               ["A", "B", "C"])
    assert stage.side == {"A": 0, "B": 0}


def test_a_delay_just_past_the_match_is_refused():
    groups = [replay.Group("B", 0.1 + 1.1 * replay.MATCH_NS)]
    with pytest.raises(WuqritError, match="no timing group gives"):
        replay.choose_side(_stage("sky130_fd_sc_hd__xnor2_1", "A", "fall", "fall", groups), ["A", "B"])
    inside = [replay.Group("B", 0.1 + 0.9 * replay.MATCH_NS)]
    assert replay.choose_side(_stage("sky130_fd_sc_hd__xnor2_1", "A", "fall", "fall", inside), ["A", "B"]).side == {"B": 1}


def test_a_condition_against_the_stages_sense_is_refused():
    with pytest.raises(WuqritError, match="does not switch the output with its edge"):
        replay.choose_side(_stage("sky130_fd_sc_hd__xnor2_1", "A", "fall", "fall", [replay.Group("!B", 0.1)]), ["A", "B"])


# Measures of one point

VDD = 1.8


def _ramp(start, stop, rising, tail=3e-9):
    times = np.array([0, start, stop, tail])
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return times, np.array([low, low, high, high])


def test_a_straight_ramp_crosses_half_way_and_takes_its_slew_from_20_to_80_percent():
    # A ramp from 1 to 2 ns: 50% at 1.5 ns, 20% to 80% over 0.6 ns, rising and falling
    for rising, edge in ((True, "rise"), (False, "fall")):
        found = replay.measure_point(*_ramp(1e-9, 2e-9, rising), edge, VDD)
        assert found.wrong is None
        assert found.time_ns == pytest.approx(1.5, abs=1e-9)
        assert found.slew_ns == pytest.approx(0.6, abs=1e-9)


def test_a_crossing_between_samples_is_interpolated():
    times = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 0.4, 1.6])
    assert replay.crossings(times, values, 0.9) == [(pytest.approx(1.0 + 2.0 * 0.5 / 1.2), "rise")]


def test_a_point_on_the_other_edge_is_wrong():
    assert "where STA times a rise" in replay.measure_point(*_ramp(1e-9, 2e-9, False), "rise", VDD).wrong
    assert "where STA times a fall" in replay.measure_point(*_ramp(1e-9, 2e-9, True), "fall", VDD).wrong


def test_a_point_that_never_settles_is_wrong():
    times = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.9, 1.5])
    assert "ends at 1.500 V" in replay.measure_point(times, values, "rise", VDD).wrong


# The bench's figures

def _outcome(index, timed, measured, wrong=None):
    points = [replay.Point("a", True, "rise", 0.0, 0.1), replay.Point("u1/A", False, "rise", 0.0, 0.1),
              replay.Point("u1/Y", False, "fall", timed, 0.1), replay.Point("y", True, "fall", timed, 0.1)]
    path = replay.TimedPath("d", "tt", index, points,
                            [replay.Stage("u1", "sky130_fd_sc_hd__inv_1", points[1], points[2], [])])
    measures = [replay.Replayed(0.0, 0.1), replay.Replayed(0.0, 0.1), replay.Replayed(measured, 0.1),
                replay.Replayed(measured, 0.1, wrong)]
    return replay.Outcome(path, measures)


@pytest.mark.parametrize("order", [1, -1])
def test_the_figure_is_the_worst_path_in_either_order(order):
    outcomes = [_outcome(1, 1.0, 1.02), _outcome(2, 1.0, 0.93)][::order]
    found = dict(replay.figures(outcomes))
    assert found["error_pct"] == pytest.approx(7.0)
    assert found["paths"] == 2


def test_a_stage_on_the_wrong_edge_fails_its_path_and_the_bench():
    outcomes = [_outcome(1, 1.0, 1.0), _outcome(2, 1.0, 1.0, wrong="starts at 0 V")]
    with pytest.raises(WuqritError, match="1 of 2 paths have a stage that switches the wrong way"):
        replay.figures(outcomes)


def test_no_path_is_refused():
    with pytest.raises(WuqritError, match="no path"):
        replay.figures([])


# OpenSTA's files

def test_a_garbled_points_file_is_refused_with_its_line(tmp_path):
    (tmp_path / "points.csv").write_text("path,pin,port,edge,arrival_ns,slew_ns\n1,a,1,up,0,0.1\n")
    with pytest.raises(WuqritError, match=r"points.csv, line 2: edge 'up'"):
        replay.read_paths(tmp_path, "d", "tt")
    (tmp_path / "points.csv").write_text("path,pin,port\n")
    with pytest.raises(WuqritError, match="line 1: the header"):
        replay.read_paths(tmp_path, "d", "tt")


def test_a_missing_points_file_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="can't read"):
        replay.read_paths(tmp_path, "d", "tt")


def test_a_renamed_node_that_meets_another_is_refused():
    with pytest.raises(WuqritError, match="clash"):
        replay.node_names("r1 a[0] a_0_ 10\n")
    assert replay.node_names("r1 a[0] u1/A 10\n") == {"a[0]": "a_0_", "u1/A": "u1_A"}


# Whole paths on the project's netlists at tt

@pytest.fixture(scope="module")
def b02_paths(cells_file, tmp_path_factory):
    folder = tmp_path_factory.mktemp("b02")
    paths, loads = replay.write_decks(design("b02"), liberty_path("extracted", "tt"), cells_file / "wrapped.spice",
                                      cells_file / "header.spice", 1, folder, "tt")
    return paths[0], loads


def _run(path, loads, step_s, folder):
    text, _ = replay.deck_text(path, path.deck.read_text(), loads, VDD, step_s)
    return replay.replay_deck((path, text, VDD, folder))


def test_a_1_ps_step_moves_the_path_delay_by_under_half_a_percent_against_0_1_ps(b02_paths, tmp_path):
    path, loads = b02_paths
    fine = _run(path, loads, 1e-13, tmp_path / "fine")
    coarse = _run(path, loads, 1e-12, tmp_path / "coarse")
    change = 100 * abs(coarse.delay_ns - fine.delay_ns) / fine.delay_ns
    print(f"b02 path 1 at tt: {coarse.delay_ns * 1e3:.2f} ps at 1 ps, {fine.delay_ns * 1e3:.2f} ps at 0.1 ps, "
          f"{change:.3f}%")
    assert change < 0.5


def test_a_replayed_stage_matches_the_cell_alone_within_2_percent(b02_paths, tmp_path):
    # The path's last stage, nor2_1 _37_ B to Y into the port stato_next[1], simulated again alone: a straight
    # ramp with the replay's own 20-80% input slew, A held low, and one capacitor of the net's SPEF total
    # and the port's set_load (the net's one resistor, 22.8 ohms, left out)
    path, loads = b02_paths
    outcome = _run(path, loads, 1e-12, tmp_path / "replay")
    stage, replayed_delay, _, _, _ = outcome.stage_errors()[-1]
    assert (stage.instance, stage.cell, stage.pin) == ("_37_", "sky130_fd_sc_hd__nor2_1", "B")
    slew_ns = outcome.points[-3].slew_ns
    falling = stage.before.edge == "fall"
    load_f = 0.001230e-12 + 0.002702e-12 + loads["stato_next[1]"]
    ramp = slew_ns * 1e-9 / 0.6
    start = 0.2e-9
    low, high = (VDD, 0.0) if falling else (0.0, VDD)
    deck = f"""* nor2_1 alone
{spice.header(CORNERS['tt'])}
.include {netlist('sky130_fd_sc_hd__nor2_1', 'extracted')}
vsupply vpwr 0 {VDD}
va a 0 0
vb b 0 pwl(0 {low} {start} {low} {start + ramp} {high} 3n {high})
x1 a b 0 0 vpwr vpwr y sky130_fd_sc_hd__nor2_1
cload y 0 {load_f}
.control
set num_threads=1
tran 1p 2.5n 0 1p
meas tran d trig v(b) val=0.9 {'fall' if falling else 'rise'}=1 targ v(y) val=0.9 {stage.after.edge}=1
print d
quit 0
.endc
.end
"""
    alone = dict(spice.printed(spice.run(deck, tmp_path / "alone")))["d"] * 1e9
    print(f"_37_: replayed {replayed_delay * 1e3:.2f} ps, alone {alone * 1e3:.2f} ps")
    assert abs(replayed_delay - alone) / alone < 0.02


def test_the_side_inputs_that_write_path_spice_ties_switch_an_xnor2_1_stage_the_wrong_way(cells_file, tmp_path):
    # alu's worst path enters xnor2_1 _073_ at A falling, and STA times Y falling through the group when B;
    # write_path_spice ties B from the function alone, to 0, where Y rises instead
    paths, loads = replay.write_decks(design("alu"), liberty_path("extracted", "tt"), cells_file / "wrapped.spice",
                                      cells_file / "header.spice", 1, tmp_path / "alu", "tt")
    path = paths[0]
    original = path.deck.read_text()
    assert "v1 _073_/B 0 0.000" in original
    text, _ = replay.deck_text(path, original, loads, VDD, stop_s=0.6e-9)
    assert "v1 _073__B 0 1.800" in text
    stage = path.stages[0]
    assert (stage.instance, stage.when, stage.before.edge, stage.after.edge) == ("_073_", "B", "fall", "fall")
    from wuqrit.pool import run_all
    kept, tied = run_all(replay.replay_deck, [(path, text, VDD, tmp_path / "kept"),
                                              (path, text.replace("v1 _073__B 0 1.800", "v1 _073__B 0 0.000"), VDD,
                                               tmp_path / "tied")])
    assert kept.points[2].wrong is None
    assert "where STA times a fall" in tied.points[2].wrong


def test_the_deck_holds_the_output_ports_load_and_its_names_read_as_nodes(b02_paths):
    path, loads = b02_paths
    text, nodes = replay.deck_text(path, path.deck.read_text(), loads, VDD)
    assert loads["stato_next[1]"] == pytest.approx(5e-15, rel=1e-6)
    assert [line for line in text.splitlines() if line.startswith("cport")] == [
        f"cport{sorted(loads).index('stato_next[1]')} stato_next_1_ 0 5e-15"]
    assert nodes[0] == "linea" and nodes[-1] == "stato_next_1_"
    assert "/" not in " ".join(nodes) and ".tran" not in text and ".print" not in text
    assert f'.include "{(path.deck.parent / "path_1_1.subckt").resolve()}"' in text


def test_the_paths_command_runs_outside_signoff_at_a_corner(tmp_path):
    from wuqrit.design.cli import main
    done = subprocess.run(["python3", "-m", "wuqrit", "paths", "--count", "1", "--designs", "b02", "--corner", "tt",
                           "--runs", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["paths"]) == 1 and float(figures["error_pct"]) < 10
    assert "b02 path 1 at tt: linea to stato_next[1]" in done.stderr
    assert main(["paths", "--count", "1", "--corner", "nocorner"]) == 2
