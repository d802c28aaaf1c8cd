import sys
from functools import partial

import klayout.db as db

METAL = (68, 20)
LABEL = (68, 5)
VIA = (68, 44)


def layout(draw, dbu=0.001):
    result = db.Layout()
    result.dbu = dbu
    top = result.create_cell("top")
    draw(result, top)
    return result


def box(layout, cell, layer, x0, y0, x1, y1):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def label(layout, cell, text, x, y):
    index = layout.layer(*LABEL)
    cell.shapes(index).insert(db.DText(text, x, y))


def plain(layout, top, text="vdd", x=0.5, right=3):
    box(layout, top, METAL, 0, 0, 2, 1)
    box(layout, top, METAL, right, 0, right + 1, 4)
    label(layout, top, text, x, 0.5)


def nested(layout, top):
    child = layout.create_cell("child")
    box(layout, child, METAL, 0, 0, 1, 4)
    box(layout, top, METAL, 0, 0, 2, 1)
    label(layout, top, "vdd", 0.5, 0.5)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(3, 0))))


def split(layout, top):
    box(layout, top, METAL, 0, 0, 1, 1)
    box(layout, top, METAL, 1, 0, 2, 1)
    box(layout, top, METAL, 3, 0, 4, 2)
    box(layout, top, METAL, 3, 2, 4, 4)
    label(layout, top, "vdd", 0.5, 0.5)


def extra(layout, top):
    plain(layout, top)
    box(layout, top, VIA, 3.2, 3.2, 3.4, 3.4)


def twice(layout, top):
    plain(layout, top)
    label(layout, top, "vdd", 0.5, 0.5)


def empty(layout, top):
    pass


CASES = {
    "plain": plain, "nested": nested, "split": split, "extra": extra, "twice": twice, "empty": empty,
    "moved": partial(plain, right=3.005),
    "renamed": partial(plain, text="vss"),
    "shifted": partial(plain, x=0.6),
}

if __name__ == "__main__":
    folder = sys.argv[1]
    for name, draw in CASES.items():
        layout(draw).write(f"{folder}/{name}.gds")
    layout(plain, dbu=0.005).write(f"{folder}/coarse.gds")
    with open(f"{folder}/garbled.gds", "w") as channel:
        channel.write("this is not a stream file\n")
