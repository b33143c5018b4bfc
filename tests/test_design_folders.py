# Design folders: wuqrit new, design.toml, the floorplan and the constraints

import math
import os
import shutil
import subprocess
import sys

import pytest

from wuqrit import WuqritError
from wuqrit.design import designs
from wuqrit.design.designs import (BUNDLED, MARGIN_UM, MIN_CORE_UM, NAMES, design, floorplan, new, read_settings,
                                   settings_text)
from wuqrit.design.flow import cell_areas, config_text, flow_home
from wuqrit.design.mapping import map_design
from wuqrit.paths import HOME

CMP4 = HOME / "tests" / "cases" / "cmp4" / "cmp4.v"
SETTINGS = {"b02": [], "alu": ["--utilisation", "0.16"]}


def wuqrit(arguments, cwd):
    return subprocess.run([sys.executable, "-m", "wuqrit"] + [str(part) for part in arguments], cwd=cwd,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def written(tmp_path, text, rtl=("cmp4.v",)):
    """A design folder holding the case's RTL and the given design.toml."""
    folder = tmp_path / "own"
    folder.mkdir()
    for name in rtl:
        shutil.copyfile(CMP4, folder / name)
    (folder / "design.toml").write_text(text)
    return folder


GOOD = settings_text("cmp4", ["cmp4.v"], "", 0.3, 1, 5)


# Bundled designs as folders

@pytest.mark.parametrize("name", NAMES)
def test_bundled_folder_is_what_new_writes(name, tmp_path):
    # Write the folder again from the bundled RTL, from another working folder
    run = wuqrit(["new", tmp_path / name, "--rtl", BUNDLED / name / f"{name}.v", "--top", name] + SETTINGS[name],
                 tmp_path)
    assert run.returncode == 0, run.stderr
    for file in ("design.toml", "constraint.sdc", f"{name}.v"):
        assert (tmp_path / name / file).read_bytes() == (BUNDLED / name / file).read_bytes(), file
    assert sorted(path.name for path in tmp_path.iterdir()) == [name]


@pytest.mark.parametrize("name", NAMES)
def test_bundled_floorplan_comes_from_its_settings(name):
    record = design(name)
    assert record.bundled and record.name == name
    text = record.config.read_text()
    assert text == config_text(record, flow_home(), f"wuqrit route {name}")
    print(f"\n{name}: {[line for line in text.splitlines() if '_AREA' in line]}")


def test_a_copy_of_a_bundled_folder_is_a_design_of_its_own(tmp_path):
    shutil.copytree(BUNDLED / "b02", tmp_path / "b02")
    record = design(tmp_path / "b02")
    assert not record.bundled
    assert record.build == (tmp_path / "b02" / "build").resolve()
    assert record.reports == (tmp_path / "b02" / "report").resolve()


def test_only_the_bundled_b02_is_set_beside_the_document(tmp_path):
    # Report on a copy of b02, a design of its own that is also called b02
    from wuqrit.design.report import build
    shutil.copytree(BUNDLED / "b02", tmp_path / "b02")
    (tmp_path / "b02" / "report").mkdir()
    shutil.copyfile(HOME / "reports" / "b02" / "direct_searches.csv", tmp_path / "b02" / "report" / "direct_searches.csv")
    record = design(tmp_path / "b02")
    build(record, search=False)
    copy = (tmp_path / "b02" / "report" / "summary.md").read_text()
    bundled = (HOME / "reports" / "b02" / "summary.md").read_text()
    paragraph = "The reference document gives b02's change as over 11% at one year and over 17% at ten"
    assert paragraph in bundled and paragraph not in copy
    assert (tmp_path / "b02" / "report" / "nets.csv").read_text().splitlines()[1:] == \
        (HOME / "reports" / "b02" / "nets.csv").read_text().splitlines()[1:]


def test_a_bundled_name_beside_a_folder_of_that_name_is_refused(tmp_path, monkeypatch):
    shutil.copytree(BUNDLED / "b02", tmp_path / "b02")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(WuqritError, match=r"'b02' names both a bundled design and the folder .*write ./b02"):
        design("b02")
    assert not design("./b02").bundled


# Floorplan

def test_floorplan_by_hand():
    # 774.4928 um^2 at 0.16: sqrt(4840.58) = 69.57, so a core of 70 um
    assert floorplan(774.4928, 0.16, 1) == ((0, 0, 80, 80), (5, 5, 75, 75))
    # 2000 um^2 at 0.2 and aspect 2: width sqrt(5000) = 70.7, so 71, and height 142
    assert floorplan(2000, 0.2, 2) == ((0, 0, 81, 152), (5, 5, 76, 147))


@pytest.mark.parametrize("side, expected", [(MIN_CORE_UM - 0.5, MIN_CORE_UM), (MIN_CORE_UM + 0.5, MIN_CORE_UM + 1)])
def test_floorplan_just_either_side_of_the_least_core(side, expected):
    die, core = floorplan(side * side * 0.25, 0.25, 1)
    assert core == (MARGIN_UM, MARGIN_UM, MARGIN_UM + expected, MARGIN_UM + expected)
    assert die == (0, 0, expected + 2 * MARGIN_UM, expected + 2 * MARGIN_UM)


def test_floorplan_of_no_cells_is_refused():
    with pytest.raises(WuqritError, match="has no floorplan"):
        floorplan(0, 0.3, 1)


def test_alu_core_holds_its_cells_at_its_utilisation():
    from wuqrit.design import netlist
    areas = cell_areas(flow_home())
    area = sum(areas[instance.master] for instance in netlist.read(design("alu").mapped).instances.values())
    _, core = floorplan(area, 0.16, 1)
    width = core[2] - core[0]
    print(f"\nalu: {area:.4f} um^2 of cells in a core of {width} um")
    assert math.isclose(area, 774.4928, abs_tol=1e-3)
    assert (width - 1) ** 2 * 0.16 < area <= width ** 2 * 0.16


# Constraints

def test_constraints_with_a_clock_port(tmp_path):
    folder = written(tmp_path, settings_text("cmp4", ["cmp4.v"], "clk", 0.3, 1, 7.5))
    text = design(folder).constraints()
    assert "create_clock -name clk -period 5 [get_ports clk]" in text
    assert "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]" in text
    assert text.endswith("set_load 0.0075 [all_outputs]\n")


def test_constraints_are_written_again_only_where_they_differ(tmp_path):
    folder = written(tmp_path, GOOD)
    record = design(folder)
    record.write_constraints()
    stamp = record.sdc.stat().st_mtime_ns
    os.utime(record.sdc, ns=(stamp - 10**9, stamp - 10**9))
    record.write_constraints()
    assert record.sdc.stat().st_mtime_ns == stamp - 10**9
    (folder / "design.toml").write_text(GOOD.replace("output_load_ff = 5", "output_load_ff = 12"))
    design(folder).write_constraints()
    assert "set_load 0.012 [all_outputs]" in record.sdc.read_text()


# design.toml

def test_good_settings_are_read(tmp_path):
    settings = read_settings(written(tmp_path, GOOD) / "design.toml")
    assert settings["top"] == "cmp4" and settings["utilisation"] == 0.3 and settings["output_load_ff"] == 5


def test_missing_settings_are_refused(tmp_path):
    folder = tmp_path / "own"
    folder.mkdir()
    with pytest.raises(WuqritError, match=r"own/design\.toml is missing: a design folder holds a design\.toml"):
        design(folder)


def test_garbled_settings_are_refused_with_their_line(tmp_path):
    folder = written(tmp_path, GOOD.replace("aspect_ratio = 1", "aspect_ratio = = 1"))
    with pytest.raises(WuqritError, match=r"design\.toml, line 5: not TOML"):
        design(folder)


@pytest.mark.parametrize("change, message", [
    (("top = ", "tops = "), r"line 2: unknown setting 'tops'"),
    (('top = "cmp4"\n', ""), r"design\.toml: no top"),
    (("utilisation = 0.3", 'utilisation = "0.3"'), r"line 4: utilisation = '0.3' is not of the right kind"),
    (("utilisation = 0.3", "utilisation = true"), r"line 4: utilisation = True is not of the right kind"),
    (('top = "cmp4"', 'top = "cmp 4"'), r"line 2: top 'cmp 4' is not a Verilog module name"),
    (('rtl = ["cmp4.v"]', 'rtl = []'), r"line 3: rtl must list one Verilog file or more"),
    (('rtl = ["cmp4.v"]', 'rtl = ["other.v"]'), r"line 3: rtl file other\.v is missing"),
    (('rtl = ["cmp4.v"]', f'rtl = ["{CMP4}"]'), r"line 3: rtl file .* must be named relative to the design's folder"),
    (('rtl = ["cmp4.v"]', 'rtl = ["../own/cmp4.v"]'), r"line 3: rtl file .* must be named relative"),
    (("output_load_ff = 5", "output_load_ff = -1"), r"line 6: output_load_ff -1 lies outside 0 to 1000"),
    (("aspect_ratio = 1", "aspect_ratio = 5"), r"line 5: aspect_ratio 5 lies outside 0.25 to 4"),
    (("aspect_ratio = 1", "aspect_ratio = nan"), r"line 5: aspect_ratio nan lies outside"),
])
def test_wrong_settings_are_refused_with_their_line(tmp_path, change, message):
    folder = written(tmp_path, GOOD.replace(*change))
    with pytest.raises(WuqritError, match=message):
        design(folder)


@pytest.mark.parametrize("value, taken", [(0.01, True), (0.0099, False), (0.5, True), (0.5001, False)])
def test_utilisation_at_and_just_past_its_limits(tmp_path, value, taken):
    folder = written(tmp_path, GOOD.replace("utilisation = 0.3", f"utilisation = {value}"))
    if taken:
        assert design(folder).utilisation == value
    else:
        with pytest.raises(WuqritError, match=r"line 4: utilisation .* lies outside 0.01 to 0.5"):
            design(folder)


def test_unknown_design_is_refused_with_the_bundled_names(tmp_path):
    with pytest.raises(WuqritError, match=r"unknown design '.*/cmp9': no such folder, and the bundled designs are b02, alu"):
        design(tmp_path / "cmp9")


# wuqrit new

def test_new_writes_the_folder_whole(tmp_path):
    record = new(tmp_path / "deep" / "cmp4", [CMP4], "cmp4", output_load_ff=2.5)
    assert sorted(path.name for path in record.folder.iterdir()) == ["cmp4.v", "constraint.sdc", "design.toml"]
    assert "set_load 0.0025 [all_outputs]" in record.sdc.read_text()
    assert sorted(path.name for path in (tmp_path / "deep").iterdir()) == ["cmp4"]


@pytest.mark.parametrize("arguments, message", [
    (dict(top="cmp5"), r"no module cmp5 in .*cmp4\.v"),
    (dict(top="cmp-4"), r"--top cmp-4: not a Verilog module name"),
    (dict(rtl=[CMP4, CMP4]), r"two files are named cmp4\.v"),
    (dict(rtl=[CMP4.with_name("none.v")]), r"--rtl .*none\.v: no such file"),
    (dict(utilisation=0.6), r"--utilisation: utilisation 0.6 lies outside 0.01 to 0.5"),
    (dict(clock="clk 2"), r"--clock clk 2: not a port name"),
])
def test_new_refusals_write_nothing(tmp_path, arguments, message):
    given = {"rtl": [CMP4], "top": "cmp4", **arguments}
    with pytest.raises(WuqritError, match=message):
        new(tmp_path / "cmp4", given.pop("rtl"), given.pop("top"), **given)
    assert list(tmp_path.iterdir()) == []


def test_new_refuses_a_folder_that_holds_files(tmp_path):
    (tmp_path / "cmp4").mkdir()
    (tmp_path / "cmp4" / "notes.txt").write_text("kept\n")
    with pytest.raises(WuqritError, match="already exists and is not an empty folder; nothing is written"):
        new(tmp_path / "cmp4", [CMP4], "cmp4")
    assert sorted(path.name for path in (tmp_path / "cmp4").iterdir()) == ["notes.txt"]


def test_new_option_past_its_range_is_refused_at_the_command_line(tmp_path):
    run = wuqrit(["new", "cmp4", "--rtl", CMP4, "--top", "cmp4", "--utilisation", "0.51"], tmp_path)
    assert run.returncode != 0 and "a core utilisation lies from 0.01 to 0.5" in run.stderr
    assert list(tmp_path.iterdir()) == []


# Files of the design

def test_map_refuses_an_out_that_names_the_settings_or_the_rtl(tmp_path):
    record = new(tmp_path / "cmp4", [CMP4], "cmp4")
    for target in (record.settings, record.rtl[0]):
        before = target.read_bytes()
        with pytest.raises(WuqritError, match="is a file of design cmp4"):
            map_design(record, out=target, runs=tmp_path / "runs")
        assert target.read_bytes() == before


def test_design_names_resolve_to_the_checkout(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    record = design("b02")
    assert record.folder == (HOME / "designs" / "b02").resolve()
    assert record.reports == HOME / "reports" / "b02"
    assert designs.BUNDLED == HOME / "designs"
