# Input states as the tables, the messages and the Liberty write them

from wuqrit import states


def test_side_text_as_the_tables_write_it():
    assert states.side_text({"D": 1, "B": 1, "C": 0}) == "B=1 C=0 D=1"
    assert states.side_text({}) == "-"
    assert states.side_text((("A", 1),)) == "A=1"


def test_side_key_in_the_order_of_the_side_column():
    side = {"D": 1, "B": 1, "C": 0}
    assert states.side_key(side) == (("B", 1), ("C", 0), ("D", 1))
    assert states.state_text(states.side_key(side)) == states.side_text(side)


def test_state_text_keeps_the_order_given():
    assert states.state_text((("B", 0), ("A", 1))) == "B=0 A=1"
    assert states.state_text(()) == ""
    assert states.describe({"B": 0, "A": 1}) == "B=0 A=1"
    assert states.describe({}) == "no inputs"


def test_liberty_condition():
    assert states.condition((("A0", 1), ("A1", 0))) == "A0&!A1"
    assert states.condition(zip(("A", "B"), (0, 0))) == "!A&!B"
