# The project's own Magic extraction of the kit cells

import os
import re
import shutil
import subprocess
import tempfile
from importlib.resources import files
from pathlib import Path

from . import WuqritError, progress
from .kit import KIT, cell_name, kit_gds, kit_root, kit_spice, ports, subckt_text

SCRIPT = files("wuqrit") / "tcl" / "extract.tcl"
SCRATCH = Path("build") / "extract"
# Transistor sizes of Magic's netlists, in um, written in this order
SIZES = ("w", "l", "ad", "as", "pd", "ps")
VALUE = re.compile(r"([0-9.eE+-]+)([fp]?)")


def extract(cells, out_dir, kit=KIT):
    """Write out_dir/CELL.spice for each cell: its flat, C-only subcircuit from the kit GDS.

    All the cells come from one Magic run of wuqrit/tcl/extract.tcl in a scratch folder under
    build/extract, which is removed when the run succeeds and kept, with its log, when it fails.
    """
    root = kit_root(kit)
    names = list(dict.fromkeys(cell_name(cell) for cell in cells))
    if not names:
        raise WuqritError("no cell to extract")
    magic = shutil.which("magic")
    if magic is None:
        raise WuqritError("magic is not on PATH: the extracted view needs Magic 8.3")
    rcfile = root / "libs.tech" / "magic" / f"{kit}.magicrc"
    gds = kit_gds(kit)
    for path in (rcfile, gds, SCRIPT):
        if not path.is_file():
            raise WuqritError(f"{path}: no such file, needed by the Magic extraction")
    schematic = {name: ports(subckt_text(name, kit_spice(kit))) for name in names}

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    SCRATCH.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="run-", dir=SCRATCH)).resolve()
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    env = dict(os.environ, WUQRIT_GDS=str(gds.resolve()), WUQRIT_CELLS=" ".join(names))
    _run_magic(command, scratch, env, names)

    for name in names:
        raw = scratch / f"{name}.raw.spice"
        if not raw.is_file():
            raise WuqritError(f"{raw}: Magic wrote no netlist of {name} "
                              f"(log: {scratch / 'magic.log'})")
        text = netlist(name, raw.read_text(), schematic[name], raw)
        # Write beside the netlist and rename, so that an interrupted run leaves no cut netlist
        partial = out_dir / f".{name}.spice.partial.{os.getpid()}"
        partial.write_text(text)
        os.replace(partial, out_dir / f"{name}.spice")
    shutil.rmtree(scratch)


def _run_magic(command, folder, env, names):
    """Run Magic in the scratch folder, printing a line as each cell is extracted."""
    log_path = folder / "magic.log"
    lines = []
    done = []
    with open(log_path, "w") as log, subprocess.Popen(
            command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, text=True) as process:
        for line in process.stdout:
            log.write(line)
            line = line.rstrip("\n")
            lines.append(line)
            if line.startswith("wuqrit-extracted "):
                done.append(line.split()[1])
                progress(f"extract: {done[-1]} ({len(done)} of {len(names)})")
        code = process.wait()

    errors = [line.removeprefix("wuqrit-error: ") for line in lines
              if line.startswith("wuqrit-error:")]
    missing = [name for name in names if name not in done]
    if code != 0 or errors or missing or "wuqrit-done" not in lines:
        detail = "; ".join(errors) or (f"no extraction of {', '.join(missing)}" if missing else
                                       "the run did not finish")
        raise WuqritError(f"{' '.join(command)} exited with code {code} in {folder}: {detail} "
                          f"(log: {log_path})")


def netlist(cell, raw, order, source="Magic's netlist"):
    """The cell's subcircuit from Magic's ext2spice output, with the schematic's port order.

    Zero-valued capacitors are left out and the others are sorted by their nets and numbered
    again, since Magic writes them in no fixed order; a resistor or any line not understood is
    refused.
    """
    header = None
    body = []
    capacitors = []
    for line in _joined(raw):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            header = words
        elif first == ".ends":
            break
        elif header is None:
            raise WuqritError(f"{source}: line before .subckt: {line}")
        elif first[0] == "x":
            body.append(device_line(*_device(words, source)))
        elif first[0] == "c":
            if _farads(words, source) != 0:
                capacitors.append((sorted(words[1:3]), words[3]))
        else:
            raise WuqritError(f"{source}: not a transistor or a capacitor: {line}")
    if header is None:
        raise WuqritError(f"{source}: no .subckt")
    found = header[2:]
    if sorted(found) != sorted(order):
        raise WuqritError(f"{source}: ports {' '.join(found)} are not the schematic's "
                          f"{' '.join(order)} of {cell}")
    if not body:
        raise WuqritError(f"{source}: no transistor in {cell}")
    body += [f"C{index} {a} {b} {value}"
             for index, ((a, b), value) in enumerate(sorted(capacitors))]
    lines = [f"* {cell}, written by the project's Magic extraction (wuqrit/tcl/extract.tcl): "
             "flat, coupling capacitance kept, no wire resistance",
             f".subckt {cell} {' '.join(order)}", *body, ".ends"]
    return "\n".join(lines) + "\n"


def device_line(name, nodes, model, sizes):
    """One transistor as an X-call of the kit's model subcircuit, sizes in um."""
    return f"{name} {' '.join(nodes)} {model} " + " ".join(f"{key}={sizes[key]}" for key in SIZES)


def _device(words, source):
    """Name, drain gate source bulk, model and sizes of one of Magic's transistor lines."""
    positional = [word for word in words if "=" not in word]
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    if (len(positional) != 6 or set(sizes) != set(SIZES)
            or not positional[5].startswith("sky130_fd_pr__")):
        raise WuqritError(f"{source}: unreadable transistor line: {' '.join(words)}")
    for key, value in sizes.items():
        if not re.fullmatch(r"[0-9.eE+-]+", value):
            raise WuqritError(f"{source}: unreadable {key}={value}: {' '.join(words)}")
    return positional[0], positional[1:5], positional[5], sizes


def _farads(words, source):
    """Value of one of Magic's capacitor lines (0, 0.05066f or 1.2p) in farads."""
    match = VALUE.fullmatch(words[-1]) if len(words) == 4 else None
    if not match:
        raise WuqritError(f"{source}: unreadable capacitor line: {' '.join(words)}")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12}[match.group(2)]


def _joined(text):
    """Lines of a SPICE file with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
