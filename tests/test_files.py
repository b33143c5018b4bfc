# Loads and the merge of one cell's rows into a file of the library

import pytest

from wuqrit import WuqritError, files
from wuqrit.kit import short_name


def test_loads_checked_at_their_limits():
    assert files.check_loads([0, 2.5]) == (0.0, 2.5)
    for load, message in ((-0.001, "-0.001 fF is negative"), (float("nan"), "nan is not a finite"),
                          (float("inf"), "inf is not a finite"), ("five", "'five' is not a load")):
        with pytest.raises(WuqritError, match=f"--loads: {message}"):
            files.check_loads([0, load])
    with pytest.raises(WuqritError, match="--loads: 5 fF is given twice"):
        files.check_loads([5, 0, 5])


FIELDS = ("view", "cell", "value")


def _rows(*names):
    return [{"view": "plain", "cell": f"sky130_fd_sc_hd__{name}", "value": str(number)} for number, name in enumerate(names)]


def test_merge_replaces_one_cell_in_the_library_order(tmp_path):
    path = tmp_path / "file.csv"
    path.write_text("# case\nview,cell,value\n" + "".join(
        f"{row['view']},{row['cell']},{row['value']}\n" for row in _rows("nor3_1", "inv_1", "buf_4")))
    new = [{"view": "plain", "cell": "sky130_fd_sc_hd__inv_1", "value": "new"}]
    rows = files.merged(path, new, ("sky130_fd_sc_hd__inv_1",), FIELDS, "cell")
    assert [(short_name(row["cell"]), row["value"]) for row in rows] == [("nor3_1", "0"), ("inv_1", "new"), ("buf_4", "2")]
    # A new cell's rows go to its place in the library whichever order they come in
    rows = files.merged(path, _rows("nand4_2"), ("sky130_fd_sc_hd__nand4_2",), FIELDS, "cell")
    assert [short_name(row["cell"]) for row in rows] == ["nor3_1", "nand4_2", "inv_1", "buf_4"]
    with pytest.raises(WuqritError, match="nokit_inv, which is not a cell of the library"):
        files.merged(path, [{"view": "plain", "cell": "nokit_inv", "value": "1"}], ("nokit_inv",), FIELDS, "cell")
    with pytest.raises(WuqritError, match="no file to keep the other cells' rows of"):
        files.merged(tmp_path / "none.csv", new, ("sky130_fd_sc_hd__inv_1",), FIELDS, "cell")
