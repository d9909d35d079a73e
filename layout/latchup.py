# Latch-up spacing of drawn layouts: how far each part of N+ Activ outside
# NWell lies from the nearest substrate tie (pSD Activ outside NWell).
#
#   klayout -zz -rd layouts="A.gds B.gds" [-rd limit=20] -r layout/latchup.py
#
# For each layout it prints the worst distance and, past the limit, where the
# parts that lie beyond it are. The distance is Euclidean: the ties are grown
# by a 64-sided polygon inscribed in the circle, so a figure reads at most
# 0.12 % high, never low, and the worst is the smallest multiple of 0.01 um
# that reaches every part, found by bisection. A layout that cannot be read,
# has more than one top cell, or has N+ Activ and no tie to measure from fails,
# as does any part past the limit. A layout with no N+ Activ outside NWell has
# nothing to judge, and says so.

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
SIDES = 64
RESOLUTION = 0.01    # um


def disc(radius, dbu):
    """A polygon inscribed in the circle of this radius, in database units."""
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / SIDES)),
                                round(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def regions(path):
    """N+ Activ outside NWell and the substrate ties, flat and merged."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, not one")

    def layer(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(tops[0].begin_shapes_rec(index)).merged()

    activ, psd, nwell = layer(ACTIV), layer(PSD), layer(NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if not nplus.is_empty() and ties.is_empty():
        raise ValueError("N+ Activ outside NWell and no substrate tie")
    return tops[0].name, layout.dbu, nplus, ties


def beyond(nplus, ties, radius, dbu):
    """The parts of N+ that lie farther than radius from every tie."""
    return nplus - ties.minkowski_sum(disc(radius, dbu))


def worst(nplus, ties, dbu):
    """The largest distance from any part of N+ to its nearest tie, in um,
    as the smallest multiple of the resolution that reaches every part."""
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) * dbu / RESOLUTION)  # the diagonal reaches all
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle * RESOLUTION, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high * RESOLUTION


def check(path, limit):
    """Print one layout's verdict; True when every part of N+ is within the limit."""
    try:
        name, dbu, nplus, ties = regions(path)
        if nplus.is_empty():
            print(f"latchup: {name}: no N+ Activ outside NWell, nothing to judge")
            return True
        distance = worst(nplus, ties, dbu)
    except Exception as error:   # a layout that cannot be judged fails
        print(f"latchup: {path}: error: {error}")
        return False
    head = f"latchup: {name}: worst N+ Activ to substrate tie {distance:.2f} um, limit {limit:g} um"
    if distance <= limit:
        print(f"{head}: pass")
        return True
    parts = list(beyond(nplus, ties, limit, dbu).each())
    where = ", ".join(f"({p.bbox().center().x * dbu:.3f}, {p.bbox().center().y * dbu:.3f})" for p in parts[:10])
    print(f"{head}: FAIL, {len(parts)} parts past the limit, centred at {where}")
    return False


def main():
    paths = globals().get("layouts", "").split()
    if not paths:
        print("latchup: error: no layouts given (-rd layouts=\"A.gds B.gds\")")
        sys.exit(2)
    try:
        limit = float(globals().get("limit", "20"))
    except ValueError:
        print(f"latchup: error: limit {globals().get('limit')!r} is not a number")
        sys.exit(2)
    results = [check(path, limit) for path in paths]
    sys.exit(0 if all(results) else 1)


main()
