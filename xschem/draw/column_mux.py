#!/usr/bin/env python3
import schematic

# Bit literals of each column's NAND2, bit 0 first.
LITERALS = (("col_sel_0_b", "col_sel_1_b"), ("col_sel_0", "col_sel_1_b"),
            ("col_sel_0_b", "col_sel_1"), ("col_sel_0", "col_sel_1"))


def input_label(group, pin, net, length=60):
    end = (pin[0] - length, pin[1])
    group.wire(pin, end)
    group.label(end, net, "left")


def output_label(group, pin, net, length=80):
    end = (pin[0] + length, pin[1])
    group.wire(pin, end)
    group.label(end, net)


# Parallel pfets over series nfets, output to the right at y + 50.
def nand2(group, x, y, column, inputs):
    names = [f"Mnand{column}{suffix}" for suffix in ("pa", "pb", "na", "nb")]
    left = group.device(names[0], x, y)
    right = group.device(names[1], x + 320, y)
    upper = group.device(names[2], x, y + 100)
    lower = group.device(names[3], x, y + 200)
    for pins in (left, right):
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.wire(left.d, upper.d)
    group.wire(right.d, (right.d[0], y + 50))
    group.wire((x + 20, y + 50), (x + 440, y + 50))
    group.label((x + 440, y + 50), f"select_b_{column}")
    group.wire(upper.s, lower.d)
    group.label((x + 20, y + 150), f"stack_{column}")
    group.bulk([upper], x + 140, "vss")
    group.tie(lower)
    group.supply(lower.s, "vss")
    group.wire(left.g, (x - 40, y), (x - 40, y + 100), upper.g)
    group.wire((x - 80, y + 50), (x - 40, y + 50))
    group.label((x - 80, y + 50), inputs[0], "left")
    input_label(group, right.g, inputs[1])
    input_label(group, lower.g, inputs[1])


def decoder(sheet):
    group = sheet.group("select decoder")
    for bit in (0, 1):
        x = 140 + 500 * bit
        _, _, inverter_in, inverter_out = group.inverter(f"Mcomp{bit}p", f"Mcomp{bit}n", x, 0)
        input_label(group, inverter_in, f"col_sel_{bit}", 80)
        output_label(group, inverter_out, f"col_sel_{bit}_b")
    for column, inputs in enumerate(LITERALS):
        x = 140 + 800 * column
        nand2(group, x, 320, column, inputs)
        _, _, drive_in, drive_out = group.inverter(f"Mdrive{column}p", f"Mdrive{column}n", x, 680)
        input_label(group, drive_in, f"select_b_{column}", 80)
        output_label(group, drive_out, f"select_{column}")


def transmission_gates(sheet):
    group = sheet.group("transmission gates")
    taps = []
    for column in range(4):
        x = 140 + 400 * column
        pull_up = group.device(f"Mpass{column}p", x, 0)
        pull_down = group.device(f"Mpass{column}n", x, 200)
        group.wire(pull_up.d, pull_down.d)
        taps.append((x + 20, 100))
        for pins, supply, end in ((pull_up, "vdd", -30), (pull_down, "vss", 230)):
            group.wire(pins.b, (x + 140, pins.b[1]), (x + 140, end))
            group.label((x + 140, end), supply)
        group.wire(pull_up.s, (x + 20, -60))
        group.label((x + 20, -60), f"data_b_{column}")
        group.wire(pull_down.s, (x + 20, 260))
        group.label((x + 20, 260), f"data_b_{column}")
        input_label(group, pull_up.g, f"select_b_{column}", 40)
        input_label(group, pull_down.g, f"select_{column}", 40)
    end = (taps[-1][0] + 160, 100)
    group.wire(*taps, end)
    group.label(end, "mux")


def output(sheet):
    group = sheet.group("output")
    _, _, inverter_in, inverter_out = group.inverter("Moutp", "Moutn", 140, 0)
    input_label(group, inverter_in, "mux", 80)
    output_label(group, inverter_out, "data_hit")


def draw(circuit):
    sheet = schematic.Sheet("column_mux", circuit)
    decoder(sheet)
    transmission_gates(sheet)
    output(sheet)
    groups = sheet.groups
    sheet.arrange([groups[0:1], groups[1:]])
    sheet.frame("column_mux", ["data_b_0", "data_b_1", "data_b_2", "data_b_3", "col_sel_0", "col_sel_1",
                               "vdd", "vss"], ["data_hit"])
    return sheet


if __name__ == "__main__":
    schematic.main("column_mux", draw, symbol=True)
