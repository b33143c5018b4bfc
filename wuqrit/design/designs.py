# Design folders

import math
import os
import re
import shutil
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .. import WuqritError, progress
from ..files import MAX_LOAD_FF, replace_with
from ..paths import HOME

SETTINGS = "design.toml"
BUNDLED = HOME / "designs"
NAMES = ("b02", "alu")
# A user design's build and report folders, inside its own folder
BUILD = "build"
REPORT = "report"

# Defaults of `wuqrit new`
UTILISATION = 0.3
ASPECT_RATIO = 1.0
OUTPUT_LOAD_FF = 5.0
# The flow places at a density of 0.6, which the core's utilisation must stay under
UTILISATIONS = (0.01, 0.5)
ASPECT_RATIOS = (0.25, 4.0)

# Floorplan in um
# The platform's met4 straps need about 30 um of core width, so no core side is under 40 um (b02's).
MIN_CORE_UM = 40
MARGIN_UM = 5

# Constraints against a virtual clock, or the design's own clock port
PERIOD_NS = 5
INPUT_TRANSITION_NS = 0.1
VIRTUAL_CLOCK = "vclk"

KEYS = {"top": str, "rtl": list, "clock": str, "utilisation": (int, float), "aspect_ratio": (int, float),
        "output_load_ff": (int, float)}
REQUIRED = ("top", "rtl", "utilisation", "aspect_ratio", "output_load_ff")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


@dataclass(frozen=True)
class Design:
    """One design folder: its settings, its sources, and the files that each step writes into it."""
    name: str
    folder: Path
    rtl: tuple
    clock: str
    utilisation: float
    aspect_ratio: float
    output_load_ff: float
    bundled: bool
    routed: Path = None
    spef: Path = None
    external: bool = False

    def __post_init__(self):
        if self.routed is None:
            object.__setattr__(self, "routed", self.folder / f"{self.name}_routed.v")
        if self.spef is None:
            object.__setattr__(self, "spef", self.folder / f"{self.name}_routed.spef")

    @property
    def settings(self):
        return self.folder / SETTINGS

    @property
    def sdc(self):
        return self.folder / "constraint.sdc"

    @property
    def config(self):
        return self.folder / "config.mk"

    @property
    def mapped(self):
        return self.folder / f"{self.name}_mapped.v"

    @property
    def build(self):
        return HOME / "build" / "designs" / self.name if self.bundled else self.folder / BUILD

    @property
    def reports(self):
        return HOME / "reports" / self.name if self.bundled else self.folder / REPORT

    @property
    def argument(self):
        """The design as a command names it: a bundled name, or the folder's own name."""
        return self.name if self.bundled else self.folder.name

    def from_flow(self, routed, spef):
        """The design with a routed netlist and SPEF from the user's own flow in place of its own."""
        return replace(self, routed=Path(routed).resolve(), spef=Path(spef).resolve(), external=True)

    def check_out(self, out, own, option="--out"):
        """Refuse an output path that names one of the design's files other than the step's own."""
        files = (self.settings, self.sdc, self.config, self.mapped, self.routed, self.spef) + self.rtl
        others = {path.resolve(): path for path in files if path.resolve() != Path(own).resolve()}
        found = others.get(Path(out).resolve())
        if found is not None:
            raise WuqritError(f"{option} {out}: {found} is a file of design {self.name} that another step writes or "
                              f"reads; write elsewhere")
        return Path(out)

    def constraints(self):
        """The SDC that design.toml gives."""
        load = f"set_load {self.output_load_ff / 1000:g} [all_outputs]"
        if not self.clock:
            return "\n".join([
                f"# Timing of {self.name} against a virtual clock",
                f"create_clock -name {VIRTUAL_CLOCK} -period {PERIOD_NS:g}",
                f"set_input_delay 0 -clock {VIRTUAL_CLOCK} [all_inputs]",
                f"set_output_delay 0 -clock {VIRTUAL_CLOCK} [all_outputs]",
                f"set_input_transition {INPUT_TRANSITION_NS:g} [all_inputs]",
                load]) + "\n"
        inputs = f"[delete_from_list [all_inputs] [get_ports {self.clock}]]"
        return "\n".join([
            f"# Timing of {self.name} against its clock {self.clock}",
            f"create_clock -name {self.clock} -period {PERIOD_NS:g} [get_ports {self.clock}]",
            f"set_input_delay 0 -clock {self.clock} {inputs}",
            f"set_output_delay 0 -clock {self.clock} [all_outputs]",
            f"set_input_transition {INPUT_TRANSITION_NS:g} {inputs}",
            load]) + "\n"

    def write_constraints(self):
        """Write constraint.sdc from design.toml where it differs, before a step reads it."""
        text = self.constraints()
        if self.sdc.is_file() and self.sdc.read_text() == text:
            return self.sdc
        replace_with(self.sdc, lambda handle: handle.write(text))
        progress(f"{self.sdc}: written from {self.settings}")
        return self.sdc


def floorplan(cell_area_um2, utilisation, aspect_ratio):
    """Die and core in um, (x0, y0, x1, y1) each: the core holds the cells at the utilisation, whole um per side
    and no side under MIN_CORE_UM, inside a margin of MARGIN_UM."""
    if not cell_area_um2 > 0:
        raise WuqritError(f"a cell area of {cell_area_um2:g} um^2 has no floorplan")
    width = max(MIN_CORE_UM, math.ceil(math.sqrt(cell_area_um2 / (utilisation * aspect_ratio)) - 1e-9))
    height = max(MIN_CORE_UM, math.ceil(width * aspect_ratio - 1e-9))
    die = (0, 0, width + 2 * MARGIN_UM, height + 2 * MARGIN_UM)
    core = (MARGIN_UM, MARGIN_UM, MARGIN_UM + width, MARGIN_UM + height)
    return die, core


# Settings file

def _line(text, key):
    """The line of a top-level key in design.toml, or none."""
    for number, line in enumerate(text.splitlines(), start=1):
        if re.match(rf"\s*{re.escape(key)}\s*=", line):
            return number
    return None


def _where(path, text, key):
    number = _line(text, key)
    return f"{path}, line {number}" if number else str(path)


def _in_range(value, limits, what, where):
    low, high = limits
    if not (math.isfinite(value) and low <= value <= high):
        raise WuqritError(f"{where}: {what} {value:g} lies outside {low:g} to {high:g}")
    return float(value)


def _relative(folder, name, where):
    """An RTL file named relative to the design's folder, refused outside it or missing."""
    path = Path(name)
    if path.is_absolute() or ".." in path.parts:
        raise WuqritError(f"{where}: rtl file {name} must be named relative to the design's folder, inside it")
    if not (folder / path).is_file():
        raise WuqritError(f"{where}: rtl file {name} is missing from {folder}")
    return folder / path


def read_settings(path):
    """The settings of design.toml, each checked, refused with the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WuqritError(f"{path} is missing: a design folder holds a design.toml that `wuqrit new` writes") from None
    except OSError as error:
        raise WuqritError(f"can't read {path}: {error.strerror}") from None
    try:
        found = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        line = getattr(error, "lineno", None)
        if line is None:
            match = re.search(r"line (\d+)", str(error))
            line = match.group(1) if match else "?"
        raise WuqritError(f"{path}, line {line}: not TOML ({str(error).split(' (at')[0]})") from None

    # Check each key
    unknown = sorted(set(found) - set(KEYS))
    if unknown:
        raise WuqritError(f"{_where(path, text, unknown[0])}: unknown setting '{unknown[0]}'; the settings are "
                          f"{', '.join(KEYS)}")
    missing = [key for key in REQUIRED if key not in found]
    if missing:
        raise WuqritError(f"{path}: no {', '.join(missing)}")
    for key, kind in KEYS.items():
        if key in found and (not isinstance(found[key], kind) or isinstance(found[key], bool)):
            raise WuqritError(f"{_where(path, text, key)}: {key} = {found[key]!r} is not of the right kind")
    if not IDENTIFIER.fullmatch(found["top"]):
        raise WuqritError(f"{_where(path, text, 'top')}: top '{found['top']}' is not a Verilog module name")
    clock = found.get("clock", "")
    if clock and not IDENTIFIER.fullmatch(clock):
        raise WuqritError(f"{_where(path, text, 'clock')}: clock '{clock}' is not a port name")
    if not found["rtl"] or not all(isinstance(name, str) for name in found["rtl"]):
        raise WuqritError(f"{_where(path, text, 'rtl')}: rtl must list one Verilog file or more")
    rtl = tuple(_relative(path.parent, name, _where(path, text, "rtl")) for name in found["rtl"])
    return {
        "top": found["top"],
        "rtl": rtl,
        "clock": clock,
        "utilisation": _in_range(found["utilisation"], UTILISATIONS, "utilisation", _where(path, text, "utilisation")),
        "aspect_ratio": _in_range(found["aspect_ratio"], ASPECT_RATIOS, "aspect_ratio",
                                  _where(path, text, "aspect_ratio")),
        "output_load_ff": _in_range(found["output_load_ff"], (0, MAX_LOAD_FF), "output_load_ff",
                                    _where(path, text, "output_load_ff")),
    }


def settings_text(top, rtl, clock, utilisation, aspect_ratio, output_load_ff):
    """design.toml as `wuqrit new` writes it."""
    lines = [
        f"# Design {top}, written by `wuqrit new`",
        f'top = "{top}"',
        "rtl = [" + ", ".join(f'"{name}"' for name in rtl) + "]",
    ]
    if clock:
        lines.append(f'clock = "{clock}"')
    lines += [
        f"utilisation = {utilisation:g}",
        f"aspect_ratio = {aspect_ratio:g}",
        f"output_load_ff = {output_load_ff:g}",
    ]
    return "\n".join(lines) + "\n"


# Finding a design

def design(given):
    """The record of a design: a bundled name, or the path of a design folder."""
    text = str(given)
    named = text in NAMES and "/" not in text
    if named:
        folder = BUNDLED / text
        local = Path(text)
        if local.resolve() != folder.resolve() and (local / SETTINGS).exists():
            raise WuqritError(f"'{text}' names both a bundled design and the folder {local.resolve()}; write "
                              f"./{text} for the folder")
    else:
        folder = Path(given)
        if not folder.is_dir():
            raise WuqritError(f"unknown design '{text}': no such folder, and the bundled designs are "
                              f"{', '.join(NAMES)}")
    folder = folder.resolve()
    settings = read_settings(folder / SETTINGS)
    bundled = any(folder == (BUNDLED / name).resolve() for name in NAMES)
    return Design(settings["top"], folder, settings["rtl"], settings["clock"], settings["utilisation"],
                  settings["aspect_ratio"], settings["output_load_ff"], bundled)


def declared(rtl, top):
    """Refuse RTL that declares no module of the top's name."""
    pattern = re.compile(rf"^\s*module\s+\\?{re.escape(top)}\b", re.MULTILINE)
    if not any(pattern.search(Path(path).read_text(errors="replace")) for path in rtl):
        raise WuqritError(f"no module {top} in {', '.join(str(path) for path in rtl)}")


def new(folder, rtl, top, clock="", utilisation=UTILISATION, aspect_ratio=ASPECT_RATIO,
        output_load_ff=OUTPUT_LOAD_FF):
    """Write a design folder: its RTL copied in, design.toml and constraint.sdc, all at once or none."""
    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise WuqritError(f"{folder} already exists and is not an empty folder; nothing is written")
    if not IDENTIFIER.fullmatch(top):
        raise WuqritError(f"--top {top}: not a Verilog module name")
    if clock and not IDENTIFIER.fullmatch(clock):
        raise WuqritError(f"--clock {clock}: not a port name")
    _in_range(utilisation, UTILISATIONS, "utilisation", "--utilisation")
    _in_range(aspect_ratio, ASPECT_RATIOS, "aspect ratio", "--aspect-ratio")
    _in_range(output_load_ff, (0, MAX_LOAD_FF), "output load in fF", "--output-load")
    sources = [Path(path) for path in rtl]
    for source in sources:
        if not source.is_file():
            raise WuqritError(f"--rtl {source}: no such file")
    names = [source.name for source in sources]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise WuqritError(f"--rtl: two files are named {', '.join(twice)}, and the folder holds one of each name")
    if SETTINGS in names or "constraint.sdc" in names:
        raise WuqritError(f"--rtl: a file may not be named {SETTINGS} or constraint.sdc")
    declared(sources, top)

    # Write beside the folder, then move into place
    folder.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=folder.parent, prefix=f".{folder.name}."))
    try:
        for source in sources:
            shutil.copyfile(source, staging / source.name)
        (staging / SETTINGS).write_text(settings_text(top, names, clock, utilisation, aspect_ratio, output_load_ff))
        os.chmod(staging, 0o755)
        record = Design(top, staging, tuple(staging / name for name in names), clock, float(utilisation),
                        float(aspect_ratio), float(output_load_ff), False)
        record.sdc.write_text(record.constraints())
        os.replace(staging, folder)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    progress(f"new: {folder}, design {top} with {len(sources)} RTL files")
    return design(folder)
