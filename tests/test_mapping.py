# Mapping onto the written Liberty files

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

LIBERTY = [f"liberty/{view}/wuqrit_{view}_{corner}.lib" for view in ("extracted", "plain")
           for corner in ("tt", "tt_1y", "tt_10y")]
CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.MULTILINE)


@pytest.mark.parametrize("liberty", LIBERTY, ids=lambda path: Path(path).name)
def test_case_maps_onto_own_cells(liberty, tmp_path):
    # Check the inputs
    assert Path(liberty).is_file(), f"{liberty} is missing"
    assert shutil.which("yosys"), "yosys is not on PATH"
    cells = set(CELL.findall(Path(liberty).read_text()))
    assert cells, f"{liberty} has no cells"

    # Map the case with one thread
    # The SCL cache is off because the Liberty files are rewritten in place.
    netlist = tmp_path / "mapping.json"
    script = (f"libcache -scl -disable; read_verilog tests/cases/mapping.v; synth -top mapping -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
              f"stat -liberty {liberty}; write_json {netlist}")
    print(f"\nmapping tests/cases/mapping.v onto {liberty}")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                         env={**os.environ, "YOSYS_MAX_THREADS": "1"})
    lines = (run.stdout + run.stderr).splitlines()

    # Refuse errors and Liberty warnings
    # Other warnings pass, since ABC always warns that the case is combinational.
    bad = [line for line in lines if "ERROR" in line or ("Warning" in line and "liberty" in line.lower())]
    assert not bad, f"yosys on {liberty}:\n" + "\n".join(bad)
    assert run.returncode == 0, f"yosys on {liberty} returned {run.returncode}:\n" + "\n".join(lines[-20:])

    # Count the mapped cells
    instances = json.loads(netlist.read_text())["modules"]["mapping"]["cells"].values()
    counts = Counter(instance["type"] for instance in instances)
    for name, count in sorted(counts.items()):
        print(f"  {name:32} {count}")
    assert counts, f"no cells were placed from {liberty}"
    foreign = sorted(set(counts) - cells)
    assert not foreign, f"cells not in {liberty}: {', '.join(foreign)}"
