# Time of the Liberty characterisation per cell and corner, from one run folder of `wuqrit liberty`

import sys
from pathlib import Path

from wuqrit.corners import CORNERS
from wuqrit.kit import CELLS, short_name

USAGE = "usage: python3 scripts/liberty_time.py RUN_FOLDER [VIEW] (build/runs/STARTED-XXXX of one `wuqrit liberty`; view extracted by default)"


def process_time(deck):
    """Wall time of one ngspice process: from its deck's writing to its log's last line."""
    log = deck.with_suffix(".log")
    if not log.exists():
        sys.exit(f"{deck}: no log beside it")
    return log.stat().st_mtime - deck.stat().st_mtime


def main(folder, view="extracted"):
    folder = Path(folder)
    print("| Cell | Corner | Arcs | Arc processes | Truth table and leakage | Floor | Time / floor |")
    print("|---|---|---|---|---|---|---|")
    for name in CELLS:
        for corner_name in CORNERS:
            place = folder / view / short_name(name) / corner_name
            arcs = sorted(place.glob("arc_*.sp"))
            others = sorted(place.glob("logic_*.sp")) + sorted(place.glob("leakage_*.sp"))
            # A truth table and a leakage deck, or since run liberty-2 one deck for both
            if not arcs or len(others) not in (1, 2):
                sys.exit(f"{place}: expected arc decks and the truth table and leakage decks")
            arc_time = sum(process_time(deck) for deck in arcs)
            other_time = sum(process_time(deck) for deck in others)
            # The floor: one model load per arc and its transients, which is what the arc processes take
            floor = arc_time
            print(f"| {short_name(name)} | {corner_name} | {len(arcs)} | {arc_time:.1f} s | {other_time:.1f} s | "
                  f"{floor:.1f} s | {(arc_time + other_time) / floor:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(USAGE)
    main(*sys.argv[1:])
