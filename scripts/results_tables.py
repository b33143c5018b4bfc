# Markdown tables of doc/results.md from the committed tables and signoff's values

import csv
import re
import statistics
import sys
from collections import defaultdict

from wuqrit import left_out, liberty, tables
from wuqrit.corners import CORNERS
from wuqrit.kit import CELLS, OUTPUTS, VIEWS, short_name

USAGE = """usage: python3 scripts/results_tables.py qcrit VIEW
       python3 scripts/results_tables.py transients VIEW
       python3 scripts/results_tables.py drivers
       python3 scripts/results_tables.py aging VIEW
       python3 scripts/results_tables.py benches VALUES.csv [VALUES.csv ...]
       python3 scripts/results_tables.py arcs REPORT.json
       python3 scripts/results_tables.py side_states
       python3 scripts/results_tables.py limits
       python3 scripts/results_tables.py validation SIGNOFF_FOLDER"""
SHOWN_LOADS_FF = (0, 5, 20, 100)


def _grid(view, fanout="sky130_fd_sc_hd__inv_1"):
    """Grid rows of a view into inv_1 pin A, keyed by (driver, node, polarity, corner), then by load."""
    grid = defaultdict(dict)
    for row in tables.read(f"models/{view}/qcrit_tables.csv"):
        if row["kind"] == "grid" and row["fanout"] == fanout and row["pin"] == "A":
            grid[(row["driver"], row["node"], row["polarity"], row["corner"])][float(row["load_ff"])] = row
    return grid


def _nodes(grid, cell):
    """Struck nodes of a driver, its output (port Y or X) first, each with the name that the tables show."""
    labels = sorted({key[1] for key in grid if key[0] == cell}, key=lambda node: (node not in OUTPUTS, node))
    return [(node, "output" if node in OUTPUTS else node) for node in labels]


def _value(grid, left, view, key, load):
    """A grid point's Qcrit as text, or "left out" for a model of models/left_out.csv."""
    if (view, *key) in left:
        return "left out"
    return f"{float(grid[key][load]['qcrit_fc']):.2f}"


def qcrit(view):
    grid, left = _grid(view), left_out.read()
    loads = " | ".join(f"+{load} fF" for load in SHOWN_LOADS_FF)
    print(f"| Driver | Node | Polarity | Worst state | {loads} |")
    print("|---|---|---|---|" + "---|" * len(SHOWN_LOADS_FF))
    for cell in CELLS:
        for node, shown in _nodes(grid, cell):
            for polarity in ("high", "low"):
                keys = [(cell, node, polarity, name) for name in CORNERS]
                values = [" / ".join(_value(grid, left, view, key, load) for key in keys) for load in SHOWN_LOADS_FF]
                state = grid[keys[0]][0]["state"]
                print(f"| {short_name(cell)} | {shown} | {polarity} | {state} | {' | '.join(values)} |")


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
    grid = _grid("extracted")
    worst = {(driver, node, polarity): rows[0.0]["state"]
             for (driver, node, polarity, name), rows in grid.items() if name == "tt"}
    found = {}
    for view in ("extracted", "plain"):
        with open(f"models/{view}/drivers.csv") as handle:
            for row in csv.DictReader(line for line in handle if not line.startswith("#")):
                found[(view, row["driver"], row["node"], row["polarity"], row["state"])] = row
    print("| Driver | Node | Polarity | Worst state | S (um) | Cout extracted (fF) | Cout plain (fF) | Area (um^2) |")
    print("|---|---|---|---|---|---|---|---|")
    for cell in CELLS:
        for node, shown in _nodes(grid, cell):
            for polarity in ("high", "low"):
                state = worst[(cell, node, polarity)]
                extracted, plain = (found[(view, cell, node, polarity, state)] for view in ("extracted", "plain"))
                print(f"| {short_name(cell)} | {shown} | {polarity} | {state} | {extracted['strength_um']} | "
                      f"{extracted['cout_ff']} | {plain['cout_ff']} | {extracted['area_um2']} |")


def aging(view):
    """Relative Qcrit loss of each driver from tt to tt_10y, at +0 fF."""
    grid, left = _grid(view), left_out.read()
    print("| Driver | Node | Held high (pull-up, NBTI) | Held low (pull-down, PBTI) |")
    print("|---|---|---|---|")
    for cell in CELLS:
        for node, shown in _nodes(grid, cell):
            losses = []
            for polarity in ("high", "low"):
                if any((view, cell, node, polarity, name) in left for name in ("tt", "tt_10y")):
                    losses.append("left out")
                    continue
                fresh, aged = (float(grid[(cell, node, polarity, name)][0.0]["qcrit_fc"]) for name in ("tt", "tt_10y"))
                losses.append(f"{100 * (aged - fresh) / fresh:+.1f}%")
            print(f"| {short_name(cell)} | {shown} | {losses[0]} | {losses[1]} |")


def _bench_order(name):
    # Each view's per-driver benches in the library's order, then its other benches by name
    shorts = [short_name(cell) for cell in CELLS]
    short = name.removeprefix("qcrit_").removeprefix("plain_")
    return ("plain" in name, shorts.index(short) if short in shorts else len(shorts), name)


def benches(paths):
    values = defaultdict(dict)
    for path in paths:
        with open(path) as handle:
            for row in csv.DictReader(handle):
                values[row["row"]][row["where"]] = float(row["value"])
    names = sorted({row.rsplit("_", 1)[0] for row in values}, key=_bench_order)
    header = " | ".join(f"error_pct {name}" for name in CORNERS)
    aged = [name for name in CORNERS if CORNERS[name].years > 0]
    print(f"| Bench | {header} | " + " | ".join(f"aging_shift_error_pct {name}" for name in aged) + " |")
    print("|---|" + "---|" * (len(CORNERS) + len(aged)))
    for name in names:
        errors = [f"{values[name + '_error'][corner]:.3f}" for corner in CORNERS]
        aging = [f"{values[name + '_aging'][corner]:.3f}" for corner in aged]
        print(f"| {name} | {' | '.join(errors)} | {' | '.join(aging)} |")


PATH_LINE = re.compile(r"^(\w+) path (\d+) at (\w+): .*: STA ([\d.]+) ps, ngspice ([\d.]+) ps, error ([-+][\d.]+)%$")
STAGE_LINE = re.compile(r"^  (\S+) +(\w+) +(\S+) +(\S+(?: \S+=\d)*) +([\d.]+) +([\d.]+) +([-+][\d.]+) +([\d.]+) +([\d.]+) "
                        r"+([-+][\d.]+)$")
STRIKE_LINE = re.compile(r"^(\w+):(\S+) +(\w+) +.* (high|low) +([\d.]+) +([\d.]+) +([\d.]+) +([\d.]+)"
                         r"(?: +([-+][\d.]+) +([-+][\d.]+) +([\d.]+))?$")


def _log(folder, bench, corner_name):
    path = f"{folder}/spec/{bench}/{corner_name}/command.log"
    try:
        with open(path) as handle:
            return path, handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror}")


def validation(folder):
    """Per design and age: the worst path and stage errors of the bench paths, and the worst in-context errors of
    qcrit_incontext, from the printout of a signoff run's two benches."""
    print("| Design | Corner | Paths | Worst path error | Worst stage delay error | Worst stage slew error |")
    print("|---|---|---|---|---|---|")
    for design in ("b02", "alu"):
        for corner_name in CORNERS:
            path, lines = _log(folder, "paths", corner_name)
            paths, stages, current = [], [], None
            for line in lines:
                match = PATH_LINE.match(line)
                if match:
                    current = match.group(1)
                    if current == design:
                        paths.append(float(match.group(6)))
                    continue
                match = STAGE_LINE.match(line)
                if match and current == design:
                    stages.append((float(match.group(7)), float(match.group(10))))
            if not paths or not stages:
                raise SystemExit(f"{path}: no path of {design}")
            worst = max(paths, key=abs)
            delay = max((stage[0] for stage in stages), key=abs)
            slew = max((stage[1] for stage in stages), key=abs)
            print(f"| {design} | {corner_name} | {len(paths)} | {worst:+.2f}% | {delay:+.2f}% | {slew:+.2f}% |")
    print()
    print("| Design | Corner | Strikes | Worst error | Where | Worst aging shift error | Where |")
    print("|---|---|---|---|---|---|---|")
    for design in ("b02", "alu"):
        for corner_name in CORNERS:
            path, lines = _log(folder, "qcrit_incontext", corner_name)
            rows = [match for match in map(STRIKE_LINE.match, lines) if match and match.group(1) == design]
            if not rows:
                raise SystemExit(f"{path}: no strike on {design}")
            worst = max(rows, key=lambda match: float(match.group(8)))
            cells = [f"| {design} | {corner_name} | {len(rows)} | {float(worst.group(8)):.2f}% | "
                     f"{worst.group(2)} {worst.group(4)} |"]
            if CORNERS[corner_name].years > 0:
                if any(match.group(11) is None for match in rows):
                    raise SystemExit(f"{path}: an aged strike without its shift")
                shift = max(rows, key=lambda match: float(match.group(11)))
                cells.append(f" {float(shift.group(11)):.2f}% | {shift.group(2)} {shift.group(4)} |")
            else:
                cells.append(" none at t = 0 | |")
            print("".join(cells))


# signoff's bound on a delay or slew: 5% of ngspice's value, and never less than 2 ps
ARC_SHARE = 0.05
ARC_PS = 2.0


def arc_errors(report):
    """Each delay and slew item of signoff's arcs check: corner, kind, error in ps and in percent of the
    nearest ngspice value, that error over its allowance, and the item's name."""
    found = []
    for item in report["checks"]["arcs"]["items"]:
        parts = item["name"].split("/")
        if len(parts) < 4 or parts[2] not in ("delay", "slew"):
            continue
        if "table_ps" not in item or not item.get("ngspice_ps"):
            raise SystemExit(f"arcs item {item['name']}: no table_ps or ngspice_ps")
        # ngspice gives a range over the side states that the arc allows, and the table may lie anywhere in it
        low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
        simulated = min(max(item["table_ps"], low), high)
        error = item["table_ps"] - simulated
        allowance = max(ARC_SHARE * abs(simulated), ARC_PS)
        found.append((parts[1], parts[2], error, 100 * error / simulated, abs(error) / allowance, item["name"]))
    if not found:
        raise SystemExit("no delay or slew item in the arcs check")
    return found


def arcs(path):
    import json
    with open(path) as handle:
        found = arc_errors(json.load(handle))
    print("| Corner | Kind | Items | Worst error over its allowance | Error there | Where | Median absolute error |")
    print("|---|---|---|---|---|---|---|")
    for corner_name in CORNERS:
        for kind in ("delay", "slew"):
            mine = [item for item in found if item[0] == corner_name and item[1] == kind]
            if not mine:
                raise SystemExit(f"no {kind} item at {corner_name}")
            worst = max(mine, key=lambda item: item[4])
            print(f"| {corner_name} | {kind} | {len(mine)} | {worst[4]:.2f} | {worst[2]:+.2f} ps ({worst[3]:+.2f}%) | "
                  f"{worst[5]} | {statistics.median(abs(item[3]) for item in mine):.2f}% |")


def side_states():
    """Each pin's worst spread between its side states over the three ages, in both views, and the groups it
    decided, from the notes of the written Liberty."""
    worst = defaultdict(dict)
    for view in VIEWS:
        for corner_name in CORNERS:
            path = liberty.path(view, corner_name)
            for name, notes in liberty.spread_notes(path.read_text(), str(path)).items():
                for pin, kind, ratio, split in notes:
                    old = worst[(name, pin, kind)].get(view, (0.0, split))
                    if old[1] != split:
                        sys.exit(f"{path}: {short_name(name)} pin {pin} {kind} splits at one age and not another")
                    worst[(name, pin, kind)][view] = (max(old[0], ratio), split)
    kinds = {"timing": "Delay and slew", "energy": "Output energy", "still": "Energy, output still"}
    print("| Cell | Pin | Spread of | Extracted | Plain |")
    print("|---|---|---|---|---|")
    for (name, pin, kind), views in worst.items():
        if set(views) != set(VIEWS):
            sys.exit(f"{short_name(name)} pin {pin} {kind}: a spread in one view only")
        shown = [f"{views[view][0]:.3g}, {liberty.SPLIT if views[view][1] else liberty.ONE}"
                 for view in ("extracted", "plain")]
        print(f"| {short_name(name)} | {pin} | {kinds[kind]} | {' | '.join(shown)} |")


def limits():
    """Each output's max_capacitance and max_transition at every age in both views, from the written Liberty."""
    found = defaultdict(dict)
    for view in ("extracted", "plain"):
        for corner_name in CORNERS:
            path = liberty.path(view, corner_name)
            _, groups, _ = liberty.cell_groups(path.read_text(), str(path))
            for name, group in groups.items():
                output = group[group.index("direction : output;"):]
                values = [re.search(rf"{key} : ([\d.]+);", output) for key in ("max_capacitance", "max_transition")]
                if not all(values):
                    sys.exit(f"{path}: {short_name(name)} has no max_capacitance or max_transition on its output")
                found[name][(view, corner_name)] = [float(value.group(1)) for value in values]
    ages = " | ".join(f"{view} {corner_name}" for view in ("extracted", "plain") for corner_name in CORNERS)
    print(f"| Cell | {ages} |")
    print("|---|" + "---|" * (2 * len(CORNERS)))
    for name, values in found.items():
        shown = [f"{values[(view, corner_name)][0] * 1000:.2f} fF, {values[(view, corner_name)][1]:.4f} ns"
                 for view in ("extracted", "plain") for corner_name in CORNERS]
        print(f"| {short_name(name)} | {' | '.join(shown)} |")


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("qcrit", "transients", "drivers", "aging", "benches", "arcs", "validation",
                                                 "side_states", "limits"):
        sys.exit(USAGE)
    if sys.argv[1] == "drivers":
        drivers()
    elif sys.argv[1] == "side_states":
        side_states()
    elif sys.argv[1] == "limits":
        limits()
    elif sys.argv[1] == "benches":
        benches(sys.argv[2:])
    elif sys.argv[1] == "arcs":
        arcs(sys.argv[2])
    elif sys.argv[1] == "validation":
        validation(sys.argv[2])
    else:
        {"qcrit": qcrit, "transients": transients, "aging": aging}[sys.argv[1]](sys.argv[2])
