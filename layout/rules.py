#!/usr/bin/env python3
# ==========================================================================
# rules.py -- latch-up tie distance and wide-line space, measured
# ==========================================================================
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db


# -- Layers and limits ---------------------------------------------------

# GDS layer and datatype, from the kit's layer table (sg13g2.lyp)
ACTIV        = (1, 0)
PSD          = (14, 0)
NSD_BLOCK    = (7, 21)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)
DIGISUB      = (60, 0)

LU_B_LIMIT   = 20.0

# name, layer, then (space, width above, run above) for each wide-line rule
METALS = [
    ("Metal1",    (8, 0),   [(0.22, 0.3, 1.0),   (0.6, 10.0, 10.0)]),
    ("Metal2",    (10, 0),  [(0.24, 0.39, 1.0),  (0.6, 10.0, 10.0)]),
    ("Metal3",    (30, 0),  [(0.24, 0.39, 1.0),  (0.6, 10.0, 10.0)]),
    ("Metal4",    (50, 0),  [(0.24, 0.39, 1.0),  (0.6, 10.0, 10.0)]),
    ("Metal5",    (67, 0),  [(0.24, 0.39, 1.0),  (0.6, 10.0, 10.0)]),
    ("TopMetal2", (134, 0), [(5.0, 5.0, 50.0)]),
]

# The space is searched up to this multiple of its limit; a wide line with no neighbour that
# close is reported as such, not as a figure.
SEARCH       = 40.0
CIRCLE       = 256
RESOLUTION   = 0.001


class RuleError(Exception):
    pass


def fmt(value):
    return f"{value:g}"


# -- Reading -------------------------------------------------------------

def load(path):
    if not Path(path).is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# -- LU.b: N+ active outside an n-well against the substrate ties --------

def disc(radius):
    # Inscribed polygon: the grown ties fall short of the true circle, so the distance found
    # can only be too large (by 2 nm at 25 um), never too small.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE)))
                       for k in range(CIRCLE)])


def grown(ties, radius):
    # round sizing by edge bands and corner circles
    circle = disc(radius)
    result = ties.dup()
    result += ties.edges().extended(0, 0, radius, radius, False)
    for polygon in ties.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            result.insert(circle.moved(corner.x, corner.y))
    return result.merged()


def bisect(covered, low, high, step):
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def tie_distance(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    if activ.is_empty():
        raise RuleError("no shapes on Activ (1/0): LU.b can't be measured")
    if psd.is_empty():
        raise RuleError("no shapes on pSD (14/0): no substrate tie, LU.b can't be measured")

    # The layers are derived as in the kit's deck.  Pwell is the layout's extent outside NWell,
    # PWell block and the DigiSub boundary, N+ is Activ outside pSD and nSD block, and a tie is
    # P+ Activ in pwell.
    chip = db.Region(top.bbox())
    digisub = region(layout, top, DIGISUB)
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - (digisub - digisub.sized(-1))
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        raise RuleError("no N+ active outside an n-well: LU.b can't be measured")
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ active outside an n-well): LU.b can't be measured")

    # Square sizing covers at least what round sizing covers, and a circle holds the square of
    # its radius over root 2, so the cheap square search brackets the round one.
    def covered(d):
        return (nplus - grown(ties, d)).is_empty()

    limit = top.bbox().width() + top.bbox().height()
    square = bisect(lambda d: (nplus - ties.sized(d)).is_empty(), 0, limit, 1)
    low, high = max(0, square - 1), math.ceil(square * math.sqrt(2)) + 2
    if not covered(high):
        low, high = high, limit
    return bisect(covered, low, high, max(1, round(RESOLUTION / layout.dbu))) * layout.dbu


# -- Mx.e, Mx.f, TM2.bR: space beside a wide line over a parallel run ----

def wide_space(metal, dbu, space, width, run):
    # The opening removes a line exactly as wide as the threshold, so only wider lines remain.
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, False

    # Only the wide part's own outline is measured from.  Where a wide line narrows, the cut
    # of the opening lies inside the metal and would measure through it.
    sides = wide.edges() & metal.edges()
    if sides.with_length(round(run / dbu) + 1, None, False).is_empty():
        return None, False
    reach = round(SEARCH * space / dbu)
    pairs = sides.separation_check(metal.edges(), reach, metrics=db.Edges.Projection,
                                   min_projection=round(run / dbu) + 1)
    if pairs.is_empty():
        return None, True
    return min(pair.distance() for pair in pairs.each()) * dbu, True


# -- Report --------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        raise RuleError("usage: rules.py LAYOUT.gds")
    layout, top = load(argv[1])
    dbu = layout.dbu
    lines = []

    distance = tie_distance(layout, top)
    verdict = "" if distance <= LU_B_LIMIT else ", over the limit"
    lines.append(f"rules: LU.b largest N+ to tie distance {distance:.2f} um (limit {fmt(LU_B_LIMIT)}{verdict})")

    measured = 0
    for name, pair, cases in METALS:
        metal = region(layout, top, pair)
        if metal.is_empty():
            lines.append(f"rules: no shapes on {name}: not measured")
            continue
        measured += 1
        for space, width, run in cases:
            terms = f"wider than {fmt(width)} um, run above {fmt(run)} um"
            least, found = wide_space(metal, dbu, space, width, run)
            if not found:
                lines.append(f"rules: {name} no wide line ({terms})")
            elif least is None:
                lines.append(f"rules: {name} wide-line space none within {fmt(SEARCH * space)} um "
                             f"(limit {fmt(space)}, {terms})")
            else:
                verdict = "" if least >= space else ", under the limit"
                lines.append(f"rules: {name} wide-line space {least:.3f} um "
                             f"(limit {fmt(space)}, {terms}{verdict})")
    if measured == 0:
        raise RuleError("no shapes on any metal: the wide-line space can't be measured")

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
