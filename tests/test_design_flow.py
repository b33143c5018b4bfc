# The bundled designs placed and routed with every mapped instance kept

import copy
import re
from pathlib import Path

import pytest

from wuqrit import WuqritError
from wuqrit.design import netlist
from wuqrit.design.designs import NAMES, design
from wuqrit.design.flow import FILLS, PHYSICAL, TAP, check_power, compare, config_text, flow_home, platform_cells
from wuqrit.kit import CELLS


@pytest.mark.parametrize("name", NAMES)
def test_routed_netlist_is_the_mapped_one(name):
    record = design(name)
    mapped = netlist.read(record.mapped)
    routed = netlist.read(record.routed)
    added = compare(mapped, routed, str(record.routed))
    print(f"\n{name}: {len(routed.instances)} routed instances, {len(mapped.instances)} mapped, {added} tap and fill")
    assert {instance.master for instance in routed.instances.values()} <= set(CELLS) | set(PHYSICAL)


@pytest.fixture(scope="module")
def b02():
    record = design("b02")
    return netlist.read(record.mapped), netlist.read(record.routed)


def test_compare_allows_taps_and_fills(b02):
    mapped, routed = b02
    routed = copy.deepcopy(routed)
    routed.instances["TAP_1"] = netlist.Instance("TAP_1", TAP, {})
    routed.instances["FILLER_1"] = netlist.Instance("FILLER_1", FILLS[0], {})
    assert compare(mapped, routed) == 2


@pytest.mark.parametrize("change, message", [
    ("extra", "instances not in the mapped netlist: clkbuf"),
    ("lost", "mapped instances lost in the flow"),
    ("master", "is sky130_fd_sc_hd__inv_2, mapped as sky130_fd_sc_hd__inv_1"),
    ("connection", "is connected"),
    ("port", "its ports differ"),
])
def test_compare_refuses_a_changed_netlist(b02, change, message):
    mapped, routed = b02
    routed = copy.deepcopy(routed)
    first = next(name for name, instance in routed.instances.items() if instance.master.endswith("inv_1"))
    if change == "extra":
        routed.instances["clkbuf"] = netlist.Instance("clkbuf", "sky130_fd_sc_hd__clkdlybuf4s50_1", {})
    elif change == "lost":
        del routed.instances[first]
    elif change == "master":
        routed.instances[first].master = "sky130_fd_sc_hd__inv_2"
    elif change == "connection":
        routed.instances[first].pins["A"] = "net_elsewhere"
    else:
        routed.ports["spare"] = "input"
    with pytest.raises(WuqritError, match=message):
        compare(mapped, routed)


@pytest.mark.parametrize("name", NAMES)
def test_committed_configuration_is_what_route_writes(name):
    record = design(name)
    assert record.config.read_text() == config_text(record, flow_home(), f"wuqrit route {name}")


def test_configuration_keeps_every_other_cell_out_of_use():
    text = design("alu").config.read_text()
    dont_use = set(re.search(r"DONT_USE_CELLS = \\\n((?:    \S+(?: \\)?\n)+)", text).group(1).replace("\\", "").split())
    cells = set(platform_cells(flow_home()))
    assert dont_use == cells - set(CELLS) - set(PHYSICAL)
    for setting in ("DONT_BUFFER_PORTS = 1", "SKIP_REPAIR_TIE_FANOUT = 1", "SKIP_ANTENNA_REPAIR = 1",
                    "SKIP_INCREMENTAL_REPAIR = 1", "SKIP_CTS_REPAIR_TIMING = 1", "RECOVER_POWER = 0",
                    "SKIP_ANTENNA_REPAIR_POST_DRT = 1", "GPL_TIMING_DRIVEN = 0"):
        assert f"export {setting}\n" in text


def test_power_is_connected_before_instances_are_kept():
    # dont_touch before global_connect leaves every power pin unconnected (ODB-0383)
    text = Path("wuqrit/design/tcl/pre_floorplan.tcl").read_text()
    assert text.index("\nglobal_connect") < text.index("\nset_dont_touch [get_cells *]")


def test_power_check_refuses_unconnected_pins_and_missing_logs(tmp_path):
    with pytest.raises(WuqritError, match="left no logs"):
        check_power(tmp_path, "case")
    (tmp_path / "2_1_floorplan.log").write_text("[INFO ODB-0227] LEF file\n")
    check_power(tmp_path, "case")
    (tmp_path / "2_4_floorplan_pdn.log").write_text("[WARNING ODB-0383] Inst _17_ has no VPWR connection\n")
    with pytest.raises(WuqritError, match=r"ODB-0383\) in 2_4_floorplan_pdn.log"):
        check_power(tmp_path, "case")


@pytest.mark.parametrize("name", NAMES)
def test_spef_holds_every_net_of_the_routed_netlist(name):
    record = design(name)
    text = record.spef.read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS")[0], re.MULTILINE))
    spef_nets = {names[index].replace("\\", "") for index in re.findall(r"^\*D_NET \*(\d+) ", text, re.MULTILINE)}
    routed = netlist.read(record.routed)
    nets = {net for instance in routed.instances.values() for net in instance.pins.values()}
    assert nets <= spef_nets
    assert text.startswith(f"// Parasitics of {name} from OpenRCX")


def test_tools_run_without_the_calling_makes_job_server(tmp_path, monkeypatch):
    # The flow scripts' make ran its steps out of order under `make -j2 designs`
    from wuqrit.design import tools
    monkeypatch.setenv("MAKEFLAGS", "-j2 --jobserver-auth=fifo:/tmp/none")
    monkeypatch.setenv("MAKELEVEL", "1")
    text = tools.run(["env"], tmp_path / "env.log")
    assert "MAKEFLAGS=" not in text and "MAKELEVEL=" not in text
    assert "TMPDIR=/tmp" in text
