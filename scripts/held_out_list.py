# Writes models/held_out.csv, the fixed list of points that no fit reads

import csv
import sys

from wuqrit.bench import HELD_OUT_LOADS_FF
from wuqrit.kit import CELLS, short_name
from wuqrit.tables import LOADS_FF

PATH = "models/held_out.csv"
# Whole driver cells that the fit never reads: an inverter between the fit's inv_1 and inv_4, and a
# gate whose pull-up stack of two lies between the inverters' one and nor3_1's three
DRIVERS = ("inv_2", "nor2_1")
# A fan-out pin outside the fit's (inv_1 A, nor3_1 A, nand4_2 A), with the side state that lets it decide
FANOUT = ("nand2_1", "B", "A=1")
# Fan-out pins of the designs that the fit never sees, each with every side state that lets it decide
# the output, since the search strikes into the one whose threshold lies deepest toward the held rail,
# and nor3_1 C, which the fit reads from its own drivers only, so that the margin it adds is judged on
# drivers that it never reads
FANOUT_PINS = (
    ("mux2i_2", "S", ("A0=0 A1=1", "A0=1 A1=0")),
    ("xnor2_1", "B", ("A=0", "A=1")),
    ("nor2_1", "A", ("B=0",)),
    ("nor3_1", "C", ("A=0 B=0",)),
)
# Their drivers, the held-out cells, at one load between grid points, where the held-out errors were
# largest; a larger set made the unseen benches the longest part of CI on two cores
FANOUT_DRIVERS = ("inv_2", "nor2_1")
FANOUT_LOADS_FF = (35,)
TITLE = ("# Held-out points: (driver, fan-out, pin, side state, load) that no fit reads, written by "
         "`python3 scripts/held_out_list.py`")


def rows():
    found = []
    # Loads between grid points and in the last interval, for every driver into inv_1 A
    for cell in CELLS:
        found += [(short_name(cell), "inv_1", "A", "-", load, "between") for load in HELD_OUT_LOADS_FF]
    # Every grid point of the held-out driver cells, and their points into the unseen fan-out pin
    for driver in DRIVERS:
        found += [(driver, "inv_1", "A", "-", load, "cell") for load in LOADS_FF]
        found += [(driver, *FANOUT, load, "fanout") for load in HELD_OUT_LOADS_FF]
    # The designs' fan-out pins that the fit never sees
    for fanout, pin, sides in FANOUT_PINS:
        found += [(driver, fanout, pin, side, load, "fanout")
                  for driver in FANOUT_DRIVERS for side in sides for load in FANOUT_LOADS_FF]
    return found


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: python3 scripts/held_out_list.py")
    with open(PATH, "w", newline="") as handle:
        handle.write(TITLE + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("driver", "fanout", "pin", "side", "load_ff", "why"))
        writer.writerows((driver, fanout, pin, side, f"{load:g}", why) for driver, fanout, pin, side, load, why in rows())
