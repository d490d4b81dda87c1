#!/usr/bin/env python3
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)
CONT = (6, 0)
EMWIND = (33, 0)
GAP_UM = 0.31


def mark_resistors(layout, top, path):
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    # Magic writes rppd without EXTBlock: cover each resistor's pSD, merged across
    # neighbours so that no gap under the EXTBlock spacing is left
    region = db.Region()
    count = 0
    for instance in top.each_inst():
        if not instance.cell.name.startswith("rppd"):
            continue
        region.insert(db.Region(instance.cell.shapes(psd)).transformed(instance.cplx_trans))
        count += 1
    if count == 0:
        sys.exit(f"extblock: no rppd in {path}")

    half_gap = int(round(GAP_UM / 2 / layout.dbu)) + 1
    top.shapes(extblock).insert(region.merged().sized(half_gap).sized(-half_gap))
    print(f"extblock: {count} rppd marked in {path}")


def empty_dummies(layout, top, path):
    # The npn13G2 units at both ends of each row are dummies. Shorted to vss they stay devices,
    # and at slow_hot their zero-current operating point sent ngspice into gmin stepping, so
    # they keep every layer of the unit but the emitter window and the contacts.
    unit = layout.cell("npn13G2")
    if unit is None:
        sys.exit(f"extblock: no npn13G2 in {path}")
    dummy = layout.create_cell("npn13G2_dummy")
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) in (CONT, EMWIND):
            continue
        shapes = db.Region(unit.begin_shapes_rec(layer))
        if not shapes.is_empty():
            dummy.shapes(layer).insert(shapes)

    rows = {}
    for instance in top.each_inst():
        if instance.cell_index == unit.cell_index():
            rows.setdefault(instance.trans.disp.y, []).append(instance)
    count = 0
    for row in rows.values():
        if len(row) < 3:
            sys.exit(f"extblock: a row of {len(row)} npn13G2 in {path}")
        row.sort(key=lambda instance: instance.trans.disp.x)
        for instance in (row[0], row[-1]):
            instance.cell_index = dummy.cell_index()
            count += 1
    print(f"extblock: {count} dummy units emptied in {path}")


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    if layout.has_cell("npn13G2_dummy"):
        sys.exit(f"extblock: {path} is marked already")
    top = layout.top_cell()
    mark_resistors(layout, top, path)
    empty_dummies(layout, top, path)
    layout.write(path)


if __name__ == "__main__":
    main()
