# Shared test settings

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    """Run every test from the project's root, where build/ and models/ lie."""
    monkeypatch.chdir(ROOT)
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the folder that holds sky130A"
