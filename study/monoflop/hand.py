import re

from measure import FAILED, NUMBER, MeasureError
from netlist import NetlistError

# lvt devices at tt, from models_fet.spice (toxe, cgdo, cjs, cjsws, cjswgs), fF/um2 and fF/um
NFET = dict(oxide=8.33, overlap=0.239, area=1.21, side=0.0323, gate_edge=0.180)
PFET = dict(oxide=8.16, overlap=0.020, area=0.771, side=0.0916, gate_edge=0.240)


def parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}",
                      text, re.MULTILINE)
    if not match:
        raise MeasureError(f"parameter {name} not found")
    return float(match.group(1)) + float(match.group(2))


def mim(text, width, length):
    area = parameter(text, "sw_cap_mim_ca") * 1e15
    offset = parameter(text, "sw_cap_mim_dw") * 1e6
    return area * (width + offset) * (length + offset)


def junction(device, width):
    # one finger as netlisted, ad = 0.29 W and pd = 2 (W + 0.29), at zero bias
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (device["area"] * area + device["side"] * (perimeter - width)
            + device["gate_edge"] * width)


def timing_node(cell):
    def size(name):
        card = cell.find(name)
        return card.parameter("W"), card.parameter("L")

    pair_width, pair_length = size("XMc1")
    precharge_width, _ = size("XMt2")
    switch_width, switch_length = size("XMt3")
    sink_width, _ = size("XMt4")
    return [
        ("Mc1 gate, saturated",
         2 / 3 * NFET["oxide"] * pair_width * pair_length + 2 * NFET["overlap"] * pair_width),
        ("Mt2 drain", junction(PFET, precharge_width) + PFET["overlap"] * precharge_width),
        ("Mt3 channel and drain", NFET["oxide"] * switch_width * switch_length
         + junction(NFET, switch_width) + NFET["overlap"] * switch_width),
        ("Mt3 source, Mt4 drain", junction(NFET, switch_width) + junction(NFET, sink_width)
         + NFET["overlap"] * sink_width),
    ]


def released_by_busy(cell):
    # The phases below start the ramp at the rise of busy, which holds only while
    # busy gates both the precharge device and the switch.
    for name in ("XMt2", "XMt3"):
        gate = cell.find(name).nodes[1]
        if gate != "busy":
            raise NetlistError(f"{name} is gated by {gate}, not busy")


def phases(values):
    order = ("t_event", "t_busy", "t_cross", "t_trip", "t_rearm")
    for key in order:
        if values.get(key) is None or values[key] is FAILED:
            raise MeasureError(f"{key} missing or failed")
    times = [values[key] * 1e9 for key in order]
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(steps) <= 0:
        raise MeasureError("event, busy, crossing, trip and re-arm are out of order")
    return dict(zip(("start", "ramp", "comparator", "rearm"), steps))


def dead_time(capacitance, vdd, vref, current, fixed):
    return capacitance * 1e-15 * (vdd - vref) / current * 1e9 + fixed
