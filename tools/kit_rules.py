"""Latch-up tie distance (LU.b) and the space beside wide metal lines, measured on a GDS of the kit."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
TIE_DISTANCE = 20.0


@dataclass
class WideRule:
    name: str
    layers: tuple
    width: float
    run: float
    space: float


# the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR; a line counts as wide above the width, over a run above the run
WIDE_RULES = [
    WideRule("M1.e", ((8, 0),), 0.3, 1.0, 0.22),
    WideRule("M1.f", ((8, 0),), 10.0, 10.0, 0.6),
    WideRule("Mn.e", ((10, 0), (30, 0), (50, 0), (67, 0)), 0.39, 1.0, 0.24),
    WideRule("Mn.f", ((10, 0), (30, 0), (50, 0), (67, 0)), 10.0, 10.0, 0.6),
    WideRule("TM2.bR", ((134, 0),), 5.0, 50.0, 5.0),
]
SEARCH = 1.0


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def tie_distance(layout, top):
    """Largest distance from any part of an N+ area outside the n-well to the nearest substrate tie, in um.

    None where there is no such N+ area.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")

    # bisection on the tie region grown with nearly round corners, 5 nm resolution
    def covered(distance):
        grown = ties.sized(round(distance / layout.dbu), 5)
        return (nplus - grown).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e4:
            return float("inf")
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def wide_space(layout, top, rule):
    """Smallest space beside a line wider than the rule's width over a run above its run, in um.

    None where no such pair lies within the search distance.
    """
    dbu = layout.dbu
    worst = None
    for layer in rule.layers:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(rule.width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        boundary = wide.edges()
        pairs = metal.space_check(round((rule.space + SEARCH) / dbu), False, db.Metrics.Projection, None,
                                  round(rule.run / dbu) + 1, None)
        for pair in pairs.each():
            beside = any(not (db.Edges([edge]) & boundary).is_empty() for edge in (pair.first, pair.second))
            if beside:
                distance = pair.distance() * dbu
                worst = distance if worst is None else min(worst, distance)
    return worst


def measure(path):
    """Figures and violations: a list of (name, value, limit, violated)."""
    layout, top = load(path)
    results = []
    distance = tie_distance(layout, top)
    results.append(("LU.b", distance, TIE_DISTANCE, distance is not None and distance > TIE_DISTANCE))
    for rule in WIDE_RULES:
        space = wide_space(layout, top, rule)
        results.append((rule.name, space, rule.space, space is not None and space < rule.space - 1e-9))
    return results


def main():
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-line spaces of a GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args()
    try:
        results = measure(arguments.gds)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    violations = 0
    for name, value, limit, violated in results:
        bound = "at most" if name == "LU.b" else "at least"
        shown = "none found" if value is None else f"{value:.3f} um"
        print(f"{name}: {shown} ({bound} {limit:g} um){'  VIOLATION' if violated else ''}")
        violations += violated
    print(f"{violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
