# Input states as text

# A pin with no other input has no side state
NO_SIDE = "-"


def state_text(state):
    """A state as its pins and levels in the order given: 'A=1 B=0'."""
    return " ".join(f"{pin}={level}" for pin, level in state)


def describe(state):
    """A state for a message, or 'no inputs' when it is empty."""
    return state_text(dict(state).items()) or "no inputs"


def side_key(side):
    """A side state as (pin, level) pairs in pin order, the order of the tables' side column."""
    return tuple(sorted(dict(side).items()))


def side_text(side):
    """The side state as the tables write it: 'B=1 C=0', or '-' for a pin with no other input."""
    return state_text(side_key(side)) or NO_SIDE


def condition(state):
    """A state as a Liberty condition: A0&!A1."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)
