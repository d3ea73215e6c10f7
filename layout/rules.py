# ============================================================================
# rules.py  project check of LU.b and wide-metal spacing
# ============================================================================
# Run on a GDS, from the project root:
#   klayout -b -r layout/rules.py -rd gds=build/gds/ccii.gds
# or with a Python that has the klayout module:
#   python3 layout/rules.py build/gds/ccii.gds
# Prints one line for each violation and a last line "rules: N violations".
# Exits 0 on none, 1 on any, 2 when the file is missing or unreadable.

import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------------
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LU_B = 20.0                       # um from any N+ point to a substrate tie

# layer, width above which, parallel run above which, least space (um)
WIDE = [
    ("Metal1",    (8, 0),   0.30,  1.0, 0.22),
    ("Metal2",    (10, 0),  0.39,  1.0, 0.24),
    ("Metal3",    (30, 0),  0.39,  1.0, 0.24),
    ("Metal4",    (50, 0),  0.39,  1.0, 0.24),
    ("Metal5",    (67, 0),  0.39,  1.0, 0.24),
    ("Metal1",    (8, 0),  10.0,  10.0, 0.60),
    ("Metal2",    (10, 0), 10.0,  10.0, 0.60),
    ("Metal3",    (30, 0), 10.0,  10.0, 0.60),
    ("Metal4",    (50, 0), 10.0,  10.0, 0.60),
    ("Metal5",    (67, 0), 10.0,  10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0,  50.0, 5.00),
]


def region(layout, cell, spec):
    li = layout.find_layer(*spec)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def circle(radius, dbu, points=64):
    """A polygon that lies inside the circle, so a sum with it never grows
    a tie's reach beyond the radius."""
    r = radius / dbu
    pts = [db.Point(int(math.floor(r * math.cos(2 * math.pi * k / points))),
                    int(math.floor(r * math.sin(2 * math.pi * k / points))))
           for k in range(points)]
    return db.Polygon(pts)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = db.Region()
    disc = circle(LU_B, layout.dbu)
    for poly in ties.each():
        reach.insert(poly.minkowski_sum(disc, False))
    far = (nplus - reach.merged()).merged()
    out = []
    for poly in far.each():
        b = poly.bbox().to_dtype(layout.dbu)
        out.append("LU.b: N+ at (%.3f, %.3f) to (%.3f, %.3f) lies over %g um from "
                   "a substrate tie" % (b.left, b.bottom, b.right, b.top, LU_B))
    return out


# ----------------------------------------------------------------------------
# wide-metal spacing
# ----------------------------------------------------------------------------
def wide_spacing(layout, cell):
    out = []
    dbu = layout.dbu
    for name, spec, width, run, space in WIDE:
        metal = region(layout, cell, spec)
        if metal.is_empty():
            continue
        # the parts wider than the width: an opening by just over half of it
        half = int(round(width / dbu / 2)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        pairs = metal.space_check(int(round(space / dbu)), False,
                                  db.Metrics.Projection, None,
                                  int(round(run / dbu)) + 1, None)
        for ep in pairs.each():
            on_wide = any(not (db.Edges([e]) & wide_edges).is_empty()
                          for e in (ep.first, ep.second))
            if not on_wide:
                continue
            b = ep.bbox().to_dtype(dbu)
            gap = ep.distance() * dbu
            out.append("%s wide spacing: %.3f um beside a line wider than %g um "
                       "over a run above %g um, at (%.3f, %.3f) to (%.3f, %.3f); "
                       "needs %g um" % (name, gap, width, run, b.left, b.bottom,
                                        b.right, b.top, space))
    return out


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError("%s has %d top cells" % (path, len(tops)))
    return latchup(layout, tops[0]) + wide_spacing(layout, tops[0])


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main(path):
    if not path or not os.path.isfile(path):
        sys.stderr.write("rules: no GDS at %r\n" % path)
        return 2
    try:
        found = check(path)
    except Exception as e:       # an unreadable file is no pass
        sys.stderr.write("rules: cannot check %s: %s\n" % (path, e))
        return 2
    for line in found:
        print(line)
    print("rules: %d violations in %s" % (len(found), path))
    return 1 if found else 0


if "gds" in globals():
    # klayout -b -r: leave through os._exit, which KLayout does not swallow
    sys.stdout.flush()
    code = main(globals()["gds"])
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(code)
elif __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
