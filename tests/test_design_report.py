# The committed per-net reports, written again from the committed files

import csv
import math
import re

import pytest

from wuqrit.design.designs import NAMES, design
from wuqrit.design.nets import REPORTS
from wuqrit.design.report import build

FILES = ("nets.csv", "pgen.csv", "summary.md")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reports")
    for name in NAMES:
        build(design(name), search=False, folder=folder)
    return folder


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("file", FILES)
def test_committed_report_is_written_again_the_same(written, name, file):
    # The direct searches are committed, so no point is searched again
    assert (written / name / file).read_text() == (REPORTS / name / file).read_text()


def rows(name):
    with open(f"reports/{name}/nets.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_primary_inputs_are_stated():
    inputs = [row for row in rows("b02") if row["kind"] == "input"]
    assert sorted({row["node"] for row in inputs}) == ["linea", "stato[0]", "stato[1]", "stato[2]"]
    assert all(row["source"] == "none" and "primary input" in row["note"] for row in inputs)


def test_every_net_has_both_polarities_at_every_age():
    for name in NAMES:
        for row in rows(name):
            if row["kind"] == "net":
                assert row["qcrit_tt_fc"] and row["qcrit_tt_1y_fc"] and row["qcrit_tt_10y_fc"], row["node"]


def test_select_net_is_searched_directly():
    select = [row for row in rows("alu") if row["node"] == "sel_n"]
    assert len(select) == 2 and all(row["source"] == "direct" for row in select)
    assert all(float(row["load_ff"]) > 100 for row in select)


def test_left_out_internal_tables_say_so():
    internal = [row for row in rows("alu") if row["kind"] == "internal" and row["driver_cell"] == "mux2i_2"
                and row["polarity"] == "low"]
    assert internal and all("left out at tt_1y, tt_10y" in row["note"] and not row["qcrit_tt_10y_fc"]
                            for row in internal)


def test_ranked_by_the_least_fresh_qcrit():
    for name in NAMES:
        values = [float(row["qcrit_tt_fc"]) for row in rows(name) if row["qcrit_tt_fc"]]
        assert values == sorted(values)


@pytest.mark.parametrize("name, node", [("b02", "_13_"), ("alu", "second_driver:int_A")])
def test_one_committed_nodes_change_by_hand(name, node):
    # A net of b02 and buf_4's first stage in alu at 1/sigma = 10 fC, from the node's two rows of
    # nets.csv and A_TOT in pgen.csv's title
    found = {row["polarity"]: row for row in rows(name) if row["node"] == node}
    area = {polarity: float(row["area_um2"]) for polarity, row in found.items()}
    qcrit = {(polarity, age): float(row[f"qcrit_{age}_fc"]) for polarity, row in found.items()
             for age in ("tt", "tt_10y")}
    with open(f"reports/{name}/pgen.csv") as handle:
        title = handle.readline()
        table = {(row["inverse_sigma_fc"], row["node"]): row
                 for row in csv.DictReader(handle)}
    area_total = float(re.search(r"A_TOT ([0-9.]+) um\^2", title).group(1))
    fresh = area["high"] * math.exp(-qcrit["high", "tt"] / 10) + area["low"] * math.exp(-qcrit["low", "tt"] / 10)
    aged = area["high"] * math.exp(-qcrit["high", "tt_10y"] / 10) + area["low"] * math.exp(-qcrit["low", "tt_10y"] / 10)
    row = table["10", node]
    print(f"\n{node}: {100 * (aged / fresh - 1):.4f}% by hand, {row['change_tt_10y_pct']}% in pgen.csv")
    # nets.csv keeps 0.0001 fC, and at 1/sigma = 10 fC each value's rounding moves a change of 1.3 times
    # by up to 0.00065 points, so the two ages' together by up to 0.0013
    assert float(row["change_tt_10y_pct"]) == pytest.approx(100 * (aged / fresh - 1), abs=2e-3)
    assert float(row["log10_npgen_tt"]) == pytest.approx(math.log10(0.5 * fresh / area_total), abs=2e-4)
