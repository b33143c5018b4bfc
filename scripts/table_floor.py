# Time of one Qcrit table against its floor

import sys
import time

from wuqrit import cells, progress, spice, strike, tables
from wuqrit.corners import corner
from wuqrit.testbench import Testbench

USAGE = "usage: python3 scripts/table_floor.py DRIVER VIEW CORNER"
TIMED_TRANSIENTS = 100


def table_time(driver, view, corner_name):
    """Wall time and transient count of one table, every search run on one worker."""
    started = time.monotonic()
    rows = tables.build([driver], [corner_name], view, jobs=1, runs="build/floor")
    elapsed = time.monotonic() - started

    transients = sum(int(row["transients"]) for row in tables.searched(rows))
    return elapsed, transients


def deck_time(driver, fanout, conditions, folder, count):
    """Wall time of one ngspice process that loads the models and runs count strike transients."""
    bench = Testbench(conditions.vdd)
    bench.place("driver", driver, "y")
    bench.place("fanout", fanout, "z", tied={"A": "y"})
    bench.load("y")
    state = dict.fromkeys(driver.inputs, 0)
    lines = [
        "* floor of one table: model load and strike transients",
        conditions.header,
        f".include {driver.netlist}",
        f".include {fanout.netlist}",
        bench.circuit(),
        f"vshape shape 0 exp(0 1 {strike.DELAY:g} {strike.TAU_BETA:g} {strike.DELAY:g} {strike.TAU_ALPHA:g})",
        "gstrike y 0 shape 0 0",
        ".control",
        "set num_threads=1",
        *bench.set_inputs("driver", state),
        f"alter gstrike gain = {strike.injected_current(10e-15, 1):.10g}",
        "op",
        *[f"tran {strike.STEP:g} {strike.DELAY + strike.STOP:g} 0 {strike.STEP:g}\ndestroy all"] * count,
        "quit 0",
        ".endc",
        ".end",
    ]
    started = time.monotonic()
    spice.run("\n".join(lines), folder, name=f"floor_{count}")
    return time.monotonic() - started


def main(driver, view, corner_name):
    """Print the table's time and its floor, one model load plus the transients it ran."""
    conditions = spice.corner_conditions(corner(corner_name))
    driver_cell = cells.load(driver, view)
    fanout = cells.load("inv_1", view)

    # Time the table, then the model load alone and with transients
    elapsed, transients = table_time(driver, view, corner_name)
    load = deck_time(driver_cell, fanout, conditions, "build/floor/decks", 0)
    with_transients = deck_time(driver_cell, fanout, conditions, "build/floor/decks", TIMED_TRANSIENTS)
    per_transient = (with_transients - load) / TIMED_TRANSIENTS
    floor = load + transients * per_transient
    progress(f"{driver} {view} {corner_name}: done")
    print(f"table_s = {elapsed:.1f}")
    print(f"transients = {transients}")
    print(f"model_load_s = {load:.2f}")
    print(f"transient_ms = {1e3 * per_transient:.1f}")
    print(f"floor_s = {floor:.1f}")
    print(f"table_over_floor = {elapsed / floor:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    main(*sys.argv[1:])
