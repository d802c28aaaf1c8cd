#!/usr/bin/env python3
import schematic


# Series pfets over parallel nfets. The inner input bus is at x - 40, the outer
# input loop starts at (x - 60, 0) and the output rail ends at (x + 220, 150).
def nor2(group, x, names, internal):
    top = group.device(names[0], x, 0)
    middle = group.device(names[1], x, 100)
    left = group.device(names[2], x, 200)
    right = group.device(names[3], x + 200, 200)
    group.tie(top)
    group.supply(top.s, "vdd")
    group.bulk([middle], x + 130, "vdd")
    for pins in (left, right):
        group.tie(pins)
        group.supply(pins.s, "vss")
    group.wire(top.d, middle.s)
    group.label((x + 20, 50), internal)
    group.wire(middle.d, left.d)
    group.wire((x + 20, 150), (x + 220, 150), right.d)
    group.wire(middle.g, (x - 40, 100), (x - 40, 200), left.g)
    group.wire((x - 60, 0), top.g)
    group.wire((x - 60, 0), (x - 60, 280), (x + 160, 280), (x + 160, 200), right.g)


def front_end(sheet):
    group = sheet.group("front end and anode comparator")
    inhibit = group.device("Minh", 100, 0)
    rearm = group.device("Mrea", 100, 100)
    hold_down = group.device("Mhd", 300, 100)
    for pins, supply in ((inhibit, "vdd"), (rearm, "vss"), (hold_down, None)):
        group.tie(pins)
        if supply:
            group.supply(pins.s, supply)
    group.wire(inhibit.d, rearm.d)
    group.wire(inhibit.g, (0, 0))
    group.label((0, 0), "arm", "left")
    group.wire(rearm.g, (0, 100))
    group.label((0, 100), "rearm", "left")
    group.wire(hold_down.g, (260, 100), (260, 150), (320, 150))
    group.wire(hold_down.s, (320, 150))
    group.label((320, 150), "vss")

    _, _, comparator_in, comparator_out = group.inverter("Mcp", "Mcn", 520, 0)
    group.wire((0, 50), (120, 50))
    group.wire((120, 50), (320, 50), comparator_in)
    group.wire((320, 50), hold_down.d)
    group.label((0, 50), "spad", "left")
    group.wire(comparator_out, (640, 50))
    group.label((640, 50), "det_b")


def edge_detector(sheet):
    group = sheet.group("edge detector")

    # DET NOR
    nor2(group, 120, ("Mdp1", "Mdp2", "Mdn1", "Mdn2"), "d_1")
    group.label((140, 150), "det", "left")
    group.wire((0, 150), (80, 150))
    group.label((0, 150), "det_b", "left")
    group.wire((0, 0), (60, 0))
    group.label((0, 0), "rearm", "left")

    # DELAYED COPY
    late_p = group.device("Mlp", 560, 250)
    late_n = group.device("Mln", 560, 350)
    group.wire(late_p.d, late_n.d)
    group.wire((340, 150), (860, 150))
    group.wire((520, 150), (520, 350), late_n.g)
    group.wire(late_p.g, (520, 250))
    group.tie(late_p)
    group.supply(late_p.s, "vdd")
    group.tie(late_n)
    group.supply(late_n.s, "vss")

    # SET PULSE NAND3
    x = 900
    pulls = [group.device(name, x + index * 200, 100) for index, name in enumerate(("Ms1", "Ms2", "Ms3"))]
    stack = [group.device(name, x, 200 + index * 100) for index, name in enumerate(("Ms4", "Ms5", "Ms6"))]
    for pins in pulls:
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.wire(pulls[0].d, stack[0].d)
    for pins in pulls[1:]:
        group.wire(pins.d, (pins.d[0], 150))
    group.wire((x + 20, 150), (x + 520, 150))
    group.label((x + 520, 150), "set_b")
    for upper, lower in zip(stack, stack[1:]):
        group.wire(upper.s, lower.d)
    group.label((x + 20, 250), "s_1")
    group.label((x + 20, 350), "s_2")
    group.bulk(stack[:2], x + 130, "vss")
    group.tie(stack[2])
    group.supply(stack[2].s, "vss")
    group.wire(pulls[0].g, (x - 40, 100), (x - 40, 200), stack[0].g)
    group.wire((580, 300), (x - 60, 300), (x - 60, 20), (x + 140, 20), (x + 140, 100), pulls[1].g)
    group.wire((x - 60, 300), stack[1].g)
    group.label((x - 60, 60), "det_late_b", "left")
    group.wire((0, 480), (x - 40, 480), (x - 40, 400), stack[2].g)
    group.wire((x - 40, 480), (x + 340, 480), (x + 340, 100), pulls[2].g)
    group.label((0, 480), "reset_b", "left")


def reset_inverter(sheet):
    group = sheet.group("reset inverter")
    _, _, inverter_in, inverter_out = group.inverter("Mrp", "Mrn", 100, 0)
    group.wire((0, 50), inverter_in)
    group.label((0, 50), "reset", "left")
    group.wire(inverter_out, (200, 50))
    group.label((200, 50), "reset_b")


def latch(sheet, caption, names, inputs, output, inverse, internal, lanes):
    group = sheet.group(caption)
    set_input, clear_inputs = inputs
    first_p = [group.device(name, 100 + index * 240, 0) for index, name in enumerate(names[0])]
    first_n = [group.device(name, 100, 100 + index * 100) for index, name in enumerate(names[1])]
    second_x = 640
    second_p = [group.device(name, second_x + index * 200, 0) for index, name in enumerate(names[2])]
    second_n = [group.device(name, second_x, 100 + index * 100) for index, name in enumerate(names[3])]
    for pull in (first_p, second_p):
        for pins in pull:
            group.tie(pins)
            group.supply(pins.s, "vdd")
    for stack, x in ((first_n, 100), (second_n, second_x)):
        group.wire(stack[0].d, (x + 20, 50))
        for upper, lower in zip(stack, stack[1:]):
            group.wire(upper.s, lower.d)
        group.bulk(stack[:-1], x + 130, "vss")
        group.tie(stack[-1])
        group.supply(stack[-1].s, "vss")
    for index, net in enumerate(internal[0]):
        group.label((120, 150 + index * 100), net)
    for index, net in enumerate(internal[1]):
        group.label((second_x + 20, 150 + index * 100), net)

    # FIRST NAND: SET INPUT AND FEEDBACK
    group.wire(first_p[0].d, (120, 50))
    group.wire(first_p[1].d, (first_p[1].d[0], 50))
    group.wire((120, 50), (second_x - 40, 50))
    group.wire(first_p[0].g, (60, 0), (60, 100), first_n[0].g)
    group.wire((0, 50), (60, 50))
    group.label((0, 50), set_input, "left")
    bottom = 120 + 100 * len(second_n)
    end = second_x + 200 * len(second_p)
    group.wire((end - 160, 50), (end, 50), (end, bottom), (40, bottom), (40, 200), first_n[1].g)
    group.wire((300, bottom), (300, 0), first_p[1].g)
    group.label((end, 100), inverse)
    group.wire((470, 50), (470, -160))
    group.label((470, -160), output)

    # SECOND NAND: FEEDBACK AND CLEAR INPUTS
    group.wire(second_p[0].g, (second_x - 40, 0), (second_x - 40, 100), second_n[0].g)
    for pins in second_p:
        group.wire(pins.d, (pins.d[0], 50))
    group.wire((second_x + 20, 50), (end - 160, 50))
    for index, net in enumerate(clear_inputs):
        lane = lanes[index]
        column = second_x - 80 - 20 * index
        gate = second_p[index + 1].g
        group.wire((column, lane), (gate[0] - 20, lane), (gate[0] - 20, gate[1]), gate)
        group.wire((column, lane), (column, second_n[index + 1].g[1]), second_n[index + 1].g)
        group.label((gate[0] - 20, lane), net)


def arm_nor(sheet):
    group = sheet.group("arm NOR")
    nor2(group, 120, ("Ma1", "Ma2", "Ma3", "Ma4"), "a_1")
    group.wire((340, 150), (440, 150))
    group.label((440, 150), "arm")
    group.wire((0, 150), (80, 150))
    group.label((0, 150), "busy", "left")
    group.wire((0, 0), (60, 0))
    group.label((0, 0), "reset", "left")


def rearm_pulse(sheet):
    group = sheet.group("re-arm pulse")
    _, _, hold_in, hold_out = group.inverter("Mo1", "Mo2", 100, 100)
    _, _, late_in, late_out = group.inverter("Mo3", "Mo4", 300, 100)
    group.wire((0, 150), hold_in)
    group.label((0, 150), "arm", "left")
    group.wire(hold_out, late_in)
    group.label((120, 140), "hold")
    group.label((320, 140), "arm_late")

    x = 640
    nor2(group, x, ("Mo5", "Mo6", "Mo7", "Mo8"), "r_1")
    group.wire((x + 220, 150), (x + 320, 150))
    group.label((x + 320, 150), "rearm")
    group.wire((230, 150), (230, 320), (x - 40, 320), (x - 40, 200))
    group.wire(late_out, (x - 60, 150))


def timing_node(sheet):
    group = sheet.group("timing node")
    names = ("Mt1", "Mt2", "Mt3", "Mt4")
    column = [group.device(name, 100, index * 100) for index, name in enumerate(names)]
    for upper, lower in zip(column, column[1:]):
        group.wire(upper.bottom, lower.top)
    group.tie(column[0])
    group.supply(column[0].s, "vdd")
    group.tie(column[3])
    group.supply(column[3].s, "vss")
    group.bulk([column[1]], 230, "vdd")
    group.bulk([column[2]], 230, "vss")
    group.label((120, 50), "t_1")
    group.label((120, 250), "ramp_s")
    group.wire(column[0].g, (60, 0), (60, 200), column[2].g)
    group.wire(column[1].g, (60, 100))
    group.wire((0, 100), (60, 100))
    group.label((0, 100), "busy", "left")
    group.wire((0, 300), column[3].g)
    group.label((0, 300), "vbias_dead", "left")

    # KICK COMPENSATION
    # Mk forms its channel while busy_b is low and so takes back from
    # vbias_dead the charge that Mt4 and Mc6 release when the ramp starts.
    compensation = group.device("Mk", 100, 450)
    group.wire(compensation.d, (120, 400))
    group.label((120, 400), "busy_b")
    group.wire(compensation.s, (120, 500))
    group.label((120, 500), "busy_b")
    group.wire(compensation.b, (180, 450))
    group.label((180, 450), "vss")
    group.wire((0, 450), compensation.g)
    group.label((0, 450), "vbias_dead", "left")

    cap = group.device("Ccap", 340, 200)
    group.wire((120, 150), (340, 150), cap.c0)
    group.supply(cap.c1, "vss")
    group.wire((340, 150), (500, 150))
    group.label((500, 150), "ramp")


def trip_comparator(sheet):
    group = sheet.group("trip comparator")

    # LOADS AND INPUT PAIR
    diode = group.device("Mc3", 100, 0)
    mirror = group.device("Mc4", 400, 0, flip=True)
    positive = group.device("Mc1", 100, 100)
    negative = group.device("Mc2", 400, 100, flip=True)
    for pins in (diode, mirror):
        group.tie(pins)
        group.supply(pins.s, "vdd")
    group.wire(diode.d, positive.d)
    group.wire(mirror.d, negative.d)
    group.wire((120, 50), (60, 50), (60, -80), (440, -80), (440, 0), mirror.g)
    group.wire(diode.g, (60, 0))
    group.label((120, 40), "cmp_d")
    group.bulk([positive], 230, "vss")
    group.wire(negative.b, (270, 100), (270, 70))
    group.label((270, 70), "vss")
    group.wire(positive.g, (0, 100))
    group.label((0, 100), "ramp", "left")
    group.wire(negative.g, (460, 100), (460, 480))
    group.label((460, 480), "vref_dead")

    # TAIL
    switch = group.device("Mc5", 230, 250)
    source = group.device("Mc6", 230, 350)
    group.wire(positive.s, (120, 150), (380, 150), negative.s)
    group.wire((250, 150), switch.d)
    group.label((250, 190), "tail")
    group.wire(switch.s, source.d)
    group.label((250, 300), "tail_s")
    group.bulk([switch], 360, "vss")
    group.tie(source)
    group.supply(source.s, "vss")
    group.wire((0, 350), source.g)
    group.label((0, 350), "vbias_dead", "left")
    group.wire(switch.g, (20, 250), (20, -120), (560, -120))
    group.label((560, -120), "busy")

    # OUTPUT CLAMP AND INVERTERS
    clamp = group.device("Mc7", 600, 0)
    group.tie(clamp)
    group.supply(clamp.s, "vdd")
    group.wire((560, -120), (560, 0), clamp.g)
    group.wire((380, 50), (620, 50), clamp.d)
    group.label((380, 50), "cmpo", "left")
    _, _, first_in, first_out = group.inverter("Mc8", "Mc9", 840, 0)
    _, _, second_in, second_out = group.inverter("Mc10", "Mc11", 1040, 0)
    group.wire((620, 50), first_in)
    group.wire(first_out, second_in)
    group.label((860, 40), "trip")
    group.wire(second_out, (1160, 50))
    group.label((1160, 50), "trip_b")


def hitor_read(sheet):
    group = sheet.group("Hit-OR and read driver")
    pull_up = group.device("Mr1", 300, 0)
    select_p = group.device("Mr2", 340, 100, flip=True)
    select_n = group.device("Mr3", 340, 200, flip=True)
    pull_down = group.device("Mr4", 300, 300)
    hitor = group.device("Mor1", 640, 0)
    group.tie(pull_up)
    group.supply(pull_up.s, "vdd")
    group.tie(pull_down)
    group.supply(pull_down.s, "vss")
    group.tie(hitor)
    group.supply(hitor.s, "vss")
    group.wire(pull_up.d, select_p.s)
    group.label((320, 50), "r_p")
    group.wire(select_p.d, select_n.d)
    group.wire(select_n.s, pull_down.d)
    group.label((320, 250), "r_n")
    group.wire(select_p.b, (210, 100), (210, 70))
    group.label((210, 70), "vdd")
    group.wire(select_n.b, (210, 200), (210, 240))
    group.label((210, 240), "vss")
    group.wire(pull_up.g, (180, 0), (180, 300), pull_down.g)

    # READ BUFFER
    # The read gates hang on their own copy of the hit, off the event path.
    _, _, buffer_in, buffer_out = group.inverter("Mr5", "Mr6", 60, 100)
    group.wire(buffer_out, (180, 150))
    group.label((80, 140), "hit_read")
    group.wire((-60, 150), buffer_in)
    group.label((-60, 150), "hit_b", "left")
    group.wire((-60, -80), (600, -80), (600, 0), hitor.g)
    group.label((-60, -80), "hit", "left")
    group.wire(select_p.g, (760, 100))
    group.label((760, 100), "row_sel_b")
    group.wire((320, 150), (760, 150))
    group.label((760, 150), "data_b")
    group.wire(select_n.g, (760, 200))
    group.label((760, 200), "row_sel")
    group.wire(hitor.d, (660, -60), (760, -60))
    group.label((760, -60), "hitor")


def draw(circuit):
    sheet = schematic.Sheet("readout_cell", circuit)
    front_end(sheet)
    edge_detector(sheet)
    latch(sheet, "hit latch", (("Mh1", "Mh2"), ("Mh3", "Mh4"), ("Mh5", "Mh6"), ("Mh7", "Mh8")),
          ("set_b", ["reset_b"]), "hit", "hit_b", (["h_1"], ["h_2"]), [-80])
    reset_inverter(sheet)
    latch(sheet, "monoflop latch", (("Mb1", "Mb2"), ("Mb3", "Mb4"), ("Mb5", "Mb6", "Mb7"), ("Mb8", "Mb9", "Mb10")),
          ("set_b", ["reset_b", "trip_b"]), "busy", "busy_b", (["b_1"], ["b_2", "b_3"]), [-80, -120])
    arm_nor(sheet)
    rearm_pulse(sheet)
    timing_node(sheet)
    trip_comparator(sheet)
    hitor_read(sheet)
    groups = sheet.groups
    sheet.arrange([groups[0:3], groups[3:7], groups[7:]])
    sheet.frame("readout_cell", ["spad", "vbias_dead", "vref_dead", "reset", "row_sel", "row_sel_b", "vdd", "vss"],
                ["hitor", "data_b"])
    return sheet


if __name__ == "__main__":
    schematic.main("readout_cell", draw)
