"""Space beside wide lines, by the kit's wording for Metal1 to Metal5 and TopMetal2.

A line is wide where a square of its width threshold plus one grid step fits inside it. A space counts
against a rule when at least one of its two edges lies on a wide line and the two edges run side by
side for more than the rule's run.
"""

import sys

import klayout.db as db

from jinbridge.gds import LayoutError, load

# layer: (wider than um, run above um, space at least um)
RULES = {
    "Metal1": ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6)),
    "Metal2": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)),
    "Metal3": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)),
    "Metal4": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)),
    "Metal5": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6)),
    "TopMetal2": ((5.0, 50.0, 5.0),),
}

# half-grid units, so a width just above an odd number of grid steps is still exact
SCALE = 2


def wide_part(region, width):
    """Parts of region at least width + 1 wide, width in scaled units."""
    half = width // 2 + 1
    return region.sized(-half, -half, 0).sized(half, half, 0) & region


def check(region, dbu, wider_um, run_um, space_um):
    scaled = region.transformed(db.ICplxTrans(float(SCALE), 0.0, False, 0, 0))
    unit = dbu / SCALE
    width, run, space = (round(value / unit) for value in (wider_um, run_um, space_um))
    wide = wide_part(scaled, width)
    if wide.is_empty():
        return []
    pairs = scaled.space_check(space, False, db.Region.Projection, None, run + 1, None)
    reach = wide.sized(1)
    found = []
    for pair in pairs.each():
        first, second = db.Edges([pair.first]), db.Edges([pair.second])
        if not (first.inside_part(reach).is_empty() and second.inside_part(reach).is_empty()):
            found.append(pair.bbox().to_dtype(unit))
    return found


def violations(regions, dbu):
    found = []
    for layer, rules in RULES.items():
        for wider, run, space in rules:
            for box in check(regions[layer], dbu, wider, run, space):
                found.append((layer, wider, run, space, box))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jinbridge.wide_space LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        dbu, regions = load(argv[1], required=tuple(RULES))
    except LayoutError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 1
    found = violations(regions, dbu)
    for layer, wider, run, space, box in found[:20]:
        print(f"wide_space: {layer} under {space:g} um beside a line wider than {wider:g} um"
              f" over more than {run:g} um in {box}")
    print(f"wide_space_violations = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
