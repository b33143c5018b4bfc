# A design of your own, from wuqrit new to its report, run from outside the checkout

import csv
import shutil
import subprocess
import sys
import time

import pytest

from wuqrit.design import netlist
from wuqrit.design.flow import compare
from wuqrit.paths import HOME

from test_design_mapping import equivalence

CASE = HOME / "tests" / "cases" / "cmp4"
STEPS = ("map", "route", "loads", "sdf", "nets")
REPORT = ("nets.csv", "pgen.csv", "summary.md", "qcrit_aging.png")


def wuqrit(arguments, cwd):
    """Run the command line as a user would, from a working folder of their own."""
    return subprocess.run([sys.executable, "-m", "wuqrit"] + [str(part) for part in arguments], cwd=cwd,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def own(tmp_path_factory):
    # Write the folder from the case's RTL
    work = tmp_path_factory.mktemp("work")
    run = wuqrit(["new", "cmp4", "--rtl", CASE / "cmp4.v", "--top", "cmp4"], work)
    assert run.returncode == 0, run.stderr
    folder = work / "cmp4"

    # Run every step, timed
    times = {}
    for step in STEPS:
        started = time.monotonic()
        # Every point lies in the model's range, so nets needs no direct search
        run = wuqrit([step, "cmp4"] + (["--no-search"] if step == "nets" else []), work)
        times[step] = time.monotonic() - started
        print(f"\ncmp4: wuqrit {step} took {times[step]:.1f} s", flush=True)
        assert run.returncode == 0, f"wuqrit {step} cmp4:\n{run.stderr[-3000:]}"
    return work, folder, times


def test_every_step_writes_only_into_the_design_folder(own):
    work, folder, times = own
    print(f"\nsteps: {', '.join(f'{step} {seconds:.1f} s' for step, seconds in times.items())}")
    assert sorted(path.name for path in work.iterdir()) == ["cmp4"]
    for name in ("cmp4_mapped.v", "cmp4_routed.v", "cmp4_routed.spef", "config.mk", "constraint.sdc"):
        assert (folder / name).is_file(), name
    for name in REPORT:
        assert (folder / "report" / name).is_file(), name
    assert sorted(path.name for path in (folder / "build").glob("cmp4_extracted_*.sdf")) == [
        "cmp4_extracted_tt.sdf", "cmp4_extracted_tt_10y.sdf", "cmp4_extracted_tt_1y.sdf"]
    assert not (HOME / "build" / "designs" / "cmp4").exists()
    assert not (HOME / "reports" / "cmp4").exists()


def test_mapped_netlist_equals_the_rtl(own):
    _, folder, _ = own
    code, text = equivalence([folder / "cmp4.v"], folder / "cmp4_mapped.v", "cmp4")
    assert code == 0, text[-2000:]
    mapped = netlist.read(folder / "cmp4_mapped.v")
    print(f"\ncmp4: {len(mapped.instances)} cells")
    assert 20 <= len(mapped.instances) <= 40


def test_routed_netlist_is_the_mapped_one(own):
    _, folder, _ = own
    compare(netlist.read(folder / "cmp4_mapped.v"), netlist.read(folder / "cmp4_routed.v"))


def test_report_covers_every_driven_net(own):
    _, folder, _ = own
    mapped = netlist.read(folder / "cmp4_mapped.v")
    outputs = {instance.pins[pin] for instance in mapped.instances.values() for pin in ("Y", "X")
               if pin in instance.pins}
    with open(folder / "report" / "nets.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    nets = {row["node"] for row in rows if row["kind"] == "net"}
    assert nets == outputs
    assert all(row["qcrit_tt_fc"] for row in rows if row["kind"] == "net")
    assert not [row["node"] for row in rows if "direct" in row["source"]]
    summary = (folder / "report" / "summary.md").read_text()
    assert "wuqrit nets cmp4" in summary
    assert "The reference document gives b02's change" not in summary


def test_a_second_working_folder_gives_the_same_files(own, tmp_path):
    # Map and measure again from elsewhere, naming the folder by its full path
    _, folder, _ = own
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    for step, out in (("map", tmp_path / "mapped.v"), ("loads", tmp_path / "loads.csv")):
        run = wuqrit([step, folder, "--out", out], elsewhere)
        assert run.returncode == 0, run.stderr
    assert (tmp_path / "mapped.v").read_bytes() == (folder / "cmp4_mapped.v").read_bytes()
    assert (tmp_path / "loads.csv").read_text().splitlines()[1:] == \
        (folder / "build" / "loads.csv").read_text().splitlines()[1:]
    assert sorted(path.name for path in elsewhere.iterdir()) == []


def test_routed_netlist_from_your_own_flow(own, tmp_path):
    # Take the routed files as another flow's, from a folder outside the design
    _, folder, _ = own
    flow = tmp_path / "flow"
    flow.mkdir()
    for name in ("cmp4_routed.v", "cmp4_routed.spef"):
        shutil.copyfile(folder / name, flow / name)
    copy = tmp_path / "cmp4"
    shutil.copytree(folder, copy, ignore=shutil.ignore_patterns("build", "cmp4_routed.*", "cmp4_mapped.v"))
    run = wuqrit(["nets", "cmp4", "--netlist", flow / "cmp4_routed.v", "--spef", flow / "cmp4_routed.spef",
                  "--no-search"], tmp_path)
    assert run.returncode == 0, run.stderr
    assert (copy / "report" / "nets.csv").read_text().splitlines()[2:] == \
        (folder / "report" / "nets.csv").read_text().splitlines()[2:]
    assert f"--netlist {flow / 'cmp4_routed.v'}" in (copy / "report" / "nets.csv").read_text().splitlines()[0]


def test_foreign_masters_of_your_own_flow_are_listed_with_counts(own, tmp_path):
    _, folder, _ = own
    text = (folder / "cmp4_routed.v").read_text()
    changed = text.replace("sky130_fd_sc_hd__inv_1 ", "sky130_fd_sc_hd__clkinv_1 ", 2)
    changed = changed.replace("sky130_fd_sc_hd__nand2_1 ", "sky130_fd_sc_hd__nand2_2 ", 1)
    routed = tmp_path / "routed.v"
    routed.write_text(changed)
    run = wuqrit(["nets", folder, "--netlist", routed, "--spef", folder / "cmp4_routed.spef", "--no-search"],
                 tmp_path)
    print(run.stderr)
    assert run.returncode != 0
    assert ("cells outside the library: sky130_fd_sc_hd__clkinv_1 (2), sky130_fd_sc_hd__nand2_2 (1)"
            in run.stderr)


def test_a_netlist_needs_its_spef(own, tmp_path):
    _, folder, _ = own
    run = wuqrit(["nets", folder, "--netlist", folder / "cmp4_routed.v"], tmp_path)
    assert run.returncode != 0 and "--netlist and --spef come together" in run.stderr
    run = wuqrit(["nets", folder, "--netlist", folder / "cmp4_routed.v", "--spef", tmp_path / "none.spef"],
                 tmp_path)
    assert run.returncode != 0 and "none.spef: no such file" in run.stderr

