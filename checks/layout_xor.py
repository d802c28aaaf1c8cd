import sys
from collections import Counter

import klayout.db as db

from layout_read import Failure, read_cell


def layers(layout):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = index
    return found


# Shapes are compared flat and merged, so a change of hierarchy or of how a
# shape is split into rectangles is not a difference. Texts are compared by
# string and position, since a moved port label is a different layout.
def shapes(layout, cell, index):
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def texts(layout, cell, index):
    found = []
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans())
        found.append((text.string, text.x, text.y))
        shapes.next()
    return sorted(found)


def compare(first, second, name):
    layout_a, cell_a = read_cell(first, name)
    layout_b, cell_b = read_cell(second, name)
    if layout_a.dbu != layout_b.dbu:
        raise Failure(f"database units differ: {layout_a.dbu} and {layout_b.dbu}")
    layers_a = layers(layout_a)
    layers_b = layers(layout_b)
    lines = []
    differ = 0
    counted = 0
    for key in sorted(set(layers_a) | set(layers_b)):
        region_a = shapes(layout_a, cell_a, layers_a[key]) if key in layers_a else db.Region()
        region_b = shapes(layout_b, cell_b, layers_b[key]) if key in layers_b else db.Region()
        texts_a = texts(layout_a, cell_a, layers_a[key]) if key in layers_a else []
        texts_b = texts(layout_b, cell_b, layers_b[key]) if key in layers_b else []
        counted += region_a.count() + region_b.count() + len(texts_a) + len(texts_b)
        xor = region_a ^ region_b
        area = xor.area() * layout_a.dbu ** 2
        labels = sum(((Counter(texts_a) - Counter(texts_b)) + (Counter(texts_b) - Counter(texts_a))).values())
        same = xor.is_empty() and labels == 0
        differ += not same
        lines.append(f"{key[0]}/{key[1]}: {'same' if same else 'DIFF'}, xor area {area:.6f} um2,"
                     f" {xor.count()} xor shapes, {labels} label differences")
    if counted == 0:
        raise Failure(f"cell {name} is empty in both layouts")
    return lines, differ


def main(arguments):
    if len(arguments) != 3:
        print("usage: layout_xor.py FIRST.gds SECOND.gds CELL")
        return 2
    first, second, name = arguments
    try:
        lines, differ = compare(first, second, name)
    except Failure as error:
        print(f"XOR ERROR: {error}")
        return 2
    print(f"{name}: {first} against {second}")
    for line in lines:
        print(line)
    if differ:
        print(f"XOR DIFF on {differ} of {len(lines)} layers")
        return 1
    print(f"XOR EMPTY over {len(lines)} layers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
