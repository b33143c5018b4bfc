# Commands of the design half

import sys

from .. import cli
from .designs import NAMES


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


def main(argv=None):
    return cli.main(argv, extend=add_commands)


if __name__ == "__main__":
    sys.exit(main())
