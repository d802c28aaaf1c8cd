#!/usr/bin/env python3
import schematic


def current_copy(sheet):
    group = sheet.group("current copy")
    copy = group.device("Mpc", 100, 0)
    diode = group.device("Mnc", 100, 100)
    group.tie(copy)
    group.supply(copy.s, "vdd")
    group.tie(diode)
    group.supply(diode.s, "vss")
    group.wire(copy.d, diode.d)
    group.wire(copy.g, (0, 0))
    group.label((0, 0), "ibias_dead", "left")
    group.wire(diode.g, (60, 100), (60, 50), (120, 50))
    group.wire((120, 50), (240, 50))
    group.label((240, 50), "vbias_dead")


def buffer(sheet):
    group = sheet.group("vref_dead buffer")

    # LOADS AND INPUT PAIR
    diode = group.device("Ml1", 100, 0)
    mirror = group.device("Ml2", 400, 0, flip=True)
    positive = group.device("Mi1", 100, 100)
    negative = group.device("Mi2", 400, 100, flip=True)
    for pins in (diode, mirror):
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.wire(diode.d, positive.d)
    group.wire(mirror.d, negative.d)
    group.wire((120, 50), (60, 50), (60, -80), (440, -80), (440, 0), mirror.g)
    group.wire(diode.g, (60, 0))
    group.label((120, 40), "buffer_d")
    group.bulk([positive], 230, "vss")
    group.wire(negative.b, (270, 100), (270, 70))
    group.label((270, 70), "vss")
    group.wire(positive.g, (0, 100))
    group.label((0, 100), "vref_tap", "left")
    group.wire(negative.g, (460, 100), (460, 50), (380, 50))
    group.wire((460, 50), (560, 50))
    group.label((560, 50), "vref_dead")

    # TAIL
    tail = group.device("Mbt", 230, 250)
    group.wire(positive.s, (120, 150), (380, 150), negative.s)
    group.wire((250, 150), tail.d)
    group.label((250, 190), "buffer_tail")
    group.tie(tail)
    group.supply(tail.s, "vss")
    group.wire((0, 250), tail.g)
    group.label((0, 250), "vbias_dead", "left")


def decoupling(sheet):
    group = sheet.group("decoupling")
    for index, (name, net) in enumerate((("Mbd", "vbias_dead"), ("Mrd", "vref_dead"))):
        y = index * 160
        pins = group.device(name, 100, y)
        group.tie(pins)
        group.supply(pins.s, "vss")
        group.supply(pins.d, "vss", length=-20)
        group.wire(pins.g, (0, y))
        group.label((0, y), net, "left")


def draw(circuit):
    sheet = schematic.Sheet("bias_column", circuit)
    current_copy(sheet)
    buffer(sheet)
    decoupling(sheet)
    sheet.arrange([sheet.groups])
    sheet.frame("bias_column", ["ibias_dead", "vref_tap", "vdd", "vss"], ["vbias_dead", "vref_dead"])
    return sheet


if __name__ == "__main__":
    schematic.main("bias_column", draw, symbol=True)
