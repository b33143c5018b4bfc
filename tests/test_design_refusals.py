# Refusals and the whole write of the per-net report

import argparse
import csv
import math
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal, getcontext
from pathlib import Path
from types import SimpleNamespace

import pytest

from wuqrit import WuqritError, tables
from wuqrit.design import cli, loads, nets, pgen, report, summary
from wuqrit.design.designs import design
from wuqrit.design.nets import FIELDS, REPORTS
from wuqrit.design.report import build

REPORT_FILES = ("nets.csv", "pgen.csv", "summary.md", "qcrit_aging.png", "direct_searches.csv")
# The first row of b02's direct searches: inv_1 into nor2_1 B, held high at tt, 0.202 fF, 36.6992 fC
FIRST_LINE = 3


def copied_design(tmp_path, name="b02"):
    """A bundled design's folder copied, with the copy's record."""
    shutil.copytree(f"designs/{name}", tmp_path / "designs" / name)
    return design(tmp_path / "designs" / name)


def copied_reports(tmp_path, name="b02"):
    """The committed report folder copied, with each file's bytes."""
    shutil.copytree(REPORTS / name, tmp_path / "reports" / name)
    return {file: (tmp_path / "reports" / name / file).read_bytes() for file in REPORT_FILES}


def committed_lines():
    return (REPORTS / "b02" / "direct_searches.csv").read_text().splitlines(keepends=True)


def direct_lines(tmp_path, change):
    """b02's direct searches, with change(lines) applied to the file's lines, in a file of its own."""
    path = tmp_path / "direct_searches.csv"
    path.write_text("".join(change(committed_lines())))
    return path


def with_values(line, qcrit, low=None, high=None):
    fields = line.rstrip("\n").split(",")
    index = list(tables.FIELDS).index("qcrit_fc")
    fields[index] = qcrit
    if low is not None:
        fields[index + 1], fields[index + 2] = low, high
    return ",".join(fields) + "\n"


# Routed netlist against the mapped one

def test_routed_master_changed_is_refused_naming_the_instance(tmp_path):
    record = copied_design(tmp_path)
    text = record.routed.read_text()
    instance = re.search(r"sky130_fd_sc_hd__nor2_1 (\S+) \(", text).group(1)
    changed = text.replace(f"sky130_fd_sc_hd__nor2_1 {instance} ", f"sky130_fd_sc_hd__nand2_1 {instance} ", 1)
    record.routed.write_text(changed)
    print(f"\nb02's {instance} routed as nand2_1")
    with pytest.raises(WuqritError, match=rf"b02_routed\.v: instance {instance} is sky130_fd_sc_hd__nand2_1, "
                                          rf"mapped as sky130_fd_sc_hd__nor2_1"):
        build(record, search=False, folder=tmp_path / "reports")
    assert not (tmp_path / "reports").exists()


def test_routed_netlist_without_its_mapped_one_is_refused(tmp_path):
    record = copied_design(tmp_path)
    record.mapped.unlink()
    with pytest.raises(WuqritError, match=r"can't read the netlist .*b02_mapped\.v"):
        build(record, search=False, folder=tmp_path / "reports")


def test_garbled_routed_netlist_is_refused_with_its_line(tmp_path):
    record = copied_design(tmp_path)
    text = record.routed.read_text()
    record.routed.write_text(text.replace(" sky130_fd_sc_hd__nor2_1 ", " sky130_fd_sc_hd__nor2_1 + ", 1))
    with pytest.raises(WuqritError, match=r"b02_routed\.v, line \d+: can't read"):
        build(record, search=False, folder=tmp_path / "reports")


# Kept direct searches

def test_committed_direct_searches_are_read():
    for name in ("b02", "alu"):
        found = nets.read_direct(REPORTS / name / "direct_searches.csv")
        print(f"\n{name}: {len(found)} direct searches")
        assert found


def test_direct_search_outside_its_bracket_is_refused_with_its_line(tmp_path):
    path = direct_lines(tmp_path, lambda lines: lines[:2] + [with_values(lines[2], "3.6992")] + lines[3:])
    with pytest.raises(WuqritError, match=rf"direct_searches\.csv: line {FIRST_LINE}: qcrit_fc 3\.6992 fC lies "
                                          rf"outside its own bracket, 36\.6953 to 36\.7031 fC"):
        nets.read_direct(path)


@pytest.mark.parametrize("qcrit, taken", [("36.6953", True), ("36.7031", True), ("36.6952", False),
                                          ("36.7032", False)])
def test_direct_search_at_and_just_past_its_bracket(tmp_path, qcrit, taken):
    path = direct_lines(tmp_path, lambda lines: lines[:2] + [with_values(lines[2], qcrit)] + lines[3:])
    if taken:
        assert float(qcrit) in nets.read_direct(path).values()
    else:
        with pytest.raises(WuqritError, match=f"line {FIRST_LINE}: qcrit_fc {qcrit} fC lies outside"):
            nets.read_direct(path)


def test_two_searches_of_one_point_that_disagree_are_refused_with_both_lines(tmp_path):
    # The later row's load is written with another digit, so the table's own key tells the two apart
    lines = committed_lines()
    later = with_values(lines[FIRST_LINE - 1], "36.7000").replace(",0.202,", ",0.2020,")
    path = direct_lines(tmp_path, lambda lines: lines + [later])
    last = len(lines) + 1
    with pytest.raises(WuqritError, match=rf"line {FIRST_LINE} and line {last} search one point \(inv_1 Y into "
                                          rf"nor2_1 B at tt, held high, 0\.202 fF\) and give 36\.6992 and 36\.7000 fC"):
        nets.read_direct(path)


def test_two_searches_of_one_point_that_agree_are_taken_as_one(tmp_path):
    path = direct_lines(tmp_path, lambda lines: lines + [lines[2].replace(",0.202,", ",0.2020,")])
    assert nets.read_direct(path) == nets.read_direct(REPORTS / "b02" / "direct_searches.csv")


def test_garbled_direct_search_is_refused_with_its_line(tmp_path):
    path = direct_lines(tmp_path, lambda lines: lines[:2] + [with_values(lines[2], "36.69x2")] + lines[3:])
    with pytest.raises(WuqritError, match=f"line {FIRST_LINE}: qcrit_fc is 36.69x2"):
        nets.read_direct(path)


def test_missing_direct_searches_are_none(tmp_path):
    assert nets.read_direct(tmp_path / "direct_searches.csv") == {}


# 1/sigma

@pytest.mark.parametrize("text, taken", [("0.1", True), ("1000", True), ("0.0999", False), ("1000.1", False),
                                         ("0", False), ("1e300", False), ("inf", False), ("nan", False),
                                         ("ten", False)])
def test_inverse_sigma_option_range(text, taken):
    if taken:
        assert cli._inverse_sigma(text) == float(text)
    else:
        with pytest.raises(argparse.ArgumentTypeError):
            cli._inverse_sigma(text)


def test_inverse_sigma_past_the_range_is_refused_at_the_option(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["nets", "b02", "--no-search", "--inverse-sigma", "0.001"])
    assert stop.value.code == 2
    assert "argument --inverse-sigma: 1/sigma of 0.001 fC lies outside 0.1 to 1000 fC" in capsys.readouterr().err


def test_inverse_sigma_past_the_range_is_refused_by_build(tmp_path):
    with pytest.raises(WuqritError, match="1/sigma of 1e\\+300 fC lies outside 0.1 to 1000 fC"):
        build(design("b02"), inverse_sigma_fc=1e300, search=False, folder=tmp_path)
    assert not any(tmp_path.iterdir())


def committed_terms(name):
    """Every node of a committed report with a value at each age, as pgen terms, and A_TOT."""
    rows = report_rows(name)
    found = {}
    for row in rows:
        if row["kind"] == "input":
            continue
        term = found.setdefault(row["node"], pgen.Term(row["node"], {}, {}))
        term.areas[row["polarity"]] = float(row["area_um2"])
        for age in loads.AGES:
            term.qcrit[row["polarity"], age] = float(row[f"qcrit_{age}_fc"]) if row[f"qcrit_{age}_fc"] else None
    title = (REPORTS / name / "pgen.csv").read_text().splitlines()[0]
    kept, _ = pgen.split(list(found.values()))
    return kept, float(re.search(r"A_TOT ([0-9.]+) um\^2", title).group(1))


def report_rows(name):
    with open(REPORTS / name / "nets.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def exact_sum(terms, age, inverse_sigma, area_total):
    # Decimal's exponent reaches far past a double's, so the plain sum neither overflows nor underflows
    return sum(Decimal(term.areas[polarity]) / Decimal(area_total)
               * (-Decimal(term.qcrit[polarity, age]) / Decimal(inverse_sigma)).exp()
               for term in terms for polarity in ("high", "low")) / 2


@pytest.mark.parametrize("end", [0, 1])
def test_generation_probability_at_each_end_of_the_range(end):
    inverse_sigma = pgen.INVERSE_SIGMA_FC[end]
    getcontext().prec = 40
    kept, area_total = committed_terms("alu")
    found = report.pgen_rows(kept, area_total, (inverse_sigma,))
    total = found[0]
    fresh = exact_sum(kept, "tt", inverse_sigma, area_total)
    aged = exact_sum(kept, "tt_10y", inverse_sigma, area_total)
    change = 100 * (aged / fresh - 1)
    print(f"\nalu at 1/sigma = {inverse_sigma:g} fC: log10 {total['log10_npgen_tt']} and {total['change_tt_10y_pct']}%"
          f" against {float(fresh.log10()):.4f} and {float(change):.4g}% by exact sums")
    assert float(total["log10_npgen_tt"]) == pytest.approx(float(fresh.log10()), abs=1e-4)
    assert float(total["change_tt_10y_pct"]) == pytest.approx(float(change), rel=1e-9, abs=1e-4)
    assert all(math.isfinite(float(row[name])) for row in found for name in report.PGEN_FIELDS[3:])


@pytest.mark.parametrize("margin, taken", [(-0.01, True), (0.01, False)])
def test_change_just_inside_and_past_a_double(margin, taken):
    # One polarity's term, whose loss at the lowest 1/sigma grows the sum by e^(LARGEST_GROWTH + margin)
    low = pgen.INVERSE_SIGMA_FC[0]
    loss = low * (pgen.LARGEST_GROWTH + margin)
    qcrit = {("high", age): 100.0 for age in loads.AGES}
    qcrit["high", "tt_10y"] = 100.0 - loss
    term = pgen.Term("node", {"high": 1.0, "low": 0.0}, qcrit)
    if taken:
        assert math.isfinite(100 * pgen.change([term], "tt_10y", low, 1.0))
    else:
        with pytest.raises(WuqritError, match="more than a change in % that a double holds"):
            pgen.change([term], "tt_10y", low, 1.0)


# Whole write

def failing_picture(rows, handle, name):
    raise RuntimeError("picture writer failed")


def searched_line(name="alu"):
    """The line of the first kept search that the design's report still takes: alu's sel_n held high at tt."""
    lines = (REPORTS / name / "direct_searches.csv").read_text().splitlines()
    return next(number for number, line in enumerate(lines, start=1)
                if ",sky130_fd_sc_hd__inv_8,Y,sky130_fd_sc_hd__mux2i_2,S," in line and ",tt,high,grid," in line)


def test_failed_picture_leaves_every_old_file(tmp_path, monkeypatch):
    # One searched row is missing, so the run searches it again before the picture fails
    old = copied_reports(tmp_path, "alu")
    folder = tmp_path / "reports"
    direct = folder / "alu" / "direct_searches.csv"
    line = searched_line()
    lines = direct.read_text().splitlines(keepends=True)
    direct.write_text("".join(lines[:line - 1] + lines[line:]))
    old["direct_searches.csv"] = direct.read_bytes()
    searched = []

    def search(record, wanted, jobs=None, runs=None):
        searched.append(set(wanted))
        return tables.read(REPORTS / "alu" / "direct_searches.csv")[line - 3:line - 2]

    monkeypatch.setattr(report, "search_direct", search)
    monkeypatch.setattr(summary, "picture", failing_picture)
    with pytest.raises(RuntimeError, match="picture writer failed"):
        build(design("alu"), folder=folder, direct=direct)
    assert searched, "the run searched nothing"
    for file, content in old.items():
        print(f"\n{file}: {len(content)} bytes kept")
        assert (folder / "alu" / file).read_bytes() == content, file
    assert sorted(path.name for path in (folder / "alu").iterdir()) == sorted(REPORT_FILES)

    # The same run without the failure writes every file, the searched row merged in
    monkeypatch.undo()
    monkeypatch.setattr(report, "search_direct", search)
    build(design("alu"), folder=folder, direct=direct)
    for file in REPORT_FILES:
        assert (folder / "alu" / file).read_bytes() == (REPORTS / "alu" / file).read_bytes(), file


def test_failed_search_leaves_every_old_file(tmp_path, monkeypatch):
    old = copied_reports(tmp_path, "alu")
    folder = tmp_path / "reports"
    direct = folder / "alu" / "direct_searches.csv"
    line = searched_line()
    lines = direct.read_text().splitlines(keepends=True)
    direct.write_text("".join(lines[:line - 1] + lines[line:]))
    old["direct_searches.csv"] = direct.read_bytes()
    monkeypatch.setattr(report, "search_direct", lambda *arguments, **options: [])
    with pytest.raises(WuqritError, match="1 direct searches gave no row in"):
        build(design("alu"), folder=folder, direct=direct)
    for file, content in old.items():
        assert (folder / "alu" / file).read_bytes() == content, file


# Two runs at once

def test_each_measure_takes_its_own_run_folder(monkeypatch):
    raws = []
    lock = threading.Lock()

    def run_sta(record, script, view, runs, env=None):
        with lock:
            raws.append(Path(env["WUQRIT_OUT"]))

    monkeypatch.setattr(loads, "run_sta", run_sta)
    monkeypatch.setattr(loads, "read_raw", lambda path: [])
    record = design("b02")
    loads.measure(record)
    loads.measure(record)
    print(f"\nraw files {raws[0]} and {raws[1]}")
    assert raws[0].parent != raws[1].parent
    assert all(raw.parent.parent == record.build / "loads" for raw in raws)


def test_concurrent_measures_agree():
    record = design("b02")
    with ThreadPoolExecutor(4) as pool:
        found = list(pool.map(lambda _: loads.measure(record), range(4)))
    print(f"\n4 measures at once, {len(found[0])} rows each")
    assert all(rows == found[0] for rows in found)


def test_lock_stays_out_of_the_report_folder(tmp_path):
    build(design("b02"), search=False, folder=tmp_path)
    assert sorted(path.name for path in (tmp_path / "b02").iterdir()) == sorted(REPORT_FILES[:4])
    assert not list((REPORTS / "b02").glob("*.lock"))
    assert (design("b02").build / "report.lock").exists()


# Counting the sources

def small_rows():
    sources = [("a", "net", "model"), ("b", "net", "direct"), ("c", "net", "tt direct; tt_1y direct; tt_10y model"),
               ("d", "internal", "table"), ("e", "internal", "tt table; tt_1y left out; tt_10y left out"),
               ("f", "input", "none")]
    rows = []
    for rank, (node, kind, source) in enumerate(sources, start=1):
        row = {name: "" for name in FIELDS}
        row.update({"rank": rank, "node": node, "kind": kind, "polarity": "high", "source": source})
        rows.append(row)
    return rows


def test_mixed_row_is_counted_once():
    counts = summary.source_counts(small_rows())
    assert counts == {"model": 1, "direct": 1, "table": 1, "left out": 0, "mixed": 2}
    body = summary.text(SimpleNamespace(name="small", bundled=False), small_rows(), [], [], [], 1.0, "wuqrit nets small")
    print("\n" + body.splitlines()[4])
    assert ("Each of the 5 node and polarity rows is counted once: 1 with every age from the model, 1 with every "
            "age from a direct search") in body
    assert "and 2 with ages from different sources (mixed, the row's source naming each age's)" in body
    assert "An aged table is left out in 1 of them." in body


def test_committed_summary_counts_each_row_once():
    rows = report_rows("b02")
    counts = summary.source_counts(rows)
    assert sum(counts.values()) == sum(1 for row in rows if row["kind"] != "input") == 42
    assert counts["model"] == 42


def test_unknown_source_is_refused():
    rows = small_rows()
    rows[0]["source"] = "guess"
    with pytest.raises(WuqritError, match="node a held high: source 'guess' is none of"):
        summary.source_counts(rows)
