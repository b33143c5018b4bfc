# Runs of Yosys, OpenSTA and the flow scripts

import os
import shutil
import subprocess
from importlib import resources
from pathlib import Path

from .. import WuqritError, progress


def script(name):
    """The path of one of the package's Tcl scripts."""
    return Path(resources.files(__package__) / "tcl" / name)


# A make that runs the tool passes its job server and options down, and the flow scripts' make then
# runs its steps out of order
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES")


def run(command, log, env=None, cwd=None, what=None):
    """Run a tool with its output in a log file, refused on a missing tool or a non-zero exit."""
    what = what or command[0]
    if not shutil.which(command[0]):
        raise WuqritError(f"{command[0]} is not on PATH, and {what} needs it")
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    progress(f"{what}: {' '.join(str(part) for part in command)} (log {log})")
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    with open(log, "w") as handle:
        done = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT, cwd=cwd,
                              env={**environment, "TMPDIR": "/tmp", **(env or {})}, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise WuqritError(f"{what} exited with {done.returncode} (log {log}):\n{tail}")
    return text


def warnings(text, ignore=()):
    """The lines of a tool's log that warn or report an error, less the ones expected."""
    flagged = [line for line in text.splitlines()
               if any(word in line for word in ("Warning", "WARNING", "Error", "ERROR"))]
    return [line for line in flagged if not any(pattern in line for pattern in ignore)]


def remove_tree(path):
    """Remove a folder of an earlier run, if there is one."""
    if Path(path).exists():
        shutil.rmtree(path)
