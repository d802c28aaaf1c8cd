#!/usr/bin/env python3
import schematic


def divider(sheet):
    group = sheet.group("divider")
    names = ("Rt", "Rm", "Rb")
    column = [group.device(name, 100, index * 100) for index, name in enumerate(names)]
    for upper, lower in zip(column, column[1:]):
        group.wire(upper.bottom, lower.top)
    group.supply(column[0].top, "vdd")
    group.supply(column[2].bottom, "vss")
    group.bulk(column, 40, "vss")
    group.label((100, 150), "divider_m")
    group.wire((100, 50), (220, 50))
    group.label((220, 50), "vref_tap")


def draw(circuit):
    sheet = schematic.Sheet("vref_divider", circuit)
    divider(sheet)
    sheet.arrange([sheet.groups])
    sheet.frame("vref_divider", ["vdd", "vss"], ["vref_tap"])
    return sheet


if __name__ == "__main__":
    schematic.main("vref_divider", draw, symbol=True)
