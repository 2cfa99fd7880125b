"""Distance from N+ Activ to the nearest substrate tie in a drawn cell (latch-up rule LU.b).

The kit's latch-up rule asks that every part of N+ Activ outside NWell lie within 20 um of a
substrate tie, a pSD Activ outside NWell. A point lies within r of a tie when it lies in the
tie grown by a disc of radius r; the disc is a 64-gon inscribed in the circle, so the reach is
never overstated (it is short by at most 1 - cos(pi/64), 0.12 %). The farthest distance is found
by halving the interval in which the grown ties stop covering all of N+ Activ.

    python3 -m diecal.ties [--limit UM] GDS ...    exits 1 when any part lies beyond the limit
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
SIDES = 64
LIMIT_UM = 20.0
RESOLUTION_UM = 0.01


class LayoutError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def load(path):
    """The N+ Activ outside NWell and the substrate ties of a GDS's one top cell, in database units."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no layout file %s" % path)
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutError("%s can't be read: %s" % (path, err)) from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError("%s has %d top cells, not one" % (path, len(tops)))
    cell = tops[0]
    activ, psd, nwell = (_region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nact = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nact.is_empty():
        raise LayoutError("%s has no N+ Activ outside NWell: nothing to judge" % path)
    return cell.name, layout.dbu, nact, ties


def _disc(radius_dbu):
    points = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                        round(radius_dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return kdb.Polygon(points)


def beyond(nact, ties, radius_um, dbu):
    """The parts of N+ Activ farther than radius_um from every tie."""
    if ties.is_empty():
        return nact.dup()
    reach = ties.minkowski_sum(_disc(radius_um / dbu)).merged()
    return nact - reach


def farthest(nact, ties, dbu):
    """Distance in um from the farthest point of N+ Activ to its nearest tie (inf with no tie)."""
    if ties.is_empty():
        return math.inf
    span = nact.bbox() + ties.bbox()
    high = math.hypot(span.width(), span.height()) * dbu / math.cos(math.pi / SIDES) + 1.0
    low = 0.0
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if beyond(nact, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path, limit_um=LIMIT_UM):
    """(cell name, farthest distance in um, far parts as boxes in um) for one GDS."""
    name, dbu, nact, ties = load(path)
    far = beyond(nact, ties, limit_um, dbu)
    boxes = sorted((p.bbox().to_dtype(dbu) for p in far.each()), key=lambda b: (b.left, b.bottom))
    return name, farthest(nact, ties, dbu), boxes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="um, default %(default)s")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, distance, boxes = check(path, args.limit)
        except LayoutError as err:
            print("FAIL %s" % err)
            failed = True
            continue
        verdict = "FAIL" if boxes else "PASS"
        print("%s %s: farthest N+ Activ %.2f um from a substrate tie (limit %g um)" % (verdict, name, distance, args.limit))
        for box in boxes:
            print("     beyond: (%.3f, %.3f) to (%.3f, %.3f) um" % (box.left, box.bottom, box.right, box.top))
        failed = failed or bool(boxes)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
