# Summary of a design's per-net report, in Markdown with one picture

import math
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.text import Text  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, MaxNLocator, NullFormatter  # noqa: E402
from matplotlib.transforms import Bbox  # noqa: E402

from .. import WuqritError  # noqa: E402
from ..levels import POLARITIES  # noqa: E402
from . import pgen  # noqa: E402
from .loads import AGES  # noqa: E402
from .nets import DIRECT, LEFT_OUT, MODEL_SOURCE, TABLE  # noqa: E402

SUMMARY_ROWS = 20
# Nodes labelled in the picture and followed over the sweep
TOP = 10
PICTURE = "qcrit_aging.png"
MIXED = "mixed"

# The reference document's Fig. 5(b), on its own process
FIGURE_5 = "over 11% at one year and over 17% at ten"
FIGURE_5_TEN_YEARS_PCT = 17
# The 10-year Qcrit loss of a NOR gate in its Section III, and of nor3_1 held high here (doc/results.md,
# Aging in the library, extracted view)
REFERENCE_NOR_LOSS = "17.8% (two inputs) to 21.3% (four inputs)"


@dataclass(frozen=True)
class Ranked:
    """One node of nets.csv ranked by share, with its least Qcrit over both polarities at each end of life."""
    node: str
    rank: int
    share_pct: float
    driver_cell: str
    held: str
    fresh_fc: float
    aged_held: str
    aged_fc: float
    change_pct: float
    qcrit_rank: int


def ranked_nodes(rows):
    """The nodes of nets.csv rows that carry a share rank, once each and in the order of that rank."""
    found = {}
    for row in rows:
        if str(row["share_rank"]) == "":
            continue
        where = f"node {row['node']} held {row['polarity']}"
        try:
            values = (int(row["share_rank"]), float(row["share_pct"]), float(row[f"qcrit_{AGES[0]}_fc"]),
                      float(row[f"qcrit_{AGES[-1]}_fc"]), int(row["rank"]), float(row["change_10y_pct"]))
        except ValueError:
            raise WuqritError(f"{where}: its share, share rank, rank, change or Qcrit at {AGES[0]} or {AGES[-1]} "
                              f"is not a number") from None
        found.setdefault(row["node"], {})[row["polarity"]] = (row["driver_cell"],) + values

    # Check each node's two rows against each other
    nodes = []
    for node, sides in found.items():
        if set(sides) != set(POLARITIES):
            raise WuqritError(f"node {node} carries a share rank held {', '.join(sides)} only")
        if len({sides[polarity][:3] for polarity in POLARITIES}) > 1:
            raise WuqritError(f"node {node}: its two rows give different shares or share ranks")
        held = min(POLARITIES, key=lambda polarity: sides[polarity][3])
        aged_held = min(POLARITIES, key=lambda polarity: sides[polarity][4])
        driver_cell, rank, share, fresh, _, _, change = sides[held]
        aged = sides[aged_held][4]

        # The row's own change, unless the least Qcrit changes polarity with age
        if aged_held != held:
            change = 100 * (aged / fresh - 1)
        nodes.append(Ranked(node, rank, share, driver_cell, held, fresh, aged_held, aged, change,
                            min(sides[polarity][5] for polarity in POLARITIES)))
    nodes.sort(key=lambda item: item.rank)
    if [item.rank for item in nodes] != list(range(1, len(nodes) + 1)):
        raise WuqritError(f"the share ranks of {len(nodes)} nodes do not run from 1 to {len(nodes)}")
    return nodes


def _log_ticks(axis, values):
    # Fewer subdivisions over a wider span keep the tick labels apart
    decades = math.log10(max(values) / min(values)) if values else 1
    subs = "auto" if decades < 1 else (1, 2, 5) if decades < 2.5 else (1, 3) if decades < 4 else (1,)
    axis.set_major_locator(LogLocator(base=10, subs=subs, numticks=8))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_locator(LogLocator(base=10, subs=range(2, 10), numticks=8))
    axis.set_minor_formatter(NullFormatter())


def _offsets():
    """Label offsets in points around a point, nearest first, each with its text alignment."""
    found = []
    for radius in (7, 14, 22, 32, 44, 58, 74):
        for angle in (0, 180, 45, 315, 135, 225, 90, 270):
            dx, dy = (round(radius * function(math.radians(angle)), 1) for function in (math.cos, math.sin))
            found.append((dx, dy, "left" if dx > 1 else "right" if dx < -1 else "center",
                          "bottom" if dy > 1 else "top" if dy < -1 else "center"))
    return found


def _overlap(box, others):
    total = 0.0
    for other in others:
        common = Bbox.intersection(box, other)
        if common is not None:
            total += common.width * common.height
    return total


def _place_labels(figure, axes, points):
    """Label each point with its name at the nearest offset whose text stays in the axes and clear of the
    labelled points and of the labels already placed, or else at the offset that covers them least."""
    renderer = figure.canvas.get_renderer()
    frame = axes.get_window_extent(renderer)
    marks = []
    for _, x, y in points:
        centre_x, centre_y = axes.transData.transform((x, y))
        marks.append(Bbox.from_bounds(centre_x - 3, centre_y - 3, 6, 6))
    placed = []
    for name, x, y in points:
        best = None
        for dx, dy, across, up in _offsets():
            leader = {"arrowstyle": "-", "color": "grey", "linewidth": 0.5, "shrinkA": 1, "shrinkB": 3}
            label = axes.annotate(name, (x, y), xytext=(dx, dy), textcoords="offset points", fontsize=7,
                                  ha=across, va=up, arrowprops=leader if math.hypot(dx, dy) > 10 else None)
            # The annotation's own extent takes in its leader, so measure the text alone
            label.update_positions(renderer)
            box = Text.get_window_extent(label, renderer)
            inside = frame.x0 <= box.x0 and box.x1 <= frame.x1 and frame.y0 <= box.y0 and box.y1 <= frame.y1
            cost = (not inside, _overlap(box, placed + marks))
            if best is None or cost < best[0]:
                if best is not None:
                    best[1].remove()
                best = (cost, label, box)
            else:
                label.remove()
            if cost == (False, 0.0):
                break
        placed.append(best[2])


def figure_of(rows, name):
    """Each ranked node's least fresh Qcrit against its change in ten years, the first nodes by share
    labelled, as a Matplotlib figure."""
    nodes = ranked_nodes(rows)
    top = nodes[:TOP]
    figure, axes = plt.subplots(figsize=(6, 5))
    if nodes:
        axes.scatter([item.fresh_fc for item in nodes[TOP:]], [item.change_pct for item in nodes[TOP:]], s=12,
                     color="tab:blue", alpha=0.6, label="ranked by share")
        axes.scatter([item.fresh_fc for item in top], [item.change_pct for item in top], s=22, color="tab:red",
                     edgecolors="black", linewidths=0.5, label=f"first {len(top)} by share", zorder=3)
        axes.set_xscale("log")
        _log_ticks(axes.xaxis, [item.fresh_fc for item in nodes])
    else:
        axes.text(0.5, 0.5, "no node is ranked", ha="center", va="center", transform=axes.transAxes)
    axes.yaxis.set_major_locator(MaxNLocator(nbins=6, steps=(1, 2, 2.5, 5, 10)))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel(f"Least Qcrit at {AGES[0]} (fC)")
    axes.set_ylabel(f"Change of least Qcrit, {AGES[0]} to {AGES[-1]} (%)")
    figure.suptitle(f"{name}: {len(nodes)} nodes ranked by share, least Qcrit fresh and its 10-year change",
                    fontsize=10)
    # Keep the legend above the axes, clear of the labels
    if nodes:
        axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2, frameon=False, fontsize=8)
    figure.tight_layout()

    # Label after the layout, which moves the axes
    _place_labels(figure, axes, [(item.node, item.fresh_fc, item.change_pct) for item in top])
    return figure


def picture(rows, handle, name):
    """figure_of's figure as PNG into a binary handle."""
    figure = figure_of(rows, name)
    figure.savefig(handle, format="png", dpi=110, metadata={"Software": None})
    plt.close(figure)


def source_counts(rows):
    """The node and polarity rows, each counted once: under its one source, or as mixed where its ages take
    their values from different sources."""
    found = {source: 0 for source in (MODEL_SOURCE, DIRECT, TABLE, LEFT_OUT, MIXED)}
    for row in rows:
        if row["kind"] == "input":
            continue
        source = MIXED if ";" in row["source"] else row["source"]
        if source not in found:
            raise WuqritError(f"node {row['node']} held {row['polarity']}: source '{row['source']}' is none "
                              f"of {', '.join(found)}")
        found[source] += 1
    return found


def _ranking_reason(inverse_sigma_fc):
    reason = (f"the reference document gives no sigma, and {pgen.RANKING_FC:g} fC is the value of the sweep at "
              f"which b02's change at ten years lies nearest the {FIGURE_5_TEN_YEARS_PCT:g}% of its Fig. 5")
    if inverse_sigma_fc == pgen.RANKING_FC:
        return f"The nodes are ranked at 1/sigma = {inverse_sigma_fc:g} fC, because {reason}."
    return (f"The nodes are ranked at 1/sigma = {inverse_sigma_fc:g} fC, the value given to `wuqrit nets`. "
            f"Without it they are ranked at {pgen.RANKING_FC:g} fC, because {reason}.")


def ranking_lines(rows, kept, left, inputs, area_total, inverse_sigma_fc):
    """The summary's ranking by share and its movement over the sweep, as Markdown lines."""
    nodes = ranked_nodes(rows)
    ranking = pgen.ranked(kept, AGES[0], inverse_sigma_fc, area_total) if kept else []
    if [node for node, _ in ranking] != [item.node for item in nodes]:
        raise WuqritError(f"the share ranks of nets.csv are not the ranking of its {len(kept)} kept nodes at "
                          f"1/sigma = {inverse_sigma_fc:g} fC")
    lines = [
        "",
        "## Ranking by share",
        "",
        f"Each node is ranked once by its share of the design's generation probability at {AGES[0]}, which is its "
        f"term of equation (12), both polarities together, over the sum of the terms. The share weighs each "
        f"polarity's Qcrit by its critical area, so it tells you which node to harden first where the least "
        f"Qcrit alone does not. {_ranking_reason(inverse_sigma_fc)}",
        "",
        f"The {len(kept)} nodes with a value at every polarity and age are ranked. The {len(left)} nodes left out "
        f"of the sum and the {len(inputs)} primary inputs are not ranked, and their share columns in nets.csv are "
        f"empty. A node's least Qcrit is the lesser of its two polarities at each age (Held names the polarity at "
        f"{AGES[0]}), the change is that of the least Qcrit from {AGES[0]} to {AGES[-1]}, and the Qcrit rank is "
        f"the node's rank in nets.csv by least fresh Qcrit.",
    ]
    if not nodes:
        return lines + ["", "No node is ranked."]
    lines += [
        "",
        f"| Rank | Node | Driver | Share | Held | Least Qcrit {AGES[0]} (fC) | Least Qcrit {AGES[-1]} (fC) | "
        f"Change | Qcrit rank |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in nodes[:SUMMARY_ROWS]:
        held = item.held if item.aged_held == item.held else f"{item.held} ({item.aged_held} at {AGES[-1]})"
        lines.append(f"| {item.rank} | {item.node} | {item.driver_cell} | {item.share_pct:#.3g}% | {held} | "
                     f"{item.fresh_fc:.4f} | {item.aged_fc:.4f} | {item.change_pct:+.2f}% | {item.qcrit_rank} |")

    # Rank the first nodes at every 1/sigma of the sweep
    places = {inverse_sigma: {node: rank for rank, (node, _) in
                              enumerate(pgen.ranked(kept, AGES[0], inverse_sigma, area_total), start=1)}
              for inverse_sigma in pgen.SWEEP_FC}
    top = nodes[:TOP]
    lines += [
        "",
        "## Ranking over the sweep",
        "",
        f"The first {len(top)} nodes at {inverse_sigma_fc:g} fC take the ranks below over the sweep of 1/sigma. A "
        f"small 1/sigma favours the nodes of least Qcrit, and a large one the nodes of largest critical area. The "
        f"last row counts the nodes of these {len(top)} that stay in the first {len(top)}.",
        "",
        "| Node | " + " | ".join(f"{value:g} fC" for value in pgen.SWEEP_FC) + " |",
        "|---" * (len(pgen.SWEEP_FC) + 1) + "|",
    ]
    for item in top:
        lines.append(f"| {item.node} | " + " | ".join(str(places[value][item.node]) for value in pgen.SWEEP_FC)
                     + " |")
    lines.append(f"| In the first {len(top)} | " + " | ".join(
        str(sum(1 for item in top if places[value][item.node] <= len(top))) for value in pgen.SWEEP_FC) + " |")
    return lines


def text(design, rows, prows, kept, left, area_total, command, nor_loss_pct=None,
         inverse_sigma_fc=pgen.RANKING_FC):
    """The Markdown summary of one design, its nodes ranked by share at inverse_sigma_fc."""
    counted = [row for row in rows if row["kind"] != "input"]
    sources = source_counts(rows)
    aged_left = sum(1 for row in counted if LEFT_OUT in row["source"])
    nets = {row["node"] for row in rows if row["kind"] == "net"}
    internal = {row["node"] for row in rows if row["kind"] == "internal"}
    inputs = {row["node"] for row in rows if row["kind"] == "input"}
    left_area = sum(sum(term.areas.values()) for term in left)
    lines = [
        f"# {design.name}: critical charge of every net, fresh and aged",
        "",
        f"This summary was written by `{command}` from nets.csv and pgen.csv beside it. It covers "
        f"{len(nets)} nets driven by cells, {len(internal)} internal nodes of buf_4, mux2i_2 and xnor2_1 "
        f"instances and {len(inputs)} primary inputs, which have no driver in the design and no value.",
        "",
        f"Each of the {len(counted)} node and polarity rows is counted once: {sources[MODEL_SOURCE]} with every "
        f"age from the model, {sources[DIRECT]} with every age from a direct search where the model's inputs lay "
        f"outside its range, {sources[TABLE]} with every age from an internal node's table, {sources[LEFT_OUT]} "
        f"with every table left out, and {sources[MIXED]} with ages from different sources (mixed, the row's "
        f"source naming each age's). An aged table is left out in {aged_left} of them.",
        "",
        "## Generation probability",
        "",
        f"The total area A_TOT is {area_total:.3f} um^2. {len(kept)} nodes enter the sum at every age; "
        f"{len(left)} nodes with no value at some age are left out at every age, {left_area:.3f} um^2 of "
        f"critical area.",
        "",
        "| 1/sigma (fC) | change at 1 year | change at 10 years |",
        "|---|---|---|",
    ]
    for row in prows:
        if row["kind"] == "total":
            lines.append(f"| {row['inverse_sigma_fc']} | {float(row[f'change_{AGES[1]}_pct']):+.2f}% | "
                         f"{float(row[f'change_{AGES[2]}_pct']):+.2f}% |")
    # Compare the bundled b02 alone with the document
    if design.bundled and design.name == "b02":
        totals = [row for row in prows if row["kind"] == "total"]
        near = min(totals, key=lambda row: abs(float(row[f"change_{AGES[-1]}_pct"]) - FIGURE_5_TEN_YEARS_PCT))
        lines += [
            "",
            f"The reference document gives b02's change as {FIGURE_5} (its Fig. 5), on its own process and "
            f"at a charge-collection slope sigma that it does not give. Here the change at ten years is nearest "
            f"{FIGURE_5_TEN_YEARS_PCT:g}% at 1/sigma = {near['inverse_sigma_fc']} fC "
            f"({float(near[f'change_{AGES[1]}_pct']):+.2f}% at one year, "
            f"{float(near[f'change_{AGES[-1]}_pct']):+.2f}% at ten). The document's NOR gates lose "
            f"{REFERENCE_NOR_LOSS} of their Qcrit in ten years, where nor3_1 held high loses "
            + (f"{nor_loss_pct:.1f}%" if nor_loss_pct is not None else "less")
            + " here on sky130's 50 mV pMOS shift. The change of equation (13) follows sigma times each node's "
            "loss in fC, and the document gives neither sigma nor b02's Qcrit in fC, so the two changes meet only "
            "through the choice of 1/sigma.",
        ]
    lines += ranking_lines(rows, kept, left, inputs, area_total, inverse_sigma_fc)
    lines += ["", f"![Least fresh Qcrit of every ranked node of {design.name} against its change in ten years, "
              f"the first {TOP} by share labelled]({PICTURE})", ""]
    return "\n".join(lines)
