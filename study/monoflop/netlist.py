import re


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
