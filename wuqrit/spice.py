# Decks, headers and ngspice runs

import ctypes
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from importlib.resources import files
from pathlib import Path

from . import WuqritError
from .kit import model_library, model_section, spice_init

DECKS = files("wuqrit") / "decks"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\S+)\s*=\s*({NUMBER})\s*$")
FAILED = re.compile(r"^\s*(error|fatal)\b|\berror:|measure .* failed|no such vector|"
                    r"timestep too small|singular matrix|unknown (device|parameter|subckt)", re.IGNORECASE)
PR_SET_PDEATHSIG = 1


@dataclass(frozen=True)
class Conditions:
    """The operating conditions that every deck of one corner starts from: its header and supply."""
    name: str
    header: str
    vdd: float


def header(corner):
    """Model library, temperature, supply and aging parameters of a corner."""
    lines = [f"* corner {corner.name}: section {corner.process} of {model_library()}",
             *model_section(corner.process),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:.7g}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def corner_conditions(corner):
    return Conditions(corner.name, header(corner), corner.vdd)


def fill(template, values):
    """Replace each @NAME@ of a deck template, refusing any that is left unfilled."""
    text = (DECKS / template).read_text() if not template.startswith("*") else template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise WuqritError(f"deck {template.splitlines()[0]}: no value for {', '.join(left)}")
    return text


def _die_with_parent():
    # Have the kernel kill ngspice when the process that started it dies, so that stopping a
    # pool worker never leaves its simulation running
    ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGKILL)


def run(deck, folder, name="deck", on_line=None):
    """Run one deck in batch mode in its own folder, on one thread, and return what it printed."""
    if shutil.which("ngspice") is None:
        raise WuqritError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spice_init(), folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    # Stream the output so that long searches report their progress as they go
    lines = []
    with open(log_path, "w") as log, subprocess.Popen(
            ["ngspice", "-b", deck_path.name], cwd=folder, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
            preexec_fn=_die_with_parent) as process:
        try:
            for line in process.stdout:
                log.write(line)
                lines.append(line.rstrip("\n"))
                if on_line:
                    on_line(line.rstrip("\n"))
            code = process.wait()
        except BaseException:
            process.kill()
            raise

    refusals = [line for line in lines if line.startswith("refuse")]
    if refusals:
        raise WuqritError(f"{deck_path}: " + "; ".join(refusals))
    failures = [line for line in lines if FAILED.search(line) and not re.match(r"^\s*\d+\s*:", line)]
    if code != 0 or failures:
        detail = "\n".join(failures[:5] or lines[-10:])
        raise WuqritError(f"{deck_path}: ngspice exited with code {code}\n{detail}\n(log: {log_path})")
    return "\n".join(lines)


def run_cell(deck, folder, name, cell):
    """Run a deck of one cell, naming the cell and its netlist in any failure."""
    try:
        return run(deck, folder, name=name)
    except WuqritError as error:
        raise WuqritError(f"{cell.name} from {cell.netlist}: {error}") from None


def run_cases(title, cell, conditions, circuit, cases, folder, name):
    """Run control lines on a testbench of one cell and return what they printed, by name.

    The deck is the one-cell template, with title as its title line.
    """
    deck = fill("cell.sp", {
        "TITLE": title, "HEADER": conditions.header, "NETLIST": cell.netlist, "CIRCUIT": circuit,
        "CASES": "\n".join(cases),
    })
    return dict(printed(run_cell(deck, folder, name, cell)))


def printed(output):
    """Every 'name = value' line that a deck printed, in order."""
    found = []
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found
