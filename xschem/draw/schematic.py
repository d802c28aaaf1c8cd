import argparse
import os
import re
import shutil
import subprocess
import sys

GRID = 10
HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""
SYMBOL_HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
"""
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

MOS_PROPERTIES = """name={name}
W={W}
L={L}
nf={nf}
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""
CAP_PROPERTIES = "name={name} model={model} W={W} L={L} MF={MF} spiceprefix=X"
RESISTOR = "high_precision_p-_poly_resistor"
RESISTOR_PROPERTIES = """name={name}
W={W}
L={L}
model={model}
spiceprefix=X
mult={mult}"""
PARAMETERS = {"nmos": ("W", "L", "nf", "mult"), "pmos": ("W", "L", "nf", "mult"),
              "capacitor": ("W", "L", "MF"), RESISTOR: ("W", "L", "mult")}
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
PORT_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*(\[[0-9]+:[0-9]+\])?$")
SIZE_REFERENCE = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*(?:\.[A-Za-z_][A-Za-z0-9_]*)*)\}$")
SIZES = os.path.join(ROOT, "sizing", "sizes.tcl")
SYMBOLS = {}
TABLES = {}

# Text extents per unit of xschem's text size, as measured on its SVG output
CHARACTER_WIDTH = 27
CHARACTER_HEIGHT = 45


class DrawingError(Exception):
    pass


# SYMBOLS

class Symbol:
    def __init__(self, ref, kind, pins, outline):
        self.ref = ref
        self.kind = kind
        self.pins = pins
        self.outline = outline


def symbol_paths():
    paths = [os.path.join(ROOT, "xschem")]
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        paths.append(os.path.join(pdk_root, os.environ.get("PDK", "sky130A"), "libs.tech", "xschem"))
    xschem = shutil.which("xschem")
    if xschem:
        paths.append(os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(xschem))), "share", "xschem", "xschem_library"))
    return paths


def parse_symbol(ref, text):
    kind = re.search(r"^K \{type=([\w-]+)", text, re.M)
    if not kind:
        raise DrawingError(f"symbol {ref} has no type")
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        name = re.search(r"\bname=(\S+)", match.group(5))
        try:
            corners = [float(value) for value in match.group(1, 2, 3, 4)]
        except ValueError:
            raise DrawingError(f"symbol {ref}: pin box {match.group(0)!r} is not numeric")
        if not name:
            raise DrawingError(f"symbol {ref}: pin box without a name")
        pins[name.group(1)] = (round((corners[0] + corners[2]) / 2), round((corners[1] + corners[3]) / 2))
    if not pins:
        raise DrawingError(f"symbol {ref} has no pins")
    xs = [point[0] for point in pins.values()]
    ys = [point[1] for point in pins.values()]
    for match in re.finditer(r"^[LB] 4 (\S+) (\S+) (\S+) (\S+)", text, re.M):
        corners = [float(value) for value in match.groups()]
        xs += corners[0::2]
        ys += corners[1::2]
    return Symbol(ref, kind.group(1), pins, (min(xs), min(ys), max(xs), max(ys)))


def load_symbol(ref):
    if ref in SYMBOLS:
        return SYMBOLS[ref]
    for base in symbol_paths():
        path = os.path.join(base, ref)
        if os.path.isfile(path):
            with open(path) as handle:
                SYMBOLS[ref] = parse_symbol(ref, handle.read())
            return SYMBOLS[ref]
    raise DrawingError(f"symbol {ref} not found in {', '.join(symbol_paths())}")


# DEVICE LIST

class Device:
    def __init__(self, name, model, symbol, nets, parameters):
        self.name = name
        self.model = model
        self.symbol = symbol
        self.nets = nets
        self.parameters = parameters

    def properties(self):
        template = {"capacitor": CAP_PROPERTIES, RESISTOR: RESISTOR_PROPERTIES}.get(self.symbol.kind, MOS_PROPERTIES)
        return template.format(name=self.name, model=self.model, **self.parameters)


class Circuit:
    def __init__(self, devices, ports, sized=False):
        self.devices = devices
        self.ports = ports
        self.sized = sized


def number(text):
    try:
        float(text)
    except ValueError:
        return False
    return re.fullmatch(r"[0-9.eE+-]+", text) is not None


# SIZE TABLE

# The table is Tcl, written by the sizing scripts, so tclsh reads it.
def look_up(reference, path):
    """Value of a reference TABLE.KEY... in the size table at path, which must be a number."""
    if (reference, path) not in TABLES:
        try:
            run = subprocess.run(["tclsh", os.path.join(ROOT, "xschem", "draw", "size.tcl"), path, reference],
                                 capture_output=True, text=True)
        except OSError as error:
            raise DrawingError(f"{path}: tclsh did not run: {error}")
        if run.returncode:
            reason = (run.stderr.strip().splitlines() or ["tclsh failed"])[0]
            raise DrawingError(f"{path}: {reason}")
        TABLES[(reference, path)] = run.stdout.strip()
    value = TABLES[(reference, path)]
    if not number(value):
        raise DrawingError(f"{path}: {reference} is {value!r}, not a number")
    return value


# DEVICE LIST

def read_devices(path, sizes=SIZES):
    if not os.path.isfile(path):
        raise DrawingError(f"{path}: device list not found")
    with open(path) as handle:
        lines = handle.read().splitlines()
    devices = {}
    ports = []
    sized = False
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "port":
            if len(words) != 3 or words[2] not in PORT_SYMBOLS or not PORT_NAME.match(words[1]):
                raise DrawingError(f"{where}: a port line is 'port NAME in|out|inout', where NAME can be a bus NAME[HIGH:LOW]")
            if words[1] in [port for port, _ in ports]:
                raise DrawingError(f"{where}: port {words[1]} given twice")
            ports.append((words[1], words[2]))
            continue
        if len(words) < 3 or not NAME.match(words[0]) or not NAME.match(words[1]):
            raise DrawingError(f"{where}: a device line is 'NAME MODEL PIN=NET ... PARAMETER=VALUE ...'")
        name, model = words[:2]
        if name in devices:
            raise DrawingError(f"{where}: device {name} given twice")
        symbol = load_symbol(f"sky130_fd_pr/{model}.sym")
        if symbol.kind not in PARAMETERS:
            raise DrawingError(f"{where}: {model} is a {symbol.kind}, not a transistor, capacitor or poly resistor")
        nets = {}
        parameters = {}
        for field in words[2:]:
            key, equals, value = field.partition("=")
            if not equals or not value:
                raise DrawingError(f"{where}: {field!r} is not KEY=VALUE")
            if key in nets or key in parameters:
                raise DrawingError(f"{where}: {key} given twice")
            if key in symbol.pins:
                if not NAME.match(value):
                    raise DrawingError(f"{where}: {value!r} is not a net name")
                nets[key] = value
            elif key in PARAMETERS[symbol.kind]:
                reference = SIZE_REFERENCE.match(value)
                if reference:
                    try:
                        value = look_up(reference.group(1), sizes)
                    except DrawingError as error:
                        raise DrawingError(f"{where}: {key}={reference.group(0)}: {error}")
                    sized = True
                elif not number(value):
                    raise DrawingError(f"{where}: {key}={value} is not a number")
                parameters[key] = value
            else:
                raise DrawingError(f"{where}: {model} has no pin or parameter {key}")
        missing = [key for key in list(symbol.pins) + list(PARAMETERS[symbol.kind])
                   if key not in nets and key not in parameters]
        if missing:
            raise DrawingError(f"{where}: {name} lacks {', '.join(missing)}")
        devices[name] = Device(name, model, symbol, nets, parameters)
    if not devices:
        raise DrawingError(f"{path}: no devices")
    if not ports:
        raise DrawingError(f"{path}: no ports")
    return Circuit(devices, ports, sized)


# GEOMETRY

def place(point, x, y, flip):
    return ((-point[0] if flip else point[0]) + x, point[1] + y)


def place_box(box, x, y, flip):
    x0, y0, x1, y1 = box
    if flip:
        x0, x1 = -x1, -x0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


def on_segment(point, segment):
    (x, y), (x0, y0, x1, y1) = point, segment
    return min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1)


def overlaps(box, other):
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


def segment_box(segment):
    x0, y0, x1, y1 = segment
    return (min(x0, x1) - 0.5, min(y0, y1) - 0.5, max(x0, x1) + 0.5, max(y0, y1) + 0.5)


def text_box(x, y, size, text, align="left", above=False):
    width = len(text) * CHARACTER_WIDTH * size
    height = CHARACTER_HEIGHT * size
    x0 = {"left": x, "right": x - width, "center": x - width / 2}[align]
    y0 = y - height if above else y
    return (x0, y0, x0 + width, y0 + height)


class Pins:
    def __init__(self, points):
        self.points = points
        ordered = sorted((point for name, point in points.items() if name in ("D", "S", "c0", "c1", "P", "M")),
                         key=lambda point: point[1])
        if ordered:
            self.top, self.bottom = ordered[0], ordered[-1]

    def __getattr__(self, name):
        points = self.__dict__["points"]
        for key in (name, name.upper()):
            if key in points:
                return points[key]
        raise AttributeError(name)


# DRAWING

class Item:
    def __init__(self, ref, x, y, flip, properties, kind, net=None, device=None, texts=()):
        self.ref = ref
        self.x = x
        self.y = y
        self.flip = flip
        self.properties = properties
        self.kind = kind
        self.net = net
        self.device = device
        self.texts = list(texts)


class Group:
    def __init__(self, sheet, caption):
        self.sheet = sheet
        self.caption = caption
        self.items = []
        self.wires = []
        self.x = 0
        self.y = 0

    def device(self, name, x, y, flip=False):
        if name not in self.sheet.circuit.devices:
            raise DrawingError(f"{name} is not in the device list")
        if name in self.sheet.placed:
            raise DrawingError(f"{name} is placed twice")
        device = self.sheet.circuit.devices[name]
        self.sheet.placed[name] = self
        texts = [text_box(5, -30, 0.2, name, "right")]
        if device.symbol.kind == "capacitor":
            texts = [text_box(15, -28.75, 0.2, name), text_box(15, -11.25, 0.2, device.model),
                     text_box(15, 6.25, 0.2, f"{device.parameters['W']} / {device.parameters['L']}"),
                     text_box(17.5, 18.75, 0.2, f"MF={device.parameters['MF']}"),
                     text_box(-7.5, 8.75, 0.2, "C=0.000e-14", "right")]
        elif device.symbol.kind == RESISTOR:
            parameters = device.parameters
            texts = [text_box(15, -27.5, 0.2, name), text_box(15, -13.75, 0.2, device.model),
                     text_box(15, 0, 0.2, "R=0.000e+00"),
                     text_box(15, 13.75, 0.2, f"{parameters['mult']} * {parameters['W']} / {parameters['L']}")]
        else:
            size = f"{device.parameters['mult']} x {device.parameters['W']} / {device.parameters['L']}"
            texts += [text_box(30, -8.75, 0.2, device.model, above=True),
                      text_box(31.25, 1.25, 0.2, f"nf={device.parameters['nf']}"),
                      text_box(31.25, 13.75, 0.2, size)]
        self.items.append(Item(f"sky130_fd_pr/{device.model}.sym", x, y, flip, device.properties(),
                               "device", device=device, texts=texts))
        return Pins({pin: place(point, x, y, flip) for pin, point in device.symbol.pins.items()})

    def instance(self, ref, name, x, y, properties, nets):
        symbol = load_symbol(ref)
        if set(nets) != set(symbol.pins):
            raise DrawingError(f"{name}: pins {sorted(symbol.pins)} need nets, got {sorted(nets)}")
        if name in self.sheet.placed:
            raise DrawingError(f"{name} is placed twice")
        self.sheet.placed[name] = self
        device = Device(name, None, symbol, nets, {})
        box = symbol.outline
        texts = [text_box(0, box[1] - 20, 0.3, os.path.basename(ref)[:-4], "center"),
                 text_box(0, box[3] + 5, 0.25, name, "center")]
        self.items.append(Item(ref, x, y, False, properties, "device", device=device, texts=texts))
        return Pins({pin: place(point, x, y, False) for pin, point in symbol.pins.items()})

    def wire(self, *points):
        if len(points) < 2:
            raise DrawingError("a wire needs two points")
        for start, end in zip(points, points[1:]):
            if start == end or (start[0] != end[0] and start[1] != end[1]):
                raise DrawingError(f"wire {start} to {end} is not horizontal or vertical")
            self.wires.append((*start, *end))

    def label(self, point, net, side="right"):
        text = text_box(7.5, -8.125, 0.33, net) if side == "right" else text_box(-7.5, -8.125, 0.33, net, "right")
        self.items.append(Item("devices/lab_pin.sym", point[0], point[1], False,
                               f"name=l sig_type=std_logic lab={net}", "label", net=net, texts=[text]))

    def supply(self, pin, net, length=20, side="right"):
        end = (pin[0], pin[1] - length if net == self.sheet.high else pin[1] + length)
        self.wire(pin, end)
        self.label(end, net, side)

    def tie(self, pins):
        self.wire(pins.b, pins.s)

    def text(self, x, y, text, size=0.3):
        self.items.append(Item(None, x, y, False, (text, size), "text", texts=[text_box(0, 0, size, text)]))

    def inverter(self, p, n, x, y):
        top = self.device(p, x, y)
        bottom = self.device(n, x, y + 100)
        self.wire(top.d, bottom.d)
        self.wire(top.g, (x - 40, y), (x - 40, y + 100), bottom.g)
        for pins, supply in ((top, self.sheet.high), (bottom, self.sheet.low)):
            self.tie(pins)
            self.supply(pins.s, supply)
        return top, bottom, (x - 40, y + 50), (x + 20, y + 50)

    def bulk(self, pins, x, net):
        ys = sorted(point.b[1] for point in pins)
        for point in pins:
            self.wire(point.b, (x, point.b[1]))
        end = ys[0] - 30 if net == self.sheet.high else ys[-1] + 30
        self.wire((x, min(ys[0], end)), (x, max(ys[-1], end)))
        self.label((x, end), net)

    def boxes(self):
        result = []
        for item in self.items:
            for text in item.texts:
                result.append(place_box(text, item.x, item.y, item.flip))
            if item.device:
                result.append(place_box(item.device.symbol.outline, item.x, item.y, item.flip))
        for wire in self.wires:
            result.append(segment_box(wire))
        return result

    def extent(self):
        boxes = self.boxes()
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


class Sheet:
    def __init__(self, cell, circuit, high="vdd", low="vss"):
        self.cell = cell
        self.circuit = circuit
        self.high = high
        self.low = low
        self.groups = []
        self.placed = {}
        self.ports = []
        self.left = []
        self.texts = []

    def group(self, caption):
        group = Group(self, caption)
        self.groups.append(group)
        return group

    def arrange(self, rows, gap=200, row_gap=160, top=0, left=0):
        cursor_y = top
        for row in rows:
            cursor_x = left
            height = 0
            for group in row:
                x0, y0, x1, y1 = group.extent()
                group.x = snap(cursor_x - x0)
                group.y = snap(cursor_y - y0 + 60)
                cursor_x = group.x + x1 + gap
                height = max(height, y1 - y0 + 60)
            cursor_y += height + row_gap

    def frame(self, title, left, right, pitch=40):
        boxes = [place_box(box, group.x, group.y, False) for group in self.groups for box in group.boxes()]
        x0 = min(box[0] for box in boxes)
        y0 = min(box[1] for box in boxes)
        x1 = max(box[2] for box in boxes)
        names = [port for port, _ in self.circuit.ports]
        directions = dict(self.circuit.ports)
        if sorted(left + right) != sorted(names):
            raise DrawingError(f"ports placed {sorted(left + right)}, expected {sorted(names)}")
        self.left = left
        edge_left = snap(x0 - 140)
        edge_right = snap(x1 + 140)
        for side, edge in ((left, edge_left), (right, edge_right)):
            for index, port in enumerate(side):
                flip = side is left and directions[port] != "in"
                self.ports.append((port, directions[port], edge, snap(y0) + index * pitch, flip))
        self.ports.sort(key=lambda port: names.index(port[0]))
        self.texts.append((title, edge_left - 40, snap(y0) - 200, 0.6))
        script = f"xschem/draw/{self.cell}.py"
        source = f"xschem/draw/{self.cell}.devices" if self.circuit.devices else None
        note = f"drawn by {script}" + (f" from {source}" if source else "")
        if self.circuit.sized:
            note += " with sizes from sizing/sizes.tcl"
        self.texts.append((note, edge_left - 40, snap(y0) - 140, 0.3))

    def lines(self):
        texts = [(text, x, y, size) for text, x, y, size in self.texts]
        wires = []
        instances = []
        labels = []
        for group in self.groups:
            x0, y0, _, _ = group.extent()
            texts.append((group.caption, snap(group.x + x0), snap(group.y + y0) - 60, 0.4))
            for wire in group.wires:
                wires.append((wire[0] + group.x, wire[1] + group.y, wire[2] + group.x, wire[3] + group.y))
            for item in group.items:
                placed = (item.x + group.x, item.y + group.y)
                if item.kind == "text":
                    texts.append((item.properties[0], *placed, item.properties[1]))
                elif item.kind == "device":
                    instances.append((item, placed))
                else:
                    labels.append((item, placed))
        order = {name: index for index, name in enumerate(self.circuit.devices)}
        instances.sort(key=lambda entry: order.get(entry[0].device.name, len(order)))
        out = []
        for text, x, y, size in texts:
            out.append(f"T {{{text}}} {fmt(x)} {fmt(y)} 0 0 {size} {size} {{}}")
        for wire in wires:
            out.append("N {} {} {} {} {{}}".format(*map(fmt, wire)))
        for index, (port, direction, x, y, flip) in enumerate(self.ports, 1):
            out.append(f"C {{{PORT_SYMBOLS[direction]}}} {fmt(x)} {fmt(y)} 0 {int(flip)} {{name=p{index} lab={port}}}")
        for item, (x, y) in instances:
            out.append(f"C {{{item.ref}}} {fmt(x)} {fmt(y)} 0 {int(item.flip)} {{{item.properties}}}")
        for index, (item, (x, y)) in enumerate(labels, 1):
            flip = 1 if item.texts[0][0] > 0 else 0
            properties = item.properties.replace("name=l ", f"name=l{index} ")
            out.append(f"C {{{item.ref}}} {fmt(x)} {fmt(y)} 0 {flip} {{{properties}}}")
        return out, wires, instances, labels

    def check(self):
        missing = [name for name in self.circuit.devices if name not in self.placed]
        if missing:
            raise DrawingError(f"not placed: {', '.join(missing)}")
        _, wires, instances, labels = self.lines()
        for wire in wires:
            if any(value % GRID for value in wire):
                raise DrawingError(f"wire {wire} is off the {GRID} grid")
        errors = connectivity(wires, instances, labels, [(port, x, y) for port, _, x, y, _ in self.ports])
        errors += readability(wires, instances, labels)
        if errors:
            raise DrawingError("\n".join(re.sub(r"\((-?[0-9.]+), (-?[0-9.]+)", self.local, error) for error in errors))

    def local(self, match):
        x, y = float(match.group(1)), float(match.group(2))
        for group in self.groups:
            x0, y0, x1, y1 = place_box(group.extent(), group.x, group.y, False)
            if x0 <= x <= x1 and y0 <= y <= y1:
                return f"({group.caption}: {fmt(x - group.x)}, {fmt(y - group.y)}"
        return match.group(0)

    def write(self, path):
        self.check()
        out, _, _, _ = self.lines()
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(out) + "\n")


def snap(value):
    return int(round(value / GRID) * GRID)


def fmt(value):
    return str(int(value)) if float(value).is_integer() else str(value)


# CHECKS

def connectivity(wires, instances, labels, ports):
    nodes = []
    for item, (x, y) in instances:
        for pin, point in item.device.symbol.pins.items():
            nodes.append((place(point, x, y, item.flip), "pin", f"{item.device.name}.{pin}", item.device.nets[pin]))
    for item, (x, y) in labels:
        nodes.append(((x, y), "label", item.net, item.net))
    for port, x, y in ports:
        nodes.append(((x, y), "port", port, port))
    parent = list(range(len(wires) + len(nodes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(first, second):
        parent[find(first)] = find(second)

    for index, wire in enumerate(wires):
        for other, target in enumerate(wires):
            if other != index and (on_segment(wire[:2], target) or on_segment(wire[2:], target)):
                join(index, other)
    seen = {}
    for offset, (point, _, _, _) in enumerate(nodes):
        index = len(wires) + offset
        if point in seen:
            join(index, seen[point])
        seen[point] = index
        for other, wire in enumerate(wires):
            if on_segment(point, wire):
                join(index, other)
    components = {}
    for index in range(len(wires) + len(nodes)):
        components.setdefault(find(index), []).append(index)
    errors = []
    for members in components.values():
        entries = [nodes[index - len(wires)] for index in members if index >= len(wires)]
        names = sorted({entry[3] for entry in entries if entry[1] != "pin"})
        terminals = [entry for entry in entries if entry[1] == "pin"]
        where = entries[0][0] if entries else wires[members[0]][:2]
        if len(names) > 1:
            errors.append(f"{' and '.join(names)} are shorted near {where}")
        elif not terminals and not any(entry[1] == "port" for entry in entries):
            errors.append(f"{'label ' + names[0] if names else 'wire'} at {where} reaches no device")
        elif terminals and not names:
            errors.append(f"{', '.join(entry[2] for entry in terminals)} at {where} have no label")
        for entry in terminals:
            if names and entry[3] != names[0]:
                errors.append(f"{entry[2]} is drawn on {names[0]}, the device list has {entry[3]}")
    return errors


def readability(wires, instances, labels):
    errors = []
    bodies = []
    texts = []
    for item, (x, y) in instances:
        outline = place_box(item.device.symbol.outline, x, y, item.flip)
        inner = (outline[0] + 5, outline[1] + 5, outline[2] - 5, outline[3] - 5)
        bodies.append((item.device.name, outline, inner))
        texts += [(item.device.name, place_box(text, x, y, item.flip)) for text in item.texts]
    for item, (x, y) in labels:
        texts += [(f"label {item.net}", place_box(text, x, y, False)) for text in item.texts]
    for index, (name, outline, _) in enumerate(bodies):
        for other, other_outline, _ in bodies[index + 1:]:
            if overlaps(outline, other_outline):
                errors.append(f"{name} overlaps {other}")
    for wire in wires:
        box = segment_box(wire)
        for name, _, inner in bodies:
            if overlaps(box, inner):
                errors.append(f"wire {wire} crosses {name}")
        for name, text in texts:
            if overlaps(box, text):
                errors.append(f"wire {wire} crosses the text of {name}")
    for index, (name, text) in enumerate(texts):
        for other, other_text in texts[index + 1:]:
            if other != name and overlaps(text, other_text):
                errors.append(f"text of {name} overlaps text of {other}")
        for other, outline, _ in bodies:
            if other != name and overlaps(text, outline):
                errors.append(f"text of {name} overlaps {other}")
    return errors


# COMMAND LINE

def main(cell, draw, devices=True, symbol=False):
    parser = argparse.ArgumentParser(description=f"Draws xschem/{cell}.sch.")
    if devices:
        parser.add_argument("--devices", default=os.path.join(ROOT, "xschem", "draw", f"{cell}.devices"))
        parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--output", default=os.path.join(ROOT, "xschem", f"{cell}.sch"))
    if symbol:
        parser.add_argument("--symbol", default=os.path.join(ROOT, "xschem", f"{cell}.sym"))
    arguments = parser.parse_args()
    try:
        circuit = read_devices(arguments.devices, arguments.sizes) if devices else None
        sheet = draw(circuit)
        sheet.write(arguments.output)
        if symbol:
            with open(arguments.symbol, "w") as handle:
                handle.write(symbol_text(cell, sheet.circuit.ports, sheet.left))
    except DrawingError as error:
        print(f"{cell}: {error}", file=sys.stderr)
        sys.exit(1)


# SYMBOL

def symbol_text(cell, ports, left):
    right = [port for port, _ in ports if port not in left]
    height = 20 * max(len(left), len(right)) + 20
    top = -(height // 20 // 2) * 20
    lines = [f"B 4 -100 {top} 100 {top + height} {{}}"]
    for port, direction in ports:
        side = -1 if port in left else 1
        y = top + 20 + 20 * (left.index(port) if port in left else right.index(port))
        lines.append(f"L 7 {side * 120} {y} {side * 100} {y} {{}}")
        lines.append(f"B 5 {side * 120 - 2.5} {y - 2.5} {side * 120 + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} {side * 95} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 20} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {top + height + 5} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{drawn by xschem/draw/{cell}.py}} 0 {top + height + 30} 0 0 0.2 0.2 {{hide=true}}")
    return SYMBOL_HEADER + "\n".join(lines) + "\n"
