# Searches kept by content and shared by a bench's corners and the runs of signoff's faults

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wuqrit import WuqritError, bench, cells, reuse
from wuqrit.spice import Conditions

AGED = Path("tests/cases/aged_header.spice").read_text()
# The fresh corner's header as signoff writes it: its own comment and no aging parameter
FRESH = "* tt header in the form that signoff writes for a bench\n.temp 25\n.param vdd=1.8\n"


def _job(netlist=None):
    driver = cells.load("nor3_1", "plain") if netlist is None else cells.read("sky130_fd_sc_hd__nor3_1", netlist, "signoff")
    return bench.job(driver, driver.output, cells.load("inv_1", "plain"), "A", (1, 7, 35, 75))


def test_aged_header_with_aging_set_to_zero_reads_as_the_fresh_one():
    zeroed = bench.fresh_header(AGED)
    assert bench.simulated_text(zeroed) == bench.simulated_text(FRESH) == ".temp 25\n.param vdd=1.8"
    assert bench.simulated_text(AGED) != bench.simulated_text(FRESH)
    job = _job()
    assert bench.search_key(job, Conditions("tt", FRESH, 1.8)) == \
        bench.search_key(job, Conditions("tt_10y with aging set to zero", zeroed, 1.8))


@pytest.mark.parametrize("change", ["aged header", "other temperature", "other supply", "other loads",
                                    "changed netlist"])
def test_a_changed_netlist_or_header_misses(tmp_path, change):
    job, header, vdd = _job(), FRESH, 1.8
    if change == "aged header":
        header = AGED
    elif change == "other temperature":
        header = FRESH.replace(".temp 25", ".temp 26")
    elif change == "other supply":
        vdd = 1.95
    elif change == "other loads":
        job = bench.job(job.driver, job.node, job.fanout, job.pin, (1, 7, 35, 76))
    else:
        # One pull-up twice as long, as the project's pull-up fault makes it
        text = Path(job.driver.netlist).read_text()
        changed = tmp_path / "nor3_1.spice"
        changed.write_text(text.replace("pfet_01v8_hvt w=1e+06u l=150000u", "pfet_01v8_hvt w=1e+06u l=300000u", 1))
        assert changed.read_text() != text
        job = _job(changed)
    assert bench.search_key(job, Conditions("case", header, vdd)) != bench.search_key(_job(), Conditions("tt", FRESH, 1.8))


def test_kept_result_runs_once_and_reads_back_exactly(tmp_path):
    calls = []
    found = {("nor3_1", "Y", "inv_1.A", "high", 1.0): bench.Direct(17.123456789012345, 0.8765432101234567, "-")}

    def compute():
        calls.append(1)
        return found

    encode = lambda value: [[list(key), item.qcrit_fc, item.threshold_v, item.side] for key, item in value.items()]
    decode = lambda items: {tuple(key): bench.Direct(*rest) for key, *rest in items}
    first = reuse.fetch(tmp_path, "a", compute, encode, decode)
    second = reuse.fetch(tmp_path, "a", compute, encode, decode)
    assert first == second == found and len(calls) == 1
    reuse.fetch(tmp_path, "b", compute, encode, decode)
    assert len(calls) == 2


def test_garbled_kept_result_is_refused(tmp_path):
    (tmp_path / "a.json").write_text("[[1, 2")
    with pytest.raises(WuqritError, match="a.json: a kept result that can't be read"):
        reuse.fetch(tmp_path, "a", lambda: 1)


def test_key_follows_the_package_sources():
    assert reuse.key("x") == reuse.key("x") and reuse.key("x") != reuse.key("y")
    assert len(reuse.source_digest()) == 64


def _bench_digest(package):
    # The digest that a bench's process computes, with the package at package
    script = "from wuqrit import cli, reuse; cli.parser(); print(reuse.source_digest())"
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": str(package)}, cwd=package)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def test_bench_closure_holds_the_search_and_not_the_fit():
    # The command line imports the fit to list its forms, so the closure is read from the sources
    found = reuse.closure("wuqrit.bench")
    assert {"wuqrit.strike", "wuqrit.tables", "wuqrit.threshold", "wuqrit.spice", "wuqrit.aging"} <= set(found)
    assert "wuqrit.fit" not in found and "wuqrit.cli" not in found


def test_digest_follows_the_modules_a_bench_imports(tmp_path):
    # A change to the search changes the key, and a change to the fit, which a bench never imports, keeps it
    copy = tmp_path / "package"
    shutil.copytree(Path("wuqrit"), copy / "wuqrit", ignore=shutil.ignore_patterns("__pycache__"))
    first = _bench_digest(copy)
    assert _bench_digest(copy) == first
    fit = copy / "wuqrit" / "fit.py"
    fit.write_text(fit.read_text() + "\n# changed\n")
    assert _bench_digest(copy) == first
    strike = copy / "wuqrit" / "strike.py"
    strike.write_text(strike.read_text() + "\n# changed\n")
    second = _bench_digest(copy)
    assert second != first
    deck = copy / "wuqrit" / "decks" / "strike.sp"
    deck.write_text(deck.read_text() + "\n* changed\n")
    assert _bench_digest(copy) not in (first, second)


def test_kept_folder_is_shared_only_by_an_absolute_path(tmp_path):
    context = bench.Signoff("tt", "netlist", None, None, tmp_path / "spec" / "qcrit_nor3_1" / "tt")
    assert bench.kept_folder(context, {}) == tmp_path / "spec" / "qcrit_nor3_1" / bench.KEPT
    assert bench.kept_folder(context, {bench.KEPT_VARIABLE: str(tmp_path / "kept")}) == tmp_path / "kept"
    with pytest.raises(WuqritError, match="must be an absolute path"):
        bench.kept_folder(context, {bench.KEPT_VARIABLE: "build/kept"})
