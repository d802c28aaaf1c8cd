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


# Parallel pfets over series nfets, output to the right at y + 50. The first
# input drives the upper nfet.
def nand2(group, x, y, names, inputs, output, stack):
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
    group.label((x + 440, y + 50), output)
    group.wire(upper.s, lower.d)
    group.label((x + 20, y + 150), stack)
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
        names = [f"Mnand{column}{suffix}" for suffix in ("pa", "pb", "na", "nb")]
        nand2(group, x, 320, names, inputs, f"select_b_{column}", f"stack_{column}")
        _, _, drive_in, drive_out = group.inverter(f"Mdrive{column}p", f"Mdrive{column}n", x, 680)
        input_label(group, drive_in, f"select_b_{column}", 80)
        output_label(group, drive_out, f"select_{column}")


def column_gates(sheet):
    group = sheet.group("sense inverters and column gates")
    for column in range(4):
        x = 140 + 800 * column
        _, _, sense_in, sense_out = group.inverter(f"Msense{column}p", f"Msense{column}n", x, 0)
        input_label(group, sense_in, f"data_b_{column}", 80)
        output_label(group, sense_out, f"hit_{column}")
        names = [f"Mgate{column}{suffix}" for suffix in ("pa", "pb", "na", "nb")]
        nand2(group, x, 320, names, (f"hit_{column}", f"select_{column}"), f"gated_{column}",
              f"gate_stack_{column}")


# Parallel pfets in a row over a stack of nfets, data_hit on top of the stack.
def output(sheet):
    group = sheet.group("output")
    pull_ups = [group.device(f"Mjoin{column}p", 140 + 320 * column, 0) for column in range(4)]
    stack = [group.device(f"Mjoin{column}n", 140, 100 + 100 * column) for column in range(4)]
    for column, pins in enumerate(pull_ups):
        group.tie(pins)
        group.supply(pins.s, "vdd")
        if column:
            group.wire(pins.d, (pins.d[0], 50))
        input_label(group, pins.g, f"gated_{column}", 40 if column else 80)
    group.wire(stack[0].d, pull_ups[0].d)
    group.wire((160, 50), (pull_ups[-1].d[0] + 120, 50))
    group.label((pull_ups[-1].d[0] + 120, 50), "data_hit")
    for column, (upper, lower) in enumerate(zip(stack, stack[1:]), 1):
        group.wire(upper.s, lower.d)
        group.label((160, 50 + 100 * column), f"join_stack_{column}")
    for column, pins in enumerate(stack):
        input_label(group, pins.g, f"gated_{column}", 80)
    group.bulk(stack[:-1], 280, "vss")
    group.tie(stack[-1])
    group.supply(stack[-1].s, "vss")


def draw(circuit):
    sheet = schematic.Sheet("column_mux", circuit)
    decoder(sheet)
    column_gates(sheet)
    output(sheet)
    groups = sheet.groups
    sheet.arrange([groups[0:1], groups[1:]])
    sheet.frame("column_mux", ["data_b_0", "data_b_1", "data_b_2", "data_b_3", "col_sel_0", "col_sel_1",
                               "vdd", "vss"], ["data_hit"])
    return sheet


if __name__ == "__main__":
    schematic.main("column_mux", draw, symbol=True)
