# Shared test settings

import os
from pathlib import Path

import pytest

from wuqrit import cells, model
from wuqrit.kit import REFERENCE
from wuqrit.spice import Conditions

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
# Behavioural and capacitor cells load no device models
LIGHT = Conditions("light", "* test cells load no device models\n.temp 25\n", VDD)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    """Run every test from the project's root, where build/ and models/ lie."""
    monkeypatch.chdir(ROOT)
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the folder that holds sky130A"


def case_cell(name, file):
    """The record of a test cell of tests/cases."""
    return cells.read(name, CASES / file, "case")


def synthetic(coefficients, form, pin_ff=1.5):
    """Points made by the model itself, from three depth-one drivers, loads and ages, into a fan-out pin
    of pin_ff."""
    entries = {REFERENCE: {"high": model.Driver("A=0", 1.0, 2.0, 1)},
               "sky130_fd_sc_hd__inv_2": {"high": model.Driver("A=0", 2.0, 3.0, 1)},
               "sky130_fd_sc_hd__inv_4": {"high": model.Driver("A=0", 4.0, 6.0, 1)}}
    shared = model.Model("case", form, {"high": coefficients}, entries)
    found = []
    for driver in entries:
        for corner in ("tt", "tt_1y", "tt_10y"):
            for load in (0.0, 10.0, 50.0):
                value = model.qcrit(shared, driver, "high", load + pin_ff, 0.79, model.CORNERS[corner].years)
                found.append(model.Point("case", driver, REFERENCE, "A", "-", corner, "high", "A=0", load,
                                         value, 0.79, pin_ff))
    return entries, found
