# Plain and extracted results side by side, with their histograms

import csv
import json
import os
import re
from pathlib import Path

from . import WuqritError, left_out, progress
from .corners import CORNERS
from .kit import CELLS, OUTPUTS, VIEWS, short_name
from .levels import POLARITIES
from .tables import read

SHOWN_LOADS_FF = (0, 5, 20, 100)
FANOUT = "sky130_fd_sc_hd__inv_1"
CONFIGURATIONS = {"extracted": "wuqrit", "plain": "wuqrit_plain"}
BEGIN = "<!-- begin {name}: written by `wuqrit report`, which replaces what stands here -->"
END = "<!-- end {name} -->"


def grids(folder="models"):
    """Qcrit in fC of every grid point into inv_1 A, keyed by (view, driver, node, polarity, corner, load)."""
    found = {}
    for view in VIEWS:
        for row in read(Path(folder) / view / "qcrit_tables.csv"):
            if row["kind"] == "grid" and row["fanout"] == FANOUT and row["pin"] == "A":
                key = (view, row["driver"], row["node"], row["polarity"], row["corner"], float(row["load_ff"]))
                found[key] = float(row["qcrit_fc"])
    return found


def differences(found, left=None):
    """Relative difference of the extracted Qcrit from the plain one, in percent, at every grid point of both.

    A point left out of either view (left, keyed like left_out.read) has no difference.
    """
    left = left or {}
    out = {key[1:5] for key in left}
    pairs = [(key, value) for key, value in found.items() if key[0] == "extracted" and key[1:5] not in out]
    missing = [key for key, _ in pairs if ("plain", *key[1:]) not in found]
    if missing or not pairs:
        raise WuqritError(f"the plain tables lack {len(missing)} of the {len(pairs)} extracted grid points")
    return [100 * (value - found[("plain", *key[1:])]) / found[("plain", *key[1:])] for key, value in pairs]


def nodes(found, cell):
    """Struck nodes of a cell in the grids, the output first: its port name is Y or X."""
    labels = sorted({key[2] for key in found if key[1] == cell}, key=lambda node: (node not in OUTPUTS, node))
    if not labels or labels[0] not in OUTPUTS:
        raise WuqritError(f"no output grid of {short_name(cell)}")
    return labels


def side_by_side(found, left=None):
    """Markdown table of the plain and extracted Qcrit of each driver, struck node, polarity and corner.

    A value left out of its view's table (left, keyed like left_out.read) reads "left out".
    """
    left = left or {}
    loads = " | ".join(f"+{load} fF plain / extracted" for load in SHOWN_LOADS_FF)
    lines = [f"| Driver | Node | Polarity | Corner | {loads} |", "|---|---|---|---|" + "---|" * len(SHOWN_LOADS_FF)]
    for cell in CELLS:
        for node in nodes(found, cell):
            for polarity in POLARITIES:
                for corner in CORNERS:
                    values = []
                    for load in SHOWN_LOADS_FF:
                        pair = []
                        for view in VIEWS:
                            value = found.get((view, cell, node, polarity, corner, float(load)))
                            if (view, cell, node, polarity, corner) in left:
                                pair.append("left out")
                            elif value is None:
                                raise WuqritError(f"no {view} grid point of {short_name(cell)} node {node} "
                                                  f"{polarity} at {corner} and +{load} fF")
                            else:
                                pair.append(f"{value:.2f}")
                        values.append(" / ".join(pair))
                    shown = "output" if node in OUTPUTS else node
                    lines.append(f"| {short_name(cell)} | {shown} | {polarity} | {corner} | {' | '.join(values)} |")
    return "\n".join(lines) + "\n"


def bench_errors(signoff="build/signoff"):
    """Every error_pct of the latest signoff run of each configuration, by view, with the verdict of the run."""
    errors, verdicts = {}, {}
    for view, name in CONFIGURATIONS.items():
        report = Path(signoff) / name / "report.json"
        values = report.parent / "spec" / "values.csv"
        for path in (report, values):
            if not path.is_file():
                raise WuqritError(f"{path}: no such file; run `signoff run signoff/{name}.toml` first")
        verdicts[view] = json.loads(report.read_text()).get("verdict")
        with open(values) as handle:
            errors[view] = [float(row["value"]) for row in csv.DictReader(handle) if row["row"].endswith("_error")]
        if not errors[view]:
            raise WuqritError(f"{values}: no error_pct row")
    return errors, verdicts


def histograms(differences_pct, errors, folder):
    """PNG histograms of the views' differences and of each view's bench errors."""
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build") / "matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"difference": folder / "plain_extracted_difference.png", "errors": folder / "bench_errors.png"}

    # Difference of the extracted Qcrit from the plain one
    figure, axes = plot.subplots(figsize=(5, 3), dpi=80)
    axes.hist(differences_pct, bins=30, color="tab:blue")
    axes.set_xlabel("(extracted - plain) / plain Qcrit, %")
    axes.set_ylabel("grid points")
    figure.tight_layout()
    figure.savefig(paths["difference"], metadata={"Software": None})
    plot.close(figure)

    # Held-out errors of each view's benches
    figure, axes = plot.subplots(figsize=(5, 3), dpi=80)
    top = max(max(values) for values in errors.values())
    for view, values in errors.items():
        axes.hist(values, bins=20, range=(0, top), alpha=0.6, label=f"{view} ({len(values)} bench corners)")
    axes.set_xlabel("error_pct, worst held-out point of a bench corner, %")
    axes.set_ylabel("bench corners")
    axes.legend()
    figure.tight_layout()
    figure.savefig(paths["errors"], metadata={"Software": None})
    plot.close(figure)
    return paths


def section(name, text):
    return BEGIN.format(name=name) + "\n" + text.rstrip("\n") + "\n" + END.format(name=name)


def replace_sections(document, sections):
    """The document with each marked section's text replaced; every section must stand in it once."""
    for name, text in sections.items():
        pattern = re.compile(re.escape(BEGIN.format(name=name)) + r".*?" + re.escape(END.format(name=name)),
                             re.DOTALL)
        found = len(pattern.findall(document))
        if found != 1:
            raise WuqritError(f"the document holds the section {name} {found} times, not once")
        document = pattern.sub(lambda match: section(name, text), document)
    return document


def write(run, document="doc/results.md", models="models", signoff="build/signoff", figures="doc/figures"):
    """Write the side-by-side table and the two histograms, each naming the run that made them."""
    found = grids(models)
    left = left_out.read(Path(models) / left_out.PATH.name)
    differences_pct = differences(found, left)
    errors, verdicts = bench_errors(signoff)
    paths = histograms(differences_pct, errors, figures)
    document = Path(document)
    relative = {key: os.path.relpath(path, document.parent) for key, path in paths.items()}
    spread = sorted(differences_pct)
    text = {
        "side-by-side": side_by_side(found, left),
        "histograms": (
            f"Over the {len(spread)} grid points into inv_1 A that both views ship, the extracted Qcrit lies "
            f"{spread[0]:+.1f}% to "
            f"{spread[-1]:+.1f}% from the plain one (median {spread[len(spread) // 2]:+.1f}%).\n\n"
            f"![Difference of the extracted Qcrit from the plain one]({relative['difference']})\n\n"
            f"The held-out errors of the benches come from signoff's spec/values.csv of run {run} "
            f"(verdicts: extracted {verdicts['extracted']}, plain {verdicts['plain']}).\n\n"
            f"![Held-out errors of the benches of both views]({relative['errors']})\n"),
    }
    document.write_text(replace_sections(document.read_text(), text))
    progress(f"report: {document}, {paths['difference']} and {paths['errors']}")
