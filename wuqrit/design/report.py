# Per-net report of a design: Qcrit of every struck node, and the lifetime change of its generation probability

import io
import math
import os
import tempfile
from pathlib import Path

from .. import WuqritError, progress, tables
from ..files import locked, write
from ..kit import CELLS, REFERENCE, cell_name, short_name
from ..levels import POLARITIES
from ..paths import AREAS, model_path
from . import netlist, pgen, summary
from .flow import PHYSICAL, compare
from .mapping import check
from .loads import AGES, measure
from .nets import (DIRECT, FIELDS, LEFT_OUT, NONE, VIEW, critical_area, direct_path, direct_states, direct_title, evaluate,
                   merge_direct, read_data, read_direct, search_direct, states_of)

PGEN_FIELDS = ["inverse_sigma_fc", "node", "kind", "log10_npgen_tt"] + [f"change_{age}_pct" for age in AGES[1:]]


def _number(value, digits=4):
    return "" if value is None else f"{value:.{digits}f}"


def _sources(node, polarity):
    found = {age: node.values[polarity, age].source for age in AGES if (polarity, age) in node.values}
    kinds = set(found.values())
    if len(kinds) == 1:
        return kinds.pop()
    return "; ".join(f"{age} {source}" for age, source in found.items())


def _states(node, polarity):
    """The state that each age's value was computed in, once where every age shares it."""
    found = {age: node.values[polarity, age].state for age in AGES
             if (polarity, age) in node.values and node.values[polarity, age].state}
    if len(set(found.values())) <= 1:
        return next(iter(found.values()), "")
    return "; ".join(f"{age} {state}" for age, state in found.items())


def net_rows(nodes, data):
    """The rows of nets.csv, one for each struck node and polarity, ranked by their least fresh Qcrit."""
    rows = []
    for node in nodes:
        for polarity in POLARITIES:
            row = {name: "" for name in FIELDS}
            row.update({"node": node.name, "kind": node.kind, "driver": node.driver,
                        "driver_cell": short_name(node.cell) if node.cell else "", "polarity": polarity,
                        "note": "; ".join(node.notes)})
            if node.kind == "input":
                row["source"] = NONE
                rows.append(row)
                continue
            area = critical_area(data, node, polarity)
            row.update({"state": _states(node, polarity), "area_um2": f"{area:.5f}",
                        "source": _sources(node, polarity)})
            fresh = node.values.get((polarity, AGES[0]))
            reasons = [f"direct at {age}: {node.values[polarity, age].note}" for age in AGES
                       if (polarity, age) in node.values and node.values[polarity, age].note]
            row["note"] = "; ".join(filter(None, [row["note"]] + reasons[:1]))
            if fresh is not None:
                if fresh.fanout is not None:
                    row.update({"fanout_pin": fresh.fanout.name, "fanout_cell": short_name(fresh.fanout.cell)})
                row.update({"side": fresh.side, "threshold_v": _number(fresh.threshold_v),
                            "load_ff": _number(fresh.load_ff)})
            for age in AGES:
                value = node.values.get((polarity, age))
                row[f"qcrit_{age}_fc"] = _number(value.qcrit_fc if value else None)
            first, last = (node.values.get((polarity, age)) for age in (AGES[0], AGES[-1]))
            if first and last and first.qcrit_fc is not None and last.qcrit_fc is not None:
                row["change_10y_pct"] = f"{100 * (last.qcrit_fc / first.qcrit_fc - 1):.3f}"
            left = [age for age in AGES if node.values.get((polarity, age)) and
                    node.values[polarity, age].source == LEFT_OUT]
            if left:
                row["note"] = "; ".join(filter(None, [row["note"], f"table left out at {', '.join(left)}"]))
            rows.append(row)

    # Rank by the fresh Qcrit, nodes without one last
    def key(row):
        value = row[f"qcrit_{AGES[0]}_fc"]
        return (0, float(value), row["node"], row["polarity"]) if value else (1, 0.0, row["node"], row["polarity"])
    rows.sort(key=key)
    for rank, row in enumerate(rows, start=1):
        row["rank"] = rank
    return rows


def add_shares(rows, ranking):
    """Each ranked node's share in % and its rank by share, written into both of its rows of nets.csv."""
    places = {node: (rank, share) for rank, (node, share) in enumerate(ranking, start=1)}
    for row in rows:
        if row["node"] in places:
            rank, share = places[row["node"]]
            row.update({"share_pct": f"{100 * share:.4g}", "share_rank": rank})
    return rows


def terms(nodes, data):
    """Each struck node's areas and Qcrit for the generation probability."""
    found = []
    for node in nodes:
        if node.kind == "input":
            continue
        areas = {polarity: critical_area(data, node, polarity) for polarity in POLARITIES}
        qcrit = {key: value.qcrit_fc for key, value in node.values.items()}
        found.append(pgen.Term(node.name, areas, qcrit))
    return found


def pgen_rows(kept, area_total, sweep):
    rows = []
    for inverse_sigma in sweep:
        for term in [None] + kept:
            chosen = kept if term is None else [term]
            row = {"inverse_sigma_fc": f"{inverse_sigma:g}", "node": "total" if term is None else term.node,
                   "kind": "total" if term is None else "node",
                   "log10_npgen_tt": f"{pgen.log_npgen(chosen, AGES[0], inverse_sigma, area_total) / math.log(10):.4f}"}
            for age in AGES[1:]:
                row[f"change_{age}_pct"] = f"{100 * pgen.change(chosen, age, inverse_sigma, area_total):.4f}"
            rows.append(row)
    return rows


def nor_loss(data):
    """The 10-year Qcrit loss in % of nor3_1's output held high into inv_1 A at 0 fF, from the tables."""
    found = {row["corner"]: float(row["qcrit_fc"]) for row in data.tables
             if row["kind"] == "grid" and row["driver"] == cell_name("nor3_1") and row["node"] == "Y"
             and row["fanout"] == REFERENCE and row["pin"] == "A" and row["polarity"] == "high"
             and float(row["load_ff"]) == 0}
    if AGES[0] not in found or AGES[-1] not in found:
        raise WuqritError("the tables hold no nor3_1 output held high into inv_1 A at 0 fF at both ages")
    return 100 * (1 - found[AGES[-1]] / found[AGES[0]])


def check_routed(design):
    """The routed netlist, refused where it differs from the mapped one as `wuqrit route` refuses it, or, from
    the user's own flow, where a master is not a library cell."""
    routed = netlist.read(design.routed)
    if not design.external:
        compare(netlist.read(design.mapped), routed, str(design.routed))
        return routed
    # Take taps and fills, which the flow may keep
    check(routed, str(design.routed), cells=set(CELLS) | set(PHYSICAL))
    return routed


def table_text(rows, title, fields):
    buffer = io.StringIO()
    write(buffer, rows, title, fields)
    return buffer.getvalue()


def replace_together(files):
    """Write each file's content (text or bytes) to a temporary file beside it, and only once every one is
    written rename each over its own file, so that a failure while writing leaves every old file."""
    staged = []
    try:
        for path, content in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            mode = "wb" if isinstance(content, bytes) else "w"
            with tempfile.NamedTemporaryFile(mode, dir=path.parent, prefix=path.name + ".", suffix=".tmp",
                                             newline=None if mode == "wb" else "", delete=False) as handle:
                staged.append((handle.name, path))
                handle.write(content)
            os.chmod(handle.name, 0o644)
        for temporary, path in staged:
            os.replace(temporary, path)
    except BaseException:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
        raise


def build(design, inverse_sigma_fc=None, search=True, jobs=None, folder=None, direct=None):
    """Write nets.csv, pgen.csv, summary.md and the picture into the report folder of a routed design (or
    FOLDER/DESIGN), searching directly what the model may not give, and merge the new searches into its
    direct searches (direct, by default the report folder's direct_searches.csv).

    Every value is computed before any file is written, and the files, direct searches included, are then
    replaced together, so a run that fails leaves the old report whole. A lock in the design's build folder,
    held from reading the merged direct searches to the last rename, keeps two runs of one design apart.
    """
    if inverse_sigma_fc is not None:
        pgen.check_inverse_sigma(inverse_sigma_fc)
    routed = check_routed(design)
    data = read_data()
    loads = measure(design, VIEW)
    direct = Path(direct or direct_path(design))

    # Search what the model may not give
    _, wanted = evaluate(data, loads, read_direct(direct), direct_states(direct))
    added = []
    if wanted:
        if not search:
            first = next(iter(wanted.values()))
            raise WuqritError(f"{design.name}: {len(wanted)} points need a direct search ({first})")
        added = search_direct(design, wanted, jobs)

    with locked(design.build / "report"):
        files = {}
        if added:
            values, merged = merge_direct(direct, added)
            states = states_of(merged)
            files[direct] = table_text(merged, direct_title(design), tables.FIELDS)
        else:
            values, states = read_direct(direct), direct_states(direct)
        nodes, wanted = evaluate(data, loads, values, states)
        if wanted:
            raise WuqritError(f"{design.name}: {len(wanted)} direct searches gave no row in {direct}")

        # Generation probability
        out = Path(folder) / design.name if folder else design.reports
        command = f"wuqrit nets {design.argument}"
        if design.external:
            command += f" --netlist {design.routed} --spef {design.spef}"
        if inverse_sigma_fc:
            command += f" --inverse-sigma {inverse_sigma_fc:g}"
        # Count no tap or fill, which hold no transistor
        masters = [instance.master for instance in routed.instances.values() if instance.master not in PHYSICAL]
        area_total = pgen.total_area(masters, pgen.read_areas(model_path(VIEW, AREAS)))
        kept, left = pgen.split(terms(nodes, data))
        sweep = (inverse_sigma_fc,) if inverse_sigma_fc else pgen.SWEEP_FC
        prows = pgen_rows(kept, area_total, sweep)
        title = (f"# Normalised generation probability of {design.name} and its change with age, A_TOT "
                 f"{area_total:.4f} um^2, {len(left)} nodes left out at every age, written by `{command}`")
        files[out / "pgen.csv"] = table_text(prows, title, PGEN_FIELDS)

        # Qcrit and share of every node
        ranking_fc = inverse_sigma_fc or pgen.RANKING_FC
        rows = add_shares(net_rows(nodes, data), pgen.ranked(kept, AGES[0], ranking_fc, area_total))
        title = (f"# Qcrit of every struck node of {design.name} in fC, from the {VIEW} model, tables and direct "
                 f"searches, ranked by the least fresh value, with each node's share in % of the generation "
                 f"probability at {AGES[0]} and 1/sigma = {ranking_fc:g} fC and its rank by share, written by "
                 f"`{command}`")
        files[out / "nets.csv"] = table_text(rows, title, FIELDS)

        # Summary and picture
        files[out / "summary.md"] = summary.text(design, rows, prows, kept, left, area_total, command,
                                                 nor_loss(data), ranking_fc)
        picture = io.BytesIO()
        summary.picture(rows, picture, design.name)
        files[out / summary.PICTURE] = picture.getvalue()

        # Replace every file at once
        replace_together(files)
    direct_count = sum(1 for row in rows if DIRECT in row["source"])
    merged_note = f", and {direct} with {len(added)} new rows" if added else ""
    progress(f"nets: {out / 'nets.csv'}, {len(rows)} rows ({direct_count} with direct searches), "
             f"{out / 'pgen.csv'}, {out / 'summary.md'} and {out / summary.PICTURE}{merged_note}")
    return rows, prows, kept, left, area_total
