#!/usr/bin/env python3
# ============================================================================
# rules.py  LU.b and wide-metal spacing measured on a GDS
# ============================================================================
import argparse
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# SG13G2 layers (SG13G2 Layout Rules, section 2, Layer Table)
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
CONT      = (6, 0)
NWELL     = (31, 0)
PWELL_BLOCK = (46, 21)

# ----------------------------------------------------------------------------
# Rule values (SG13G2 Layout Rules: LU.b in section 7.2.2, M1.e in 5.16,
# Mn.e in 5.17, TM2.bR in 5.25)
# ----------------------------------------------------------------------------
TIE_DISTANCE = 20.0

WIDE_METAL = [
    # layer         gds        space  width  run
    ("Metal1",     (8, 0),     0.22,  0.30,  1.0),
    ("Metal1",     (8, 0),     0.60,  10.0,  10.0),
    ("Metal2",     (10, 0),    0.24,  0.39,  1.0),
    ("Metal2",     (10, 0),    0.60,  10.0,  10.0),
    ("Metal3",     (30, 0),    0.24,  0.39,  1.0),
    ("Metal3",     (30, 0),    0.60,  10.0,  10.0),
    ("Metal4",     (50, 0),    0.24,  0.39,  1.0),
    ("Metal4",     (50, 0),    0.60,  10.0,  10.0),
    ("Metal5",     (67, 0),    0.24,  0.39,  1.0),
    ("Metal5",     (67, 0),    0.60,  10.0,  10.0),
    ("TopMetal2",  (134, 0),   5.00,  5.00,  50.0),
]

CIRCLE_POINTS = 64


class RulesError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def read(path, top_name=None):
    if not os.path.isfile(path):
        raise RulesError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RulesError(f"{path} needs --top: its top cells are {names}")
        top = tops[0]
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def um(layout, value):
    return int(round(value / layout.dbu))


# ============================================================================
# LU.b
# ============================================================================
def circle(radius):
    # The polygon circumscribes the circle, so the grown ties reach at least
    # the full distance in every direction and never flag a covered spot.
    reach = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(reach * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latch_up(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    substrate_area = region(layout, top, PWELL_BLOCK) + nwell

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = ((activ & psd) - substrate_area).interacting(region(layout, top, CONT))
    if ties.is_empty():
        zone = db.Region()
    else:
        zone = ties.minkowski_sum(circle(um(layout, TIE_DISTANCE)))
    beyond = nplus - zone

    lines = []
    for polygon in beyond.each_merged():
        box = polygon.bbox().to_dtype(layout.dbu)
        area = polygon.area() * layout.dbu ** 2
        lines.append(f"LU.b: {area:.2f} um2 of N+ active at "
                     f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f}) "
                     f"lies beyond {TIE_DISTANCE:g} um of every substrate tie")
    return lines


# ============================================================================
# Wide-metal spacing
# ============================================================================
def wide_metal(layout, top):
    lines = []
    for name, pair, space, width, run in WIDE_METAL:
        metal = region(layout, top, pair)
        if metal.is_empty():
            continue
        half = um(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded, because the wide part lies on its own line and would
        # otherwise hide a wide neighbour. A pair of wide lines is found from
        # both sides, so each place is reported once.
        pairs = metal.separation_check(
            wide, um(layout, space), False, db.Metrics.Projection, None,
            um(layout, run) + 1, None, False)
        places = {}
        for pair_edges in pairs.each():
            box = pair_edges.bbox()
            places.setdefault((box.left, box.bottom, box.right, box.top), pair_edges)
        for key in sorted(places):
            box = db.Box(*key).to_dtype(layout.dbu)
            gap = places[key].distance() * layout.dbu
            lines.append(f"Mx.wide: {name} space {gap:.3f} um < {space:g} um beside a line "
                         f"wider than {width:g} um over a run above {run:g} um at "
                         f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f})")
    return lines


# ============================================================================
# Main
# ============================================================================
def check(path, top_name=None):
    layout, top = read(path, top_name)
    return latch_up(layout, top) + wide_metal(layout, top), top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        violations, name = check(args.gds, args.top)
    except RulesError as error:
        print(f"rules: {error}")
        print("rules: FAIL, the check could not run")
        return 2
    for line in violations:
        print(line)
    if not violations:
        print(f"rules: PASS {name}, no violation")
        return 0
    count = {rule: sum(line.startswith(rule) for line in violations) for rule in ("LU.b", "Mx.wide")}
    print(f"rules: FAIL {name}, {count['LU.b']} LU.b and {count['Mx.wide']} Mx.wide violations")
    return 1


if __name__ == "__main__":
    sys.exit(main())
