#!/usr/bin/env python3
import schematic


def reset_inverter(sheet):
    group = sheet.group("reset inverter")
    _, _, inverter_in, inverter_out = group.inverter("Mreset_p", "Mreset_n", 100, 0)
    group.wire((0, 50), inverter_in)
    group.label((0, 50), "reset", "left")
    group.wire(inverter_out, (200, 50))
    group.label((200, 50), "reset_b")


def precharge_keeper(sheet):
    group = sheet.group("precharge and keeper")
    upper = group.device("Mprecharge_1", 100, 0)
    lower = group.device("Mprecharge_2", 100, 100)
    group.tie(upper)
    group.supply(upper.s, "vdd")
    group.wire(upper.bottom, lower.top)
    group.label((120, 50), "precharge_middle")
    group.bulk([lower], 230, "vdd")
    group.wire(upper.g, (20, 0), (20, 100), lower.g)
    group.wire((-40, 50), (20, 50))
    group.label((-40, 50), "reset_b", "left")

    keeper = group.device("Mkeeper", 420, 100)
    group.tie(keeper)
    group.supply(keeper.s, "vdd")
    group.wire(keeper.g, (340, 100))
    group.label((340, 100), "sense", "left")
    group.wire(lower.d, (120, 200), (560, 200))
    group.wire(keeper.d, (440, 200))
    group.label((560, 200), "hitor")


def sense_inverter(sheet):
    group = sheet.group("sense inverter")
    _, _, inverter_in, inverter_out = group.inverter("Msense_p", "Msense_n", 100, 0)
    group.wire((0, 50), inverter_in)
    group.label((0, 50), "hitor", "left")
    group.wire(inverter_out, (200, 50))
    group.label((200, 50), "sense")


def draw(circuit):
    sheet = schematic.Sheet("hitor_keeper", circuit)
    reset_inverter(sheet)
    precharge_keeper(sheet)
    sense_inverter(sheet)
    sheet.arrange([sheet.groups])
    sheet.frame("hitor_keeper", ["reset", "vdd", "vss"], ["hitor", "sense"])
    return sheet


if __name__ == "__main__":
    schematic.main("hitor_keeper", draw, symbol=True)
