# Command line

import argparse
import sys
from pathlib import Path

from . import WuqritError
from .corners import CORNERS
from .kit import CELLS, KIT, VIEWS, short_name
from .levels import POLARITIES


def _extract(arguments):
    from .extract import extract
    extract(arguments.cells or CELLS, Path(arguments.out), kit=arguments.kit)


def _tables(arguments):
    from .tables import build, print_rows
    rows = build(arguments.drivers, arguments.corners, arguments.view, fanout=arguments.fanout, pin=arguments.pin,
                 into=arguments.into, jobs=arguments.jobs, polarities=arguments.polarities,
                 loads_ff=arguments.loads, runs=Path(arguments.runs), nodes=arguments.nodes)
    if arguments.into is None:
        print_rows(rows)


def _library(arguments):
    from .tables import library
    library(arguments.corners, jobs=arguments.jobs, runs=Path(arguments.runs))


def _drivers(arguments):
    from .drivers import build
    build(runs=Path(arguments.runs), views=arguments.views, chosen=arguments.cells or CELLS)


def _liberty(arguments):
    from .liberty import build
    command = "wuqrit liberty " + " ".join(sys.argv[2:]) if len(sys.argv) > 2 else "wuqrit liberty"
    build(arguments.view, arguments.corners, arguments.cells or CELLS, runs=Path(arguments.runs),
          jobs=arguments.jobs, folder=Path(arguments.out), command=command)


def _fit(arguments):
    from . import progress
    from .fit import build, errors, summary
    from .model import SHIPPED, write
    from .paths import MODEL, model_path
    for view in arguments.views:
        model, data = build(view, arguments.form)
        # Only the shipped form writes the model that the benches and the per-net report read
        if arguments.form == SHIPPED:
            path = model_path(view, MODEL)
        else:
            path = Path(arguments.study) / view / f"qcrit_model_{arguments.form}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
        write(model, path)
        worst, median, scaled = summary(errors(model, data))
        progress(f"fit: {path}, {model.form} form on {len(data)} points: worst {worst:.2f}%, median "
                 f"{median:.2f}%, worst error over allowance {scaled:.3f}")


def _held_out(arguments):
    from . import held_out
    from .paths import HELD_OUT_TABLES, model_path
    from .tables import LOADS_FF, build

    # Every point of the list off the load grid, grouped by fan-out pin: the grid points are in the tables
    groups = {}
    for point in held_out.read():
        if point.load_ff not in LOADS_FF:
            drivers, loads = groups.setdefault((point.fanout, point.pin), (set(), set()))
            drivers.add(point.driver)
            loads.add(point.load_ff)
    for view in arguments.views:
        for (fanout, pin), (drivers, loads) in sorted(groups.items()):
            build(sorted(drivers), arguments.corners, view, fanout=fanout, pin=pin,
                  into=model_path(view, HELD_OUT_TABLES), jobs=arguments.jobs, loads_ff=sorted(loads),
                  runs=Path(arguments.runs), nodes="output")


def _report(arguments):
    from .report import write
    write(arguments.run_name, signoff=arguments.signoff)


def _bench(arguments):
    from .bench import run_bench, run_unseen
    from .paths import TABLES, model_path

    # signoff judges every 'name = value' line on standard output, so only the figures go there
    if bool(arguments.drivers) == arguments.unseen:
        raise WuqritError("a bench takes either --drivers or --unseen")
    if arguments.unseen:
        figures = run_unseen(arguments.view, arguments.model)
    else:
        table = arguments.table or str(model_path(arguments.view, TABLES))
        figures = run_bench(arguments.drivers, arguments.fanout, arguments.pin, arguments.view, table,
                            nodes=arguments.nodes, model_path=arguments.model)
    for name, value in figures:
        print(f"{name} = {value:.4f}", flush=True)


def _aging(arguments):
    for corner in CORNERS.values():
        values = " ".join(f"{name}={value:.7g}" for name, value in corner.params.items()) or "no aging"
        age = f"{corner.years:g} year" + ("" if corner.years == 1 else "s")
        print(f"{corner.name:8} {age:>9}  {values}")


def _load(text):
    from .files import check_load
    try:
        return check_load(text)
    except WuqritError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _runs(text):
    path = Path(text)
    for folder in (path, *path.parents):
        if folder.exists():
            if not folder.is_dir():
                raise argparse.ArgumentTypeError(f"{folder} is a file, so no folder can be made under {text}")
            break
    return text


def _jobs(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers: a pool needs one or more")
    return count


class _Formatter(argparse.ArgumentDefaultsHelpFormatter):
    # An option without a default says in its own help what happens when it is left out
    def _get_help_string(self, action):
        if action.default is None:
            return action.help
        return super()._get_help_string(action)


def parser(extend=None):
    from .files import INTERNAL_LOADS_FF, LOADS_FF, MAX_LOAD_FF, RUNS
    from .fit import FORMS
    from .liberty import FOLDER
    from .model import SHIPPED
    from .tables import NODES

    cells = ", ".join(short_name(cell) for cell in CELLS)
    formatter = _Formatter
    top = argparse.ArgumentParser(prog="wuqrit", description="Critical charge of sky130 cells, fresh and aged",
                                  formatter_class=formatter)
    commands = top.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract cells from the kit GDS with Magic",
                                  formatter_class=formatter)
    extract.add_argument("--cells", nargs="*", default=None, help=f"cells to extract, of {cells} (default: all)")
    extract.add_argument("--kit", default=KIT, help="process kit under $PDK_ROOT")
    extract.add_argument("--out", default="build/netlists/extracted", help="folder of the extracted netlists")
    extract.set_defaults(run=_extract)

    # Options of every command that runs a pool of characterisations
    pool_options = argparse.ArgumentParser(add_help=False)
    pool_options.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to characterise")
    pool_options.add_argument("--jobs", type=_jobs, default=None, help="pool workers (default: one per core)")
    pool_options.add_argument("--runs", default=str(RUNS), type=_runs,
                              help="folder under which each invocation makes its run folder")

    tables = commands.add_parser("tables", help="characterise Qcrit tables", formatter_class=formatter,
                                 parents=[pool_options],
                                 description="Screen every state that holds each struck node of each driver, then "
                                             "search its worst state over the loads. Rows go to the --into table, or to standard "
                                             "output as CSV without it; progress goes to standard error.")
    tables.add_argument("--view", default="extracted", choices=VIEWS, help="netlist view of every cell")
    tables.add_argument("--drivers", nargs="+", required=True, help=f"driver cells, of {cells}")
    tables.add_argument("--fanout", default="inv_1", help="fan-out cell whose pin is on the driver's output")
    tables.add_argument("--pin", default="A", help="input pin of the fan-out on the driver's output")
    tables.add_argument("--nodes", default="all", choices=NODES,
                        help="struck nodes of each driver: its output, its internal nodes that drive gates, or both")
    tables.add_argument("--polarities", nargs="+", default=list(POLARITIES), choices=POLARITIES,
                        help="levels at which the struck node is held")
    tables.add_argument("--loads", nargs="+", type=_load, default=None,
                        help="external loads on the driver's output, in fF (default: the node's grid, "
                             f"{' '.join(f'{load:g}' for load in LOADS_FF)} for an output and "
                             f"{' '.join(f'{load:g}' for load in INTERNAL_LOADS_FF)} for an internal node; "
                             f"{MAX_LOAD_FF:g} fF at most)")
    tables.add_argument("--into", default=None,
                        help="CSV table into which the rows are merged, replacing only the searches run again "
                             "(default: none, and the rows go to standard output)")
    tables.set_defaults(run=_tables)

    library = commands.add_parser("library", help="characterise the Qcrit tables of the whole library",
                                  formatter_class=formatter, parents=[pool_options],
                                  description="Every driver into inv_1 A, and the model fit's drivers into the "
                                              "other fan-out pins, in both views, in one pool. Each view's rows "
                                              "are merged into models/VIEW/qcrit_tables.csv.")
    library.set_defaults(run=_library)

    drivers = commands.add_parser("drivers", help="measure the strength, Cout and critical area of every driver state",
                                  formatter_class=formatter,
                                  description="For every cell of the library in both views at tt: the restoring "
                                              "current of each holding state at half supply, its strength against "
                                              "inv_1, the output's capacitance at its rail and its critical area "
                                              "from the extracted netlist, into models/VIEW/drivers.csv.")
    drivers.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS, help="views to measure")
    drivers.add_argument("--cells", nargs="+", help=f"cells to measure again, keeping the others' rows, of {cells} "
                         "(default: every cell)")
    drivers.add_argument("--runs", default=str(RUNS), type=_runs,
                         help="folder under which each invocation makes its run folder")
    drivers.set_defaults(run=_drivers)

    liberty = commands.add_parser("liberty", help="characterise and write the Liberty of each corner",
                                  formatter_class=formatter,
                                  description="Every timing arc, pin capacitance, leakage state and internal energy of "
                                              "the cells, into liberty/VIEW/wuqrit_VIEW_CORNER.lib, one library per "
                                              "corner, written only when every measurement of every corner succeeded.")
    liberty.add_argument("--view", default="extracted", choices=VIEWS, help="view of the cells' netlists")
    liberty.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS),
                         help="corners to write")
    liberty.add_argument("--cells", nargs="+", help=f"cells of the library to write, of {cells} (default: every cell)")
    liberty.add_argument("--jobs", type=_jobs, default=None, help="pool workers (default: one per core)")
    liberty.add_argument("--runs", default=str(RUNS), type=_runs,
                         help="folder under which each invocation makes its run folder")
    liberty.add_argument("--out", default=str(FOLDER), type=_runs,
                         help="folder under which the libraries go, as VIEW/wuqrit_VIEW_CORNER.lib; a slice of "
                              "--cells merges into the library there, or is written alone where there is none")
    liberty.set_defaults(run=_liberty)

    fit = commands.add_parser("fit", help="fit the shared Qcrit model of each view", formatter_class=formatter,
                              description="Fit the shared model of equations (14) and (15), with its extensions, "
                                          "to every point of models/VIEW/qcrit_tables.csv that models/held_out.csv "
                                          "does not hold out, minimising the largest error over each point's "
                                          "allowance, into models/VIEW/qcrit_model.json.")
    fit.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS, help="views to fit")
    fit.add_argument("--form", default=SHIPPED, choices=list(FORMS),
                     help=f"form of the model; any form but {SHIPPED} is a study and goes under --study")
    fit.add_argument("--study", default="build/forms", type=_runs,
                     help="folder of the study forms' models, as VIEW/qcrit_model_FORM.json")
    fit.set_defaults(run=_fit)

    held = commands.add_parser("held-out", help="search the held-out points of models/held_out.csv directly",
                               formatter_class=formatter, parents=[pool_options],
                               description="Screen and search every driver of models/held_out.csv at its loads off "
                                           "the load grid, into models/VIEW/held_out_tables.csv, which no fit reads.")
    held.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS, help="views to search")
    held.set_defaults(run=_held_out)

    report = commands.add_parser("report", help="write the plain and extracted results side by side",
                                 formatter_class=formatter,
                                 description="Replace the side-by-side table and the histograms in doc/results.md, "
                                             "from the committed tables and the latest signoff run of each "
                                             "configuration, and write the histograms to doc/figures.")
    report.add_argument("--run", dest="run_name", required=True,
                        help="name of the signoff run in doc/results.md's table of runs")
    report.add_argument("--signoff", default="build/signoff", help="folder of signoff's reports")
    report.set_defaults(run=_report)

    bench = commands.add_parser("bench", help="signoff bench: what ships against direct strikes",
                                formatter_class=formatter,
                                description="Run by signoff (signoff run signoff/wuqrit.toml), which sets "
                                            "SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and "
                                            "SIGNOFF_DIR. Figures go to standard output, the rest to standard error.")
    bench.add_argument("--drivers", nargs="+", help=f"driver cells, of {cells} (default: none, and then --unseen "
                       "is needed)")
    bench.add_argument("--unseen", action="store_true",
                       help="judge the shared model alone at every held-out point of the driver cells that "
                            "models/held_out.csv holds out whole, instead of --drivers")
    bench.add_argument("--nodes", default="output", choices=NODES,
                       help="struck nodes of each driver: its output, its internal nodes that drive gates, or both")
    bench.add_argument("--fanout", default="inv_1", help="fan-out cell whose pin is on the driver's output")
    bench.add_argument("--pin", default="A", help="input pin of the fan-out on the driver's output")
    bench.add_argument("--view", default="extracted", choices=VIEWS, help="view of the committed table")
    bench.add_argument("--table", default=None, help="Qcrit table of the internal nodes (default: "
                       "models/VIEW/qcrit_tables.csv)")
    bench.add_argument("--model", default=None, help="model of the outputs (default: models/VIEW/qcrit_model.json)")
    bench.set_defaults(run=_bench)

    aging = commands.add_parser("aging", help="print each corner's aging parameters", formatter_class=formatter)
    aging.set_defaults(run=_aging)
    if extend:
        extend(commands, formatter)
    return top


def main(argv=None, extend=None):
    """Run one command; extend(commands, formatter) may add the commands of the design half."""
    arguments = parser(extend).parse_args(argv)
    try:
        arguments.run(arguments)
    except WuqritError as error:
        print(f"wuqrit: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("wuqrit: interrupted; the pool is stopped and nothing was written", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
