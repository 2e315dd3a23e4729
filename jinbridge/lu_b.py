"""LU.b: every part of an N+ area outside an NWell lies within 20 um of a substrate tie.

N+ is Activ without pSD, and a tie is Activ under pSD, both outside NWell.
"""

import math
import sys

import klayout.db as db

from jinbridge.gds import LayoutError, load

REACH_UM = 20.0
SIDES = 128


def disc(radius):
    """Polygon inscribed in a circle, so its reach never exceeds the radius."""
    points = [db.Point(math.floor(radius * math.cos(2 * math.pi * k / SIDES)),
                       math.floor(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def violations(regions, dbu, reach_um=REACH_UM):
    outside = regions["Activ"] - regions["NWell"]
    nplus = outside - regions["pSD"]
    ties = outside & regions["pSD"]
    if nplus.is_empty():
        return []
    covered = ties.minkowski_sum(disc(reach_um / dbu)) if not ties.is_empty() else db.Region()
    return [polygon.bbox() for polygon in (nplus - covered).merged().each()]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jinbridge.lu_b LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        dbu, regions = load(argv[1], required=("Activ", "pSD"), optional=("NWell",))
    except LayoutError as error:
        print(f"lu_b: {error}", file=sys.stderr)
        return 1
    found = violations(regions, dbu)
    for box in found[:20]:
        print(f"lu_b: N+ beyond {REACH_UM:g} um of a tie in {box.to_dtype(dbu)}")
    print(f"lu_b_violations = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
