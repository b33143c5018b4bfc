# Shared test settings

import os
from pathlib import Path

import pytest

from wuqrit import cells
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
