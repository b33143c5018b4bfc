# SDF of a routed design at every age

import re
from pathlib import Path

from .. import WuqritError, progress
from ..liberty import path as liberty_path
from . import tools
from .loads import AGES, run_sta

# The last line of each of report_annotated_delay's and report_annotated_check's tables: total, annotated, not
TOTAL = re.compile(r"^-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)


def annotation(text, source):
    """The delay and check totals of a read-back's report, each as (total, annotated, not annotated)."""
    totals = [tuple(int(value) for value in match.groups()) for match in TOTAL.finditer(text)]
    if len(totals) != 2:
        raise WuqritError(f"{source}: {len(totals)} annotation totals where the delay and check reports give 2")
    return totals


def read_back(design, sdf, age, view, runs):
    """Read one SDF into OpenSTA at its age, refused on a warning or on any arc left without annotation."""
    log = Path(runs) / f"read_{age}.log"
    text = tools.run(["sta", "-no_init", "-no_splash", "-exit", tools.script("sdf_read.tcl")], log,
                     what=f"read {sdf}",
                     env={"WUQRIT_LIBERTY": str(liberty_path(view, age)), "WUQRIT_NETLIST": str(design.routed),
                          "WUQRIT_TOP": design.name, "WUQRIT_SDC": str(design.sdc), "WUQRIT_SDF": str(sdf)})
    bad = tools.warnings(text)
    if bad:
        raise WuqritError(f"OpenSTA reading {sdf} (log {log}):\n" + "\n".join(bad))
    (delays, left, missing), checks = annotation(text, str(log))
    if delays == 0:
        raise WuqritError(f"{sdf}: OpenSTA found no delay arcs to annotate (log {log})")
    if missing or checks[2]:
        raise WuqritError(f"{sdf}: {missing} delay arcs and {checks[2]} checks left without annotation (log {log})")
    return delays


def write_sdf(design, view="extracted", folder=None, runs=None):
    """Write the SDF of a routed design at every age, and read each back."""
    folder = Path(folder or design.build)
    runs = Path(runs or design.build / "sdf")
    folder.mkdir(parents=True, exist_ok=True)
    written = runs / "written"
    written.mkdir(parents=True, exist_ok=True)
    run_sta(design, "sdf_write.tcl", view, runs, env={"WUQRIT_OUT": str(written)})

    # Read each back before it takes its place
    paths = []
    for age in AGES:
        sdf = written / f"{age}.sdf"
        if not sdf.is_file():
            raise WuqritError(f"OpenSTA wrote no SDF at {age} in {written}")
        arcs = read_back(design, sdf, age, view, runs)
        target = folder / f"{design.name}_{view}_{age}.sdf"
        sdf.replace(target)
        paths.append(target)
        progress(f"sdf: {target}, {arcs} delay arcs annotated")
    return paths
