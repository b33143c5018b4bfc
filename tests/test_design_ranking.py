# Ranking of a design's nodes by their share of the generation probability

import csv
import itertools
import math
import re
from types import SimpleNamespace

import pytest
from matplotlib.text import Text

from wuqrit import WuqritError
from wuqrit.design import pgen, summary
from wuqrit.design.designs import NAMES, design
from wuqrit.design.nets import FIELDS, REPORTS
from wuqrit.design.report import add_shares, build

AGES = ("tt", "tt_1y", "tt_10y")


def term(node, high_area, low_area, high_qcrit, low_qcrit):
    """A term whose Qcrit, given fresh, drops by 1 fC at one year and 1.5 fC at ten."""
    qcrit = {}
    for age, loss in zip(AGES, (0.0, 1.0, 1.5)):
        qcrit["high", age] = high_qcrit - loss
        qcrit["low", age] = low_qcrit - loss
    return pgen.Term(node, {"high": high_area, "low": low_area}, qcrit)


def report_rows(name):
    with open(REPORTS / name / "nets.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


# Shares by hand

# Node "near" has the least Qcrit (20 fC) on a small area, node "wide" a higher Qcrit (30 fC) on a large one
NEAR = term("near", 0.2, 0.1, 20.0, 40.0)
WIDE = term("wide", 1.0, 0.8, 30.0, 45.0)
AREA_TOTAL = 5.0


def test_two_nodes_rank_by_share_not_by_qcrit():
    near = 0.2 / AREA_TOTAL * math.exp(-20.0 / 10) + 0.1 / AREA_TOTAL * math.exp(-40.0 / 10)
    wide = 1.0 / AREA_TOTAL * math.exp(-30.0 / 10) + 0.8 / AREA_TOTAL * math.exp(-45.0 / 10)
    expected = [("wide", wide / (near + wide)), ("near", near / (near + wide))]
    least = {item.node: min(item.qcrit["high", "tt"], item.qcrit["low", "tt"]) for item in (NEAR, WIDE)}
    assert sorted(least, key=least.get) == ["near", "wide"]
    for terms in ([NEAR, WIDE], [WIDE, NEAR]):
        found = pgen.ranked(terms, "tt", 10.0, AREA_TOTAL)
        print(f"\n{[item.node for item in terms]}: {found}, by hand {expected}")
        assert [node for node, _ in found] == [node for node, _ in expected]
        for (_, share), (_, by_hand) in zip(found, expected):
            assert share == pytest.approx(by_hand, rel=1e-12)


def test_two_nodes_swap_at_a_small_inverse_sigma():
    # At 1 fC the 10 fC of Qcrit between the two outweighs their areas
    near = 0.2 * math.exp(-20.0) + 0.1 * math.exp(-40.0)
    wide = 1.0 * math.exp(-30.0) + 0.8 * math.exp(-45.0)
    found = pgen.ranked([WIDE, NEAR], "tt", 1.0, AREA_TOTAL)
    assert [node for node, _ in found] == ["near", "wide"]
    assert found[0][1] == pytest.approx(near / (near + wide), rel=1e-12)


def test_unequal_shares_in_every_order():
    terms = [term("a", 0.3, 0.3, 25.0, 35.0), term("b", 0.6, 0.2, 28.0, 50.0), term("c", 0.1, 0.9, 60.0, 27.0)]
    orders = [pgen.ranked(list(order), "tt", 10.0, AREA_TOTAL) for order in itertools.permutations(terms)]
    print(f"\n{orders[0]}")
    assert len({tuple(node for node, _ in found) for found in orders}) == 1
    assert all(found == orders[0] for found in orders)
    shares = [share for _, share in orders[0]]
    assert shares == sorted(shares, reverse=True) and len(set(shares)) == 3
    assert sum(shares) == pytest.approx(1.0, rel=1e-12)


def test_equal_shares_go_by_node_name():
    first, second = term("node_b", 0.5, 0.5, 30.0, 30.0), term("node_a", 0.5, 0.5, 30.0, 30.0)
    for terms in ([first, second], [second, first]):
        found = pgen.ranked(terms, "tt", 10.0, AREA_TOTAL)
        assert [node for node, _ in found] == ["node_a", "node_b"]
        assert found[0][1] == found[1][1] == pytest.approx(0.5, rel=1e-12)


def test_shares_do_not_underflow_at_the_least_inverse_sigma():
    # e^(-700 / 0.1) is far below a double, so the order must come from the logarithms
    terms = [term("low", 1.0, 1.0, 700.0, 700.0), term("lower", 1.0, 1.0, 705.0, 705.0)]
    found = pgen.ranked(terms, "tt", pgen.INVERSE_SIGMA_FC[0], AREA_TOTAL)
    assert [node for node, _ in found] == ["low", "lower"] and found[0][1] == pytest.approx(1.0)


def test_missing_value_and_bad_terms_refused():
    missing = term("gap", 1.0, 1.0, 30.0, 30.0)
    missing.qcrit["low", "tt"] = None
    with pytest.raises(WuqritError, match="node gap has no Qcrit held low at tt"):
        pgen.ranked([NEAR, missing], "tt", 10.0, AREA_TOTAL)
    del missing.qcrit["low", "tt"]
    with pytest.raises(WuqritError, match="node gap has no Qcrit held low at tt"):
        pgen.ranked([missing], "tt", 10.0, AREA_TOTAL)
    with pytest.raises(WuqritError, match="node near holds two terms"):
        pgen.ranked([NEAR, NEAR], "tt", 10.0, AREA_TOTAL)
    with pytest.raises(WuqritError, match="no term to share"):
        pgen.ranked([], "tt", 10.0, AREA_TOTAL)
    with pytest.raises(WuqritError, match="above 0"):
        pgen.ranked([NEAR], "tt", 0.0, AREA_TOTAL)


# Rows of nets.csv

def synthetic_rows(count, low_fc, high_fc):
    """Two rows of nets.csv for each of count nodes, ranked by share, their least Qcrit spread evenly in
    logarithm from low_fc to high_fc and their change from -3% to -8%."""
    rows = []
    for index in range(count):
        fraction = index / max(count - 1, 1)
        fresh = low_fc * (high_fc / low_fc) ** ((index * 7919) % count / max(count - 1, 1))
        change = -3 - 5 * ((index * 104729) % count) / count
        for polarity, scale in (("high", 1.0), ("low", 1.7)):
            row = {name: "" for name in FIELDS}
            row.update({"rank": 0, "node": f"n{index:03d}", "kind": "net", "driver_cell": "nor2_1",
                        "polarity": polarity, f"qcrit_{AGES[0]}_fc": f"{scale * fresh:.4f}",
                        f"qcrit_{AGES[-1]}_fc": f"{scale * fresh * (1 + change / 100):.4f}",
                        "change_10y_pct": f"{change:.3f}", "share_pct": f"{10 * (1 - fraction) + 0.01:.4g}",
                        "share_rank": index + 1, "source": "model"})
            rows.append(row)
    ordered = sorted(rows, key=lambda row: float(row[f"qcrit_{AGES[0]}_fc"]))
    for rank, row in enumerate(ordered, start=1):
        row["rank"] = rank
    return ordered


def test_ranked_nodes_take_each_node_once_in_share_order():
    rows = synthetic_rows(30, 15.0, 300.0)
    nodes = summary.ranked_nodes(rows)
    assert [item.rank for item in nodes] == list(range(1, 31))
    assert [item.node for item in nodes[:3]] == ["n000", "n001", "n002"]
    high = {row["node"]: row for row in rows if row["polarity"] == "high"}
    for item in nodes:
        assert item.held == item.aged_held == "high"
        assert item.qcrit_rank == high[item.node]["rank"]
        assert item.fresh_fc == float(high[item.node]["qcrit_tt_fc"])
        assert item.change_pct == float(high[item.node]["change_10y_pct"])


@pytest.mark.parametrize("field, value, message", [
    ("share_pct", "lots", "node n003 held low: its share, share rank, rank, change or Qcrit"),
    ("share_rank", "third", "node n003 held low: its share, share rank, rank, change or Qcrit"),
    (f"qcrit_{AGES[-1]}_fc", "", "node n003 held low: its share, share rank, rank, change or Qcrit"),
    ("share_pct", "1.5", "node n003: its two rows give different shares or share ranks"),
])
def test_garbled_share_columns_refused(field, value, message):
    rows = synthetic_rows(6, 15.0, 300.0)
    row = next(row for row in rows if row["node"] == "n003" and row["polarity"] == "low")
    row[field] = value
    with pytest.raises(WuqritError, match=re.escape(message)):
        summary.ranked_nodes(rows)


def test_share_rank_on_one_row_or_with_a_gap_refused():
    rows = synthetic_rows(6, 15.0, 300.0)
    next(row for row in rows if row["node"] == "n003" and row["polarity"] == "low")["share_rank"] = ""
    with pytest.raises(WuqritError, match="node n003 carries a share rank held high only"):
        summary.ranked_nodes(rows)
    rows = [row for row in synthetic_rows(6, 15.0, 300.0) if row["node"] != "n002"]
    with pytest.raises(WuqritError, match="the share ranks of 5 nodes do not run from 1 to 5"):
        summary.ranked_nodes(rows)


def test_summary_refuses_share_ranks_that_are_not_the_ranking():
    rows = []
    for item in (NEAR, WIDE):
        for polarity in ("high", "low"):
            row = {name: "" for name in FIELDS}
            row.update({"rank": 1, "node": item.node, "kind": "net", "polarity": polarity, "source": "model",
                        "change_10y_pct": "-5.000"})
            for age in AGES:
                row[f"qcrit_{age}_fc"] = f"{item.qcrit[polarity, age]:.4f}"
            rows.append(row)
    add_shares(rows, pgen.ranked([NEAR, WIDE], "tt", 10.0, AREA_TOTAL))
    body = summary.text(SimpleNamespace(name="pair", bundled=False), rows, [], [NEAR, WIDE], [], AREA_TOTAL, "wuqrit nets pair")
    assert "| 1 | wide |" in body and "| 2 | near |" in body
    add_shares(rows, pgen.ranked([NEAR, WIDE], "tt", 1.0, AREA_TOTAL))
    with pytest.raises(WuqritError, match="the share ranks of nets.csv are not the ranking of its 2 kept nodes"):
        summary.text(SimpleNamespace(name="pair", bundled=False), rows, [], [NEAR, WIDE], [], AREA_TOTAL, "wuqrit nets pair")


# Picture

def drawn_labels(axis):
    """The tick labels of an axis that a drawing shows: visible, with text and at a tick inside the view."""
    low, high = sorted(axis.get_view_interval())
    slack = 1e-9 * (abs(low) + abs(high))
    found = []
    for locations, ticks in ((axis.get_majorticklocs(), axis.get_major_ticks),
                             (axis.get_minorticklocs(), axis.get_minor_ticks)):
        for location, tick in zip(locations, ticks(len(locations))):
            if low - slack <= location <= high + slack and tick.label1.get_visible() and tick.label1.get_text():
                found.append(tick.label1)
    return found


def overlapping_labels(axis):
    """Pairs of drawn tick labels of an axis whose boxes overlap, and the labels' text."""
    labels = drawn_labels(axis)
    boxes = [label.get_window_extent() for label in labels]
    pairs = [(labels[i].get_text(), labels[j].get_text()) for i, j in itertools.combinations(range(len(labels)), 2)
             if boxes[i].overlaps(boxes[j])]
    return pairs, [label.get_text() for label in labels]


def check_picture(rows, name):
    nodes = summary.ranked_nodes(rows)
    figure = summary.figure_of(rows, name)
    try:
        figure.canvas.draw()
        axes = figure.axes[0]
        for axis in (axes.xaxis, axes.yaxis):
            pairs, texts = overlapping_labels(axis)
            print(f"\n{name} {axis.axis_name}: tick labels {texts}")
            assert len(texts) >= 2, f"{axis.axis_name} axis: {len(texts)} tick labels"
            assert not pairs, f"{axis.axis_name} axis: overlapping tick labels {pairs}"
        labels = [text.get_text() for text in axes.texts]
        assert labels == [item.node for item in nodes[:summary.TOP]]

        # The node labels lie in the axes, clear of each other
        renderer = figure.canvas.get_renderer()
        frame = axes.get_window_extent(renderer)
        boxes = [Text.get_window_extent(text, renderer) for text in axes.texts]
        assert all(frame.x0 <= box.x0 and box.x1 <= frame.x1 and frame.y0 <= box.y0 and box.y1 <= frame.y1
                   for box in boxes)
        assert not [(labels[i], labels[j]) for i, j in itertools.combinations(range(len(boxes)), 2)
                    if boxes[i].overlaps(boxes[j])]
        points = sum(len(collection.get_offsets()) for collection in axes.collections)
        assert points == len(nodes)
    finally:
        summary.plt.close(figure)
    return labels


@pytest.mark.parametrize("low, high", [(19.0, 700.0), (2.0, 2000.0), (0.1, 1e5), (22.0, 31.0), (25.0, 26.0)])
def test_picture_of_400_nodes_keeps_its_ticks_apart(low, high):
    labels = check_picture(synthetic_rows(400, low, high), f"{low:g} to {high:g} fC")
    assert labels == [f"n{index:03d}" for index in range(10)]


@pytest.mark.parametrize("name", NAMES)
def test_picture_of_the_committed_report(name):
    rows = report_rows(name)
    top = sorted({(int(row["share_rank"]), row["node"]) for row in rows if row["share_rank"]})[:10]
    assert check_picture(rows, name) == [node for _, node in top]


def test_picture_without_a_ranked_node():
    rows = [dict(row, share_rank="", share_pct="") for row in synthetic_rows(4, 15.0, 300.0)]
    figure = summary.figure_of(rows, "none")
    figure.canvas.draw()
    assert [text.get_text() for text in figure.axes[0].texts] == ["no node is ranked"]
    summary.plt.close(figure)


# Committed reports

def test_b02_ranking_by_share_is_not_the_least_qcrit_order():
    # u_next is second by share and ninth by least Qcrit, _09_ third and eighth
    found = {}
    for row in report_rows("b02"):
        if row["share_rank"]:
            share, least = found.get(row["node"], (int(row["share_rank"]), 10**6))
            found[row["node"]] = (share, min(least, int(row["rank"])))
    for node in ("_13_", "u_next", "_09_"):
        print(f"\n{node}: rank {found[node][0]} by share, {found[node][1]} by least Qcrit")
    assert found["_13_"] == (1, 1)
    assert found["u_next"] == (2, 9)
    assert found["_09_"] == (3, 8)


@pytest.mark.parametrize("name", NAMES)
def test_committed_shares_agree_with_pgen(name):
    # Each node's share is its own log10 term over the total's in pgen.csv at the ranking 1/sigma
    with open(REPORTS / name / "pgen.csv") as handle:
        table = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                 if float(row["inverse_sigma_fc"]) == pgen.RANKING_FC]
    total = next(float(row["log10_npgen_tt"]) for row in table if row["kind"] == "total")
    expected = {row["node"]: 100 * 10 ** (float(row["log10_npgen_tt"]) - total) for row in table
                if row["kind"] == "node"}
    found = {row["node"]: row for row in report_rows(name)}
    assert {node for node, row in found.items() if row["share_pct"]} == set(expected)
    for node, share in expected.items():
        # pgen.csv keeps log10 to 0.0001, so a share from it is good to 0.023%, and nets.csv keeps four digits
        assert float(found[node]["share_pct"]) == pytest.approx(share, rel=1e-3), node
    order = sorted(expected, key=lambda node: int(found[node]["share_rank"]))
    assert [expected[node] for node in order] == sorted(expected.values(), reverse=True)
    assert sum(expected.values()) == pytest.approx(100, rel=1e-3)
    unranked = [row for row in report_rows(name) if row["node"] not in expected]
    assert all(row["share_pct"] == "" and row["share_rank"] == "" for row in unranked)
    print(f"\n{name}: {len(expected)} ranked nodes, {len({row['node'] for row in unranked})} not ranked")


def test_ranking_value_is_nearest_figure_5_for_b02():
    with open(REPORTS / "b02" / "pgen.csv") as handle:
        totals = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                  if row["kind"] == "total"]
    near = min(totals, key=lambda row: abs(float(row["change_tt_10y_pct"]) - summary.FIGURE_5_TEN_YEARS_PCT))
    assert float(near["inverse_sigma_fc"]) == pgen.RANKING_FC


def section(body, heading):
    """The lines of a Markdown section, without its heading."""
    lines = body.splitlines()
    assert f"## {heading}" in lines, f"no section '{heading}'"
    start = lines.index(f"## {heading}") + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")), len(lines))
    return lines[start:end]


def table(lines):
    found = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    assert found, "no table"
    return found[0], found[2:]


@pytest.mark.parametrize("name", NAMES)
def test_committed_summary_states_its_ranking(name):
    body = (REPORTS / name / "summary.md").read_text()
    assert "The nodes are ranked at 1/sigma = 10 fC, because the reference document gives no sigma" in body
    assert f"## The {summary.SUMMARY_ROWS} nodes of least Qcrit" not in body

    # The table of largest shares against nets.csv
    header, rows = table(section(body, "Ranking by share"))
    assert header[:4] == ["Rank", "Node", "Driver", "Share"] and len(rows) == summary.SUMMARY_ROWS
    shares = {row["node"]: row for row in report_rows(name) if row["share_rank"]}
    for line in rows:
        assert shares[line[1]]["share_rank"] == line[0]
        assert float(line[3].rstrip("%")) == pytest.approx(float(shares[line[1]]["share_pct"]), rel=5e-3)
    kept = len(shares)
    assert re.search(rf"The {kept} nodes with a value at every polarity and age are ranked\. The \d+ nodes left "
                     rf"out of the sum and the \d+ primary inputs are not ranked", body)


@pytest.mark.parametrize("name", NAMES)
def test_committed_sweep_table_agrees_with_pgen(name):
    with open(REPORTS / name / "pgen.csv") as handle:
        table_rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                      if row["kind"] == "node"]
    places = {}
    for value in pgen.SWEEP_FC:
        logs = {row["node"]: float(row["log10_npgen_tt"]) for row in table_rows
                if float(row["inverse_sigma_fc"]) == value}
        places[value] = {node: rank for rank, node in enumerate(sorted(logs, key=lambda node: (-logs[node], node)),
                                                                 start=1)}
    header, rows = table(section((REPORTS / name / "summary.md").read_text(), "Ranking over the sweep"))
    assert header == ["Node"] + [f"{value:g} fC" for value in pgen.SWEEP_FC]
    assert [line[0] for line in rows[:-1]] == sorted(places[pgen.RANKING_FC], key=places[pgen.RANKING_FC].get)[:10]
    for line in rows[:-1]:
        # pgen.csv's rounding to 0.0001 in log10 can swap two nodes of nearly equal share
        for value, cell in zip(pgen.SWEEP_FC, line[1:]):
            assert abs(int(cell) - places[value][line[0]]) <= 1, (line[0], value)
    assert rows[-1][0] == "In the first 10"
    for value, cell in zip(pgen.SWEEP_FC, rows[-1][1:]):
        assert int(cell) == sum(1 for line in rows[:-1] if int(line[1 + pgen.SWEEP_FC.index(value)]) <= 10)


def test_given_inverse_sigma_ranks_there_and_still_sweeps(tmp_path):
    build(design("b02"), inverse_sigma_fc=3.0, search=False, folder=tmp_path)
    body = (tmp_path / "b02" / "summary.md").read_text()
    title = (tmp_path / "b02" / "nets.csv").read_text().splitlines()[0]
    print(f"\n{title}")
    assert "at tt and 1/sigma = 3 fC and its rank by share" in title
    assert "The nodes are ranked at 1/sigma = 3 fC, the value given to `wuqrit nets`. Without it they are ranked " \
           "at 10 fC, because the reference document gives no sigma" in body
    header, rows = table(section(body, "Ranking over the sweep"))
    assert header == ["Node"] + [f"{value:g} fC" for value in pgen.SWEEP_FC] and len(rows) == 11
