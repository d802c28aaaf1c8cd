import os
import struct
import sys

import klayout.db as db

# Cases on copies of the built readout_cell that Magic's kit cannot draw: a
# tap without its implant, arrays and placements that Magic holds in its own
# way. Single cells sit at (5, 10) in the top cell, as in real.tcl.
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)


def copy(source):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell("readout_cell")
    if cell is None:
        raise SystemExit(f"stream.py: no readout_cell in {source}")
    return layout, cell


def cut(layout, cell, layers, x0, y0, x1, y1):
    area = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
    for layer in layers:
        shapes = cell.shapes(layout.layer(*layer))
        kept = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(kept)


def top(layout, cell, placement):
    column = layout.create_cell("readout_column")
    column.insert(db.DCellInstArray(cell.cell_index(), placement))


# 2 x 2 with lattice vectors (30, 5) and (0, 25), which Magic cannot hold
def skewed(layout, cell):
    column = layout.create_cell("readout_column")
    column.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(5, 10)),
                                    db.DVector(30, 5), db.DVector(0, 25), 2, 2))


def north(layout, cell):
    cut(layout, cell, [NWELL, TAP], 10, 19, 10.2, 20)


# Record edits after writing, for what KLayout does not write
def edit_records(path, change):
    with open(path, "rb") as file:
        data = bytearray(file.read())
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HH", data[position:position + 4])
        if length == 0:
            break
        change(data, position, kind)
        position += length
    with open(path, "wb") as file:
        file.write(data)


# The array's second lattice point moves by one database unit.
def uneven(data, position, kind):
    if kind == 0x1003 and struct.unpack(">H", data[position:position + 2])[0] == 28:
        x = struct.unpack(">i", data[position + 12:position + 16])[0]
        data[position + 12:position + 16] = struct.pack(">i", x + 1)


def absolute(data, position, kind):
    if kind == 0x1A01:
        flags = struct.unpack(">H", data[position + 4:position + 6])[0]
        data[position + 4:position + 6] = struct.pack(">H", flags | 0x0004)


def draw(case, layout, cell):
    at = db.DVector(5, 10)
    if case == "implant_north":
        cut(layout, cell, [NSDM], 10, 19, 10.2, 20)
        top(layout, cell, db.DTrans(at))
    elif case == "skewed":
        skewed(layout, cell)
    elif case == "skewed_north":
        north(layout, cell)
        skewed(layout, cell)
    elif case == "skewed_uneven":
        skewed(layout, cell)
    elif case == "magnified":
        top(layout, cell, db.DCplxTrans(2, 0, False, at))
    elif case == "magnified_north":
        north(layout, cell)
        top(layout, cell, db.DCplxTrans(2, 0, False, at))
    elif case == "magnified_odd":
        top(layout, cell, db.DCplxTrans(1.5, 0, False, at))
    elif case == "magnified_absolute":
        top(layout, cell, db.DCplxTrans(2, 0, False, at))
    elif case == "turned":
        top(layout, cell, db.DCplxTrans(1, 45, False, db.DVector(20, 10)))
    elif case == "triangle":
        cell.shapes(layout.layer(*DIFF)).insert(
            db.DPolygon([db.DPoint(8, 8), db.DPoint(9, 8), db.DPoint(8, 9)]))
        top(layout, cell, db.DTrans(at))
    else:
        raise SystemExit(f"stream.py: unknown case {case}")


def main():
    source = os.environ["SOURCE"]
    folder = os.environ["OUT"]
    for case in os.environ["CASES"].split():
        layout, cell = copy(source)
        draw(case, layout, cell)
        path = os.path.join(folder, case + ".gds")
        layout.write(path)
        if case == "skewed_uneven":
            edit_records(path, uneven)
        elif case == "magnified_absolute":
            edit_records(path, absolute)
    return 0


if __name__ == "__main__":
    sys.exit(main())
