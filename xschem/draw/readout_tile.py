#!/usr/bin/env python3
import schematic

COLUMN_PITCH = 760
ROW_PITCH = 420
PORTS = [("spad_0", "inout"), ("spad_1", "inout"), ("spad_2", "inout"), ("spad_3", "inout"),
         ("vbias_dead", "in"), ("vref_dead", "in"), ("reset", "in"),
         ("row_sel_0", "in"), ("row_sel_b_0", "in"), ("row_sel_1", "in"), ("row_sel_b_1", "in"),
         ("hitor_0", "inout"), ("data_b_0", "inout"), ("hitor_1", "inout"), ("data_b_1", "inout"),
         ("vdd", "inout"), ("vss", "inout")]
LEFT = [port for port, _ in PORTS[:11]]
RIGHT = [port for port, _ in PORTS[11:]]


def origin(x, y):
    return (x * COLUMN_PITCH, (1 - y) * ROW_PITCH)


def draw(_):
    sheet = schematic.Sheet("readout_tile", schematic.Circuit({}, PORTS))
    group = sheet.group("2 x 2 array of readout_cell, instance 2 r + c")
    top = origin(0, 1)[1] - 130
    bottom = origin(0, 0)[1] + 180
    left_edge = -320

    for row in (0, 1):
        for column in (0, 1):
            index = 2 * row + column
            x, y = origin(column, row)
            nets = {"spad": f"spad_{index}", "vbias_dead": "vbias_dead", "vref_dead": "vref_dead",
                    "reset": "reset", "row_sel": f"row_sel_{row}", "row_sel_b": f"row_sel_b_{row}",
                    "hitor": f"hitor_{column}", "data_b": f"data_b_{column}", "vdd": "vdd", "vss": "vss"}
            pins = group.instance("readout_cell.sym", f"x{index}", x, y, f"name=x{index}", nets)
            for pin in ("spad", "vbias_dead", "vref_dead", "reset"):
                end = (x - 160, pins.points[pin][1])
                group.wire(pins.points[pin], end)
                group.label(end, nets[pin], "left")
            for pin in ("vdd", "vss"):
                end = (x + 160, pins.points[pin][1])
                group.wire(pins.points[pin], end)
                group.label(end, nets[pin])
            group.wire(pins.points["row_sel"], (x - 160, y + 30), (x - 160, y + 140))
            group.wire(pins.points["row_sel_b"], (x - 140, y + 50), (x - 140, y + 120))
            group.wire(pins.points["data_b"], (x + 220, y - 30))
            group.wire(pins.points["hitor"], (x + 240, y - 50))

    # ROW AND COLUMN LINES
    for row in (0, 1):
        y = origin(0, row)[1]
        last = origin(1, row)[0]
        group.wire((left_edge, y + 120), (last - 140, y + 120))
        group.label((left_edge, y + 120), f"row_sel_b_{row}", "left")
        group.wire((left_edge, y + 140), (last - 160, y + 140))
        group.label((left_edge, y + 140), f"row_sel_{row}", "left")
        group.text(left_edge - 200, y - 20, f"row {row}")
    for column in (0, 1):
        x = origin(column, 0)[0]
        group.wire((x + 220, top), (x + 220, origin(0, 0)[1] - 30))
        group.label((x + 220, top), f"data_b_{column}", "left")
        group.wire((x + 240, origin(0, 1)[1] - 50), (x + 240, bottom))
        group.label((x + 240, bottom), f"hitor_{column}")
        group.text(x - 40, top - 60, f"column {column}")

    sheet.arrange([sheet.groups])
    sheet.frame("readout_tile", LEFT, RIGHT, pitch=30)
    return sheet


if __name__ == "__main__":
    schematic.main("readout_tile", draw, devices=False, symbol=True)
