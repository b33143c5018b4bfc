# Bundled designs

from dataclasses import dataclass
from pathlib import Path

from .. import WuqritError

FOLDER = Path("designs")
BUILD = Path("build/designs")
NAMES = ("b02", "alu")


@dataclass(frozen=True)
class Design:
    """One bundled design: its sources, the files the flow writes for it, and its floorplan."""
    name: str
    folder: Path
    die_um: tuple
    core_um: tuple

    @property
    def rtl(self):
        return self.folder / f"{self.name}.v"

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
    def routed(self):
        return self.folder / f"{self.name}_routed.v"

    @property
    def spef(self):
        return self.folder / f"{self.name}_routed.spef"

    @property
    def build(self):
        return BUILD / self.name

    def check_out(self, out, own, option="--out"):
        """Refuse an output path that names one of the design's files other than the step's own."""
        others = {path.resolve(): path for path in (self.rtl, self.sdc, self.config, self.mapped, self.routed, self.spef)
                  if path.resolve() != Path(own).resolve()}
        found = others.get(Path(out).resolve())
        if found is not None:
            raise WuqritError(f"{option} {out}: {found} is a file of design {self.name} that another step writes or "
                              f"reads; write elsewhere")
        return Path(out)


# Die and core of each design in um
# b02's 21 cells would fit a smaller core, but the platform's met4 straps need about 30 um of width.
FLOORPLANS = {
    "b02": ((0, 0, 50, 50), (5, 5, 45, 45)),
    "alu": ((0, 0, 80, 80), (5, 5, 75, 75)),
}


def design(name, folder=FOLDER):
    """The record of a bundled design, refused unless its folder holds its RTL and constraints."""
    if name not in NAMES:
        raise WuqritError(f"unknown design '{name}': the bundled designs are {', '.join(NAMES)}")
    die, core = FLOORPLANS[name]
    record = Design(name, Path(folder) / name, die, core)
    for source in (record.rtl, record.sdc):
        if not source.is_file():
            raise WuqritError(f"{source} is missing: design {name} needs its RTL and constraints")
    return record
