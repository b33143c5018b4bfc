# Command line

import argparse
import os
import sys
from pathlib import Path

from . import WuqritError
from .corners import CORNERS


def _extract(arguments):
    from .extract import extract
    from .kit import CELLS
    extract(arguments.cells or CELLS, Path(arguments.out), kit=arguments.kit)


def _tables(arguments):
    from .tables import build
    build(arguments.drivers, arguments.corners, arguments.view, fanout=arguments.fanout, pin=arguments.pin,
          into=arguments.into, jobs=arguments.jobs, polarities=arguments.polarities, loads_ff=arguments.loads,
          runs=Path(arguments.runs))


def _bench(arguments):
    from .bench import run_bench

    # Keep standard output for the figures alone, because signoff judges every 'name = value' line on it
    figures_out = os.fdopen(os.dup(1), "w")
    sys.stdout.flush()
    os.dup2(2, 1)
    figures = run_bench(arguments.driver, arguments.fanout, arguments.pin, arguments.view, arguments.table)
    for name, value in figures:
        figures_out.write(f"{name} = {value:.4f}\n")
    figures_out.flush()


def _aging(arguments):
    for corner in CORNERS.values():
        values = " ".join(f"{name}={value:.7g}" for name, value in corner.params.items()) or "no aging"
        print(f"{corner.name:8} {corner.years:4g} years  {values}")


def parser():
    top = argparse.ArgumentParser(prog="wuqrit", description="Critical charge of sky130 cells, fresh and aged")
    commands = top.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract cells from the kit GDS with Magic")
    extract.add_argument("--cells", nargs="*", help="cells to extract (default: the library's nine)")
    extract.add_argument("--kit", default="sky130A")
    extract.add_argument("--out", default="build/netlists/extracted")
    extract.set_defaults(run=_extract)

    tables = commands.add_parser("tables", help="characterise Qcrit tables")
    tables.add_argument("--view", default="extracted", choices=("plain", "extracted"))
    tables.add_argument("--drivers", nargs="+", required=True)
    tables.add_argument("--corners", nargs="+", default=list(CORNERS))
    tables.add_argument("--fanout", default="inv_1")
    tables.add_argument("--pin", default="A")
    tables.add_argument("--polarities", nargs="+", default=["high", "low"], choices=("high", "low"))
    tables.add_argument("--loads", nargs="+", type=float, default=None, help="external loads in fF")
    tables.add_argument("--into", help="CSV file to merge the rows into")
    tables.add_argument("--jobs", type=int, default=None, help="pool workers (default: one per core)")
    tables.add_argument("--runs", default="build/runs", help="folder of the run folders")
    tables.set_defaults(run=_tables)

    bench = commands.add_parser("bench", help="signoff bench: the model against direct strikes")
    bench.add_argument("--driver", required=True)
    bench.add_argument("--fanout", default="inv_1")
    bench.add_argument("--pin", default="A")
    bench.add_argument("--view", default="extracted", choices=("plain", "extracted"))
    bench.add_argument("--table", default=None, help="Qcrit table (default: models/VIEW/qcrit_tables.csv)")
    bench.set_defaults(run=_bench)

    aging = commands.add_parser("aging", help="print each corner's aging parameters")
    aging.set_defaults(run=_aging)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "loads", "unset") is None:
        from .tables import LOADS_FF
        arguments.loads = list(LOADS_FF)
    if getattr(arguments, "table", "unset") is None:
        arguments.table = f"models/{arguments.view}/qcrit_tables.csv"
    try:
        arguments.run(arguments)
    except WuqritError as error:
        print(f"wuqrit: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
