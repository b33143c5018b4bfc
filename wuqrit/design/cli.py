# Commands of the design half

import argparse
import os
import sys
from pathlib import Path

from .. import WuqritError, cli
from ..paths import HOME
from .designs import ASPECT_RATIO, NAMES, OUTPUT_LOAD_FF, UTILISATION
from .pgen import INVERSE_SIGMA_FC, SWEEP_FC, check_inverse_sigma


def _design(arguments, *options):
    """The design a command names, with every path option made absolute, and the working folder moved to the
    checkout so that the models, Liberty and cell netlists are the installed ones whatever the caller's."""
    from .designs import design
    record = design(arguments.design)
    for option in options:
        value = getattr(arguments, option)
        if value is not None:
            setattr(arguments, option, os.path.abspath(value))
    os.chdir(HOME)
    return record


def _new(arguments):
    from .designs import new
    new(arguments.folder, arguments.rtl, arguments.top, clock=arguments.clock or "",
        utilisation=arguments.utilisation, aspect_ratio=arguments.aspect_ratio,
        output_load_ff=arguments.output_load)


def _map(arguments):
    from .mapping import map_design
    record = _design(arguments, "liberty", "out")
    map_design(record, liberty=arguments.liberty, out=arguments.out)


def _route(arguments):
    from .flow import route
    route(_design(arguments), jobs=arguments.jobs)


def _loads(arguments):
    from .loads import write_loads
    record = _design(arguments, "out")
    write_loads(record, view=arguments.view, out=arguments.out)


def _sdf(arguments):
    from .sdf import write_sdf
    record = _design(arguments, "out")
    write_sdf(record, view=arguments.view, folder=arguments.out)


def _nets(arguments):
    from .report import build
    if (arguments.netlist is None) != (arguments.spef is None):
        raise WuqritError("--netlist and --spef come together: the routed netlist and SPEF of one flow")
    for option in ("netlist", "spef"):
        value = getattr(arguments, option)
        if value is not None and not Path(value).is_file():
            raise WuqritError(f"--{option} {value}: no such file")
    record = _design(arguments, "netlist", "spef")
    if arguments.netlist:
        record = record.from_flow(arguments.netlist, arguments.spef)
    build(record, inverse_sigma_fc=arguments.inverse_sigma, search=not arguments.no_search, jobs=arguments.jobs)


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


def _fraction(limits, what):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not {what}") from None
        low, high = limits
        if not low <= value <= high:
            raise argparse.ArgumentTypeError(f"{text}: {what} lies from {low:g} to {high:g}")
        return value
    return parse


def add_commands(commands, formatter):
    """The design commands, beside the characterisation's."""
    from .designs import ASPECT_RATIOS, UTILISATIONS
    from ..files import MAX_LOAD_FF
    names = ", ".join(NAMES)
    given = f"a bundled design ({names}) or the path of a design folder"

    new = commands.add_parser("new", help="write a design folder from Verilog files and a top module",
                              formatter_class=formatter)
    new.add_argument("folder", help="the folder to write, which must not exist or be empty")
    new.add_argument("--rtl", nargs="+", required=True, help="Verilog files, copied into the folder")
    new.add_argument("--top", required=True, help="top module")
    new.add_argument("--clock", default=None, help="clock port, if the design has one (default: none, and a virtual clock)")
    new.add_argument("--utilisation", type=_fraction(UTILISATIONS, "a core utilisation"), default=UTILISATION,
                     help="the cells' share of the core's area")
    new.add_argument("--aspect-ratio", type=_fraction(ASPECT_RATIOS, "an aspect ratio"), default=ASPECT_RATIO,
                     help="the core's height over its width")
    new.add_argument("--output-load", type=_fraction((0, MAX_LOAD_FF), "a load in fF"), default=OUTPUT_LOAD_FF,
                     help="set_load of every output port in fF")
    new.set_defaults(run=_new)

    mapping = commands.add_parser("map", help="map a design onto the written fresh Liberty with ABC",
                                  formatter_class=formatter)
    mapping.add_argument("design", help=given)
    mapping.add_argument("--liberty", default=None, help="Liberty file to map onto (default: the extracted view at tt)")
    mapping.add_argument("--out", default=None, help="netlist to write (default: the design's mapped netlist)")
    mapping.set_defaults(run=_map)

    route = commands.add_parser("route", help="place and route a mapped design and write its SPEF",
                                formatter_class=formatter)
    route.add_argument("design", help=given)
    route.add_argument("--jobs", type=cli._jobs, default=1, help="threads of OpenROAD")
    route.set_defaults(run=_route)

    loads = commands.add_parser("loads", help="every net's driver, fan-out and capacitance at every age",
                                formatter_class=formatter)
    loads.add_argument("design", help=given)
    loads.add_argument("--view", default="extracted", choices=("extracted", "plain"), help="Liberty view")
    loads.add_argument("--out", default=None, help="CSV to write (default: loads.csv in the design's build folder)")
    loads.set_defaults(run=_loads)

    sdf = commands.add_parser("sdf", help="write the SDF of a routed design at every age and read it back",
                              formatter_class=formatter)
    sdf.add_argument("design", help=given)
    sdf.add_argument("--view", default="extracted", choices=("extracted", "plain"), help="Liberty view")
    sdf.add_argument("--out", default=None, help="folder of the SDF files (default: the design's build folder)")
    sdf.set_defaults(run=_sdf)

    nets = commands.add_parser("nets", help="Qcrit of every net and internal node of a routed design, and the "
                               "lifetime change of its generation probability", formatter_class=formatter)
    nets.add_argument("design", help=given)
    nets.add_argument("--netlist", default=None, help="routed netlist from your own flow, with --spef (default: "
                      "the design's own)")
    nets.add_argument("--spef", default=None, help="SPEF of that netlist (default: the design's own)")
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
