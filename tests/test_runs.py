# Run folders, refusals before any run, and an interrupt that stops the pool

import dataclasses
import multiprocessing
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from wuqrit import WuqritError, cells, files, pool, tables

TABLE = Path("models/plain/qcrit_tables.csv")


def _no_run(*arguments, **options):
    raise AssertionError("a run started")


@pytest.mark.parametrize("change, message", [
    ({"loads_ff": [-5]}, "--loads: -5 fF is negative"),
    ({"loads_ff": [float("nan")]}, "--loads: nan is not a finite"),
    ({"corner_names": ["tt", "ss"]}, "unknown corner 'ss'"),
    ({"pin": "B"}, "inv_1 has no input pin B"),
    ({"polarities": ["high", "middle"]}, "unknown polarity 'middle'"),
])
def test_bad_input_refused_before_any_run(monkeypatch, tmp_path, change, message):
    monkeypatch.setattr(tables, "run_all", _no_run)
    into = tmp_path / "table.csv"
    into.write_bytes(TABLE.read_bytes())
    options = dict(drivers=["inv_8"], corner_names=["tt"], view="plain", into=into, runs=tmp_path / "runs")
    with pytest.raises(WuqritError, match=message):
        tables.build(**(options | change))
    assert into.read_bytes() == TABLE.read_bytes()


def test_garbled_table_refused_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setattr(tables, "run_all", _no_run)
    into = tmp_path / "table.csv"
    into.write_text(TABLE.read_text().replace("qcrit_fc", "qcrit"))
    with pytest.raises(WuqritError, match="table.csv: the columns"):
        tables.build(["inv_8"], ["tt"], "plain", into=into, runs=tmp_path / "runs")


def _folder(runs, queue):
    queue.put(str(files.run_folder(runs)))


def test_each_invocation_has_its_own_run_folders(monkeypatch, tmp_path):
    # Two processes at once
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    processes = [context.Process(target=_folder, args=(tmp_path, queue)) for _ in range(2)]
    for process in processes:
        process.start()
    folders = {queue.get(timeout=30) for _ in processes}
    for process in processes:
        process.join()
    assert len(folders) == 2

    # Every job of one invocation lies in that invocation's folder
    seen = []
    monkeypatch.setattr(tables, "run_all", lambda function, work, jobs: seen.append(work) or [[] for _ in work])
    for _ in range(2):
        tables.build(["inv_8", "nor3_1"], ["tt", "tt_10y"], "plain", runs=tmp_path)
    first, second = ({Path(job.folder).relative_to(tmp_path).parts[0] for job in work} for work in seen)
    print(f"run folders {first} and {second}")
    assert len(first) == 1 and len(second) == 1 and first != second
    assert len({job.folder for job in seen[0]}) == 4


def _simulators_in(folder):
    """Process ids of the ngspice runs whose working folder lies in the given folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and \
                    Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def test_interrupt_stops_the_pool_and_writes_nothing(tmp_path):
    into = tmp_path / "table.csv"
    into.write_bytes(TABLE.read_bytes())
    runs = tmp_path / "runs"
    command = [sys.executable, "-m", "wuqrit", "tables", "--view", "plain", "--drivers", "inv_1", "inv_2", "inv_4",
               "--corners", "tt", "--into", str(into), "--runs", str(runs), "--jobs", "2"]
    # Give the command SIGINT at its default, as a terminal's foreground job has it: a job started in the
    # background of a shell script inherits SIGINT ignored, and Python then raises no KeyboardInterrupt
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        # Wait for the workers' first simulations
        deadline = time.monotonic() + 60
        while len(_simulators_in(runs.resolve())) < 2:
            assert process.poll() is None, process.communicate()[1]
            assert time.monotonic() < deadline, "no ngspice run started within 60 s"
            time.sleep(0.1)

        # Interrupt the command alone, not its process group
        started = time.monotonic()
        process.send_signal(signal.SIGINT)
        out, err = process.communicate(timeout=30)
        stopped = time.monotonic() - started
    finally:
        process.kill()
    time.sleep(0.5)
    print(err)
    print(f"stopped in {stopped:.2f} s")
    assert process.returncode == 130
    assert "interrupted" in err and out == ""
    assert stopped < 5
    assert _simulators_in(runs.resolve()) == []
    assert into.read_bytes() == TABLE.read_bytes()

    # No run writes after the command has ended
    logs = {path: path.stat().st_mtime_ns for path in runs.rglob("*") if path.is_file()}
    time.sleep(2)
    assert {path: path.stat().st_mtime_ns for path in runs.rglob("*") if path.is_file()} == logs


def test_library_runs_every_part_in_one_pool(monkeypatch, tmp_path):
    # Read the plain netlists in both views, so that no extraction runs
    plain = cells.load
    monkeypatch.setattr(cells, "load", lambda name, view: dataclasses.replace(plain(name, "plain"), view=view))
    seen = []
    monkeypatch.setattr(tables, "run_all", lambda function, work, jobs: seen.append(work) or [[] for _ in work])
    tables.library(["tt", "tt_1y", "tt_10y"], folder=tmp_path, runs=tmp_path / "runs")
    work, = seen
    parts = {(job.driver.view, job.fanout.short, job.pin) for job in work}
    print(f"{len(work)} tables in one pool, first {work[0].driver.short} into {work[0].fanout.short}")
    # Twelve outputs and three internal nodes into inv_1 A, and the fit's four outputs into three more pins
    assert len(work) == (12 + 3) * 3 * 2 + 4 * 3 * 3 * 2
    assert parts == {(view, fanout, pin) for view in ("plain", "extracted")
                     for fanout, pin in (("inv_1", "A"), ("nor3_1", "A"), ("nand4_2", "A"), ("nor3_1", "C"))}
    internal = sorted({(job.driver.short, job.node, job.fanout.short, job.loads_ff) for job in work
                       if job.node != job.driver.output})
    assert internal == [(name, node, "inv_1", tables.INTERNAL_LOADS_FF)
                        for name, node in (("buf_4", "int_A"), ("mux2i_2", "int_S"), ("xnor2_1", "int_A_B"))]
    assert work[0].driver.short == "nand4_2" and work[0].fanout.short == "nand4_2"
    assert all(len(job.driver.inputs) == 1 for job in work[-6:])
    for view in ("plain", "extracted"):
        assert tables.read(tmp_path / view / "qcrit_tables.csv") == []


def test_pool_has_one_worker_per_core_it_may_use():
    allowed = sorted(os.sched_getaffinity(0))
    print(f"cores allowed: {allowed}")
    assert pool.workers(100) == len(allowed)
    assert pool.workers(3, jobs=2) == 2 and pool.workers(1) == 1
    command = [sys.executable, "-c", "from wuqrit import pool; print(pool.workers(100))"]
    pinned = subprocess.run(["taskset", "-c", str(allowed[0]), *command], capture_output=True, text=True, check=True)
    assert pinned.stdout.strip() == "1"
