# Logic levels, polarities and the rail margin

from . import WuqritError

# A node or an output counts as held at a rail when it lies within this share of the supply
RAIL_MARGIN = 0.1

POLARITIES = ("high", "low")
LEVEL = {"high": 1, "low": 0}


def check_polarity(polarity):
    if polarity not in POLARITIES:
        raise WuqritError(f"unknown polarity '{polarity}': the polarities are {', '.join(POLARITIES)}")
    return polarity


def read_level(voltage, vdd):
    """Logic level of a voltage within the rail margin of a rail, or None between the margins."""
    if voltage < RAIL_MARGIN * vdd:
        return 0
    if voltage > (1 - RAIL_MARGIN) * vdd:
        return 1
    return None


def clear_of_rails(voltage, vdd):
    """Whether a threshold lies at least the rail margin away from both rails."""
    return RAIL_MARGIN * vdd <= voltage <= (1 - RAIL_MARGIN) * vdd


def logic_level(voltage, vdd, where):
    """The logic level of a voltage, refused with its place when it lies between the margins."""
    level = read_level(voltage, vdd)
    if level is None:
        raise WuqritError(f"{where} is {voltage:.4g} V, not within {RAIL_MARGIN:.0%} of a rail (vdd {vdd:g} V)")
    return level
