"""Latch-up ties of a drawn block: how far the farthest part of any N+ active outside NWell lies from
a substrate tie (p+ active outside NWell), held to the 20 um of the kit's latch-up rule LU.b.

The kit's deck flags a device only when none of its active lies within 20 um of a tie; this
measures each part of it, as the rule's text reads.

    python layout/ties.py build/gds/mdac1.gds
"""
import sys

import klayout.db as kdb

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LIMIT = 20.0       # um, LU.b
STEP = 0.05        # um, resolution of the distance found
FAR = 1000.0       # um; a part farther than this from every tie counts as having none


def regions(path):
    layout = kdb.Layout()
    layout.read(path)   # raises on a missing or unreadable file
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]

    activ, psd, nwell = (kdb.Region(top.begin_shapes_rec(layout.layer(*pair))) for pair in (ACTIV, PSD, NWELL))
    # the layout goes back with the regions, which may still read from it
    return (activ - psd) - nwell, (activ & psd) - nwell, layout


def outside(nplus, ties, reach, dbu):
    """The parts of nplus farther than reach (um) from every tie."""
    radius = round(reach / dbu)
    circle = kdb.Polygon.ellipse(kdb.Box(-radius, -radius, radius, radius), 256)
    return nplus - ties.minkowski_sum(circle)


def farthest(path):
    """The distance in um of the part of N+ active farthest from a substrate tie, and where it lies."""
    nplus, ties, layout = regions(path)
    dbu = layout.dbu
    if nplus.is_empty():
        raise ValueError(f"{path}: no N+ active outside NWell, so nothing to judge")
    if ties.is_empty() or not outside(nplus, ties, FAR, dbu).is_empty():
        return float("inf"), None
    low, high = 0.0, FAR
    while high - low > STEP:
        middle = (low + high) / 2
        if outside(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    box = outside(nplus, ties, low, dbu).bbox()
    return high, ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: ties.py LAYOUT.gds")
    distance, place = farthest(argv[1])
    where = "" if place is None else f" at ({place[0]:.2f}, {place[1]:.2f})"
    verdict = "met" if distance <= LIMIT else "not met"
    print(f"LU.b: farthest N+ active outside NWell from a substrate tie {distance:.2f} um{where}, "
          f"limit {LIMIT:.1f} um: {verdict}")
    return 0 if distance <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
