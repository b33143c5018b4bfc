# Plain and extracted results side by side, with their histograms

import csv
import json
import os
import re
import statistics
from pathlib import Path

from . import WuqritError, left_out, liberty, progress
from .corners import CORNERS, FRESH
from .kit import CELLS, OUTPUTS, VIEWS, short_name
from .levels import POLARITIES
from .paths import FOLDER, TABLES, model_path
from .tables import read

SHOWN_LOADS_FF = (0, 5, 20, 100)
FANOUT = "sky130_fd_sc_hd__inv_1"
CONFIGURATIONS = {"extracted": "wuqrit", "plain": "wuqrit_plain"}
# Kinds of the kit's tables, as signoff's models/reference.tt.csv names them
KINDS = {"cell_rise": "rise delay", "cell_fall": "fall delay", "rise_transition": "rise slew",
         "fall_transition": "fall slew"}
REFERENCE_FIELDS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
AGED = ("tt_1y", "tt_10y")
BEGIN = "<!-- begin {name}: written by `wuqrit report`, which replaces what stands here -->"
END = "<!-- end {name} -->"


def grids(folder=FOLDER):
    """Qcrit in fC of every grid point into inv_1 A, keyed by (view, driver, node, polarity, corner, load)."""
    found = {}
    for view in VIEWS:
        for row in read(model_path(view, TABLES, folder)):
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


def kit_errors(signoff="build/signoff"):
    """Every delay and slew entry of each view against the kit's tt tables, from signoff's reference check.

    Each entry is (cell, kind, error in percent), the error being (own - kit) / |kit|, so that a positive
    one is slower than the kit.
    """
    found = {}
    for view, name in CONFIGURATIONS.items():
        path = Path(signoff) / name / "models" / "reference.tt.csv"
        if not path.is_file():
            raise WuqritError(f"{path}: no such file; run `signoff run signoff/{name}.toml` first")
        with open(path) as handle:
            reader = csv.reader(handle)
            if tuple(next(reader, ())) != REFERENCE_FIELDS:
                raise WuqritError(f"{path}: the columns are not {', '.join(REFERENCE_FIELDS)}")
            entries = []
            for number, row in enumerate(reader, start=2):
                where = f"{path}: line {number}"
                if len(row) != len(REFERENCE_FIELDS):
                    raise WuqritError(f"{where}: {len(row)} values, not {len(REFERENCE_FIELDS)}")
                record = dict(zip(REFERENCE_FIELDS, row))
                if record["table"] not in KINDS:
                    raise WuqritError(f"{where}: table '{record['table']}' is not one of {', '.join(KINDS)}")
                if record["cell"] not in CELLS:
                    raise WuqritError(f"{where}: cell '{record['cell']}' is not a cell of the library")
                try:
                    own, kit = float(record["own_ps"]), float(record["kit_ps"])
                except ValueError:
                    raise WuqritError(f"{where}: own_ps '{record['own_ps']}' or kit_ps '{record['kit_ps']}' is "
                                      f"not a number") from None
                if kit == 0 or not (abs(own) < float("inf") and abs(kit) < float("inf")):
                    raise WuqritError(f"{where}: kit_ps {kit:g} gives no relative error")
                entries.append((record["cell"], KINDS[record["table"]], 100 * (own - kit) / abs(kit)))
        if not entries:
            raise WuqritError(f"{path}: no entry")
        found[view] = entries
    return found


def worst(errors):
    """The error of largest magnitude; of two equally far, the positive one (slower than the kit)."""
    return max(errors, key=lambda error: (abs(error), error))


def _median_worst(errors, what):
    if not errors:
        raise WuqritError(f"no kit comparison entry of {what}")
    return f"{statistics.median(abs(error) for error in errors):.1f} / {worst(errors):+.1f}"


def kit_table(entries, cells=CELLS):
    """Markdown table of one view's median absolute error and worst error, in percent, by cell and kind."""
    kinds = list(KINDS.values())
    lines = ["| Cell | Entries | " + " | ".join(kinds) + " | All |", "|---|---|" + "---|" * (len(kinds) + 1)]
    for cell in list(cells) + [None]:
        mine = [entry for entry in entries if cell is None or entry[0] == cell]
        shown = "all cells" if cell is None else short_name(cell)
        columns = [_median_worst([error for _, kind, error in mine if kind == name], f"{shown}, {name}")
                   for name in kinds]
        lines.append(f"| {shown} | {len(mine)} | " + " | ".join(columns) + f" | "
                     f"{_median_worst([error for _, _, error in mine], shown)} |")
    return "\n".join(lines) + "\n"


def delay_change(fresh, aged, edge, what="cell"):
    """Worst change in percent of one cell's rise or fall delay between two corners' timing groups.

    The change is taken at the fastest input slew of each table, where the delay is that of the cell's
    own network into its load and never near zero, over every load that both corners' tables hold (each
    corner's tables stop at its own largest load) and every timing group, and the worst is the greatest
    slow-down.
    """
    if not fresh or len(fresh) != len(aged):
        raise WuqritError(f"{what}: the timing groups differ between the corners")
    changes = []
    for before, after in zip(fresh, aged):
        if (before["related_pin"], before["when"]) != (after["related_pin"], after["when"]):
            raise WuqritError(f"{what}: the timing groups are not in one order at both corners")
        slews, loads, rows = before[f"cell_{edge}"]
        aged_slews, aged_loads, aged_rows = after[f"cell_{edge}"]
        common = [load for load in loads if load in aged_loads]
        if slews != aged_slews or not common:
            raise WuqritError(f"{what}: cell_{edge} has other input slews or no common load at the two corners")
        fastest = slews.index(min(slews))
        for load in common:
            old, new = rows[fastest][loads.index(load)], aged_rows[fastest][aged_loads.index(load)]
            if not old > 0:
                raise WuqritError(f"{what}: cell_{edge} is {old:g} ns at the fastest input slew")
            changes.append(100 * (new - old) / old)
    return max(changes)


def delay_changes(folder=liberty.FOLDER):
    """Worst rise and fall delay change of each cell from tt to each aged corner (delay_change), in
    percent, keyed by (view, cell, edge, corner)."""
    found = {}
    for view in VIEWS:
        tables = {}
        for corner_name in (FRESH,) + AGED:
            path = Path(folder) / view / liberty.path(view, corner_name).name
            if not path.is_file():
                raise WuqritError(f"{path}: no such file; run `wuqrit liberty --view {view}` first")
            tables[corner_name] = liberty.timing_tables(path.read_text(), str(path))
        for corner_name in AGED:
            for cell in CELLS:
                for edge in ("rise", "fall"):
                    found[(view, cell, edge, corner_name)] = delay_change(
                        tables[FRESH].get(cell), tables[corner_name].get(cell), edge,
                        f"{view} view, {short_name(cell)} at {FRESH} and {corner_name}")
    return found


def qcrit_changes(found):
    """Qcrit change of each cell's output from tt to each aged corner at +0 fF, in percent, keyed by
    (view, cell, polarity, corner), from the grids into inv_1 A (see grids)."""
    changes = {}
    for view in VIEWS:
        for cell in CELLS:
            output = nodes(found, cell)[0]
            for polarity in POLARITIES:
                fresh = found.get((view, cell, output, polarity, FRESH, 0.0))
                for corner_name in AGED:
                    aged = found.get((view, cell, output, polarity, corner_name, 0.0))
                    if fresh is None or aged is None:
                        raise WuqritError(f"no {view} grid point of {short_name(cell)} {polarity} at {FRESH} and "
                                          f"{corner_name}, +0 fF")
                    changes[(view, cell, polarity, corner_name)] = 100 * (aged - fresh) / fresh
    return changes


def aging_table(view, delays, qcrit):
    """Markdown table of one view: each cell's worst delay change beside its Qcrit change, by edge and age.

    A rising output is driven by the pull-up network, which NBTI weakens and which holds a node high, so
    the rise delay stands beside the Qcrit held high, and the fall delay beside the Qcrit held low.
    """
    head = []
    for edge, polarity in (("rise", "high"), ("fall", "low")):
        for corner_name in AGED:
            age = CORNERS[corner_name].years
            head += [f"{edge} delay, {age:g} y", f"Qcrit held {polarity}, {age:g} y"]
    lines = ["| Cell | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    for cell in CELLS:
        values = []
        for edge, polarity in (("rise", "high"), ("fall", "low")):
            for corner_name in AGED:
                values += [f"{delays[(view, cell, edge, corner_name)]:+.1f}%",
                           f"{qcrit[(view, cell, polarity, corner_name)]:+.1f}%"]
        lines.append(f"| {short_name(cell)} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def histograms(differences_pct, errors, folder, kit=None):
    """PNG histograms of the views' differences and of each view's bench errors."""
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build") / "matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"difference": folder / "plain_extracted_difference.png", "errors": folder / "bench_errors.png",
             "kit": folder / "kit_errors.png"}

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

    # Each view's delay and slew entries against the kit's tt tables, the tails gathered at the edges
    if kit is not None:
        figure, axes = plot.subplots(figsize=(5, 3), dpi=80)
        edge = 60
        for view, entries in kit.items():
            values = [min(max(error, -edge), edge) for _, _, error in entries]
            axes.hist(values, bins=48, range=(-edge, edge), alpha=0.6, label=f"{view} ({len(values)} entries)")
        axes.set_xlabel(f"(own - kit) / kit, delay and slew at tt, % (clipped at {edge}%)")
        axes.set_ylabel("table entries")
        axes.legend()
        figure.tight_layout()
        figure.savefig(paths["kit"], metadata={"Software": None})
        plot.close(figure)
    else:
        del paths["kit"]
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


def write(run, document="doc/results.md", models=FOLDER, signoff="build/signoff", figures="doc/figures"):
    """Write the side-by-side table and the two histograms, each naming the run that made them."""
    found = grids(models)
    left = left_out.read(Path(models) / left_out.PATH.name)
    differences_pct = differences(found, left)
    errors, verdicts = bench_errors(signoff)
    kit = kit_errors(signoff)
    delays, qcrit = delay_changes(), qcrit_changes(found)
    paths = histograms(differences_pct, errors, figures, kit)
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
        "kit-comparison": "".join(
            f"{view.capitalize()} view, {len(kit[view])} entries, from signoff's models/reference.tt.csv of run "
            f"{run} (median absolute error / worst error, %):\n\n{kit_table(kit[view])}\n" for view in VIEWS)
            + f"![Delay and slew entries of both views against the kit's tt tables]({relative['kit']})\n",
        "library-aging": "".join(
            f"{view.capitalize()} view, from liberty/{view} and models/{view}/qcrit_tables.csv:\n\n"
            f"{aging_table(view, delays, qcrit)}\n" for view in VIEWS),
    }
    document.write_text(replace_sections(document.read_text(), text))
    progress(f"report: {document}, {', '.join(str(path) for path in paths.values())}")
