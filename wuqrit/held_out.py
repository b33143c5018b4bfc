# The fixed list of held-out points, which no fit reads

from dataclasses import dataclass
from pathlib import Path

from . import WuqritError
from .kit import CELLS, short_name
from .csvfile import numbered_rows
from .files import LOADS_FF, check_load

PATH = Path("models/held_out.csv")
FIELDS = ("driver", "fanout", "pin", "side", "load_ff", "why")
# Why a point is held out: a load between grid points, a point of a whole held-out driver cell, or a
# point into a fan-out pin outside the fit's
WHYS = ("between", "cell", "fanout")
# The reasons whose points lie off the load grid and are searched by `wuqrit held-out`
OFF_GRID = ("between", "fanout")


@dataclass(frozen=True)
class HeldOut:
    driver: str
    fanout: str
    pin: str
    side: str
    load_ff: float
    why: str

    @property
    def key(self):
        return (self.driver, self.fanout, self.pin, self.side, self.load_ff)


def read(path=PATH):
    """The held-out points of the list, refused with its line when one is garbled or given twice."""
    path = Path(path)
    if not path.exists():
        raise WuqritError(f"{path}: no held-out list; write it with `python3 scripts/held_out_list.py`")
    shorts = [short_name(cell) for cell in CELLS]
    found, seen = [], set()
    for number, row in numbered_rows(path, FIELDS):
        where = f"{path}: line {number}"
        for name in ("driver", "fanout"):
            if row[name] not in shorts:
                raise WuqritError(f"{where}: {name} {row[name]} is not a cell of the library")
        if row["why"] not in WHYS:
            raise WuqritError(f"{where}: why '{row['why']}' is not one of {', '.join(WHYS)}")
        try:
            load = check_load(row["load_ff"])
        except WuqritError as error:
            raise WuqritError(f"{where}: {error}") from None
        if row["why"] in OFF_GRID and load in LOADS_FF:
            raise WuqritError(f"{where}: {load:g} fF is a point of the load grid, which the tables hold and the "
                              f"fit reads, and a '{row['why']}' point lies between grid points")
        point = HeldOut(row["driver"], row["fanout"], row["pin"], row["side"], load, row["why"])
        if point.key in seen:
            raise WuqritError(f"{where} repeats {row['driver']} into {row['fanout']} {row['pin']} at {load:g} fF")
        seen.add(point.key)
        found.append(point)
    if not found:
        raise WuqritError(f"{path}: no held-out point")
    return found


def cells(held):
    """The driver cells held out whole."""
    return sorted({point.driver for point in held if point.why == "cell"})


def key(point):
    """The list's key of a model point: short driver and fan-out names, pin, side state and load."""
    return (short_name(point.driver), short_name(point.fanout), point.pin, point.side, point.load_ff)


def overlap(found, held):
    """The points of found that the list holds out, or whose driver it holds out whole."""
    keys = {point.key for point in held}
    whole = set(cells(held))
    return [point for point in found if key(point) in keys or short_name(point.driver) in whole]


def fit_data(found, held):
    """The points that a fit may read: every point that the list does not hold out."""
    out = set(map(id, overlap(found, held)))
    return [point for point in found if id(point) not in out]
