# Process, supply, temperature and age of each corner

from dataclasses import dataclass, field

from . import WuqritError
from .aging import kit_parameters

# The corner at t = 0, from which the shift of every aged corner is taken
FRESH = "tt"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    years: float
    params: dict = field(default_factory=dict, compare=False)


def _corner(name, process, vdd, temp, years):
    params = kit_parameters(years) if years > 0 else {}
    return Corner(name, process, vdd, temp, years, params)


CORNERS = {
    corner.name: corner
    for corner in (
        _corner(FRESH, "tt", 1.8, 25, 0),
        _corner("tt_1y", "tt", 1.8, 25, 1),
        _corner("tt_10y", "tt", 1.8, 25, 10),
    )
}


def corner(name):
    if name not in CORNERS:
        raise WuqritError(f"unknown corner '{name}': the corners are {', '.join(CORNERS)}")
    return CORNERS[name]
