# Generation probability of a design's struck nodes, equations (11) to (13)

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import WuqritError
from ..csvfile import numbered_rows
from ..drivers import AREA_FIELDS
from ..levels import POLARITIES
from .loads import AGES

# 1/sigma in fC when none is given: the reference document gives no value of its charge-collection slope
SWEEP_FC = (1, 2, 5, 10, 20, 50, 100)
# Nodes are ranked by share at 10 fC when no 1/sigma is given. The reference document gives none, and 10 fC
# is the sweep value at which b02's change at ten years lies nearest its Fig. 5.
RANKING_FC = 10
# The 1/sigma a run takes, in fC: a decade past each end of the sweep. At 0.1 fC a node may lose up to
# 70 fC with age before its change in % leaves a double.
INVERSE_SIGMA_FC = (0.1, 1000)
# The largest change in % that a double holds, as ln(1 + change)
LARGEST_GROWTH = math.log(sys.float_info.max / 100)


@dataclass(frozen=True)
class Term:
    """One struck node's share of the design: its critical area and Qcrit at each polarity and age."""
    node: str
    areas: dict
    qcrit: dict


def read_areas(path):
    """Each cell's summed gate and junction area in um^2."""
    if not Path(path).exists():
        raise WuqritError(f"{path}: no cell areas; run `wuqrit drivers`")
    found = {}
    for number, row in numbered_rows(path, AREA_FIELDS):
        try:
            found[row["cell"]] = float(row["gate_um2"]) + float(row["junction_um2"])
        except ValueError:
            raise WuqritError(f"{path}: line {number}: an area is not a number") from None
        if found[row["cell"]] <= 0:
            raise WuqritError(f"{path}: line {number}: {row['cell']} has no area")
    if not found:
        raise WuqritError(f"{path}: no cell areas")
    return found


def total_area(masters, areas):
    """A_TOT: the gate and junction areas of every transistor of the design's instances."""
    missing = sorted(set(masters) - set(areas))
    if missing:
        raise WuqritError(f"no transistor area of {', '.join(missing)}")
    return sum(areas[master] for master in masters)


def check_inverse_sigma(inverse_sigma_fc):
    """1/sigma in fC, refused outside INVERSE_SIGMA_FC."""
    low, high = INVERSE_SIGMA_FC
    if not inverse_sigma_fc > 0:
        raise WuqritError(f"1/sigma of {inverse_sigma_fc:g} fC: it must be above 0, from {low:g} to {high:g} fC")
    if not low <= inverse_sigma_fc <= high:
        raise WuqritError(f"1/sigma of {inverse_sigma_fc:g} fC lies outside {low:g} to {high:g} fC")
    return inverse_sigma_fc


def split(terms):
    """The terms with a Qcrit at every polarity and age, and the ones left out, with their area.

    A node without a value at some age is left out at every age, so that every age sums the same terms.
    """
    kept, left = [], []
    for term in terms:
        whole = all(term.qcrit.get((polarity, age)) is not None for polarity in POLARITIES for age in AGES)
        (kept if whole else left).append(term)
    return kept, left


def _log_terms(term, age, inverse_sigma_fc, area_total):
    # ln of each polarity's k_j e^(-sigma Qcrit): k of the collecting network's area, Qcrit of the other's
    return [math.log(term.areas[polarity] / area_total) - term.qcrit[polarity, age] / inverse_sigma_fc
            for polarity in POLARITIES if term.areas[polarity] > 0]


def _log_sum(values):
    if not values:
        return -math.inf
    top = max(values)
    return top + math.log(sum(math.exp(value - top) for value in values))


def log_npgen(terms, age, inverse_sigma_fc, area_total):
    """ln of the normalised generation probability of equation (12) summed over the terms, with the
    factor 1/2 and no flux term (phi gamma / sigma is the same at every age)."""
    check_inverse_sigma(inverse_sigma_fc)
    values = [value for term in terms for value in _log_terms(term, age, inverse_sigma_fc, area_total)]
    return math.log(0.5) + _log_sum(values)


def change(terms, age, inverse_sigma_fc, area_total):
    """The relative change of the summed generation probability from the fresh age to this one, from the
    two sums' logarithms."""
    fresh = log_npgen(terms, AGES[0], inverse_sigma_fc, area_total)
    if fresh == -math.inf:
        raise WuqritError("no term to sum the generation probability over")
    growth = log_npgen(terms, age, inverse_sigma_fc, area_total) - fresh
    if growth > LARGEST_GROWTH:
        raise WuqritError(f"at 1/sigma = {inverse_sigma_fc:g} fC the generation probability grows by e^{growth:.1f} "
                          f"from {AGES[0]} to {age}, more than a change in % that a double holds")
    return math.expm1(growth)


def log_shares(terms, age, inverse_sigma_fc, area_total):
    """ln of each node's share of the summed generation probability of equation (12), by node."""
    check_inverse_sigma(inverse_sigma_fc)
    found = {}
    for term in terms:
        if term.node in found:
            raise WuqritError(f"node {term.node} holds two terms")
        for polarity in POLARITIES:
            if term.qcrit.get((polarity, age)) is None:
                raise WuqritError(f"node {term.node} has no Qcrit held {polarity} at {age}, so it has no share")
        found[term.node] = _log_sum(_log_terms(term, age, inverse_sigma_fc, area_total))

    # Sum in a fixed order so that every order of the terms gives the same shares
    total = _log_sum(sorted(found.values()))
    if total == -math.inf:
        raise WuqritError("no term to share the generation probability among")
    return {node: value - total for node, value in found.items()}


def ranked(terms, age, inverse_sigma_fc, area_total):
    """Each node and its share as a fraction, largest share first and equal shares by node name.

    The order is taken from the shares' logarithms, which do not underflow where a share itself would.
    """
    logs = log_shares(terms, age, inverse_sigma_fc, area_total)
    return [(node, math.exp(logs[node])) for node in sorted(logs, key=lambda node: (-logs[node], node))]
