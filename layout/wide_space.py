#!/usr/bin/env python3
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
# rule, metal, space, line wider than, parallel run more than (um), from the kit's rule table
RULES = [("M1.e", "Metal1", 0.22, 0.30, 1.0), ("M1.f", "Metal1", 0.60, 10.0, 10.0)]
for n in range(2, 6):
    RULES += [(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0), (f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0)]


# The kit's deck measures these rules as a shielded separation between a metal and its own wide
# part. Every edge of the wide part lies on an edge of the metal, so no pair is reported. They
# are measured here without shielding.
def violations(region, dbu, space, width, run):
    half = int(round(width / 2 / dbu))
    wide = region.sized(-half).sized(half)
    # a pair counts when its run is more than the rule's, as the kit's deck has it
    longer = int(round(run / dbu)) + 1
    pairs = region.separation_check(wide, int(round(space / dbu)), False, db.Metrics.Euclidian,
                                    None, longer, None, False)
    # a pair of two wide lines is found from each side; one gap is one violation
    return pairs.polygons().merged()


def check(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"wide_space: no cell {cell_name} in {path}")
    misses = 0
    for rule, metal, space, width, run in RULES:
        index = layout.find_layer(*METALS[metal])
        if index is None:
            raise SystemExit(f"wide_space: {path} has no {metal}")
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise SystemExit(f"wide_space: {metal} of {top.name} is empty")
        region.merge()
        pairs = list(violations(region, layout.dbu, space, width, run).each())
        places = ", ".join(f"({p.bbox().center().x * layout.dbu:.3f}, {p.bbox().center().y * layout.dbu:.3f})"
                           for p in pairs)
        if pairs:
            misses += len(pairs)
            print(f"{rule}: {len(pairs)} below {space} um at {places}")
        else:
            print(f"{rule}: none below {space} um")
    print(f"wide_space: {top.name}: {misses} violation{'s' if misses != 1 else ''}")
    return misses


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: wide_space.py GDS CELL")
    sys.exit(1 if check(*sys.argv[1:]) else 0)
