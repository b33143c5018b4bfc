# Run folders, loads and whole-file writes

import csv
import math
import os
import tempfile
import time
from pathlib import Path

from . import WuqritError
from .csvfile import numbered_rows
from .kit import CELLS

RUNS = Path("build/runs")


def check_load(load):
    """One external load in fF, refused unless it is a finite number of 0 fF or more."""
    try:
        value = float(load)
    except (TypeError, ValueError):
        raise WuqritError(f"'{load}' is not a load in fF") from None
    if not math.isfinite(value):
        raise WuqritError(f"{load} is not a finite load in fF")
    if value < 0:
        raise WuqritError(f"{value:g} fF is negative, and a load is 0 fF or more")
    return value


def check_loads(loads_ff, option="--loads"):
    """External loads in fF, each checked and given once."""
    checked = []
    for load in loads_ff:
        try:
            value = check_load(load)
        except WuqritError as error:
            raise WuqritError(f"{option}: {error}") from None
        if value in checked:
            raise WuqritError(f"{option}: {value:g} fF is given twice")
        checked.append(value)
    if not checked:
        raise WuqritError(f"{option}: no load given")
    return tuple(checked)


def run_folder(runs=RUNS):
    """A run folder of its own for one invocation, so that two invocations never share one."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=time.strftime("%Y%m%d-%H%M%S-"), dir=runs))


def write(handle, rows, title, fields):
    handle.write(title + "\n")
    writer = csv.DictWriter(handle, fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)


def replace_with(path, write_to):
    """Write a file through a temporary file beside it, renamed over it, so no reader sees half.

    write_to(handle) writes the file's content.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=path.name + ".", suffix=".tmp",
                                         newline="", delete=False)
    try:
        with handle:
            write_to(handle)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def replace_file(path, rows, title, fields):
    """Write a table to a temporary file beside it and rename it over the table, so no reader sees half."""
    replace_with(path, lambda handle: write(handle, rows, title, fields))


def merged(path, rows, chosen, fields, column):
    """The rows of a file, with the chosen cells' rows (by column) replaced by rows, in the library's order."""
    path = Path(path)
    kept = []
    if set(chosen) != set(CELLS):
        if not path.exists():
            raise WuqritError(f"{path}: no file to keep the other cells' rows of; measure every cell first")
        kept = [row for _, row in numbered_rows(path, fields) if row[column] not in chosen]
    strays = sorted({row[column] for row in kept + rows if row[column] not in CELLS})
    if strays:
        raise WuqritError(f"{path}: rows of {', '.join(strays)}, which is not a cell of the library")
    return sorted(kept + rows, key=lambda row: CELLS.index(row[column]))
