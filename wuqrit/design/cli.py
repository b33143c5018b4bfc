# Commands of the design half

import argparse
import sys

from .. import WuqritError, cli
from .designs import NAMES
from .pgen import INVERSE_SIGMA_FC, SWEEP_FC, check_inverse_sigma


def _map(arguments):
    from .designs import design
    from .mapping import map_design
    map_design(design(arguments.design), liberty=arguments.liberty, out=arguments.out)


def _route(arguments):
    from .designs import design
    from .flow import route
    route(design(arguments.design), jobs=arguments.jobs)


def _loads(arguments):
    from .designs import design
    from .loads import write_loads
    write_loads(design(arguments.design), view=arguments.view, out=arguments.out)


def _sdf(arguments):
    from .designs import design
    from .sdf import write_sdf
    write_sdf(design(arguments.design), view=arguments.view, folder=arguments.out)


def _nets(arguments):
    from .designs import design
    from .report import build
    build(design(arguments.design), inverse_sigma_fc=arguments.inverse_sigma, search=not arguments.no_search,
          jobs=arguments.jobs)


def _paths(arguments):
    from .replay import run_bench
    # signoff judges every 'name = value' line on standard output, so only the figures go there
    for name, value in run_bench(arguments.designs, arguments.count, step_s=arguments.step_ps * 1e-12,
                                 corner_name=arguments.corner, runs=arguments.runs):
        print(f"{name} = {value:.4f}", flush=True)


def _incontext(arguments):
    from .incontext import run_bench
    for name, value in run_bench(arguments.nets):
        print(f"{name} = {value:.4f}", flush=True)


def _count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value}: a count is 1 or more")
    return value


def _step(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a step in ps") from None
    if not 0 < value <= 5:
        raise argparse.ArgumentTypeError(f"{text} ps: the step lies above 0 and at most 5 ps")
    return value


def _inverse_sigma(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a charge in fC") from None
    try:
        return check_inverse_sigma(value)
    except WuqritError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_commands(commands, formatter):
    """The design commands, beside the characterisation's."""
    names = ", ".join(NAMES)

    mapping = commands.add_parser("map", help="map a bundled design onto the written fresh Liberty with ABC",
                                  formatter_class=formatter)
    mapping.add_argument("design", help=f"bundled design, of {names}")
    mapping.add_argument("--liberty", default=None, help="Liberty file to map onto (default: the extracted view at tt)")
    mapping.add_argument("--out", default=None, help="netlist to write (default: the design's committed netlist)")
    mapping.set_defaults(run=_map)

    route = commands.add_parser("route", help="place and route a mapped design and write its SPEF",
                                formatter_class=formatter)
    route.add_argument("design", help=f"bundled design, of {names}")
    route.add_argument("--jobs", type=cli._jobs, default=1, help="threads of OpenROAD")
    route.set_defaults(run=_route)

    loads = commands.add_parser("loads", help="every net's driver, fan-out and capacitance at every age",
                                formatter_class=formatter)
    loads.add_argument("design", help=f"bundled design, of {names}")
    loads.add_argument("--view", default="extracted", choices=("extracted", "plain"), help="Liberty view")
    loads.add_argument("--out", default=None, help="CSV to write (default: build/designs/DESIGN/loads.csv)")
    loads.set_defaults(run=_loads)

    sdf = commands.add_parser("sdf", help="write the SDF of a routed design at every age and read it back",
                              formatter_class=formatter)
    sdf.add_argument("design", help=f"bundled design, of {names}")
    sdf.add_argument("--view", default="extracted", choices=("extracted", "plain"), help="Liberty view")
    sdf.add_argument("--out", default=None, help="folder of the SDF files (default: build/designs/DESIGN)")
    sdf.set_defaults(run=_sdf)

    nets = commands.add_parser("nets", help="Qcrit of every net and internal node of a routed design, and the "
                               "lifetime change of its generation probability", formatter_class=formatter)
    nets.add_argument("design", help=f"bundled design, of {names}")
    nets.add_argument("--inverse-sigma", type=_inverse_sigma, default=None,
                      help="1/sigma of equation (11) in fC, from {:g} to {:g} fC (default: a sweep of ".format(
                          *INVERSE_SIGMA_FC) + ", ".join(f"{value:g}" for value in SWEEP_FC) + " fC)")
    nets.add_argument("--no-search", action="store_true",
                      help="refuse a point that needs a direct search instead of running it")
    nets.add_argument("--jobs", type=cli._jobs, default=None, help="pool workers (default: one per core)")
    nets.set_defaults(run=_nets)

    under = ("Run by signoff (signoff run signoff/wuqrit.toml), which sets SIGNOFF_CORNER, SIGNOFF_HEADER, "
             "SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR. Figures go to standard output, the rest to standard error.")
    paths = commands.add_parser("paths", help="signoff bench: the worst paths of each design replayed in ngspice "
                                "from OpenSTA's write_path_spice decks", formatter_class=formatter,
                                description=under + " With --corner it runs outside signoff.")
    paths.add_argument("--designs", nargs="+", default=list(NAMES), help=f"bundled designs, of {names}")
    paths.add_argument("--count", type=_count, required=True, help="worst paths of each design, each to its own "
                       "endpoint")
    paths.add_argument("--step-ps", type=_step, default=1.0, help="longest step of the replay in ps")
    paths.add_argument("--corner", default=None, help="replay outside signoff at this corner, on the project's "
                       "extracted netlists (default: signoff's corner, netlist and header)")
    paths.add_argument("--runs", default="build/runs", help="folder of the run folders, with --corner")
    paths.set_defaults(run=_paths)

    incontext = commands.add_parser("incontext", help="signoff bench: strikes on routed nets in context against "
                                    "the model", formatter_class=formatter, description=under)
    incontext.add_argument("--nets", nargs="+", required=True, help="struck nets, each as DESIGN:NET")
    incontext.set_defaults(run=_incontext)


def main(argv=None):
    return cli.main(argv, extend=add_commands)


if __name__ == "__main__":
    sys.exit(main())
