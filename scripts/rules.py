#!/usr/bin/env python3
"""Measure latch-up tie reach (LU.b) and wide-metal spacing on a drawn GDS."""
import argparse
import math
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_UM = 20.0

# name, metal, line wider than (um), run longer than (um), min space (um), not wide under
SPACING_RULES = [
    ("m1_wide_space", (8, 0), 0.30, 1.0, 0.22, None),
    ("m2_wide_space", (10, 0), 0.39, 1.0, 0.24, None),
    ("m3_wide_space", (30, 0), 0.39, 1.0, 0.24, None),
    ("m4_wide_space", (50, 0), 0.39, 1.0, 0.24, None),
    ("m5_wide_space", (67, 0), 0.39, 1.0, 0.24, None),
    ("m1_huge_space", (8, 0), 10.0, 10.0, 0.60, None),
    ("m2_huge_space", (10, 0), 10.0, 10.0, 0.60, None),
    ("m3_huge_space", (30, 0), 10.0, 10.0, 0.60, None),
    ("m4_huge_space", (50, 0), 10.0, 10.0, 0.60, None),
    ("m5_huge_space", (67, 0), 10.0, 10.0, 0.60, None),
    ("topmetal2_wide_space", (134, 0), 5.0, 50.0, 5.0, IND),
]

# Neighbours are looked for out to twice the rule, so a worst space of inf means
# that no line under the rule has a neighbour within that reach.
SEARCH_FACTOR = 2

# Enough sides that the swept disk stays within half a nanometre of a 20 um circle.
DISK_SIDES = 512


def load_top(path, top_name):
    if not Path(path).is_file():
        raise SystemExit(f"rules: {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"rules: {path}: cannot read layout ({error})")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise SystemExit(f"rules: {path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise SystemExit(f"rules: {path}: need exactly one top cell or --top (found {names})")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def capsule(edge, radius):
    """Polygon covering every point within radius of the edge (inscribed arcs)."""
    heading = math.atan2(edge.dy(), edge.dx())
    half = DISK_SIDES // 2
    points = []
    for end, start_angle in ((edge.p2, heading - math.pi / 2), (edge.p1, heading + math.pi / 2)):
        for step in range(half + 1):
            angle = start_angle + math.pi * step / half
            points.append(db.Point(end.x + round(radius * math.cos(angle)),
                                   end.y + round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(region, radius):
    covered = region.dup()
    for edge in region.edges().each():
        covered.insert(capsule(edge, radius))
    return covered.merged()


def beyond(nplus, ties, radius):
    nearby = ties.interacting(nplus.sized(radius))
    return nplus - reach(nearby, radius)


def latchup(layout, top):
    region = {name: flat(layout, top, layer) for name, layer in
              [("activ", ACTIV), ("psd", PSD), ("nsd_block", NSD_BLOCK), ("nwell", NWELL),
               ("pwell_block", PWELL_BLOCK), ("digisub", DIGISUB)]}

    # N+ active and substrate ties in PWell
    # The kit's own deck cuts a ring of one database unit (1 nm) at the DigiSub edge
    # out of PWell, and we do the same, so N+ crossing that edge splits in two.
    digisub_gap = region["digisub"] - region["digisub"].sized(-1)
    wells = region["nwell"] + region["pwell_block"] + digisub_gap
    nplus = (region["activ"] - (region["psd"] + region["nsd_block"]) - wells).merged()
    ties = (region["activ"] & region["psd"]) - wells

    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # We check every point of N+ against the rule, where the kit's deck flags only N+
    # regions with no tie in reach at all. Every N+ region with any part beyond
    # 20 um of all ties counts once, however many separate far parts it has.
    limit = round(LU_B_UM / layout.dbu)
    far = beyond(nplus, ties, limit)
    violations = nplus.overlapping(far).count()

    # Find the farthest N+ point by bisection on the swept radius (database units).
    # Only the N+ left uncovered at the lower bound is carried on, to keep it quick.
    low, high, remaining = 0, limit, nplus
    while not far.is_empty():
        low, high, remaining = high, 2 * high, far
        far = beyond(remaining, ties, high)
    while high - low > 1:
        middle = (low + high) // 2
        far = beyond(remaining, ties, middle)
        if far.is_empty():
            high = middle
        else:
            low, remaining = middle, far
    return high * layout.dbu, violations


def wide_space(layout, top, metal_layer, width_um, run_um, space_um, exclude):
    metal = flat(layout, top, metal_layer)
    half = round(width_um / 2 / layout.dbu)
    lines = metal if exclude is None else metal - flat(layout, top, exclude)
    wide = lines.sized(-half).sized(half)

    # The wide part shares its edges with its own metal, and KLayout takes such an
    # edge as a shield. We switch shielding off, or spaces between two wide lines go unseen.
    space = round(space_um / layout.dbu)
    pairs = metal.separation_check(wide, SEARCH_FACTOR * space, False, db.Region.Projection,
                                   None, round(run_um / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return math.inf, 0
    worst = min(pair.distance() for pair in pairs.each()) * layout.dbu

    # Each gap is found from both sides when both lines are wide, so we count merged markers.
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < space:
            markers.insert(pair.polygon(0))
    return worst, markers.merged().count()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout file (GDS or OASIS)")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any rule is broken")
    args = parser.parse_args()

    layout, top = load_top(args.gds, args.top)
    figures = {}
    figures["lu_b_worst_um"], figures["lu_b_violations"] = latchup(layout, top)
    for name, *rule in SPACING_RULES:
        figures[f"{name}_worst_um"], figures[f"{name}_violations"] = wide_space(layout, top, *rule)

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")

    broken = [name for name, value in figures.items() if name.endswith("_violations") and value]
    if args.strict and broken:
        raise SystemExit(f"rules: {args.gds}: violations in {', '.join(broken)}")


if __name__ == "__main__":
    main()
