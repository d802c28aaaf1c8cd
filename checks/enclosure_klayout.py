import sys

import klayout.db as db

from layout_read import Failure, read_cell

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    result = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    result.min_coherence = True
    return result


def instance_boxes(layout, top, target):
    boxes = []
    found = db.RecursiveInstanceIterator(layout, top)
    found.targets = [target.cell_index()]
    found.all_targets = False
    while not found.at_end():
        placement = found.trans() * db.ICplxTrans(found.inst_trans())
        boxes.append(target.bbox().transformed(placement))
        found.next()
    return boxes


# The free area is everything in and just around the outline that is not
# ring. Merged with corner points joined, it lets a way through where two
# ring pieces meet only at a corner. The ring is closed when the part of the
# free area that holds the frame outside the outline holds no device.
def enclosed(ring, devices, box):
    outline = db.Region(box)
    around = db.Region(box.enlarged(1, 1))
    frame = around - outline
    inside = devices & outline
    if inside.is_empty():
        raise Failure(f"no device inside the outline {box}")
    free = around - (ring & outline)
    free.min_coherence = False
    for polygon in free.each_merged():
        piece = db.Region(polygon)
        if not (piece & frame).is_empty():
            return (piece & inside).is_empty()
    raise Failure(f"no free area around the outline {box}")


def check(path, top_name, cell_name, expected):
    layout, top = read_cell(path, top_name)
    target = layout.cell(cell_name)
    boxes = [] if target is None else instance_boxes(layout, top, target)
    print(f"instances: {len(boxes)}")

    ring = region(layout, top, NWELL) & (region(layout, top, TAP) & region(layout, top, NSDM))
    devices = region(layout, top, DIFF)
    open_boxes = [box for box in boxes if not enclosed(ring, devices, box)]
    for box in open_boxes:
        print(f"open: outline {box.to_dtype(layout.dbu)}")

    reasons = []
    if len(boxes) != expected:
        reasons.append(f"found {len(boxes)} {cell_name} instances below {top_name}, expected {expected}")
    if open_boxes:
        reasons.append(f"{len(open_boxes)} of {len(boxes)} {cell_name} rings not closed")
    if reasons:
        raise Failure("; ".join(reasons))
    return len(boxes)


def main(arguments):
    if len(arguments) != 4 or not arguments[3].isdigit() or int(arguments[3]) < 1:
        print("usage: enclosure_klayout.py layout.gds top cell count", file=sys.stderr)
        print("KLAYOUT FAIL: bad arguments")
        return 1
    path, top_name, cell_name, expected = arguments
    print(f"enclosure: layout {path}, top {top_name}, cell {cell_name}, count {expected}")
    try:
        count = check(path, top_name, cell_name, int(expected))
    except Failure as failure:
        print(f"KLAYOUT FAIL: {failure}")
        return 1
    except Exception as error:
        print(f"KLAYOUT FAIL: {type(error).__name__}: {error}")
        return 1
    print(f"KLAYOUT PASS: {count} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
