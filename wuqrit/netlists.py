# Cell netlists of each view

import os
from pathlib import Path

from . import WuqritError
from .kit import check_view, kit_spice, subckt_text

BUILD = Path("build")


def netlist_folder(view):
    return BUILD / "netlists" / check_view(view)


def netlist(cell, view):
    """Path of the netlist that holds the cell's subcircuit in the given view, written if needed.

    The plain view is the kit's SPICE subcircuit. The extracted view is the project's own Magic
    extraction, which `wuqrit extract` writes.
    """
    path = netlist_folder(view) / f"{cell}.spice"
    if view == "plain":
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f".{path.name}.partial.{os.getpid()}")
            partial.write_text(f"* {cell}, the kit's SPICE subcircuit\n" + subckt_text(cell, kit_spice()))
            os.replace(partial, path)
        return path.resolve()
    if not path.exists():
        from .extract import extract
        extract([cell], path.parent)
    if not path.exists():
        raise WuqritError(f"{path}: no extracted netlist of {cell}")
    return path.resolve()
