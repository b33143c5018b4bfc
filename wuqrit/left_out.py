# Models that miss their bench, left out of the shipped tables until they pass

from pathlib import Path

from . import WuqritError
from .corners import CORNERS
from .kit import VIEWS, short_name
from .levels import POLARITIES
from .csvfile import numbered_rows

PATH = Path("models/left_out.csv")
FIELDS = ("view", "driver", "node", "polarity", "corner", "figure", "worst_pct", "at_load_ff", "run")
KEY = ("view", "driver", "node", "polarity", "corner")
# signoff/pending lists each left-out model under this key, with its measured error
PENDING = "left_out:{view}/{short}/{node}/{polarity}/{corner}"


def read(path=PATH):
    """The left-out models, keyed by (view, driver, node, polarity, corner); none when the file is absent."""
    path = Path(path)
    if not path.exists():
        return {}
    found = {}
    for number, row in numbered_rows(path, FIELDS):
        where = f"{path}: line {number}"
        for name, allowed in (("view", VIEWS), ("polarity", POLARITIES), ("corner", CORNERS)):
            if row[name] not in allowed:
                raise WuqritError(f"{where}: {name} '{row[name]}' is not one of {', '.join(allowed)}")
        try:
            float(row["worst_pct"]), float(row["at_load_ff"])
        except ValueError:
            raise WuqritError(f"{where}: worst_pct and at_load_ff must be numbers") from None
        key = tuple(row[name] for name in KEY)
        if key in found:
            raise WuqritError(f"{where} repeats {' '.join(key)}")
        found[key] = row
    return found


def key(row):
    return tuple(row[name] for name in KEY)


def shipped(rows, left):
    """The table rows that ship: every row whose (view, driver, node, polarity, corner) is not left out."""
    return [row for row in rows if key(row) not in left]


def pending_key(entry):
    """The key of signoff/pending under which a left-out model is listed."""
    return PENDING.format(short=short_name(entry["driver"]), **{name: entry[name] for name in KEY})
