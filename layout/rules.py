import math
import sys

import klayout.db as db

from pcells import LAYERS

TIE_REACH = 20.0  # LU.b, um
CIRCLE_POINTS = 256

# WIDE-METAL SPACING
# name, layers, width above, parallel run above, least space (um)
LOWER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
SPACING_RULES = [
    ("Metal1 wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("Metal1 very wide", ["Metal1"], 10.0, 10.0, 0.6),
    ("Metal2-5 wide", LOWER_METALS, 0.39, 1.0, 0.24),
    ("Metal2-5 very wide", LOWER_METALS, 10.0, 10.0, 0.6),
    ("TopMetal2 wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]
LAYER_NUMBERS = dict(LAYERS, TopMetal2=(134, 0))


class LayoutError(Exception):
    pass


def load(path):
    """The flattened shapes of the single top cell, by layer name."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError, and others on odd files
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path} is an empty layout")
    regions = {}
    for name in ["Activ", "pSD", "NWell"] + [metal for rule in SPACING_RULES for metal in rule[1]]:
        index = layout.find_layer(*LAYER_NUMBERS[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def circle(radius):
    # Vertices sit on the axes, so distances straight across a Manhattan gap come out exact.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def within(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(circle(radius))).is_empty()


def worst_tie_distance(dbu, regions):
    """The largest distance from a point of N+ Activ outside NWell to a substrate tie, in um.

    None when there is no N+ area, infinity when there is N+ but no tie."""
    activ, select, well = regions["Activ"], regions["pSD"], regions["NWell"]
    nplus = activ - select - well
    ties = (activ & select) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # bisect on the radius, in database units
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 2:
        middle = (low + high) // 2
        if within(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def wide_spacing(dbu, metal, width, run, space):
    """Marker polygons where metal comes closer than space to a part wider than width, over a run above run."""
    if metal.is_empty():
        return db.Region()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()

    # Only the outline of the wide part counts, not the line where it meets a narrow part of the same shape.
    wide_outline = metal.edges() & wide.edges()
    pairs = wide_outline.separation_check(metal.edges(), round(space / dbu), False, db.Metrics.Euclidian, 90,
                                          round(run / dbu) + 1, None)
    return pairs.polygons(1).merged()


def check(path):
    """Prints the measurements of one file and returns its count of violations."""
    dbu, regions = load(path)
    print(path)
    violations = 0

    distance = worst_tie_distance(dbu, regions)
    if distance is None:
        print("  LU.b: no N+ area outside an n-well")
    elif math.isinf(distance):
        print("  LU.b violated: N+ area but no substrate tie")
        violations += 1
    else:
        verdict = "met" if distance <= TIE_REACH else "violated"
        print(f"  LU.b {verdict}: worst distance to a substrate tie = {distance:.3f} um (at most {TIE_REACH:g})")
        if distance > TIE_REACH:
            violations += 1

    for name, layers, width, run, space in SPACING_RULES:
        count = 0
        for metal in layers:
            count += wide_spacing(dbu, regions[metal], width, run, space).count()
        print(f"  {name}: space under {space:g} um beside a line wider than {width:g} um over a run above "
              f"{run:g} um: {count} violations")
        violations += count
    return violations


def main(paths):
    if not paths:
        print("usage: rules.py GDS...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            if check(path):
                failed = True
        except LayoutError as error:
            print(f"error: {error}")
            failed = True
    print("layout rules: FAIL" if failed else "layout rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
