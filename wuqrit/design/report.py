# Per-net report of a design: Qcrit of every struck node, and the lifetime change of its generation probability

import math
from pathlib import Path

from .. import WuqritError, progress
from ..files import replace_with, write
from ..kit import REFERENCE, cell_name, short_name
from ..levels import POLARITIES
from ..paths import AREAS, model_path
from . import netlist, pgen
from .loads import AGES, measure
from .nets import (DIRECT, FIELDS, LEFT_OUT, NONE, REPORTS, VIEW, direct_path, direct_states, evaluate, read_data,
                   read_direct, search_direct)
from .summary import write_summary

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
            # The critical area stays the weakest state's, which the generation probability takes
            _, area = data.drivers[(node.cell, node.label, polarity)]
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


def terms(nodes, data):
    """Each struck node's areas and Qcrit for the generation probability."""
    found = []
    for node in nodes:
        if node.kind == "input":
            continue
        areas = {polarity: data.drivers[(node.cell, node.label, polarity)][1] for polarity in POLARITIES}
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


def build(design, inverse_sigma_fc=None, search=True, jobs=None, folder=REPORTS):
    """Write reports/DESIGN/nets.csv and pgen.csv for a routed design, searching directly what the model
    may not give."""
    data = read_data()
    loads = measure(design, VIEW)
    direct = read_direct(direct_path(design))
    nodes, wanted = evaluate(data, loads, direct, direct_states(direct_path(design)))
    if wanted:
        if not search:
            first = next(iter(wanted.values()))
            raise WuqritError(f"{design.name}: {len(wanted)} points need a direct search ({first})")
        search_direct(design, wanted, jobs)
        direct = read_direct(direct_path(design))
        nodes, wanted = evaluate(data, loads, direct, direct_states(direct_path(design)))
        if wanted:
            raise WuqritError(f"{design.name}: {len(wanted)} direct searches gave no row in {direct_path(design)}")

    # Qcrit of every node
    out = Path(folder) / design.name
    rows = net_rows(nodes, data)
    command = f"wuqrit nets {design.name}" + (f" --inverse-sigma {inverse_sigma_fc:g}" if inverse_sigma_fc else "")
    title = (f"# Qcrit of every struck node of {design.name} in fC, from the {VIEW} model, tables and direct "
             f"searches, ranked by the fresh value, written by `{command}`")
    replace_with(out / "nets.csv", lambda handle: write(handle, rows, title, FIELDS))

    # Generation probability
    masters = [instance.master for instance in netlist.read(design.routed).instances.values()]
    area_total = pgen.total_area(masters, pgen.read_areas(model_path(VIEW, AREAS)))
    kept, left = pgen.split(terms(nodes, data))
    sweep = (inverse_sigma_fc,) if inverse_sigma_fc else pgen.SWEEP_FC
    prows = pgen_rows(kept, area_total, sweep)
    title = (f"# Normalised generation probability of {design.name} and its change with age, A_TOT "
             f"{area_total:.4f} um^2, {len(left)} nodes left out at every age, written by `{command}`")
    replace_with(out / "pgen.csv", lambda handle: write(handle, prows, title, PGEN_FIELDS))
    summary = write_summary(design, Path(folder), rows, prows, kept, left, area_total, command, nor_loss(data))
    direct_count = sum(1 for row in rows if DIRECT in row["source"])
    progress(f"nets: {out / 'nets.csv'}, {len(rows)} rows ({direct_count} with direct searches), "
             f"{out / 'pgen.csv'} and {summary}")
    return rows, prows, kept, left, area_total
