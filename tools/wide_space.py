#!/usr/bin/env python3
"""Space beside wide lines on Metal2 to Metal5 of a drawn cell (rule Mn.f).

SG13G2 layout rules, section 5.17 (Metal(n)), rule Mn.f: two Metal(n) lines stand at least
0.6 um apart where at least one of them is wider than 10.0 um and they run side by side
for more than 10.0 um. The kit's KLayout deck runs this rule but reports no space between
two separate shapes (two 30 by 12 um Metal3 plates 0.1 and 0.3 um apart give no Mn.f
item), so make layout runs this check on the drawn core as well.

Each merged shape's part wider than 10 um (the shape shrunk by 5 um and grown back) is
checked against every other shape of its layer, edge against facing edge, with the run
taken as the projection of one edge on the other. Spaces inside one shape are not checked.
Prints one line per layer and one per pair found; exits 1 on any pair, 2 if the layout
can't be read.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each metal with the rule
METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
SPACE_UM = 0.6    # Mn.f
WIDE_UM = 10.0    # a line wider than this
RUN_UM = 10.0     # over a run of more than this


def wide_pairs(region, dbu):
    """Edge pairs closer than SPACE_UM between a wide part of one shape and another shape."""
    half = round(WIDE_UM / 2 / dbu)
    space = round(SPACE_UM / dbu)
    run = round(RUN_UM / dbu) + 1          # more than RUN_UM
    merged = region.merged()
    pairs = {}
    for polygon in merged.each():
        shape = db.Region(polygon)
        wide = shape.sized(-half).sized(half) & shape
        if wide.is_empty():
            continue
        others = merged - shape
        found = wide.separation_check(others, space, False, db.Metrics.Projection, None, run, None)
        # two wide shapes find the same space from either side: keep it once
        for pair in found.each():
            pairs.setdefault(str(pair.bbox()), pair)
    return list(pairs.values())


def check(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    results = {}
    for name, (layer, datatype) in METALS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            results[name] = []
            continue
        region = db.Region(top.begin_shapes_rec(index))
        results[name] = wide_pairs(region, layout.dbu)
    return results, layout.dbu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"wide_space: {args.gds}: no such layout", file=sys.stderr)
        return 2
    try:
        results, dbu = check(args.gds)
    except RuntimeError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    total = 0
    for name, pairs in results.items():
        print(f"wide_space: {name}: {len(pairs)} spaces under {SPACE_UM} um beside a line "
              f"wider than {WIDE_UM} um over more than {RUN_UM} um")
        for pair in pairs:
            box = pair.bbox()
            print(f"  {name} at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um: "
                  f"{pair.distance() * dbu:.3f} um apart")
        total += len(pairs)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
