# Per-net loads of a routed design through OpenSTA

import csv
import math
from pathlib import Path

from .. import WuqritError, progress
from ..corners import CORNERS
from ..files import replace_with, run_folder, write
from ..liberty import path as liberty_path
from . import netlist, spef, tools

AGES = tuple(CORNERS)
FF_PER_F = 1e15
FIELDS = ["age", "net", "driver", "driver_cell", "fanout", "fanout_cells", "ports", "wire_ff", "port_ff",
          "pin_min_ff", "pin_max_ff", "total_min_ff", "total_max_ff"]
CAPACITANCES = FIELDS[7:]
RAW_FIELDS = FIELDS[:7] + [name.removesuffix("_ff") + "_f" for name in CAPACITANCES]
LISTS = ("driver", "driver_cell", "fanout", "fanout_cells", "ports")


def scenes(view):
    """The scenes of one run: each age with its Liberty file and library name."""
    chosen = []
    for age in AGES:
        path = liberty_path(view, age)
        if not path.is_file():
            raise WuqritError(f"{path} is missing: the loads read the Liberty of every age")
        chosen += [age, str(path), path.stem]
    return chosen


def check_spef(design):
    """Refuse a routed SPEF that OpenSTA would read wrongly, before OpenSTA runs and anything is written."""
    routed = netlist.read(design.routed)
    nets = {net for instance in routed.instances.values() for net in instance.pins.values() if net}
    return spef.check(design.spef, nets | set(routed.ports))


def run_sta(design, script, view, runs, env=None):
    """Run one of the package's OpenSTA scripts on the routed design at every age, refused on any warning."""
    design.write_constraints()
    for source in (design.routed, design.spef):
        if not source.is_file():
            raise WuqritError(f"{source} is missing: run `wuqrit route {design.argument}` first")
    check_spef(design)
    log = Path(runs) / (Path(script).stem + ".log")
    text = tools.run(["sta", "-no_init", "-no_splash", "-exit", tools.script(script)], log,
                     what=f"{Path(script).stem} {design.name}",
                     env={"WUQRIT_SCENES": " ".join(scenes(view)), "WUQRIT_NETLIST": str(design.routed),
                          "WUQRIT_TOP": design.name, "WUQRIT_SPEF": str(design.spef),
                          "WUQRIT_SDC": str(design.sdc), **(env or {})})
    bad = tools.warnings(text)
    if bad:
        raise WuqritError(f"OpenSTA on {design.name} (log {log}):\n" + "\n".join(bad))
    return text


def femto(text, where):
    """A capacitance that OpenSTA gave in farads, in fF."""
    try:
        value = float(text)
    except ValueError:
        raise WuqritError(f"{where}: '{text}' is not a capacitance") from None
    if not math.isfinite(value) or value < 0:
        raise WuqritError(f"{where}: {text} is not a capacitance of 0 F or more")
    return value * FF_PER_F


def read_raw(path):
    """The rows that loads.tcl wrote, each capacitance in fF, with every net given once at every age."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise WuqritError(f"can't read {path}: {error.strerror}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != RAW_FIELDS:
            raise WuqritError(f"{path}, line 1: the header is not {','.join(RAW_FIELDS)}")
        rows, seen = [], {}
        for number, fields in enumerate(reader, start=2):
            where = f"{path}, line {number}"
            if len(fields) != len(RAW_FIELDS):
                raise WuqritError(f"{where}: {len(fields)} fields where {len(RAW_FIELDS)} are expected")
            row = dict(zip(FIELDS, fields))
            if row["age"] not in AGES:
                raise WuqritError(f"{where}: unknown age '{row['age']}'")
            if len(row["driver"].split()) > 1:
                raise WuqritError(f"{where}: net {row['net']} has more than one driver")
            if (row["age"], row["net"]) in seen:
                raise WuqritError(f"{where}: net {row['net']} is given twice at {row['age']}")
            seen[row["age"], row["net"]] = number
            for name in CAPACITANCES:
                row[name] = femto(row[name], f"{where}, {name}")
            rows.append(row)
    nets = {age: {net for seen_age, net in seen if seen_age == age} for age in AGES}
    for age in AGES:
        if nets[age] != nets[AGES[0]]:
            raise WuqritError(f"{path}: the nets at {age} differ from those at {AGES[0]}")
    if not rows:
        raise WuqritError(f"{path}: no nets")
    return rows


def measure(design, view="extracted", runs=None):
    """Every net of a routed design at every age: driver, fan-out pins and cells, ports and capacitances in fF.

    Without runs, each call takes a run folder of its own under build/designs/DESIGN/loads, so two runs at
    once never share the raw file.
    """
    runs = Path(runs) if runs else run_folder(design.build / "loads")
    raw = runs / "loads_raw.csv"
    run_sta(design, "loads.tcl", view, runs, env={"WUQRIT_OUT": str(raw)})
    return read_raw(raw)


def write_loads(design, view="extracted", out=None):
    out = design.check_out(out or design.build / "loads.csv", design.build / "loads.csv")
    rows = measure(design, view)
    title = (f"# Nets of {design.name} at every age with the {view} Liberty and the routed SPEF, capacitances in fF, "
             f"written by `wuqrit loads {design.argument}`")
    formatted = [{**row, **{name: f"{row[name]:.6f}" for name in CAPACITANCES}} for row in rows]
    replace_with(out, lambda handle: write(handle, formatted, title, FIELDS))
    progress(f"loads: {out}, {len(rows) // len(AGES)} nets at {len(AGES)} ages")
    return rows
