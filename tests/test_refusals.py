# Bad input to the fit, the model, the tables and the Liberty, refused with nothing overwritten

import dataclasses
import json
import shutil
import threading
from pathlib import Path

import pytest

from wuqrit import WuqritError, cli, files, held_out, liberty, model, tables
from wuqrit.kit import cell_name

MODELS = Path("models")
LIBRARY = Path("liberty/plain/wuqrit_plain_tt.lib")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the committed models in a folder of its own, which the commands then run from."""
    shutil.copytree(MODELS, tmp_path / "models")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _no_run(*arguments, **options):
    raise AssertionError("a simulation ran")


def _line_of(path, text):
    return next(number for number, line in enumerate(Path(path).read_text().splitlines(), start=1) if text in line)


def test_fit_refuses_rows_of_the_other_view(project, capsys):
    table = Path("models/extracted/qcrit_tables.csv")
    shipped = Path("models/extracted/qcrit_model.json").read_bytes()
    plain_row = next(line for line in Path("models/plain/qcrit_tables.csv").read_text().splitlines()
                     if line.startswith("plain,") and ",grid," in line)
    table.write_text(table.read_text() + plain_row + "\n")
    line = len(table.read_text().splitlines())

    assert cli.main(["fit", "--views", "extracted"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{table}: line {line}" in error and "plain view" in error
    assert Path("models/extracted/qcrit_model.json").read_bytes() == shipped


def test_a_study_form_leaves_the_shipped_model(project, capsys):
    shipped = Path("models/extracted/qcrit_model.json").read_bytes()
    assert cli.main(["fit", "--views", "extracted", "--form", "own"]) == 0
    print(capsys.readouterr().err)
    assert Path("models/extracted/qcrit_model.json").read_bytes() == shipped
    study = model.load("build/forms/extracted/qcrit_model_own.json")
    assert study.form == "own"


@pytest.fixture(scope="module")
def shipped():
    return model.load(MODELS / "extracted" / model.MODEL)


def _threshold(polarity, margin_v):
    return model.VDD - margin_v if polarity == "high" else margin_v


def _inside(shipped, polarity):
    ranges = shipped.ranges[polarity]
    return {"load": sum(ranges["load"]) / 2, "margin": sum(ranges["margin"]) / 2, "years": 1.0}


@pytest.mark.parametrize("load_ff", [500, 1000, 1e6, -5])
def test_model_refuses_loads_far_outside_its_range(shipped, load_ff):
    inside = _inside(shipped, "high")
    with pytest.raises(WuqritError, match=r"load .* outside the extracted model's range of 1\.9145 to 103\.7"):
        model.qcrit(shipped, "inv_1", "high", load_ff, _threshold("high", inside["margin"]), 0)


@pytest.mark.parametrize("polarity", ["high", "low"])
@pytest.mark.parametrize("name", ["load", "margin", "years"])
def test_model_range_just_either_side_of_each_end(shipped, polarity, name):
    least, greatest = shipped.ranges[polarity][name]
    for value, refused in ((least, False), (greatest, False), (least - 1e-6, True), (greatest + 1e-6, True)):
        point = _inside(shipped, polarity) | {name: value}
        if name == "years" and value < 0:
            continue
        call = lambda: model.qcrit(shipped, "inv_1", polarity, point["load"], _threshold(polarity, point["margin"]),
                                   point["years"])
        if refused:
            with pytest.raises(WuqritError, match=f"{name} .* lies outside"):
                call()
        else:
            assert call() > 0


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_model_range_of_strength_just_either_side(shipped, polarity):
    least, greatest = shipped.ranges[polarity]["strength"]
    point = _inside(shipped, polarity)
    for value, refused in ((least, False), (greatest, False), (least * (1 - 1e-6), True), (greatest * (1 + 1e-6), True)):
        entry = dataclasses.replace(shipped.drivers[cell_name("inv_1")][polarity], strength_um=value)
        drivers = shipped.drivers | {cell_name("inv_1"): shipped.drivers[cell_name("inv_1")] | {polarity: entry}}
        changed = dataclasses.replace(shipped, drivers=drivers)
        call = lambda: model.qcrit(changed, "inv_1", polarity, point["load"], _threshold(polarity, point["margin"]), 0)
        if refused:
            with pytest.raises(WuqritError, match="strength .* lies outside"):
                call()
        else:
            call()


def test_model_takes_a_fan_out_pin_that_it_never_saw(shipped):
    # nor2_1 into mux2i_2 S, a held-out fan-out pin: within range, so not refused by its name
    load = 35 + model.pin_load(shipped, "mux2i_2", "S", "A0=1 A1=0", "high")
    assert model.qcrit(shipped, "nor2_1", "high", load, 0.7976, 0) > 0


def test_string_coefficient_refused_at_load(tmp_path):
    data = json.loads((MODELS / "extracted" / model.MODEL).read_text())
    data["coefficients"]["high"]["terms"]["b0"] = "1.5"
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(WuqritError, match=rf"{path}: coefficients\.high\.terms\.b0 is \"1\.5\", not a finite number"):
        model.load(path)


@pytest.mark.parametrize("key, value, message", [
    (("drivers", "sky130_fd_sc_hd__inv_1", "low", "cout_ff"), None, r"drivers\.sky130_fd_sc_hd__inv_1\.low\.cout_ff"),
    (("ranges", "high", "load"), [5, 1], r"ranges\.high\.load runs from 5 down to 1"),
    (("pins", "sky130_fd_sc_hd__inv_1;A;-;high"), "x", r"pins\.sky130_fd_sc_hd__inv_1;A;-;high"),
])
def test_garbled_model_names_its_key(tmp_path, key, value, message):
    data = json.loads((MODELS / "extracted" / model.MODEL).read_text())
    place = data
    for part in key[:-1]:
        place = place[part]
    place[key[-1]] = value
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(WuqritError, match=message):
        model.load(path)


def test_model_without_ranges_is_refused(tmp_path):
    data = json.loads((MODELS / "extracted" / model.MODEL).read_text())
    del data["ranges"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(WuqritError, match="no ranges; run `wuqrit fit`"):
        model.load(path)


def test_nan_in_a_table_refused_at_read(project, capsys):
    table = Path("models/extracted/qcrit_tables.csv")
    shipped = Path("models/extracted/qcrit_model.json").read_bytes()
    lines = table.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if ",grid," in line)
    fields = lines[number].split(",")
    fields[12] = "nan"
    lines[number] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")

    assert cli.main(["fit", "--views", "extracted"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{table}: line {number + 1}: qcrit_fc is nan" in error
    assert Path("models/extracted/qcrit_model.json").read_bytes() == shipped


@pytest.mark.parametrize("row, message", [
    ("inv_1,inv_1,A,-,5,between", "line 3: 5 fF is a point of the load grid"),
    ("inv_2,nand2_1,B,A=1,10,fanout", "line 3: 10 fF is a point of the load grid"),
    ("inv_1,inv_1,A,-,1e6,between", "line 3: 1e\\+06 fF is over the largest load allowed, 1000 fF"),
])
def test_held_out_row_on_the_grid_or_too_heavy_is_refused(tmp_path, row, message):
    path = tmp_path / "held_out.csv"
    path.write_text("# held-out points\n" + ",".join(held_out.FIELDS) + "\n" + row + "\n")
    with pytest.raises(WuqritError, match=message):
        held_out.read(path)


def test_load_just_over_the_largest_refused_before_any_run(monkeypatch, capsys):
    monkeypatch.setattr(tables, "run_all", _no_run)
    assert files.check_load(files.MAX_LOAD_FF) == files.MAX_LOAD_FF
    for load in ("1000.001", "1e6"):
        with pytest.raises(SystemExit):
            cli.main(["tables", "--drivers", "inv_1", "--loads", load])
        error = capsys.readouterr().err
        assert "--loads" in error and "largest load allowed, 1000 fF" in error


@pytest.mark.parametrize("command", [
    ["tables", "--drivers", "inv_1"], ["library"], ["drivers"], ["held-out"], ["liberty", "--cells", "inv_1"],
])
def test_runs_under_a_plain_file_is_refused(monkeypatch, capsys, command):
    monkeypatch.setattr(tables, "run_all", _no_run)
    with pytest.raises(SystemExit):
        cli.main(command + ["--runs", "README.md/runs"])
    error = capsys.readouterr().err
    assert "argument --runs: README.md is a file" in error


def test_liberty_cut_short_refused_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(liberty, "characterise", _no_run)
    target = tmp_path / "plain" / LIBRARY.name
    target.parent.mkdir()
    text = LIBRARY.read_text()
    target.write_text(text[:len(text) // 2])
    before = target.read_bytes()
    assert cli.main(["liberty", "--view", "plain", "--cells", "inv_1", "--corners", "tt", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert f"{target}: the library is cut short" in error
    assert target.read_bytes() == before


def _changed(text, cell, area):
    # The library with one cell's area written anew, as a slice of that cell would write it
    head, groups, tail = liberty.cell_groups(text)
    name = cell_name(cell)
    groups[name] = liberty.re.sub(r"area : [^;]+;", f"area : {area};", groups[name], count=1)
    return head + "".join(groups.values()) + tail


def test_two_slices_at_once_both_stay(tmp_path, monkeypatch):
    target = tmp_path / LIBRARY.name
    target.write_text(LIBRARY.read_text())
    original = liberty.sliced
    second = []

    def slow_slice(existing, text, names, source, command):
        # Start the second slice while the first holds the file; it must wait for the lock
        if not second:
            worker = threading.Thread(target=liberty.write_libraries, args=(
                {target: _changed(LIBRARY.read_text(), "nor2_1", 77.7)}, [cell_name("nor2_1")], "second slice"))
            second.append(worker)
            worker.start()
            worker.join(timeout=2)
            assert worker.is_alive(), "the second slice did not wait for the first"
        return original(existing, text, names, source, command)

    monkeypatch.setattr(liberty, "sliced", slow_slice)
    liberty.write_libraries({target: _changed(LIBRARY.read_text(), "inv_1", 66.6)}, [cell_name("inv_1")], "first slice")
    second[0].join()
    _, groups, _ = liberty.cell_groups(target.read_text())
    assert "area : 66.6;" in groups[cell_name("inv_1")]
    assert "area : 77.7;" in groups[cell_name("nor2_1")]
    head = target.read_text().split("*/")[0]
    assert "Cells inv_1 written again by `first slice`." in head and "`second slice`" in head
    assert "Generated by `wuqrit liberty --view plain`" in head


def test_no_corner_is_written_unless_every_slice_can_be_made(tmp_path):
    good, bad = tmp_path / "tt.lib", tmp_path / "tt_1y.lib"
    good.write_text(LIBRARY.read_text())
    bad.write_text(LIBRARY.read_text().replace("library (wuqrit_plain_tt)", "library (other)"))
    before = good.read_bytes(), bad.read_bytes()
    with pytest.raises(WuqritError, match="tt_1y.lib: its header"):
        liberty.write_libraries({good: _changed(LIBRARY.read_text(), "inv_1", 66.6),
                                 bad: _changed(LIBRARY.read_text(), "inv_1", 66.6)}, [cell_name("inv_1")], "slice")
    assert (good.read_bytes(), bad.read_bytes()) == before


def test_slice_into_an_empty_folder_writes_its_cells_alone(tmp_path):
    target = tmp_path / "plain" / LIBRARY.name
    _, groups, _ = liberty.cell_groups(LIBRARY.read_text())
    head, _, tail = liberty.cell_groups(LIBRARY.read_text())
    text = head + groups[cell_name("inv_1")] + tail
    liberty.write_libraries({target: text}, [cell_name("inv_1")], "one cell")
    assert list(liberty.cell_groups(target.read_text())[1]) == [cell_name("inv_1")]
