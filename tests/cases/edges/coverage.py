import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "checks"))
from layout_read import Failure, read_cell  # noqa: E402

# drawing layers of the names an edges file may use
LAYERS = {
    "nwell": (64, 20),
    "li": (67, 20),
    "m1": (68, 20),
    "m2": (69, 20),
    "m3": (70, 20),
    "m4": (71, 20),
}
SIDES = ("bottom", "top", "left", "right")
FIELDS = {"outline": 2, "space": 2, "vertical": 4, "horizontal": 4, "band": 4, "pin": 6}


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise Failure(f"{where}: {word} is not a number")
    if not math.isfinite(value):
        raise Failure(f"{where}: {word} is not a finite number")
    return value


# Records as the test writes them from kaklet::read_edges: the outline, the
# minimum space of every layer in use, then one line per track, band or pin.
def read_records(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    outline = None
    spaces = {}
    records = []
    for index, line in enumerate(lines, 1):
        where = f"{path} line {index}"
        words = line.split()
        if not words:
            continue
        if words[0] not in FIELDS:
            raise Failure(f"{where}: unknown record {words[0]}")
        if len(words) != FIELDS[words[0]] + 1:
            raise Failure(f"{where}: {words[0]} takes {FIELDS[words[0]]} fields, found {len(words) - 1}")
        if words[0] == "outline":
            outline = [number(word, where) for word in words[1:]]
            continue
        layer = words[1] if words[0] == "space" else words[2]
        if layer not in LAYERS:
            raise Failure(f"{where}: layer {layer} has no GDS layer here")
        if words[0] == "space":
            spaces[layer] = number(words[2], where)
        else:
            records.append((words[0], words[1], layer, [number(word, where) for word in words[3:]]))
    if outline is None:
        raise Failure(f"{path}: no outline")
    for record in records:
        if record[2] not in spaces:
            raise Failure(f"{path}: no space for layer {record[2]}")
    return outline, spaces, records


def box(values, dbu):
    return db.Box(*[round(value / dbu) for value in values])


# rectangles of a band, in the order of SIDES
def band_sides(low, high, width, height):
    return [
        (low, low, width - low, high),
        (low, height - high, width - low, height - low),
        (low, low, high, height - low),
        (width - high, low, width - low, height - low),
    ]


# strips between the outline and a band's outer edge, in the order of SIDES
def band_outsides(low, width, height):
    return [
        (0, 0, width, low),
        (0, height - low, width, height),
        (0, 0, low, height),
        (width - low, 0, width, height),
    ]


# One line per claim: KIND NET LAYER SIDE CLAIM RESULT. A claim "cover" holds when
# the layer covers the declared box. A claim "wider" holds when, next to the
# declared shape, the layer has nothing but declared shapes: beside a track
# within one space of each edge it crosses, and between the outline and a
# band's outer edge.
def measure(gds, name, records_path):
    outline, spaces, records = read_records(records_path)
    layout, cell = read_cell(gds, name)
    dbu = layout.dbu
    width, height = outline

    drawn = {}
    declared = {}
    for kind, net, layer, values in records:
        if layer not in drawn:
            index = layout.find_layer(*LAYERS[layer])
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            region.merge()
            drawn[layer] = region
            declared[layer] = db.Region()
        low, high = values[0], values[-1]
        if kind == "vertical":
            shapes = [(low, 0, high, height)]
        elif kind == "horizontal":
            shapes = [(0, low, width, high)]
        elif kind == "band":
            shapes = band_sides(low, high, width, height)
        else:
            shapes = [values]
        for shape in shapes:
            declared[layer].insert(box(shape, dbu))
    for region in declared.values():
        region.merge()

    def covered(layer, shape):
        return (db.Region(box(shape, dbu)) - drawn[layer]).is_empty()

    def alone(layer, shape):
        return ((drawn[layer] & db.Region(box(shape, dbu))) - declared[layer]).is_empty()

    lines = []

    def claim(kind, net, layer, side, name, holds):
        lines.append(f"{kind} {net} {layer} {side} {name} {'ok' if holds else 'differs'}")

    bbox = cell.bbox()
    claim("outline", "-", "-", "-", "bbox", bbox == box((0, 0, width, height), dbu))
    for kind, net, layer, values in records:
        space = spaces[layer]
        if kind == "vertical":
            low, high = values
            claim(kind, net, layer, "-", "cover", covered(layer, (low, 0, high, height)))
            claim(kind, net, layer, "bottom", "wider", alone(layer, (low - space, 0, high + space, space)))
            claim(kind, net, layer, "top", "wider", alone(layer, (low - space, height - space, high + space, height)))
        elif kind == "horizontal":
            low, high = values
            claim(kind, net, layer, "-", "cover", covered(layer, (0, low, width, high)))
            claim(kind, net, layer, "left", "wider", alone(layer, (0, low - space, space, high + space)))
            claim(kind, net, layer, "right", "wider", alone(layer, (width - space, low - space, width, high + space)))
        elif kind == "band":
            low, high = values
            for side, shape in zip(SIDES, band_sides(low, high, width, height)):
                claim(kind, net, layer, side, "cover", covered(layer, shape))
            if low > 0:
                for side, shape in zip(SIDES, band_outsides(low, width, height)):
                    claim(kind, net, layer, side, "wider", alone(layer, shape))
        else:
            claim(kind, net, layer, "-", "cover", covered(layer, values))
    return lines


def main(arguments):
    if len(arguments) != 3:
        print("usage: coverage.py GDS CELL RECORDS", file=sys.stderr)
        return 2
    try:
        lines = measure(*arguments)
    except Failure as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
