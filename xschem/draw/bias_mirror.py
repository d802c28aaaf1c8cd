#!/usr/bin/env python3
import schematic


def mirror(sheet):
    group = sheet.group("mirror")
    diode = group.device("Mpd", 100, 0)
    output = group.device("Mpm", 300, 0)
    sink = group.device("Mnr", 300, 100)
    for pins in (diode, output):
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.tie(sink)
    group.supply(sink.s, "vss")
    group.wire(diode.d, (120, 80))
    group.wire((120, 50), (60, 50), (60, -80), (260, -80), (260, 0), output.g)
    group.wire(diode.g, (60, 0))
    group.label((120, 80), "ibias_dead", "left")
    group.wire(output.d, sink.d)
    group.wire(sink.g, (250, 100), (250, 50), (320, 50))
    group.wire((320, 50), (440, 50))
    group.label((440, 50), "vbias_dead")


def divider(sheet):
    group = sheet.group("divider")
    names = ("Mvt", "Mvm", "Mvb")
    column = [group.device(name, 100, index * 100) for index, name in enumerate(names)]
    for upper, lower in zip(column, column[1:]):
        group.wire(upper.bottom, lower.top)
    for pins in column:
        group.tie(pins)
    group.supply(column[0].s, "vdd")
    for index, pins in enumerate(column):
        group.wire(pins.g, (60, pins.g[1]), (60, pins.g[1] + 50), (120, pins.g[1] + 50))
    group.wire(column[2].d, (120, 250))
    group.label((120, 250), "vss")
    group.label((120, 150), "div_m")
    group.wire((120, 50), (240, 50))
    group.label((240, 50), "vref_dead")


def decoupling(sheet):
    group = sheet.group("decoupling")
    for index, (name, net) in enumerate((("Mdb", "vbias_dead"), ("Mdr", "vref_dead"))):
        y = index * 160
        pins = group.device(name, 100, y)
        group.tie(pins)
        group.supply(pins.s, "vss")
        group.supply(pins.d, "vss", length=-20)
        group.wire(pins.g, (0, y))
        group.label((0, y), net, "left")


def draw(circuit):
    sheet = schematic.Sheet("bias_mirror", circuit)
    mirror(sheet)
    divider(sheet)
    decoupling(sheet)
    sheet.arrange([sheet.groups])
    sheet.frame("bias_mirror", ["ibias_dead", "vdd", "vss"], ["vbias_dead", "vref_dead"])
    return sheet


if __name__ == "__main__":
    schematic.main("bias_mirror", draw)
