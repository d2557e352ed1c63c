#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT = 20.0                        # um, N+ active to substrate tie
CIRCLE_POINTS = 256                      # growth short by under 0.01 % between vertices
DISTANCE_STEP = 0.005                    # um, reported distance is at most this high
SHOWN = 5                                # violations listed per rule

# rule, layer name, layer, minimum space, line wider than, parallel run above (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class InputError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise InputError(f"no such file: {path}")
    if Path(path).stat().st_size == 0:
        raise InputError(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"no cell {top_name} in {path}")
        return layout, top
    tops = list(layout.top_cells())
    if not tops:
        raise InputError(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise InputError(f"{path} needs --top, its top cells are {names}")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def centre(polygon, dbu):
    box = polygon.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


# LATCH-UP
def grown(region, radius):
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return region.minkowski_sum(circle).merged()


# Contacted p+ ties outside NWell are grown by the limit along a circle, and N+ left outside is a violation.
def check_lu_b(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    ties = (activ & psd) - nwell - flat_region(layout, top, PWELL_BLOCK)
    ties = ties.interacting(flat_region(layout, top, CONT))
    n_plus = activ - psd - flat_region(layout, top, NSD_BLOCK) - nwell

    if n_plus.is_empty():
        print("lu_b_max_distance_um = 0.000")
        print("  LU.b no N+ active outside NWell")
        return True
    if ties.is_empty():
        print("lu_b_max_distance_um = inf")
        print("  LU.b no substrate tie with a Cont outside NWell")
        return False

    # Bisect on the growth that just covers every N+ area. The diagonal of both extents, with margin for
    # the polygon circle, always covers.
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(box.width(), box.height()))
    step = max(1, round(DISTANCE_STEP / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    print(f"lu_b_max_distance_um = {high * dbu:.3f}")

    outside = n_plus - grown(ties, round(LU_B_LIMIT / dbu))
    for polygon in list(outside.each())[:SHOWN]:
        print(f"  LU.b N+ farther than {LU_B_LIMIT:g} um from a substrate tie near {centre(polygon, dbu)}")
    if outside.count() > SHOWN:
        print(f"  LU.b {outside.count() - SHOWN} more N+ areas farther than {LU_B_LIMIT:g} um")
    return outside.is_empty()


# SPACING BESIDE WIDE LINES
def check_wide_space(layout, top, rule, name, layer, space, width, run):
    dbu = layout.dbu
    metal = flat_region(layout, top, layer)
    half_width = round(width / dbu / 2)
    wide = metal.sized(-half_width).sized(half_width) & metal

    # Shielding is off because the wide parts lie on top of their own metal edges, which would shield them.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    markers = pairs.polygons().merged()
    print(f"{rule.lower().replace('.', '_')}_violations = {markers.count()}")

    for marker in list(markers.each())[:SHOWN]:
        closest = min(pair.distance() for pair in pairs.interacting(db.Region(marker)).each())
        print(f"  {rule} {name} space {closest * dbu:.3f} um < {space:g} um near {centre(marker, dbu)}")
    return markers.is_empty()


def main():
    parser = argparse.ArgumentParser(description="Latch-up tie distance and wide-line spacing checks.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
        if flat_region(layout, top, ACTIV).is_empty():
            raise InputError(f"no Activ under {top.name} in {args.gds}")
    except InputError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 2

    failed = []
    if not check_lu_b(layout, top):
        failed.append("LU.b")
    for rule in WIDE_SPACE_RULES:
        if not check_wide_space(layout, top, *rule):
            failed.append(rule[0])

    if failed:
        print(f"rule_check: {top.name} violates {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"rule_check: {top.name} passes LU.b and the wide-line spacing rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
