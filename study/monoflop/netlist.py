import re
from dataclasses import dataclass


class NetlistError(Exception):
    pass


class Card:
    def __init__(self, lines):
        self.lines = list(lines)

    @property
    def name(self):
        return self.lines[0].split()[0]

    def head(self):
        tokens = self.lines[0].split()
        end = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        return tokens[:end], " ".join(tokens[end:])

    @property
    def nodes(self):
        head, _ = self.head()
        return head[1:-1]

    @property
    def model(self):
        head, _ = self.head()
        return head[-1]

    def parameter(self, key):
        found = re.findall(rf"(?<=\s){key}=(\S+)", " ".join(self.lines), re.IGNORECASE)
        if len(found) != 1:
            raise NetlistError(f"{self.name}: parameter {key} found {len(found)} times")
        try:
            return float(found[0])
        except ValueError:
            raise NetlistError(f"{self.name}: parameter {key} is '{found[0]}'") from None

    def text(self):
        return "\n".join(self.lines)


class Subckt:
    def __init__(self, text, name):
        lines = text.splitlines()
        starts = [i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]]
        if len(starts) != 1:
            raise NetlistError(f"subckt {name}: found {len(starts)} definitions")
        start = starts[0]
        ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().split()[:1] == [".ends"]]
        if not ends:
            raise NetlistError(f"subckt {name}: no .ends")
        self.name = name
        self.header = [lines[start]]
        self.cards = []
        for line in lines[start + 1:ends[0]]:
            if line.startswith("+"):
                (self.cards[-1].lines if self.cards else self.header).append(line)
            elif line.strip() and not line.startswith("*"):
                self.cards.append(Card([line]))

    def find(self, name):
        hits = [card for card in self.cards if card.name.lower() == name.lower()]
        if len(hits) != 1:
            raise NetlistError(f"subckt {self.name}: found {len(hits)} instances named {name}")
        return hits[0]

    def remove(self, *names):
        for name in names:
            self.cards.remove(self.find(name))

    def connect(self, name, nodes):
        card = self.find(name)
        head, rest = card.head()
        if len(nodes) != len(head) - 2:
            raise NetlistError(f"{name}: {len(head) - 2} terminals, {len(nodes)} nodes given")
        card.lines[0] = " ".join([head[0], *nodes, head[-1]] + ([rest] if rest else []))

    def set(self, name, **values):
        card = self.find(name)
        for key, value in values.items():
            pattern = re.compile(rf"(?<=\s){key}=\S+", re.IGNORECASE)
            hits = sum(len(pattern.findall(line)) for line in card.lines)
            if hits != 1:
                raise NetlistError(f"{name}: parameter {key} found {hits} times")
            card.lines = [pattern.sub(f"{key}={value}", line) for line in card.lines]

    def copy(self, source, name, nodes, **values):
        card = Card(self.find(source).lines)
        card.lines[0] = re.sub(r"^\S+", name, card.lines[0])
        self.cards.append(card)
        self.connect(name, nodes)
        self.set(name, **values)

    def text(self):
        return "\n".join(self.header + [card.text() for card in self.cards] + [".ends"]) + "\n"


# VARIANTS
def differential(cell, bias):
    return cell, bias


FIRST_LOAD = dict(width=1.5, length=2)


def first_load(cell, bias, size=FIRST_LOAD):
    cell.set("XMc3", W=size["width"], L=size["length"])
    cell.set("XMc4", W=size["width"], L=size["length"])
    cell.set("XCcap", W="{wcap}", L="{wcap}")
    return cell, bias


INVERTER = dict(wp=0.84, lp=1, wn=0.42, ln=1)


def inverter_trip(cell, bias, size=INVERTER):
    # The inverter output has the trip polarity (high once ramp is low), so it
    # drives trip directly and Mc8/Mc9 go with the comparator.
    cell.remove(*[f"XMc{i}" for i in range(1, 10)])
    cell.copy("XMc10", "XMi1", ["trip", "ramp", "vdd", "vdd"], W=size["wp"], L=size["lp"])
    cell.copy("XMc11", "XMi2", ["trip", "ramp", "vss", "vss"], W=size["wn"], L=size["ln"])
    cell.set("XCcap", W="{wcap}", L="{wcap}")
    return cell, bias


def half_reference(cell, bias):
    bias.remove("XMvm")
    bias.connect("XMvb", ["vss", "vss", "vref_dead", "vref_dead"])
    cell.set("XCcap", W="{wcap}", L="{wcap}")
    return cell, bias


VARIANTS = {
    "differential": differential,
    "first_load": first_load,
    "inverter": inverter_trip,
    "half_reference": half_reference,
}


def build(variant, cell_text, bias_text):
    cell = Subckt(cell_text, "readout_cell")
    bias = Subckt(bias_text, "bias_mirror")
    cell, bias = VARIANTS[variant](cell, bias)
    return cell.text(), bias.text()


# EXTRACTED
PORTS = {
    "readout_cell": "spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss".split(),
    "bias_mirror": "ibias_dead vbias_dead vref_dead vdd vss".split(),
}
PROBED = ("ramp", "busy", "trip_b")
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


@dataclass
class Extraction:
    sink: str
    sink_width: float
    sink_length: float
    mim_width: float
    mim_length: float
    devices: int
    resistors: int
    capacitors: int


def net(node):
    return node.split("__")[0]


def ports(subckt):
    lines = [subckt.header[0]] + [line[1:] for line in subckt.header[1:]]
    return " ".join(lines).split()[2:]


def parasitics(subckt):
    resistors = sum(card.name[0].upper() == "R" for card in subckt.cards)
    capacitors = sum(card.name[0].upper() == "C" for card in subckt.cards)
    if not resistors or not capacitors:
        raise NetlistError(f"subckt {subckt.name}: {resistors} resistors and {capacitors} capacitors,"
                           " not an RC extraction")
    return resistors, capacitors


def extracted(cell_text, bias_text):
    cell = Subckt(cell_text, "readout_cell")
    bias = Subckt(bias_text, "bias_mirror")
    for subckt in (cell, bias):
        if ports(subckt) != PORTS[subckt.name]:
            raise NetlistError(f"subckt {subckt.name}: ports {' '.join(ports(subckt))}, "
                               f"expected {' '.join(PORTS[subckt.name])}")
        parasitics(subckt)
    resistors, capacitors = parasitics(cell)

    nodes = {node for card in cell.cards for node in card.nodes}
    for name in PROBED:
        if name not in nodes:
            raise NetlistError(f"readout_cell: no node {name} for the bench to probe")

    mims = [card for card in cell.cards if card.model.lower() == MIM]
    if len(mims) != 1:
        raise NetlistError(f"readout_cell: {len(mims)} timing MiMs")
    mim = mims[0]
    if sorted(map(net, mim.nodes)) != ["ramp", "vss"]:
        raise NetlistError(f"{mim.name}: MiM on {' '.join(mim.nodes)}, not ramp and vss")

    # Magic may swap drain and source, so the sink is found by its nets.
    sinks = []
    for card in cell.cards:
        if card.model.lower() != NFET or len(card.nodes) != 4:
            continue
        drain, gate, source, _ = map(net, card.nodes)
        if gate == "vbias_dead" and sorted((drain, source)) == ["ramp_s", "vss"]:
            sinks.append(card)
    if len(sinks) != 1:
        raise NetlistError(f"readout_cell: {len(sinks)} ramp sinks from ramp_s to vss")
    sink = sinks[0]

    devices = sum(card.name[0].upper() == "X" for card in cell.cards)
    return Extraction(sink.name.lower(), sink.parameter("w"), sink.parameter("l"),
                      mim.parameter("w"), mim.parameter("l"), devices, resistors, capacitors)
