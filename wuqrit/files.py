# Run folders, loads and whole-file writes

import contextlib
import csv
import fcntl
import math
import os
import tempfile
import time
from pathlib import Path

from . import WuqritError
from .csvfile import numbered_rows
from .kit import CELLS

RUNS = Path("build/runs")
# The load grid of an output's table, and of an internal node's, whose Qcrit climbs steeply with the
# output's load above 20 fF (mux2i_2 int_S held high: 55 fC at 20 fF, 91 at 50 and 408 at 100), so its
# grid is 10 fF apart there (design review, W1)
LOADS_FF = (0, 2, 5, 10, 20, 50, 100)
INTERNAL_LOADS_FF = (0, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100)
# The largest external load of a search: ten times the grids' last load, and a Qcrit well inside the
# search's bracket, which doubles 14 times from 1 fC to 16 pC (inv_8 held low: 703 fC at 100 fF)
MAX_LOAD_FF = 1000


def check_load(load):
    """One external load in fF, refused unless it is a finite number from 0 fF to MAX_LOAD_FF."""
    try:
        value = float(load)
    except (TypeError, ValueError):
        raise WuqritError(f"'{load}' is not a load in fF") from None
    if not math.isfinite(value):
        raise WuqritError(f"{load} is not a finite load in fF")
    if value < 0:
        raise WuqritError(f"{value:g} fF is negative, and a load is 0 fF or more")
    if value > MAX_LOAD_FF:
        raise WuqritError(f"{value:g} fF is over the largest load allowed, {MAX_LOAD_FF:g} fF")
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


@contextlib.contextmanager
def locked(path):
    """Hold a file's lock (a file of its own beside it) for a read, change and write of the file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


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
