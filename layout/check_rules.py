# Latch-up and wide-metal spacing rules

import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
REQUIRED = ["Activ", "Cont", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Latch-up: every part of an N+ area outside a well lies within this distance of a substrate tie (LU.b)
TIE_DISTANCE = 20.0

# Wide lines: metal, width above, run above, space at least
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(name, 0.39, 1.0, 0.24), (name, 10.0, 10.0, 0.6)]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]
GRID = 0.005
REACH = 2.0  # how far a neighbour is looked for, beyond the rule's space


class RuleError(Exception):
    pass


def load(path):
    """The merged shapes of the top cell by layer name, in dbu, and the database unit."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"missing layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    named = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "NWell": NWELL, **METALS}
    shapes = {}
    for name, (number, datatype) in named.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        shapes[name] = region.merged()
    missing = [name for name in REQUIRED if shapes[name].is_empty()]
    if missing:
        raise RuleError(f"{path} has no shapes on {', '.join(missing)}")
    return shapes, layout.dbu


def disc(radius):
    """A 64-sided polygon inside the circle, so that a distance is never taken as shorter."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * i / 64)), round(radius * math.sin(2 * math.pi * i / 64)))
              for i in range(64)]
    return db.Polygon(points)


def tie_distance(shapes, dbu):
    """The N+ shapes outside a well, the substrate ties, and the farthest distance of any N+ point to a tie in um."""
    outside = shapes["Activ"] - shapes["NWell"]
    nplus = outside - shapes["pSD"]
    ties = (outside & shapes["pSD"]).interacting(shapes["Cont"])
    if nplus.is_empty():
        return 0, ties.count(), 0.0
    if ties.is_empty():
        return nplus.count(), 0, math.inf

    def covered(distance):
        return (nplus - ties.minkowski_sum(disc(distance / dbu)).merged()).is_empty()

    low, high = 0.0, 2 * TIE_DISTANCE
    if not covered(high):
        return nplus.count(), ties.count(), math.inf
    while high - low > 0.02:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return nplus.count(), ties.count(), high


def wide_space(shapes, dbu, metal, width, run, space):
    """The number of parts wider than width, and the closest space beside them over a run longer than run, in um."""
    region = shapes[metal]
    half = round((width + GRID) / 2 / dbu)
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return 0, None
    pairs = region.space_check(round((space + REACH) / dbu), False, db.Metrics.Projection, None,
                               round(run / dbu) + 1)
    boundary = wide.edges()
    closest = None
    for pair in pairs.each():
        beside = [(db.Edges(edge) & boundary).length() * dbu for edge in (pair.first, pair.second)]
        if max(beside) > run:
            distance = pair.distance() * dbu
            closest = distance if closest is None else min(closest, distance)
    return wide.count(), closest


def check(path):
    """Print every measurement; return the list of violations."""
    shapes, dbu = load(path)
    failures = []
    count, ties, distance = tie_distance(shapes, dbu)
    print(f"LU.b: {count} N+ shapes outside a well, {ties} substrate ties, farthest N+ point {distance:.2f} um "
          f"from a tie (limit {TIE_DISTANCE:g} um)")
    if distance > TIE_DISTANCE:
        failures.append(f"LU.b: an N+ point lies {distance:.2f} um from the nearest substrate tie")
    for metal, width, run, space in WIDE_RULES:
        if shapes[metal].is_empty():
            print(f"{metal} wider than {width:g} um: no {metal} drawn")
            continue
        count, closest = wide_space(shapes, dbu, metal, width, run, space)
        found = "none closer than the search reach" if closest is None else f"closest {closest:.3f} um"
        print(f"{metal} wider than {width:g} um over a run above {run:g} um: {count} wide parts, {found} "
              f"(limit {space:g} um)")
        if closest is not None and closest < space - 1e-6:
            failures.append(f"{metal}: {closest:.3f} um beside a line wider than {width:g} um, against {space:g} um")
    return failures


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    print(f"checking {arguments[0]}")
    try:
        failures = check(arguments[0])
    except RuleError as error:
        print(f"FAIL: {error}")
        return 1
    for failure in failures:
        print(f"FAIL: {failure}")
    print("rules failed" if failures else "rules passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
