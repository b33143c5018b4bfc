# Command line: help, bad loads, rows without a table, aging and the bench outside signoff

import csv
import io

import pytest

from wuqrit import cli, tables
from wuqrit.design.cli import add_commands
from wuqrit.kit import CELLS, short_name


def _options():
    top = cli.parser(add_commands)
    commands = next(action for action in top._actions if action.dest == "command")
    for name, sub in commands.choices.items():
        for action in sub._actions:
            if action.option_strings and action.dest != "help":
                yield name, sub, action


def test_every_option_has_help_with_its_default():
    for name, sub, action in _options():
        assert action.help, f"{name} {action.option_strings[0]} has no help text"
        text = sub.format_help()
        options = text[text.index("\noptions:"):] + "\n  -"
        start = options.index("\n  " + action.option_strings[0])
        entry = options[start:options.index("\n  -", start + 1)]
        if not action.required:
            assert "(default:" in entry, f"{name} {action.option_strings[0]} shows no default"


def test_aging_says_one_year(capsys):
    assert cli.main(["aging"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert " 1 year " in lines[1] and "years" not in lines[1]
    assert " 10 years " in lines[2]


def test_bench_outside_signoff_names_signoff_run(capsys):
    assert cli.main(["bench", "--driver", "nor3_1"]) == 2
    assert "signoff run signoff/wuqrit.toml" in capsys.readouterr().err


@pytest.mark.parametrize("load, message", [("-0.001", "-0.001 fF is negative"), ("nan", "nan is not a finite"),
                                           ("inf", "inf is not a finite"), ("-inf", "-inf is not a finite")])
def test_bad_load_refused_before_any_run(monkeypatch, capsys, load, message):
    def started(*arguments, **options):
        raise AssertionError("a run started")
    monkeypatch.setattr(tables, "build", started)
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["tables", "--drivers", "inv_8", "--corners", "tt", f"--loads={load}",
                  "--into", "models/extracted/qcrit_tables.csv"])
    assert exit_info.value.code == 2
    assert f"argument --loads: {message}" in capsys.readouterr().err


def test_zero_load_accepted():
    arguments = cli.parser().parse_args(["tables", "--drivers", "inv_8", "--loads", "0"])
    assert arguments.loads == [0.0]


def test_rows_go_to_standard_output_without_into(monkeypatch, capsys):
    measured = [dict(zip(tables.FIELDS, ["extracted", "sky130_fd_sc_hd__inv_8", "Y", "sky130_fd_sc_hd__inv_1", "A", "-",
                                         "tt", "high", "grid", "A=0", str(load), "0.7915", "261.2800", "261.2000",
                                         "261.3600", "26"])) for load in (2, 0)]

    def build(*arguments, **options):
        assert options["into"] is None
        return measured
    monkeypatch.setattr(tables, "build", build)
    assert cli.main(["tables", "--drivers", "inv_8", "--corners", "tt", "--polarities", "high",
                     "--loads", "0", "2"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.startswith(tables.TITLE)
    rows = list(csv.DictReader(line for line in io.StringIO(out) if not line.startswith("#")))
    assert [row["load_ff"] for row in rows] == ["0", "2"]
    assert rows[0]["qcrit_fc"] == "261.2800"


def test_held_out_searches_the_list_off_the_grid(monkeypatch):
    calls = []
    monkeypatch.setattr(tables, "build", lambda drivers, corners, view, **options: calls.append(
        (view, tuple(drivers), options["fanout"], options["pin"], tuple(options["loads_ff"]), str(options["into"]))))
    assert cli.main(["held-out", "--views", "plain"]) == 0
    print(calls)
    assert calls == [
        ("plain", tuple(sorted(short_name(cell) for cell in CELLS)), "inv_1", "A", (1.0, 7.0, 35.0, 75.0),
         "models/plain/held_out_tables.csv"),
        ("plain", ("inv_2", "nor2_1"), "mux2i_2", "S", (35.0,), "models/plain/held_out_tables.csv"),
        ("plain", ("inv_2", "nor2_1"), "nand2_1", "B", (1.0, 7.0, 35.0, 75.0), "models/plain/held_out_tables.csv"),
        ("plain", ("inv_2", "nor2_1"), "nor2_1", "A", (35.0,), "models/plain/held_out_tables.csv"),
        ("plain", ("inv_2", "nor2_1"), "nor3_1", "C", (35.0,), "models/plain/held_out_tables.csv"),
        ("plain", ("inv_2", "nor2_1"), "xnor2_1", "B", (35.0,), "models/plain/held_out_tables.csv")]


@pytest.mark.parametrize("arguments", [["bench"], ["bench", "--drivers", "nor3_1", "--unseen"]])
def test_bench_takes_drivers_or_unseen(capsys, arguments):
    assert cli.main(arguments) == 2
    assert "either --drivers or --unseen" in capsys.readouterr().err
