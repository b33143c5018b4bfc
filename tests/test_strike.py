# Strike source and the search on nodes solved by hand

import re

import pytest

from conftest import LIGHT, VDD, case_cell
from wuqrit import WuqritError, spice, strike
from wuqrit import testbench


def _search(name, polarity, load, threshold, folder):
    searches = [strike.Search(polarity, (), load, threshold)]
    return strike.search(case_cell(name, "capnode.spice"), case_cell("probe", "capnode.spice"), "A", searches,
                         LIGHT, folder, "hand case")


@pytest.mark.parametrize("polarity, drawn", [("high", +1), ("low", -1)])
def test_strike_integral_equals_charge(tmp_path, polarity, drawn):
    charge = 25e-15
    template = (spice.DECKS / "strike.sp").read_text()
    lines = [line for line in template.splitlines() if re.match(r"^(vshape|gstrike) ", line)]
    assert len(lines) == 2
    source = "\n".join(lines)
    for name, value in (("DELAY", strike.DELAY), ("TAU_ALPHA", strike.TAU_ALPHA), ("TAU_BETA", strike.TAU_BETA)):
        source = source.replace(f"@{name}@", f"{value:g}")
    source = source.replace("@STRUCK@", "y")

    # Drive the strike into a grounded source and integrate the charge it draws out of the node
    gain = strike.injected_current(charge, strike.strike_sense(polarity))
    deck = "\n".join([
        "* strike integral",
        source,
        "vsense y 0 0",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"alter gstrike gain = {gain:.17g}",
        f"tran 1p {strike.DELAY + 5e-9:g} 0 1p",
        "meas tran supplied integ i(vsense) from=0 to=" + f"{strike.DELAY + 5e-9:g}",
        "let drawn = -supplied",
        "print drawn",
        ".endc",
        ".end",
    ])
    values = dict(spice.printed(spice.run(deck, tmp_path)))
    print(f"{polarity}: {values['drawn'] * 1e15:.4f} fC drawn out of the node, strike of {charge * 1e15:g} fC")
    assert values["drawn"] == pytest.approx(drawn * charge, rel=0.005, abs=0)


@pytest.mark.parametrize("polarity, cell, load, threshold, expected", [
    ("high", "capnode_high", 0, 0.6, 20e-15 * (VDD - 0.6)),
    ("high", "capnode_high", 5e-15, 1.2, 25e-15 * (VDD - 1.2)),
    ("low", "capnode_low", 0, 0.6, 20e-15 * 0.6),
    ("low", "capnode_low", 5e-15, 1.2, 25e-15 * 1.2),
])
def test_capacitor_node_by_hand(tmp_path, polarity, cell, load, threshold, expected):
    outcome, = _search(cell, polarity, load, threshold, tmp_path)
    print(f"{cell} {polarity} +{load * 1e15:g} fF, Vth {threshold} V: {outcome.qcrit * 1e15:.3f} fC, "
          f"C x dV {expected * 1e15:.3f} fC, {outcome.runs} transients")
    assert outcome.qcrit == pytest.approx(expected, rel=0.01, abs=0)
    assert outcome.high - outcome.low < outcome.qcrit / 4096
    assert outcome.runs <= 1 + strike.DOUBLINGS + strike.BISECTIONS


def test_struck_node_off_its_rail_is_refused(tmp_path):
    with pytest.raises(WuqritError, match="not within 10% of the low rail"):
        _search("capnode_high", "low", 0, 0.9, tmp_path)


def test_rail_margin_just_past_and_just_inside(tmp_path):
    print("node at 0.91 VDD accepted, at 0.89 VDD refused")
    outcome, = _search("capnode_091", "high", 0, 0.9, tmp_path / "inside")
    assert outcome.qcrit == pytest.approx(20e-15 * (0.91 * VDD - 0.9), rel=0.01, abs=0)
    with pytest.raises(WuqritError, match="starts at 1.60.* not within 10% of the high rail"):
        _search("capnode_089", "high", 0, 0.9, tmp_path / "past")


def test_doubling_limit_just_inside_and_just_past(tmp_path):
    print("15.6 pC found within 14 doublings, 16.8 pC refused")
    outcome, = _search("capnode_13p", "high", 0, 0.6, tmp_path / "inside")
    assert outcome.qcrit == pytest.approx(13e-12 * 1.2, rel=0.01, abs=0)
    with pytest.raises(WuqritError, match="the glitch never crossed"):
        _search("capnode_14p", "high", 0, 0.6, tmp_path / "past")


def test_search_that_never_crosses_fails(tmp_path):
    # Place the threshold beyond any voltage that the node reaches, so that no glitch crosses it
    with pytest.raises(WuqritError, match=r"capnode_high high state  load 0 fF, hand case: the glitch never crossed"):
        _search("capnode_high", "high", 0, -1e6, tmp_path)


def test_unknown_polarity_and_state_are_refused():
    with pytest.raises(WuqritError, match="unknown polarity"):
        strike.strike_sense("middle")
    bench = testbench.Testbench(VDD)
    bench.place("driver", case_cell("behav_window", "behavioural.spice"), "y")
    bench.place("fanout", case_cell("probe", "capnode.spice"), "z", tied={"A": "y"})
    with pytest.raises(WuqritError, match="must give 0 or 1 to each of A, B"):
        strike._search_block(0, strike.Search("high", (("A", 0),), 0, 0.9), 1, bench, "case", "y")
    with pytest.raises(WuqritError, match="unknown polarity 'middle'"):
        strike._search_block(0, strike.Search("high", (("A", 0), ("B", 0)), 0, 0.9, (), "middle"), 1, bench,
                             "case", "y")
