"""Critical charge and aged timing models of sky130 standard cells."""

class WuqritError(Exception):
    """An input or a run that the flow refuses, with a message for the user."""
