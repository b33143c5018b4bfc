"""Critical charge and aged timing models of sky130 standard cells."""

import sys


class WuqritError(Exception):
    """An input or a run that the flow refuses, with a message for the user."""


def progress(message):
    """Report progress on standard error, which keeps standard output for results."""
    print(message, file=sys.stderr, flush=True)
