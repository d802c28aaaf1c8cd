import os
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
LENGTH = 0.15
WIDTH = 0.42


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


# one nfet gate with the given diffusion lengths on its left and right
def gate(cell, layout, x, left, right, width=WIDTH):
    box(cell, layout, DIFF, x - left, 0, x + LENGTH + right, width)
    box(cell, layout, POLY, x, -0.13, x + LENGTH, width + 0.13)


def single(left, right):
    def draw(layout, top):
        gate(top, layout, 0.5, left, right)
    return draw


# A wide and a narrow gate on one diffusion whose wide part steps back by
# 0.075 um from the narrow gate, as the stacks drew it on 0.46 um gate pitch.
def step(gap):
    def draw(layout, top):
        wide, narrow = 1.0, 0.6
        box(top, layout, DIFF, 0.2, 0, 1.5, narrow)
        box(top, layout, DIFF, 0.2, 0, 0.5 + LENGTH + gap - 0.075, wide)
        box(top, layout, POLY, 0.5, -0.13, 0.5 + LENGTH, wide + 0.13)
        x = 0.5 + LENGTH + gap
        box(top, layout, POLY, x, -0.13, x + LENGTH, narrow + 0.13)
    return draw


# a short gate in a subcell placed twice
def placed_twice(layout, top):
    inner = layout.create_cell("short_gate")
    gate(inner, layout, 0.5, 0.245, 0.3)
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(5, 0))))


CASES = {
    "extension_250": single(0.25, 0.25),
    "extension_245_left": single(0.245, 0.3),
    "extension_245_right": single(0.3, 0.245),
    "step_235": step(0.31),
    "step_250": step(0.325),
    "placed_twice": placed_twice,
}

folder = os.environ["OUT"]
names = sys.argv[1:] or list(CASES)
for name in names:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    CASES[name](layout, top)
    layout.write(os.path.join(folder, f"{name}.gds"))
