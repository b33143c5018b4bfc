# Liberty characterisation with one ngspice process per table point against one per arc

import sys
import time

from wuqrit import arcs, cells, progress
from wuqrit.corners import corner
from wuqrit.files import run_folder
from wuqrit.kit import VIEWS
from wuqrit.pool import run_all, workers
from wuqrit.spice import corner_conditions

USAGE = "usage: python3 scripts/speed_study.py VIEW [CELL ...] (default cells: inv_1 nand4_2; corner tt)"
CELLS = ("inv_1", "nand4_2")
CORNER = "tt"
FIELDS = ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "energy_rise", "energy_fall",
          "charge_rise", "charge_fall")


def _batched(job):
    record, arc, folder = job
    started = time.monotonic()
    points = arcs.measure(record, arc, corner_conditions(corner(CORNER)), folder)
    return points, time.monotonic() - started


def _single(job):
    record, arc, slew, load, folder = job
    started = time.monotonic()
    point, = arcs.measure(record, arc, corner_conditions(corner(CORNER)), folder, slews_ns=[slew], loads_pf=[load])
    return point, time.monotonic() - started


def largest_difference(batched, single):
    """Largest relative difference between the two runs' values over every field of every point."""
    worst = 0.0
    for key, point in batched.items():
        other = single[key]
        for name in FIELDS:
            one, two = getattr(point, name), getattr(other, name)
            scale = max(abs(one), abs(two))
            if scale > 0:
                worst = max(worst, abs(one - two) / scale)
    return worst


def main(view, names):
    if view not in VIEWS:
        sys.exit(f"unknown view '{view}': the views are {', '.join(VIEWS)}\n{USAGE}")
    records = [cells.load(name, view) for name in names]
    invocation = run_folder()
    conditions = corner_conditions(corner(CORNER))

    # Truth tables, outside both timings
    work = []
    for record in records:
        table, _ = arcs.logic_and_leakage(record, conditions, invocation / "logic" / record.short)
        work += [(record, arc) for arc in arcs.arcs(record, table)]
    pool = workers(10 ** 6)
    progress(f"speed: {len(work)} arcs of {', '.join(names)} at {CORNER}, {view} view, a pool of {pool} workers, "
             f"run folders in {invocation}")

    # One process per arc, every point by alter
    started = time.monotonic()
    jobs = [(record, arc, invocation / "batched" / record.short / f"{index}") for index, (record, arc) in enumerate(work)]
    results = run_all(_batched, jobs)
    batched_wall = time.monotonic() - started
    batched = {}
    for (record, arc), (points, _) in zip(work, results):
        batched.update({(record.name, arc, point.slew, point.load): point for point in points})
    batched_busy = sum(seconds for _, seconds in results)
    progress(f"speed: one process per arc, {len(jobs)} processes, {batched_wall:.1f} s")

    # One process per point, each loading the models again
    jobs = []
    for index, (record, arc) in enumerate(work):
        slews, loads = arcs.grid(record)
        jobs += [(record, arc, slew, load, invocation / "single" / record.short / f"{index}_{row}_{column}")
                 for row, slew in enumerate(slews) for column, load in enumerate(loads)]
    started = time.monotonic()
    results = run_all(_single, jobs)
    single_wall = time.monotonic() - started
    single = {(record.name, arc, point.slew, point.load): point
              for (record, arc, *_), (point, _) in zip(jobs, results)}
    single_busy = sum(seconds for _, seconds in results)
    progress(f"speed: one process per point, {len(jobs)} processes, {single_wall:.1f} s")

    if set(single) != set(batched):
        sys.exit("speed: the two runs measured different points")
    print(f"| Method | Processes | Wall time | Process time | Points |")
    print("|---|---|---|---|---|")
    print(f"| one process per arc | {len(work)} | {batched_wall:.1f} s | {batched_busy:.1f} s | {len(batched)} |")
    print(f"| one process per point | {len(jobs)} | {single_wall:.1f} s | {single_busy:.1f} s | {len(single)} |")
    print()
    print(f"Wall time ratio (per point / per arc): {single_wall / batched_wall:.2f} on {pool} workers; "
          f"process time ratio: {single_busy / batched_busy:.2f}; largest relative difference of any value: "
          f"{largest_difference(batched, single):.2e}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(USAGE)
    main(sys.argv[1], sys.argv[2:] or list(CELLS))
