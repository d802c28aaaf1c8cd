#!/usr/bin/env python3
import schematic
from readout_cell import nor2

ROWS = 16
COLUMNS = 4
COLUMN_PITCH = 760
ROW_PITCH = 420
LEFT = ["spad[63:0]", "row_addr[3:0]", "col_sel[1:0]", "reset", "ibias_dead"]
RIGHT = ["hit_or", "data_hit", "vdd", "vss"]

# Schematic-only wire estimate, removed once the extracted column is simulated
DATA_WIRE = "60f"
HITOR_WIRE = "60f"
ROW_WIRE = "30f"


def origin(column, row):
    return (column * COLUMN_PITCH, (ROWS - 1 - row) * ROW_PITCH)


# Short wire and label on every pin of a periphery instance
def attach(group, pins, x, nets):
    for pin, point in pins.points.items():
        end = (point[0] - 40, point[1]) if point[0] < x else (point[0] + 40, point[1])
        group.wire(point, end)
        group.label(end, nets[pin], "left" if point[0] < x else "right")


def array(sheet):
    group = sheet.group("16 x 4 array of readout_cell, instance 4 r + c, spad[4 r + c]")
    top = origin(0, ROWS - 1)[1] - 130
    left_edge = -320

    for row in range(ROWS):
        for column in range(COLUMNS):
            index = COLUMNS * row + column
            x, y = origin(column, row)
            nets = {"spad": f"spad[{index}]", "vbias_dead": f"vbias_dead_{column}", "vref_dead": f"vref_dead_{column}",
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
    for row in range(ROWS):
        y = origin(0, row)[1]
        last = origin(COLUMNS - 1, row)[0]
        group.wire((left_edge, y + 120), (last - 140, y + 120))
        group.label((left_edge, y + 120), f"row_sel_b_{row}", "left")
        group.wire((left_edge, y + 140), (last - 160, y + 140))
        group.label((left_edge, y + 140), f"row_sel_{row}", "left")
        group.text(left_edge - 240, y - 20, f"row {row}")
    for column in range(COLUMNS):
        x = origin(column, 0)[0]
        bottom = origin(0, 0)[1]
        group.wire((x + 220, top), (x + 220, bottom - 30))
        group.label((x + 220, top), f"data_b_{column}", "left")
        group.wire((x + 240, top), (x + 240, bottom - 50))
        group.label((x + 240, top), f"hitor_{column}")
        group.text(x - 40, top - 60, f"column {column}")


def decoder(sheet):
    group = sheet.group("row decoder")
    nets = {f"row_addr_{bit}": f"row_addr[{bit}]" for bit in range(4)}
    for row in range(ROWS):
        nets[f"row_sel_{row}"] = f"row_sel_{row}"
        nets[f"row_sel_b_{row}"] = f"row_sel_b_{row}"
    nets.update(vdd="vdd", vss="vss")
    pins = group.instance("row_decoder.sym", "xdecoder", 0, 0, "name=xdecoder", nets)
    attach(group, pins, 0, nets)


def keepers(sheet):
    group = sheet.group("Hit-OR keeper, one per pixel column")
    for column in range(COLUMNS):
        y = column * 160
        nets = {"hitor": f"hitor_{column}", "reset": "reset", "sense": f"sense_{column}", "vdd": "vdd", "vss": "vss"}
        pins = group.instance("hitor_keeper.sym", f"xkeeper{column}", 0, y, f"name=xkeeper{column}", nets)
        attach(group, pins, 0, nets)


def mux(sheet):
    group = sheet.group("column mux")
    nets = {f"data_b_{column}": f"data_b_{column}" for column in range(COLUMNS)}
    nets.update({f"col_sel_{bit}": f"col_sel[{bit}]" for bit in range(2)})
    nets.update(data_hit="data_hit", vdd="vdd", vss="vss")
    pins = group.instance("column_mux.sym", "xmux", 0, 0, "name=xmux", nets)
    attach(group, pins, 0, nets)


# The master mirror copies ibias_dead into every pixel column. Its own
# vbias_dead and vref_dead outputs are left unused.
def bias(sheet):
    group = sheet.group("dead-time bias")
    nets = {"ibias_dead": "ibias_dead", "vbias_dead": "vbias_mirror", "vref_dead": "vref_mirror",
            "vdd": "vdd", "vss": "vss"}
    pins = group.instance("bias_mirror.sym", "xbias", 0, 0, "name=xbias", nets)
    attach(group, pins, 0, nets)

    nets = {"vref_tap": "vref_tap", "vdd": "vdd", "vss": "vss"}
    pins = group.instance("vref_divider.sym", "xdivider", 0, 160, "name=xdivider", nets)
    attach(group, pins, 0, nets)

    for column in range(COLUMNS):
        y = 300 + column * 160
        nets = {"ibias_dead": "ibias_dead", "vref_tap": "vref_tap", "vbias_dead": f"vbias_dead_{column}",
                "vref_dead": f"vref_dead_{column}", "vdd": "vdd", "vss": "vss"}
        pins = group.instance("bias_column.sym", f"xcolumn_bias{column}", 0, y, f"name=xcolumn_bias{column}", nets)
        attach(group, pins, 0, nets)


def nand2(group, x, names, internal):
    left = group.device(names[0], x, 0)
    right = group.device(names[1], x + 200, 0)
    upper = group.device(names[2], x, 100)
    lower = group.device(names[3], x, 200)
    for pins in (left, right):
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.wire(left.d, upper.d)
    group.wire(right.d, (x + 220, 50), (x + 20, 50))
    group.wire(upper.s, lower.d)
    group.label((x + 20, 150), internal)
    group.bulk([upper], x + 130, "vss")
    group.tie(lower)
    group.supply(lower.s, "vss")
    group.wire(left.g, (x - 40, 0), (x - 40, 100), upper.g)
    group.wire((x - 60, 250), (x - 60, -60), (x + 160, -60), (x + 160, 0), right.g)
    group.wire(lower.g, (x - 60, 200))


def hitor_gate(sheet):
    group = sheet.group("Hit-OR gate, hit_or = sense_0 | sense_1 | sense_2 | sense_3")
    for index, (x, names, inner, outer, stack, output) in enumerate((
            (120, ("Mg1", "Mg2", "Mg3", "Mg4"), "sense_0", "sense_1", "stack_01", "clear_01"),
            (720, ("Mg5", "Mg6", "Mg7", "Mg8"), "sense_2", "sense_3", "stack_23", "clear_23"))):
        nor2(group, x, names, stack)
        group.wire((x - 120, 150), (x - 40, 150))
        group.label((x - 120, 150), inner, "left")
        group.wire((x - 120, 0), (x - 60, 0))
        group.label((x - 120, 0), outer, "left")
        group.wire((x + 220, 150), (x + 320, 150))
        group.label((x + 320, 150), output)

    x = 1460
    nand2(group, x, ("Mg9", "Mg10", "Mg11", "Mg12"), "stack_or")
    group.wire((x - 140, 50), (x - 40, 50))
    group.label((x - 140, 50), "clear_01", "left")
    group.wire((x - 140, 250), (x - 60, 250))
    group.label((x - 140, 250), "clear_23", "left")
    group.wire((x + 220, 50), (x + 320, 50))
    group.label((x + 320, 50), "hit_or")


def wire_estimate(sheet):
    group = sheet.group("wire estimate, schematic only: remove with the extracted column")
    lines = [[(f"data_b_{column}", DATA_WIRE) for column in range(COLUMNS)]
             + [(f"hitor_{column}", HITOR_WIRE) for column in range(COLUMNS)]]
    for prefix in ("row_sel", "row_sel_b"):
        lines += [[(f"{prefix}_{row}", ROW_WIRE) for row in range(half, half + 8)] for half in (0, 8)]
    for line, nets in enumerate(lines):
        for index, (net, value) in enumerate(nets):
            x, y = index * 300, line * 200
            name = f"Cwire_{net}"
            pins = group.instance("devices/capa.sym", name, x, y, f"name={name} value={value} m=1",
                                  {"p": net, "m": "vss"})
            for pin, label, reach in (("p", net, 40), ("m", "vss", 80)):
                end = (x - reach, pins.points[pin][1])
                group.wire(pins.points[pin], end)
                group.label(end, label, "left")


def draw(circuit):
    sheet = schematic.Sheet("readout_column", circuit)
    decoder(sheet)
    keepers(sheet)
    mux(sheet)
    hitor_gate(sheet)
    bias(sheet)
    array(sheet)
    wire_estimate(sheet)
    sheet.arrange([sheet.groups[:5], sheet.groups[5:]])
    sheet.frame("readout_column", LEFT, RIGHT)
    return sheet


if __name__ == "__main__":
    schematic.main("readout_column", draw, symbol=True)
