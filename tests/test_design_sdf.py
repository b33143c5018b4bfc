# SDF of the routed designs at every age, and OpenSTA's reading of every written file

import re

import pytest

from wuqrit import WuqritError
from wuqrit.design.designs import NAMES, design
from wuqrit.design.loads import AGES, measure
from wuqrit.design.sdf import annotation, write_sdf
from wuqrit.kit import VIEWS

REPORT = """
                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            40          40           0
----------------------------------------------------------------
                                     84          84           0

Check type                        Total    Annotated   Annotated
----------------------------------------------------------------
----------------------------------------------------------------
                                      0           0           0
"""


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name", NAMES)
def test_every_written_file_reads_without_warning(name, view, tmp_path):
    # Read the Liberty of every age with the SPEF, then write and read back the SDF of every age
    record = design(name)
    rows = measure(record, view=view, runs=tmp_path / "loads")
    paths = write_sdf(record, view=view, folder=tmp_path, runs=tmp_path / "sdf")
    print(f"\n{name}, {view}: {len(rows)} net rows, {len(paths)} SDF files annotated")
    assert [path.name for path in paths] == [f"{name}_{view}_{age}.sdf" for age in AGES]


def iopath(text, instance):
    """The rise delay of an instance's first IOPATH in an SDF."""
    body = text[text.index(f"(INSTANCE {instance})"):]
    return float(re.search(r"\(IOPATH \S+ \S+ \(([0-9.]+)::", body).group(1))


def test_aged_sdf_is_slower(tmp_path):
    # The 10-year cells are slower, and their SDF shows it
    paths = write_sdf(design("b02"), folder=tmp_path, runs=tmp_path / "sdf")
    fresh, aged = (path.read_text() for path in (paths[0], paths[-1]))
    instance = re.search(r"\(INSTANCE (\S+)\)", fresh).group(1)
    print(f"\n{instance}: {iopath(fresh, instance):.6f} ns fresh, {iopath(aged, instance):.6f} ns at 10 years")
    assert iopath(aged, instance) > iopath(fresh, instance)


def test_annotation_totals_read():
    assert annotation(REPORT, "case") == [(84, 84, 0), (0, 0, 0)]


@pytest.mark.parametrize("text, message", [
    (REPORT.split("Check type")[0], "1 annotation totals"),
    ("", "0 annotation totals"),
])
def test_annotation_report_cut_short_refused(text, message):
    with pytest.raises(WuqritError, match=message):
        annotation(text, "case")


def test_unannotated_arc_refused(tmp_path, monkeypatch):
    # Drop one cell's delays from the SDF before it is read back
    from wuqrit.design import sdf as module
    original = module.read_back

    def cut(record, path, age, view, runs):
        text = path.read_text()
        start = text.index("(CELL\n  (CELLTYPE \"sky130")
        end = text.index("(CELL\n", start + 1)
        path.write_text(text[:start] + text[end:])
        return original(record, path, age, view, runs)

    monkeypatch.setattr(module, "read_back", cut)
    with pytest.raises(WuqritError, match="delay arcs and 0 checks left without annotation"):
        write_sdf(design("b02"), folder=tmp_path, runs=tmp_path / "sdf")
    assert not list(tmp_path.glob("*.sdf"))
