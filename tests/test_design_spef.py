# Checks of the routed SPEF before OpenSTA reads it

import re
import shutil

import pytest

from wuqrit import WuqritError
from wuqrit.design.designs import BUNDLED, NAMES, design
from wuqrit.design.loads import measure, write_loads
from wuqrit.design.report import build
from wuqrit.design.sdf import write_sdf

# A b02 net into two pins, and its lines in the SPEF
NET = "_06_"


def span():
    """The span of the routing layers' capacitance over resistance, in F/ohm."""
    from wuqrit.design import spef
    return spef.RATIO_SPAN


def copied(tmp_path, name, change=None):
    """A bundled design copied into a temporary folder, its SPEF's text passed through change."""
    shutil.copytree(BUNDLED / name, tmp_path / name)
    record = design(tmp_path / name)
    if change:
        record.spef.write_text(change(record.spef.read_text()))
    return record


def block(text, net):
    """The lines of a net's *D_NET, from its *D_NET line to its *END, and the number of its first line."""
    index = re.search(rf"^\*(\d+) {re.escape(net)}$", text, re.MULTILINE).group(1)
    start = re.search(rf"^\*D_NET \*{index} ", text, re.MULTILINE).start()
    end = text.index("*END\n", start) + len("*END\n")
    return text[start:end], text.count("\n", 0, start) + 1


def without_net(text):
    return text.replace(block(text, NET)[0], "")


def scaled(text):
    """Every capacitance and *D_NET total 1000 times larger, under the same *C_UNIT."""
    lines, section = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("*D_NET", "*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        if words and (words[0] == "*D_NET" or section == "*CAP" and words[0].isdigit()):
            line = " ".join(words[:-1] + [f"{float(words[-1]) * 1000:g}"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def changed_line(text, old, new):
    """The text with one line of net NET changed, and that line's number."""
    lines, first = block(text, NET)
    offset = lines.splitlines().index(old)
    return text.replace(lines, lines.replace(old + "\n", new + "\n")), first + offset


# Bundled designs and the unit rule

@pytest.mark.parametrize("name", NAMES)
def test_bundled_spef_passes_with_margin_both_ways(name):
    from wuqrit.design.loads import check_spef
    LOW, HIGH = span()
    median = check_spef(design(name))
    print(f"\n{name}: median {median * 1e12:.3g} pF/ohm in {LOW * 1e12:.3g} to {HIGH * 1e12:.3g} pF/ohm")
    assert LOW < median < HIGH
    assert median * 1000 > 2 * HIGH and median / 1000 < LOW / 2


@pytest.mark.parametrize("error, change", [
    ("pF values under 1 FF", lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")),
    ("fF values under 1 PF", scaled),
])
@pytest.mark.parametrize("name", NAMES)
def test_thousandfold_capacitance_unit_refused(tmp_path, name, error, change):
    record = copied(tmp_path, name, change)
    with pytest.raises(WuqritError, match=rf"{name}_routed.spef: the median .* outside the routing layers'"):
        measure(record, runs=tmp_path / "runs")
    print(f"\n{name}, {error}: refused")
    assert not (tmp_path / "runs").exists()


def network(path, ratios):
    """A SPEF of one net for each ratio of capacitance over a 100 ohm resistance, in F/ohm."""
    lines = ["*SPEF \"ieee 1481-1999\"", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "", "*NAME_MAP"]
    lines += [f"*{index} n{index}" for index in range(1, len(ratios) + 1)]
    for index, ratio in enumerate(ratios, start=1):
        capacitance = f"{ratio * 100 * 1e12!r}"
        lines += [f"*D_NET *{index} {capacitance}", "*CONN", f"*I u{index}:Y O *D sky130_fd_sc_hd__inv_1",
                  f"*I v{index}:A I *D sky130_fd_sc_hd__inv_1", "*CAP", f"1 v{index}:A {capacitance}", "*RES",
                  f"1 u{index}:Y v{index}:A 100", "*END", ""]
    path.write_text("\n".join(lines))
    return path, {f"n{index}" for index in range(1, len(ratios) + 1)}


@pytest.mark.parametrize("end, factor, refused", [
    (0, 0.999, True), (0, 1.001, False), (1, 0.999, False), (1, 1.001, True),
])
def test_median_just_past_each_limit(tmp_path, end, factor, refused):
    from wuqrit.design import spef
    limit = span()[end]
    # Three nets, the middle one on the median
    median = limit * factor
    path, nets = network(tmp_path / "case.spef", [median / 3, median, median * 3])
    if refused:
        with pytest.raises(WuqritError, match="outside the routing layers'"):
            spef.check(path, nets)
    else:
        assert spef.check(path, nets) == pytest.approx(median)


def test_layer_span_from_the_platform():
    from wuqrit.design import spef
    LOW, HIGH = span()
    assert LOW == pytest.approx(2.089e-18, rel=1e-3) and spef.LAYER_RATIOS["li1"] == LOW
    assert HIGH == pytest.approx(8.652e-15, rel=1e-3) and spef.LAYER_RATIOS["met5"] == HIGH


# Nets left out

def test_missing_net_refused_by_loads_keeping_the_written_file(tmp_path):
    record = copied(tmp_path, "b02", without_net)
    out = tmp_path / "loads.csv"
    out.write_text("earlier\n")
    with pytest.raises(WuqritError, match=rf"b02_routed.spef: no \*D_NET of net {NET} of the routed netlist"):
        write_loads(record, out=out)
    assert out.read_text() == "earlier\n"


def test_missing_net_refused_by_nets(tmp_path):
    record = copied(tmp_path, "b02", without_net)
    with pytest.raises(WuqritError, match=rf"no \*D_NET of net {NET} "):
        build(record, search=False, folder=tmp_path / "reports")
    assert not (tmp_path / "reports").exists()


def test_missing_net_refused_by_sdf_keeping_the_written_files(tmp_path):
    record = copied(tmp_path, "b02", without_net)
    earlier = tmp_path / "out" / "b02_extracted_tt.sdf"
    earlier.parent.mkdir()
    earlier.write_text("earlier\n")
    with pytest.raises(WuqritError, match=rf"no \*D_NET of net {NET} "):
        write_sdf(record, folder=earlier.parent, runs=tmp_path / "sdf")
    assert [path.name for path in earlier.parent.iterdir()] == [earlier.name]
    assert earlier.read_text() == "earlier\n"


# Wrong and garbled lines

@pytest.mark.parametrize("old, new, shift, message", [
    ("2 *34:B 0.00015089", "2 *34:B -0.00015089", 0, "-0.00015089 is not a capacitance of 0 or more"),
    ("2 *7:6 *34:B 12.0704 ", "2 *7:6 *34:B -12.0704", 0, "-12.0704 is not a resistance of 0 or more"),
    ("*D_NET *7 0.00219943", "*D_NET *7 -0.00219943", 0, r"-0.00219943 is not a \*D_NET total of 0 or more"),
    ("2 *34:B 0.00015089", "2 *34:B 0.00O15089", 0, "'0.00O15089' is not a number"),
    ("2 *7:6 *34:B 12.0704 ", "2 *7:6 *34:B", 0, r"'2 \*7:6 \*34:B' is not a line of net _06_"),
    ("*END", "", 2, r"'\*D_NET \*8 0.000528474' is not a line of net _06_"),
    ("*D_NET *7 0.00219943", "*D_NET *7 0.00229943", 0, "the capacitances of net _06_ sum to"),
])
def test_wrong_line_refused_with_its_file_and_line(tmp_path, old, new, shift, message):
    # The refused line, or for a lost *END the next net's line
    text, number = changed_line(design("b02").spef.read_text(), old, new)
    record = copied(tmp_path, "b02", lambda _: text)
    with pytest.raises(WuqritError, match=rf"b02_routed.spef, line {number + shift}: {message}"):
        measure(record, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()
