# Summary of a design's per-net report, in Markdown with one picture

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .. import WuqritError  # noqa: E402
from .loads import AGES  # noqa: E402
from .nets import DIRECT, LEFT_OUT, MODEL_SOURCE, TABLE  # noqa: E402

SUMMARY_ROWS = 20
PICTURE = "qcrit_aging.png"
MIXED = "mixed"

# The reference document's Fig. 5(b), on its own process
FIGURE_5 = "over 11% at one year and over 17% at ten"
FIGURE_5_TEN_YEARS_PCT = 17
# The 10-year Qcrit loss of a NOR gate in its Section III, and of nor3_1 held high here (doc/results.md,
# Aging in the library, extracted view)
REFERENCE_NOR_LOSS = "17.8% (two inputs) to 21.3% (four inputs)"


def picture(rows, handle, name):
    """Each node's fresh Qcrit against its 10-year Qcrit, both polarities, as PNG into a binary handle."""
    figure, axes = plt.subplots(figsize=(5.5, 5))
    for polarity, marker in (("high", "o"), ("low", "s")):
        pairs = [(float(row[f"qcrit_{AGES[0]}_fc"]), float(row[f"qcrit_{AGES[-1]}_fc"])) for row in rows
                 if row["polarity"] == polarity and row[f"qcrit_{AGES[0]}_fc"] and row[f"qcrit_{AGES[-1]}_fc"]]
        if pairs:
            axes.scatter(*zip(*pairs), s=14, marker=marker, label=f"held {polarity}", alpha=0.7)
    values = [float(row[f"qcrit_{age}_fc"]) for row in rows for age in (AGES[0], AGES[-1])
              if row[f"qcrit_{age}_fc"]]
    if values:
        axes.plot([min(values), max(values)], [min(values), max(values)], color="grey", linewidth=0.8,
                  label="no change")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("Qcrit at tt (fC)")
    axes.set_ylabel("Qcrit at tt_10y (fC)")
    axes.set_title(f"{name}: every struck node, fresh and after 10 years")
    axes.legend()
    figure.tight_layout()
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


def text(design, rows, prows, kept, left, area_total, command, nor_loss_pct=None):
    """The Markdown summary of one design."""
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
        f"This summary was written by `{command}` from reports/{design.name}/nets.csv and pgen.csv. It covers "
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
    if design.name == "b02":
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
    lines += [
        "",
        f"## The {SUMMARY_ROWS} nodes of least Qcrit",
        "",
        "| Rank | Node | Held | Driver | Worst receiver | Load (fF) | Qcrit tt (fC) | Qcrit tt_10y (fC) | Change | Source |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows[:SUMMARY_ROWS]:
        receiver = f"{row['fanout_cell']} {row['fanout_pin']}".strip() or "-"
        change = f"{float(row['change_10y_pct']):+.2f}%" if row["change_10y_pct"] else "-"
        lines.append(f"| {row['rank']} | {row['node']} | {row['polarity']} | {row['driver_cell']} | {receiver} | "
                     f"{row['load_ff'] or '-'} | {row[f'qcrit_{AGES[0]}_fc'] or '-'} | "
                     f"{row[f'qcrit_{AGES[-1]}_fc'] or '-'} | {change} | {row['source']} |")
    lines += ["", f"![Fresh against 10-year Qcrit of every node of {design.name}]({PICTURE})", ""]
    return "\n".join(lines)
