# Delay and slew between the Liberty grid's points against ngspice at the centre of every grid cell

import sys
from itertools import product

from wuqrit import arcs, cells, progress
from wuqrit.corners import CORNERS, corner
from wuqrit.files import run_folder
from wuqrit.interpolate import in_load
from wuqrit.kit import CELLS, VIEWS, short_name
from wuqrit.pool import run_all
from wuqrit.spice import corner_conditions

USAGE = "usage: python3 scripts/grid_study.py VIEW CORNER[,CORNER...] [CELL ...] (default: every cell)"
# The arcs bound that signoff holds each delay and slew to: 5% or 2 ps, whichever is more
SHARE = 0.05
FLOOR_S = 2e-12
FIELDS = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")


def centres(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def _job(job):
    record, arc, corner_name, folder = job
    conditions = corner_conditions(corner(corner_name))
    slews, loads = arcs.grid(record)
    on = arcs.measure(record, arc, conditions, folder / "grid")
    between = arcs.measure(record, arc, conditions, folder / "centres", slews_ns=centres(slews),
                           loads_pf=centres(loads))
    progress(f"grid: {record.short} {arc.label}, {corner_name}")
    return on, between


def bilinear(slews, loads, rows, slew, load):
    """A table's value between grid points as a timer reads it: linear in load within each row, then in slew."""
    return in_load(slews, [in_load(loads, row, load, "row") for row in rows], slew, "column")


def errors(on, between):
    """Each field's error at each cell centre over its allowance: (ratio, error in s, measured, slew, load)."""
    slews = sorted({point.slew for point in on})
    loads = sorted({point.load for point in on})
    table = {(point.slew, point.load): point for point in on}
    found = {name: [] for name in FIELDS}
    for point in between:
        for name in FIELDS:
            rows = [[getattr(table[(slew, load)], name) for load in loads] for slew in slews]
            interpolated = bilinear(slews, loads, rows, point.slew, point.load)
            measured = getattr(point, name)
            error = interpolated - measured
            allowance = max(SHARE * abs(measured), FLOOR_S)
            found[name].append((abs(error) / allowance, error, measured, point.slew, point.load))
    return found


def worst(found):
    """The entry of errors() whose error is the largest share of its allowance."""
    return max(found, key=lambda item: item[0])


def main(view, corner_names, names):
    if view not in VIEWS:
        sys.exit(f"unknown view '{view}'\n{USAGE}")
    unknown = [name for name in corner_names if name not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner {', '.join(unknown)}\n{USAGE}")
    records = [cells.load(name, view) for name in names]
    invocation = run_folder()
    work = []
    for record, corner_name in product(records, corner_names):
        table, _ = arcs.logic_and_leakage(record, corner_conditions(corner(corner_name)),
                                          invocation / record.short / corner_name / "logic")
        work += [(record, arc, corner_name, invocation / record.short / corner_name / f"arc{index}")
                 for index, arc in enumerate(arcs.arcs(record, table))]
    progress(f"grid: {len(work)} arcs, {view} view, run folders in {invocation}")
    results = run_all(_job, work)

    print(f"Slews {', '.join(f'{slew:g}' for slew in arcs.SLEWS_NS)} ns; loads "
          f"{', '.join(f'{load:g}' for load in arcs.LOADS_PF)} pF times the drive strength; {view} view")
    print()
    print("| Cell | Arc | Corner | Table | Centres over 0.8 of the allowance | Worst error / allowance | Error there "
          "| Slew, load there |")
    print("|---|---|---|---|---|---|---|---|")
    for (record, arc, corner_name, _), (on, between) in zip(work, results):
        for name, found in errors(on, between).items():
            ratio, error, measured, slew, load = worst(found)
            over = sum(1 for item in found if item[0] > 0.8)
            print(f"| {record.short} | {arc.label} | {corner_name} | {name} | {over} of {len(found)} | {ratio:.2f} | "
                  f"{error * 1e12:+.2f} ps ({100 * error / measured:+.1f}%) | {slew * 1e9:g} ns, "
                  f"{load * 1e15:g} fF |")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(USAGE)
    main(sys.argv[1], sys.argv[2].split(","), sys.argv[3:] or [short_name(name) for name in CELLS])
