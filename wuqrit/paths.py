# Files of each view under models/

from pathlib import Path

# The checkout that the package runs from, which holds models/, liberty/ and designs/
HOME = Path(__file__).resolve().parent.parent
FOLDER = "models"
TABLES = "qcrit_tables.csv"
HELD_OUT_TABLES = "held_out_tables.csv"
DRIVERS = "drivers.csv"
PINS = "pins.csv"
THRESHOLDS = "thresholds.csv"
AREAS = "areas.csv"
MODEL = "qcrit_model.json"


def model_path(view, name, folder=FOLDER):
    """A file of one view: models/VIEW/NAME."""
    return Path(folder) / view / name
