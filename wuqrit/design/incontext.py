# Strikes on routed nets in context: the driver, the net's RC network and every receiving cell

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import WuqritError, cells, progress, reuse, threshold
from .. import model as qmodel
from .. import tables
from .. import paths
from ..aging import check_sizes
from ..bench import aging_figure, check_floor, error_figures, kept_folder, signoff_context, simulated_text
from ..corners import CORNERS, FRESH
from ..kit import OUTPUTS, REFERENCE, cell_name, short_name, subckt_text
from ..levels import POLARITIES, RAIL_MARGIN
from ..pool import run_all
from ..spice import fill, printed, run
from ..states import side_text
from ..strike import (BISECTIONS, DELAY, DOUBLINGS, LEAST_PUSH, START_CHARGE, STEP, STOP, TAU_ALPHA, TAU_BETA,
                      injected_current, strike_sense)
from ..testbench import Testbench
from . import loads as design_loads
from .designs import design as bundled
from .spef import read_net, safe_node

# An output port is received by the library's reference pin, inv_1 A, beside the port's set_load
PORT_RECEIVER = (REFERENCE, "A")


@dataclass(frozen=True)
class Receiver:
    """A pin that the net drives: an instance's input, or an output port received by inv_1 A."""
    name: str
    cell: str
    pin: str
    node: str
    port: bool


@dataclass(frozen=True)
class Net:
    """A struck net of a routed design: its driver, its receivers and its RC network."""
    design: str
    name: str
    driver: str
    driver_cell: str
    driver_node: str
    receivers: tuple
    network: object

    @property
    def label(self):
        return f"{self.design}:{self.name}"


def read(design, name):
    """A net of a routed design from its SPEF: the driving cell, each receiver and the RC network."""
    network = read_net(design.spef, name)
    driver = network.driver
    if driver.pin not in ("Y", "X"):
        raise WuqritError(f"{design.spef}: net {name} is driven by {driver.node}, not a cell's output")
    receivers = []
    for connection in network.receivers:
        if connection.port:
            receivers.append(Receiver(connection.node, PORT_RECEIVER[0], PORT_RECEIVER[1], connection.node, True))
        else:
            receivers.append(Receiver(f"{connection.instance}/{connection.pin}", cell_name(connection.cell),
                                      connection.pin, connection.node, False))
    if not receivers:
        raise WuqritError(f"{design.spef}: net {name} drives no pin")
    return Net(design.name, name, driver.instance, cell_name(driver.cell), driver.node, tuple(receivers), network)


# OpenSTA's wire capacitance of a net agrees with its SPEF network's sum to this, in fF
WIRE_FF = 1e-3


def check_loads_row(net, row):
    """Refuse a net whose OpenSTA row names other receivers than its SPEF, or whose wire capacitance, which the
    model takes, is not the sum of the SPEF network that the strike is struck on."""
    spef_ff = net.network.capacitance_f * 1e15
    if abs(row["wire_ff"] - spef_ff) > WIRE_FF:
        raise WuqritError(f"net {net.label}: OpenSTA reads {row['wire_ff']:.4f} fF of wire, and its SPEF network "
                          f"sums to {spef_ff:.4f} fF")
    spef = sorted(receiver.name for receiver in net.receivers if not receiver.port)
    sta = sorted(row["fanout"].split())
    ports = sorted(receiver.name for receiver in net.receivers if receiver.port)
    if spef != sta or ports != sorted(port for port in row["ports"].split() if port != net.name or row["driver"]):
        raise WuqritError(f"net {net.label}: OpenSTA's receivers ({', '.join(sta + row['ports'].split())}) are not "
                          f"the SPEF's ({', '.join(spef + ports)})")


@dataclass(frozen=True)
class Setting:
    """Where a strike on a net is searched: the polarity, the driver's state, each receiver's side state and
    threshold, and the port loads in F."""
    polarity: str
    state: tuple
    sides: tuple
    thresholds: tuple
    port_loads: tuple


def _state(text, where):
    try:
        return tuple((pin, int(level)) for pin, level in (item.split("=") for item in text.split()))
    except ValueError:
        raise WuqritError(f"{where}: state '{text}' is not a list of PIN=LEVEL") from None


def circuit(net, records, setting, vdd):
    """The testbench of a net: the driver in its state, each receiver at its side state, the RC network,
    and the port loads; returns the testbench, its control lines and each receiver's node."""
    bench = Testbench(vdd)
    driver_node = safe_node(net.driver_node)
    bench.place("driver", records[net.driver_cell], driver_node)
    nodes = []
    for index, receiver in enumerate(net.receivers):
        node = safe_node(receiver.node)
        bench.place(f"r{index}", records[receiver.cell], f"out{index}", tied={receiver.pin: node})
        nodes.append(node)
    for index, (node, value) in enumerate(net.network.capacitors):
        bench.loads.append(f"cw{index} {safe_node(node)} 0 {value:.6g}")
    for index, (a, b, value) in enumerate(net.network.resistors):
        bench.loads.append(f"rw{index} {safe_node(a)} {safe_node(b)} {max(value, 1e-3):.6g}")
    for index, (receiver, load) in enumerate(zip(net.receivers, setting.port_loads)):
        if receiver.port:
            bench.loads.append(f"cport{index} {safe_node(receiver.node)} 0 {load:.6g}")
    alters = bench.set_inputs("driver", setting.state)
    for index, side in enumerate(setting.sides):
        alters += bench.set_inputs(f"r{index}", side)
    return bench, alters, driver_node, nodes


def search_block(index, label, setting, alters, struck, nodes, vdd, start=START_CHARGE, bisections=BISECTIONS):
    high = setting.polarity == "high"
    sign = "" if high else "-"
    extreme = "min" if high else "max"
    measures, start_measures, start_checks = [], [], []
    for number, (node, value) in enumerate(zip(nodes, setting.thresholds)):
        measures += [f"  meas tran vext{number} {extreme} v({node}) from={DELAY:g} to={DELAY + STOP:g}",
                     f"  let d{number} = {sign}(vext{number} - {value:.6g})"]
        start_measures.append(f"  meas tran vrecv{number} find v({node}) at=0")
        held = (f"vrecv{number} < {(1 - RAIL_MARGIN) * vdd:g}" if high else f"vrecv{number} > {RAIL_MARGIN * vdd:g}")
        start_checks += [f"  if {held}",
                         f'    echo "refuse {label}: receiver {number} starts at $&vrecv{number} V, not within '
                         f'{RAIL_MARGIN:.0%} of the {setting.polarity} rail"',
                         "    quit 2", "  end"]
    measures.append("  let least = d0")
    for number in range(1, len(nodes)):
        measures += [f"  if d{number} < least", f"    let least = d{number}", "  end"]
    return fill("strike_net_search.sp", {
        "ID": index, "LABEL": label, "ALTERS": "\n".join(alters),
        "START": f"{start:g}", "GAIN": f"{injected_current(1.0, strike_sense(setting.polarity)):.17g}",
        "STEP": f"{STEP:g}", "STOP": f"{DELAY + STOP:g}", "DELAY": f"{DELAY:g}", "STRUCK": struck,
        "PUSHED": "min" if high else "max", "RAIL": setting.polarity, "MARGIN": f"{RAIL_MARGIN:.0%}",
        "NOT_HELD": f"vstart < {(1 - RAIL_MARGIN) * vdd:g}" if high else f"vstart > {RAIL_MARGIN * vdd:g}",
        "NOT_PUSHED": (f"vstart - vpushed < {LEAST_PUSH:g}" if high else f"vpushed - vstart < {LEAST_PUSH:g}"),
        "START_MEASURES": "\n".join(start_measures), "START_CHECKS": "\n".join(start_checks),
        "MEASURES": "\n".join(measures), "DOUBLINGS": DOUBLINGS, "BISECTIONS": bisections,
    })


def deck(net, records, setting, conditions, netlist, start=START_CHARGE, bisections=BISECTIONS):
    """The search deck of one strike on a net, and its label: doublings of the charge from start, then the
    bisections of the bracket."""
    # The label leaves the conditions out, so that a search at t = 0 has one text at every corner
    label = f"{net.label} held {setting.polarity}"
    bench, alters, struck, nodes = circuit(net, records, setting, conditions.vdd)
    block = search_block(0, label, setting, alters, struck, nodes, conditions.vdd, start, bisections)
    return fill("strike_net.sp", {
        "NET": net.name, "DESIGN": net.design, "DRIVER": f"{net.driver} ({short_name(net.driver_cell)})",
        "LABEL": conditions.name, "HEADER": conditions.header, "NETLIST": netlist, "CIRCUIT": bench.circuit(),
        "DELAY": f"{DELAY:g}", "TAU_ALPHA": f"{TAU_ALPHA:g}", "TAU_BETA": f"{TAU_BETA:g}", "STRUCK": struck,
        "SEARCHES": block,
    }), label


def qcrit_of(output, label, where):
    """The Qcrit in fC of a search's printout: the middle of its last bracket."""
    values = printed(output.split("\ndone 0", 1)[-1])[:3] if "\ndone 0" in output else []
    if [name for name, _ in values] != ["lo", "hi", "runs"]:
        raise WuqritError(f"{where}: unreadable result of {label}")
    (_, low), (_, high), _ = values
    if not 0 <= low < high:
        raise WuqritError(f"{label}: bracket {low:g} to {high:g} C is not a crossing")
    return 0.5 * (low + high) * 1e15


def search_key(text, netlist, net, records):
    """Key of a kept search: the deck as simulated and the cells' subcircuits, not the netlist's path, which
    is each corner's own under signoff."""
    used = sorted({net.driver_cell, *(receiver.cell for receiver in net.receivers)})
    return reuse.key(simulated_text(text.replace(f".include {netlist}", "")),
                     [subckt_text(name, records[name].netlist) for name in used], root="wuqrit.design.incontext")


def _search(job):
    text, label, folder, kept, key = job

    def run_it():
        return qcrit_of(run(text, folder, "strike_net"), label, f"{folder}/strike_net.log")
    if kept is None:
        return run_it()
    return reuse.fetch(kept, key, run_it)


@dataclass(frozen=True)
class Strike:
    """One net held at one polarity under one set of conditions: its setting and its direct Qcrit in fC."""
    net: Net
    setting: Setting
    qcrit_fc: float


def worst_states(rows, corner_name):
    """The state of each output's table into inv_1 A, by (driver, polarity): the least Qcrit of every holding
    state at the screening load, which the model was fitted on."""
    found = {}
    for row in rows:
        if (row["kind"] == "grid" and row["corner"] == corner_name and row["node"] in OUTPUTS
                and row["fanout"] == REFERENCE and row["pin"] == "A"):
            key = (row["driver"], row["polarity"])
            if found.setdefault(key, row["state"]) != row["state"]:
                raise WuqritError(f"the tables hold two states of {short_name(row['driver'])} held {row['polarity']} "
                                  f"at {corner_name}")
    return found


def settings(net, states, thresholds, port_loads_f, polarities=POLARITIES):
    """The setting of each polarity: the driver's worst state (worst_states), and each receiver at the side
    state whose threshold a strike must reach (thresholds: measured per receiver)."""
    found = []
    for polarity in polarities:
        if (net.driver_cell, polarity) not in states:
            raise WuqritError(f"no table of {short_name(net.driver_cell)} held {polarity} into inv_1 A")
        state = _state(states[net.driver_cell, polarity], f"{short_name(net.driver_cell)} {polarity}")
        sides, values = [], []
        for receiver in net.receivers:
            chosen = threshold.for_polarity(thresholds[(receiver.cell, receiver.pin)], polarity)
            sides.append(tuple(sorted(chosen.side.items())))
            values.append(chosen.threshold)
        loads = tuple(port_loads_f.get(receiver.name, 0.0) if receiver.port else 0.0 for receiver in net.receivers)
        found.append(Setting(polarity, state, tuple(sides), tuple(values), loads))
    return found


def measure_thresholds(nets, records, conditions, folder):
    """Each receiving pin's threshold at every side state that lets it decide its cell's output."""
    pins = sorted({(receiver.cell, receiver.pin) for net in nets for receiver in net.receivers})
    return dict(zip(pins, run_all(_threshold, [(records[cell], pin, conditions, Path(folder) / f"{short_name(cell)}_{pin}")
                                               for cell, pin in pins])))


def _threshold(job):
    record, pin, conditions, folder = job
    return threshold.measure_pin(record, pin, conditions, folder)


def modelled(shipped, net, setting, row, years):
    """The model's Qcrit in fC for a net held at a polarity: the least over its receivers, at the external load
    of the SPEF's wire (as OpenSTA reads it), the port loads and each receiving pin's capacitance."""
    load = row["wire_ff"] + row["port_ff"]
    for receiver, side in zip(net.receivers, setting.sides):
        load += qmodel.pin_load(shipped, receiver.cell, receiver.pin, side_text(side), setting.polarity)
    values = [qmodel.qcrit(shipped, net.driver_cell, setting.polarity, load, value, years)
              for value in setting.thresholds]
    return min(values), load


def strike_all(nets, records, conditions, netlist, states, port_loads_f, folder, kept, polarities=POLARITIES):
    """The direct in-context Qcrit of every net at both polarities under one set of conditions."""
    folder = Path(folder)
    thresholds = measure_thresholds(nets, records, conditions, folder / "thresholds")
    jobs, keys = [], []
    for net in nets:
        for setting in settings(net, states, thresholds, port_loads_f, polarities):
            text, label = deck(net, records, setting, conditions, netlist)
            key = search_key(text, netlist, net, records)
            jobs.append((text, label, folder / f"{net.design}_{safe_node(net.name)}_{setting.polarity}", kept, key))
            keys.append((net, setting))
    progress(f"incontext: {len(jobs)} strikes at {conditions.name}")
    values = run_all(_search, jobs)
    return [Strike(net, setting, value) for (net, setting), value in zip(keys, values)]


def judge(strikes, fresh_strikes, shipped, rows, years):
    """The figures of a corner: error_pct and error_fc of the model against the direct values, and at an aged
    corner aging_shift_error_pct against the direct values with the aging set to zero."""
    direct, model, direct_fresh, model_fresh, loads = {}, {}, {}, {}, {}
    for index, strike in enumerate(strikes):
        key = (strike.net.label, strike.setting.polarity)
        direct[key] = strike.qcrit_fc
        model[key], loads[key] = modelled(shipped, strike.net, strike.setting, rows[strike.net.label], years)
        if fresh_strikes is not None:
            fresh = fresh_strikes[index]
            direct_fresh[key] = fresh.qcrit_fc
            model_fresh[key], _ = modelled(shipped, fresh.net, fresh.setting, rows[strike.net.label], 0)
    check_floor({(*key, loads[key]): value for key, value in direct.items()}, "in context")
    print_points(strikes, direct, model, loads, direct_fresh, model_fresh)
    relative, absolute = error_figures(model, direct)
    found = [("error_pct", relative), ("error_fc", absolute)]
    if fresh_strikes is not None:
        found.append(("aging_shift_error_pct", aging_figure(model, model_fresh, direct, direct_fresh)))
    return found


def print_points(strikes, direct, model, loads, direct_fresh, model_fresh, stream=sys.stderr):
    head = f"{'net':22} {'driver':10} {'receivers':34} {'polarity':8} {'load fF':>8} {'model fC':>9} {'direct fC':>9} {'error %':>8}"
    if direct_fresh:
        head += f" {'model dQ':>9} {'direct dQ':>9} {'dQ error %':>10}"
    print(head, file=stream)
    for strike in strikes:
        key = (strike.net.label, strike.setting.polarity)
        receivers = " ".join(f"{receiver.name}({short_name(receiver.cell)})" for receiver in strike.net.receivers)
        error, _ = error_figures({key: model[key]}, {key: direct[key]})
        line = (f"{strike.net.label:22} {short_name(strike.net.driver_cell):10} {receivers[:34]:34} "
                f"{strike.setting.polarity:8} {loads[key]:8.3f} {model[key]:9.3f} {direct[key]:9.3f} {error:8.3f}")
        if direct_fresh:
            shift = aging_figure({key: model[key]}, model_fresh, {key: direct[key]}, direct_fresh)
            line += (f" {model[key] - model_fresh[key]:+9.3f} {direct[key] - direct_fresh[key]:+9.3f} {shift:10.3f}")
        print(line, file=stream)


def parse_nets(items):
    """The nets of the bench, each given as DESIGN:NET, in order and each once."""
    found = []
    for item in items:
        design, colon, net = item.partition(":")
        if not colon or not design or not net:
            raise WuqritError(f"'{item}' is not a net given as DESIGN:NET")
        if (design, net) in found:
            raise WuqritError(f"net {item} is given twice")
        found.append((design, net))
    if not found:
        raise WuqritError("no net given")
    return found


def run_bench(items, environment=os.environ, model_path=None, table_path=None):
    """Print error_pct, error_fc and, at an aged corner, aging_shift_error_pct of in-context strikes on
    the listed nets for one corner of signoff, on signoff's netlist."""
    context = signoff_context(environment)
    shipped = qmodel.load(model_path or paths.model_path("extracted", paths.MODEL))
    nets = [read(bundled(design), name) for design, name in parse_nets(items)]

    # OpenSTA's reading of each net at the corner: its wire, ports and receivers
    rows, port_loads = {}, {}
    for name in dict.fromkeys(net.design for net in nets):
        for row in design_loads.measure(bundled(name), runs=context.folder / "loads" / name):
            if row["age"] == context.corner:
                rows[f"{name}:{row['net']}"] = row
    for net in nets:
        if net.label not in rows:
            raise WuqritError(f"OpenSTA gives no row of net {net.label} at {context.corner}")
        check_loads_row(net, rows[net.label])
        ports = [receiver.name for receiver in net.receivers if receiver.port]
        if len(ports) > 1:
            raise WuqritError(f"net {net.label} drives {len(ports)} ports, and the bench takes one port's load")
        for port in ports:
            port_loads[port] = rows[net.label]["port_ff"] * 1e-15

    # The cells of signoff's netlist
    names = {net.driver_cell for net in nets} | {receiver.cell for net in nets for receiver in net.receivers}
    records = {name: cells.read(name, context.netlist, "signoff") for name in sorted(names)}
    if context.aged:
        for record in records.values():
            check_sizes(record)

    # Strike every net directly, at the corner and with its aging set to zero
    kept = kept_folder(context)
    table = tables.read(table_path or paths.model_path("extracted", paths.TABLES), "extracted")
    strikes = strike_all(nets, records, context.conditions, context.netlist, worst_states(table, context.corner),
                         port_loads, context.folder / ("aged" if context.aged else "direct"), kept)
    fresh = None
    if context.aged:
        fresh = strike_all(nets, records, context.fresh, context.netlist, worst_states(table, FRESH), port_loads,
                           context.folder / "fresh", kept)
    return judge(strikes, fresh, shipped, rows, CORNERS[context.corner].years)
