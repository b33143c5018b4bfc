# Markdown tables of doc/results.md from the committed tables and signoff's values

import csv
import statistics
import sys
from collections import defaultdict

from wuqrit import tables
from wuqrit.corners import CORNERS
from wuqrit.kit import CELLS, short_name

USAGE = """usage: python3 scripts/results_tables.py qcrit VIEW
       python3 scripts/results_tables.py transients VIEW
       python3 scripts/results_tables.py drivers
       python3 scripts/results_tables.py aging VIEW
       python3 scripts/results_tables.py benches VALUES.csv [VALUES.csv ...]"""
SHOWN_LOADS_FF = (0, 5, 20, 100)


def _grid(view, fanout="sky130_fd_sc_hd__inv_1"):
    """Grid rows of a view into inv_1 pin A, keyed by (driver, polarity, corner), then by load."""
    grid = defaultdict(dict)
    for row in tables.read(f"models/{view}/qcrit_tables.csv"):
        if row["kind"] == "grid" and row["fanout"] == fanout and row["pin"] == "A":
            grid[(row["driver"], row["polarity"], row["corner"])][float(row["load_ff"])] = row
    return grid


def qcrit(view):
    grid = _grid(view)
    loads = " | ".join(f"+{load} fF" for load in SHOWN_LOADS_FF)
    print(f"| Driver | Polarity | Worst state | {loads} |")
    print("|---|---|---|" + "---|" * len(SHOWN_LOADS_FF))
    for cell in CELLS:
        for polarity in ("high", "low"):
            points = [grid[(cell, polarity, name)] for name in CORNERS]
            values = [" / ".join(f"{float(point[load]['qcrit_fc']):.2f}" for point in points)
                      for load in SHOWN_LOADS_FF]
            state = points[0][0]["state"]
            print(f"| {short_name(cell)} | {polarity} | {state} | {' | '.join(values)} |")


def transients(view):
    searches = defaultdict(list)
    for row in tables.searched(tables.read(f"models/{view}/qcrit_tables.csv")):
        if row["fanout"] == "sky130_fd_sc_hd__inv_1":
            searches[row["driver"]].append(int(row["transients"]))
    print("| Driver | Searches | Transients | Least | Median | Greatest |")
    print("|---|---|---|---|---|---|")
    for cell in CELLS:
        counts = searches[cell]
        print(f"| {short_name(cell)} | {len(counts)} | {sum(counts)} | {min(counts)} | "
              f"{statistics.median(counts):g} | {max(counts)} |")


def drivers():
    """Strength, Cout and critical area of each driver's worst extracted state (least Qcrit at tt and +0 fF)."""
    worst = {(driver, polarity): rows[0.0]["state"]
             for (driver, polarity, name), rows in _grid("extracted").items() if name == "tt"}
    found = {}
    for view in ("extracted", "plain"):
        with open(f"models/{view}/drivers.csv") as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                found[(view, row["driver"], row["polarity"], row["state"])] = row
    print("| Driver | Polarity | Worst state | S (um) | Cout extracted (fF) | Cout plain (fF) | Area (um^2) |")
    print("|---|---|---|---|---|---|---|")
    for cell in CELLS:
        for polarity in ("high", "low"):
            state = worst[(cell, polarity)]
            extracted, plain = (found[(view, cell, polarity, state)] for view in ("extracted", "plain"))
            print(f"| {short_name(cell)} | {polarity} | {state} | {extracted['strength_um']} | "
                  f"{extracted['cout_ff']} | {plain['cout_ff']} | {extracted['area_um2']} |")


def aging(view):
    """Relative Qcrit loss of each driver from tt to tt_10y, at +0 fF."""
    grid = _grid(view)
    print("| Driver | Held high (pull-up, NBTI) | Held low (pull-down, PBTI) |")
    print("|---|---|---|")
    for cell in CELLS:
        losses = []
        for polarity in ("high", "low"):
            fresh, aged = (float(grid[(cell, polarity, name)][0.0]["qcrit_fc"]) for name in ("tt", "tt_10y"))
            losses.append(f"{100 * (aged - fresh) / fresh:+.1f}%")
        print(f"| {short_name(cell)} | {losses[0]} | {losses[1]} |")


def benches(paths):
    values = defaultdict(dict)
    for path in paths:
        with open(path) as handle:
            for row in csv.DictReader(handle):
                values[row["row"]][row["where"]] = float(row["value"])
    names = sorted({row.rsplit("_", 1)[0] for row in values}, key=lambda name: (
        "plain" in name, CELLS.index("sky130_fd_sc_hd__" + name.removeprefix("qcrit_").removeprefix("plain_"))))
    header = " | ".join(f"error_pct {name}" for name in CORNERS)
    aged = [name for name in CORNERS if CORNERS[name].years > 0]
    print(f"| Bench | {header} | " + " | ".join(f"aging_shift_error_pct {name}" for name in aged) + " |")
    print("|---|" + "---|" * (len(CORNERS) + len(aged)))
    for name in names:
        errors = [f"{values[name + '_error'][corner]:.3f}" for corner in CORNERS]
        aging = [f"{values[name + '_aging'][corner]:.3f}" for corner in aged]
        print(f"| {name} | {' | '.join(errors)} | {' | '.join(aging)} |")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("qcrit", "transients", "drivers", "aging", "benches"):
        sys.exit(USAGE)
    if sys.argv[1] == "drivers":
        drivers()
    elif sys.argv[1] == "benches":
        benches(sys.argv[2:])
    else:
        {"qcrit": qcrit, "transients": transients, "aging": aging}[sys.argv[1]](sys.argv[2])
