import math
import re
from dataclasses import dataclass

from measure import FAILED, NUMBER, MeasureError
from netlist import NetlistError, Subckt

# lvt devices at tt, from models_fet.spice (toxe, cgdo, cjs, cjsws, cjswgs), fF/um2 and fF/um
NFET = dict(oxide=8.33, overlap=0.239, area=1.21, side=0.0323, gate_edge=0.180)
PFET = dict(oxide=8.16, overlap=0.020, area=0.771, side=0.0916, gate_edge=0.240)

RAMP_CURRENT = 1e-6
DIVIDER = 2 / 3  # vref_dead over vdd, three matched pfets in bias_mirror
BOUND = 1.4      # largest hand/simulated ratio either way; every factor of 2 falls outside
CHECKED = ("start", "comparator", "rearm", "dead")

# PATHS
# A stage is the node, its edge, the node that gates its driver and the level
# (fraction of vdd) the node must reach. The event path starts with the SPAD and
# the comparator path with the input pair, which are not gates and come first.
EVENT = (("det_b", "fall", "spad", 0.5), ("det", "rise", "det_b", 0.5),
         ("set_b", "fall", "det", 0.5), ("busy", "rise", "set_b", 0.5))
COMPARATOR = (("trip", "rise", "cmpo", 0.5), ("trip_b", "fall", "trip", 0.5))
REARM = (("busy_b", "rise", "trip_b", 0.5), ("busy", "fall", "busy_b", 0.5),
         ("arm", "rise", "busy", 0.5), ("hold", "fall", "arm", 0.5),
         ("rearm", "rise", "hold", 0.5), ("spad", "fall", "rearm", 0.1))
PAIR, TAIL, SINK = "XMc2", "XMc6", "XMt4"

SPICE_NUMBER = NUMBER + r"(?:meg|[tgkmunpf])?"
SCALE = dict(t=1e12, g=1e9, meg=1e6, k=1e3, m=1e-3, u=1e-6, n=1e-9, p=1e-12, f=1e-15)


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


def spice_number(text):
    match = re.fullmatch(f"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


# DEVICES
def kind(card):
    model = card.model.lower()
    for name in ("nfet", "pfet"):
        if name in model:
            return name
    return None


def device(card):
    return kind(card), card.parameter("W"), card.parameter("L")


def constants(card):
    return NFET if kind(card) == "nfet" else PFET


def drive_devices(cell):
    """Every transistor whose drain current the hand delays use, for either edge."""
    cards = [cell.find(name) for name in (PAIR, TAIL, SINK)]
    for node, edge, gate, _ in EVENT + COMPARATOR + REARM:
        for side in ("rise", "fall"):
            try:
                cards += chain(cell, node, side, gate)
            except NetlistError:
                if side == edge:
                    raise
    cards += receivers(cell, "cmpo")
    return cards


# LOADS
def load(cell, node, external=0):
    total = external
    touched = False
    for card in cell.cards:
        if node not in card.nodes:
            continue
        if kind(card) is None:
            raise NetlistError(f"{card.name} on {node} is not a transistor")
        drain, gate, source, _ = card.nodes
        values = constants(card)
        width, length = card.parameter("W"), card.parameter("L")
        if gate == node:
            total += values["oxide"] * width * length + 2 * values["overlap"] * width
            touched = True
        for terminal in (drain, source):
            if terminal == node:
                total += junction(values, width) + values["overlap"] * width
                touched = True
    if not touched:
        raise NetlistError(f"no gate, drain or source on node {node}")
    return total


# DRIVERS
def chain(cell, node, edge, gate):
    """The series devices that pull node to the rail on this edge, one of them gated by gate."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge}")
    wanted, rail = ("pfet", "vdd") if edge == "rise" else ("nfet", "vss")
    devices = [card for card in cell.cards if kind(card) == wanted]
    found = []

    def walk(at, path):
        for card in devices:
            drain, _, source, _ = card.nodes
            if card in path or at not in (drain, source):
                continue
            other = source if at == drain else drain
            if other == rail:
                found.append(path + [card])
            elif other not in ("vdd", "vss"):
                walk(other, path + [card])

    walk(node, [])
    hits = [path for path in found if any(card.nodes[1] == gate for card in path)]
    if len(hits) != 1:
        raise NetlistError(f"{node} {edge}: {len(hits)} {wanted} paths to {rail} gated by {gate}")
    return hits[0]


def receivers(cell, node):
    gated = [card for card in cell.cards if kind(card) and card.nodes[1] == node]
    nfets = [card for card in gated if kind(card) == "nfet"]
    pfets = [card for card in gated if kind(card) == "pfet"]
    if len(nfets) != 1 or len(pfets) != 1:
        raise NetlistError(f"{node} gates {len(nfets)} nfets and {len(pfets)} pfets, not one inverter")
    return nfets + pfets


# DRIVE CURRENTS
class Drive:
    def __init__(self, text):
        self.vdd = None
        self.curves = {}
        for number, line in enumerate(text.splitlines(), 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                if fields[0] == "vdd" and len(fields) == 2:
                    self.vdd = float(fields[1])
                    continue
                name, width, length, sweep, volts, amps = fields
                if name not in ("nfet", "pfet") or sweep not in ("output", "transfer"):
                    raise ValueError
                key = (name, float(width), float(length), sweep)
                self.curves.setdefault(key, []).append((float(volts), float(amps)))
            except ValueError:
                raise MeasureError(f"drive line {number}: cannot read '{line}'") from None
        if self.vdd is None or not self.curves:
            raise MeasureError("drive: no vdd line or no curves")
        for key, points in self.curves.items():
            volts = [point[0] for point in points]
            if (volts[0] != 0 or abs(volts[-1] - self.vdd) > 1e-6
                    or any(later <= earlier for earlier, later in zip(volts, volts[1:]))):
                raise MeasureError(f"drive: {key} does not sweep 0 to {self.vdd} V in rising steps")
            if any(not amps > 0 for _, amps in points[1:]):
                raise MeasureError(f"drive: {key} has a current that is not positive")

    def curve(self, card, sweep):
        key = device(card) + (sweep,)
        if key not in self.curves:
            raise MeasureError(f"drive: no {sweep} curve for {card.name} "
                               f"({key[0]} W = {key[1]:g} L = {key[2]:g}), rerun drive.py")
        return self.curves[key]

    def segment(self, card, sweep, volts):
        points = self.curve(card, sweep)
        if not points[0][0] <= volts <= points[-1][0]:
            raise MeasureError(f"{card.name}: {volts:.3f} V is off the {sweep} curve")
        for left, right in zip(points, points[1:]):
            if volts <= right[0]:
                return left, right

    def current(self, card, sweep, volts):
        (v0, a0), (v1, a1) = self.segment(card, sweep, volts)
        share = (volts - v0) / (v1 - v0)
        if sweep == "transfer" and a0 > 0:
            return a0 * (a1 / a0) ** share
        return a0 + (a1 - a0) * share

    def gate_voltage(self, card, current):
        points = self.curve(card, "transfer")
        for (v0, a0), (v1, a1) in zip(points[1:], points[2:]):
            if a0 <= current <= a1:
                return v0 + (v1 - v0) * math.log(current / a0) / math.log(a1 / a0)
        raise MeasureError(f"{card.name}: {current:.3g} A is off the transfer curve")

    def transconductance(self, card, current):
        (v0, a0), (v1, a1) = self.segment(card, "transfer", self.gate_voltage(card, current))
        return current * math.log(a1 / a0) / (v1 - v0)


# SPAD
@dataclass
class Spad:
    capacitance: float  # fF
    excess: float       # V
    resistance: float   # Ohm


def spad_model(text):
    model = Subckt(text, "spad_model")
    defaults = {}
    for card in model.cards:
        if card.name.lower() == ".param":
            defaults.update((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", card.text()[6:]))

    # the model's defaults in place of its {name} references
    def resolved(text):
        def value(match):
            if match.group(1).lower() not in defaults:
                raise NetlistError(f"spad_model: parameter {match.group(1)} has no default")
            return defaults[match.group(1).lower()]
        return re.sub(r"\{\s*(\w+)\s*\}", value, text)

    junctions = [card for card in model.cards
                 if card.name[0].upper() == "C" and sorted(card.nodes) == ["anode", "vss"]]
    if len(junctions) != 1:
        raise NetlistError(f"spad_model: {len(junctions)} capacitors from anode to vss")
    pattern = rf"max\(\s*({SPICE_NUMBER})\s*-\s*v\(anode\)\s*,\s*0\s*\)\s*/\s*({SPICE_NUMBER})\b"
    found = [match for card in model.cards if card.name[0].upper() == "B"
             for match in re.findall(pattern, resolved(card.text()).lower())]
    if len(found) != 1:
        raise NetlistError(f"spad_model: {len(found)} avalanche currents of the form "
                           "max(vov - v(anode), 0)/R")
    excess, resistance = found[0]
    return Spad(spice_number(resolved(junctions[0].model)) * 1e15, spice_number(excess), spice_number(resistance))


# STAGES
@dataclass
class Step:
    node: str
    edge: str
    drivers: tuple
    load: float   # fF
    swing: float  # V
    delay: float  # ns
    detail: str = ""


def switch(cell, drive, node, edge, gate, level, external=0, count=60):
    # The gate steps to the rail, so the driver sees a full gate drive while its
    # Vds falls from vdd by the swing; series devices add as resistors.
    cards = chain(cell, node, edge, gate)
    capacitance = load(cell, node, external)
    swing = (1 - level if edge == "fall" else level) * drive.vdd
    step = swing / count
    seconds = 0
    for index in range(count):
        volts = drive.vdd - (index + 0.5) * step
        current = 1 / sum(1 / drive.current(card, "output", volts) for card in cards)
        seconds += capacitance * 1e-15 * step / current
    return Step(node, edge, tuple(card.name for card in cards), capacitance, swing, seconds * 1e9)


def avalanche(cell, spad, vdd):
    # The SPAD charges the anode through its series resistance towards the excess bias.
    capacitance = load(cell, "spad", spad.capacitance)
    level = vdd / 2
    if not spad.excess > level:
        raise MeasureError(f"excess bias {spad.excess} V never reaches {level} V")
    seconds = spad.resistance * capacitance * 1e-15 * math.log(spad.excess / (spad.excess - level))
    return Step("spad", "rise", ("SPAD",), capacitance, level, seconds * 1e9)


def threshold(cell, drive, node):
    nfet, pfet = receivers(cell, node)
    low, high = 0.0, drive.vdd
    for _ in range(40):
        middle = (low + high) / 2
        if drive.current(nfet, "transfer", middle) < drive.current(pfet, "transfer", drive.vdd - middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def steering(cell, drive, slope):
    # Past the crossing the ramp unbalances the pair by slope x t, so the current
    # out of cmpo grows as gm slope t until the whole tail is steered. cmpo starts
    # at vdd and must reach the threshold of the inverter it gates.
    pair, tail, sink = (cell.find(name) for name in (PAIR, TAIL, SINK))
    if pair.nodes[0] != "cmpo" or tail.nodes[1] != "vbias_dead" or sink.nodes[1] != "vbias_dead":
        raise NetlistError(f"{PAIR} must drive cmpo and {TAIL}, {SINK} must hang on vbias_dead")
    bias = drive.gate_voltage(sink, RAMP_CURRENT)
    current = drive.current(tail, "transfer", bias)
    gain = drive.transconductance(pair, current / 2)
    capacitance = load(cell, "cmpo")
    swing = drive.vdd - threshold(cell, drive, "cmpo")
    seconds = steered(capacitance * 1e-15 * swing, current, gain, slope)
    detail = (f"tail {current * 1e6:.2f} uA at vbias_dead {bias:.3f} V, gm {gain * 1e6:.1f} uS, "
              f"ramp {slope * 1e-6:.1f} mV/ns, inverter threshold {drive.vdd - swing:.3f} V")
    return Step("cmpo", "fall", (PAIR, TAIL), capacitance, swing, seconds * 1e9, detail)


def steered(charge, current, gain, slope):
    full = current / (gain * slope)
    if charge <= current * full / 2:
        return math.sqrt(2 * charge / (gain * slope))
    return full / 2 + charge / current


def fixed_delays(cell, spad, drive, ramp_capacitance, swapped=()):
    """Hand stages of the three fixed delays; swapped names stages whose edge is flipped."""
    def stages(table):
        steps = []
        for node, edge, gate, level in table:
            if (node, gate) in swapped:
                edge = "rise" if edge == "fall" else "fall"
                level = 1 - level
            steps.append(switch(cell, drive, node, edge, gate, level,
                                spad.capacitance if node == "spad" else 0))
        return steps

    slope = RAMP_CURRENT / (ramp_capacitance * 1e-15)
    return dict(start=[avalanche(cell, spad, drive.vdd)] + stages(EVENT),
                comparator=[steering(cell, drive, slope)] + stages(COMPARATOR),
                rearm=stages(REARM))


def estimate(cell, spad, drive, capacitor, swapped=()):
    ramp_capacitance = capacitor + sum(value for _, value in timing_node(cell))
    steps = fixed_delays(cell, spad, drive, ramp_capacitance, swapped)
    figures = {name: sum(step.delay for step in path) for name, path in steps.items()}
    figures["ramp"] = dead_time(ramp_capacitance, drive.vdd, DIVIDER * drive.vdd, RAMP_CURRENT, 0)
    figures["dead"] = figures["ramp"] + figures["start"] + figures["comparator"] + figures["rearm"]
    return figures, steps


# COMPARISON
def simulated(values):
    figures = phases(values)
    figures["dead"] = (values["t_rearm"] - values["t_event"]) * 1e9
    return figures


def misses(hand, simulation, bound=BOUND):
    found = []
    for name in CHECKED:
        value, reference = hand.get(name), simulation.get(name)
        if not all(isinstance(item, (int, float)) and math.isfinite(item) and item > 0
                   for item in (value, reference)):
            raise MeasureError(f"{name}: cannot compare {value} with {reference}")
        if not 1 / bound <= value / reference <= bound:
            found.append(name)
    return found
