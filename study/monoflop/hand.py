import re

from measure import NUMBER, MeasureError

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


def dead_time(capacitance, vdd, vref, current, fixed):
    return capacitance * 1e-15 * (vdd - vref) / current * 1e9 + fixed
