#!/usr/bin/env python3
import schematic

GATE_PITCH = 380
BIT_PITCH = 300


# Parallel pfets over series nfets, the output inverter to the right. The
# first input enters at (x - 100, y + 50), the second at (x - 100, y + 240).
def nand_and_inverter(group, x, y, nand, inverter, inputs, inverse, output, stack):
    first_p = group.device(nand[0], x, y)
    second_p = group.device(nand[1], x + 200, y)
    upper_n = group.device(nand[2], x, y + 100)
    lower_n = group.device(nand[3], x, y + 200)
    for pins in (first_p, second_p):
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.tie(lower_n)
    group.supply(lower_n.s, "vss")
    group.bulk([upper_n], x + 130, "vss")

    # OUTPUT AND STACK
    group.wire(first_p.d, upper_n.d)
    group.wire(second_p.d, (x + 220, y + 50))
    group.wire((x + 20, y + 50), (x + 220, y + 50))
    group.wire(upper_n.s, lower_n.d)
    group.label((x + 20, y + 150), stack)

    # INPUTS
    group.wire(first_p.g, (x - 40, y), (x - 40, y + 100), upper_n.g)
    group.wire((x - 40, y + 50), (x - 100, y + 50))
    group.label((x - 100, y + 50), inputs[0], "left")
    group.wire(lower_n.g, (x - 60, y + 200), (x - 60, y + 280), (x + 170, y + 280), (x + 170, y), second_p.g)
    group.wire((x - 60, y + 240), (x - 100, y + 240))
    group.label((x - 100, y + 240), inputs[1], "left")

    # INVERTER
    _, _, inverter_in, inverter_out = group.inverter(inverter[0], inverter[1], x + 520, y)
    group.wire((x + 220, y + 50), inverter_in)
    group.wire((x + 300, y + 50), (x + 300, y + 80))
    group.label((x + 300, y + 80), inverse)
    group.wire(inverter_out, (x + 660, y + 50))
    group.label((x + 660, y + 50), output)


def address_buffers(sheet):
    group = sheet.group("address buffers")
    for bit in range(4):
        y = bit * BIT_PITCH
        _, _, complement_in, complement_out = group.inverter(f"Mc{bit}p", f"Mc{bit}n", 100, y)
        _, _, true_in, true_out = group.inverter(f"Mt{bit}p", f"Mt{bit}n", 400, y)
        group.wire(complement_in, (0, y + 50))
        group.label((0, y + 50), f"row_addr_{bit}", "left")
        group.wire(complement_out, true_in)
        group.wire((230, y + 50), (230, y + 80))
        group.label((230, y + 80), f"address_b_{bit}")
        group.wire(true_out, (540, y + 50))
        group.label((540, y + 50), f"address_{bit}")


# Line k of a predecoder is high when its two address bits, upper and lower,
# read k in binary.
def predecoder(sheet, name, upper, lower):
    group = sheet.group(f"predecoder {name} (row_addr_{upper}, row_addr_{lower})")
    for line in range(4):
        inputs = (f"address_{lower}" if line & 1 else f"address_b_{lower}",
                  f"address_{upper}" if line & 2 else f"address_b_{upper}")
        output = f"predecode_{name}{line}"
        nand_and_inverter(group, 100, line * GATE_PITCH,
                          [f"Mp{name}{line}{device}" for device in ("p1", "p2", "n1", "n2")],
                          (f"Mi{name}{line}p", f"Mi{name}{line}n"), inputs, f"{output}_b", output,
                          f"stack_{name}{line}")


# Row r takes line r mod 4 of predecoder a and line r div 4 of predecoder b.
def row_drivers(sheet, first):
    group = sheet.group(f"row drivers {first} to {first + 3}")
    for row in range(first, first + 4):
        nand_and_inverter(group, 100, (row - first) * GATE_PITCH,
                          [f"Mr{row}{device}" for device in ("p1", "p2", "n1", "n2")],
                          (f"Md{row}p", f"Md{row}n"), (f"predecode_a{row % 4}", f"predecode_b{row // 4}"),
                          f"row_sel_b_{row}", f"row_sel_{row}", f"stack_row{row}")


def draw(circuit):
    sheet = schematic.Sheet("row_decoder", circuit)
    address_buffers(sheet)
    predecoder(sheet, "a", 1, 0)
    predecoder(sheet, "b", 3, 2)
    for first in (0, 4, 8, 12):
        row_drivers(sheet, first)
    groups = sheet.groups
    sheet.arrange([groups[0:3], groups[3:]])
    inputs = [f"row_addr_{bit}" for bit in range(4)] + ["vdd", "vss"]
    outputs = [port for port, _ in circuit.ports if port not in inputs]
    sheet.frame("row_decoder", inputs, outputs)
    return sheet


if __name__ == "__main__":
    schematic.main("row_decoder", draw, symbol=True)
