#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "xschem" / "draw"))
import schematic  # noqa: E402

OUT = ROOT / "build" / "study" / "mux"
LIMITS = ROOT / "signoff" / "readout_column.limits.toml"
SIZING = ROOT / "doc" / "sizing.rst"
CELL = ROOT / "build" / "netlist" / "readout_cell.spice"
DEVICES = ROOT / "xschem" / "draw" / "column_mux.devices"
NETLIST = ROOT / "build" / "netlist" / "column_mux.spice"

READ_DEVICES = ("XMr1", "XMr2", "XMr3", "XMr4")
READ_NETS = {"data_b", "hit", "row_sel", "row_sel_b", "r_p", "r_n", "vdd", "vss"}
MUX_PORTS = ("data_b_0", "data_b_1", "data_b_2", "data_b_3", "col_sel_0", "col_sel_1", "data_hit", "vdd", "vss")
SCALES = (1, 2, 4)
DESIGN_SCALE = 4
DESIGN_CORNER = "ss_cold"
WIRE = 60                 # fF of metal 2 on data_b
LOAD = 50                 # fF on data_hit
EDGE = 0.5                # ns, row line from rail to rail
IDLE = 7                  # unselected cells holding each hit value
SELECT = (2.0, 22.0)      # ns, new row selected, old row selected again
STOP = 42.0
SETTLED = 0.1             # of vdd, from the rail at the end of each half
TOLERANCE = 0.02
BATCH = 25
WORKERS = 2
END_MARK = "mux_study_end"
DIFFUSION = 0.29

PASS = [(wn, round(wn * ratio, 2)) for wn in (0.42, 0.84, 1.26, 1.68) for ratio in (2, 3, 4)]
OUTPUT = [(wn, round(wn * ratio, 2)) for wn in (1.68, 2.52, 3.36, 5.04) for ratio in (0.25, 0.5, 1)]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    pass_n: float
    pass_p: float
    out_n: float
    out_p: float

    def width(self):
        return 4 * (self.pass_n + self.pass_p) + self.out_n + self.out_p

    def label(self):
        return f"pass {self.pass_n:g}/{self.pass_p:g}, output {self.out_n:g}/{self.out_p:g}"


@dataclass
class ReadPath:
    data_b_rise: float
    data_b_fall: float
    hit_fall: float
    hit_rise: float

    def rising(self):
        return self.data_b_rise + self.hit_fall

    def falling(self):
        return self.data_b_fall + self.hit_rise

    def worst(self):
        return max(self.rising(), self.falling())


# CORNERS AND DECODER SHARE

def corners(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"limits file: {error}")
    found = {}
    for corner in data.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise StudyError(f"a corner has no {key}")
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    if not found:
        raise StudyError("no [[corner]] table in the limits file")
    return found


# The decoder's simulated worst path per corner, from the table of the sizing
# report whose header names "simulated (ns)".
def decoder_share(text, names):
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines)
                   if line.startswith("corner") and "simulated (ns)" in line), None)
    if header is None:
        raise StudyError("sizing report has no table of simulated decoder delays")
    shares = {}
    for line in lines[header + 2:]:
        if line.startswith("="):
            break
        words = line.split()
        if len(words) != 6 or not re.fullmatch(NUMBER, words[3]):
            raise StudyError(f"sizing report: cannot read '{line}'")
        shares[words[0]] = float(words[3])
    missing = [name for name in names if name not in shares]
    if missing:
        raise StudyError(f"sizing report has no decoder delay at {', '.join(missing)}")
    return shares


# NETLIST CARDS

def subckt_cards(text, name):
    cards = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            if inside and cards:
                cards[-1] += " " + line[1:].strip()
            continue
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return cards
        if inside and words and not line.startswith("*"):
            cards.append(" ".join(words))
    raise StudyError(f"subcircuit {name} not found or not closed")


def scaled(card, factor):
    match = re.search(rf"(?<=\sW=)({NUMBER})(?=\s)", card)
    if not match:
        raise StudyError(f"no W in '{card}'")
    return card[:match.start()] + f"{float(match.group(1)) * factor:g}" + card[match.end():]


def read_driver(cell_text, factor, count=1):
    cards = {card.split()[0]: card for card in subckt_cards(cell_text, "readout_cell")}
    lines = []
    for name in READ_DEVICES:
        if name not in cards:
            raise StudyError(f"readout_cell has no {name}")
        nets = set(cards[name].split()[1:5])
        if not nets <= READ_NETS:
            raise StudyError(f"{name} reaches {', '.join(sorted(nets - READ_NETS))} outside the read driver")
        card = scaled(cards[name], factor)
        if not re.search(r"\sm=1$", card):
            raise StudyError(f"{name} does not end in m=1")
        lines.append(card[:-1] + str(count))
    return lines


def kit_card(device, sizes=None):
    width, length = float(device.parameters["W"]), float(device.parameters["L"])
    if sizes is not None and device.name.startswith("Mpass"):
        width = sizes.pass_n if device.name.endswith("n") else sizes.pass_p
    if sizes is not None and device.name.startswith("Mout"):
        width = sizes.out_n if device.name.endswith("n") else sizes.out_p
    nets = " ".join(device.nets[pin] for pin in ("D", "G", "S", "B"))
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"X{device.name} {nets} sky130_fd_pr__{device.model} L={length:g} W={width:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} "
            f"nrd={DIFFUSION / width:.4g} nrs={DIFFUSION / width:.4g} sa=0 sb=0 sd=0 mult=1 m=1")


def mux_subckt(name, circuit, sizes):
    ports = [port for port, _ in circuit.ports]
    if tuple(ports) != MUX_PORTS:
        raise StudyError(f"column_mux ports are {' '.join(ports)}, expected {' '.join(MUX_PORTS)}")
    cards = [kit_card(device, sizes) for device in circuit.devices.values()]
    return [f".subckt {name} {' '.join(ports)}", *cards, ".ends"]


def netlist_ports(text):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "column_mux"]:
            if tuple(words[2:]) != MUX_PORTS:
                raise StudyError(f"built column_mux has ports {' '.join(words[2:])}")
            return
    raise StudyError("built netlist has no column_mux")


# DECK
# One deck holds several copies of the read path at one corner: the old
# row's cell with a hit pulls data_b low, the new row's idle cell drives it
# high, and 14 unselected cells hang their read stacks on it. Column 0 is
# selected through the mux's own decoder and the other data lines are held.

def waveform(vdd, high_first):
    points = []
    level = vdd if high_first else 0.0
    points.append((0.0, level))
    for time in SELECT:
        points.append((time, level))
        level = vdd - level
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def deck(corner, point, scale, copies, cell_text, library, source):
    process, vdd, temp = point
    half = vdd / 2
    lines = [f"* column_mux read path, {corner}, read devices x{scale}",
             f".lib {library} {process}", f".temp {temp:g}", ".option num_threads=1",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vold row_sel_old 0 {waveform(vdd, True)}", f"vold_b row_sel_b_old 0 {waveform(vdd, False)}",
             f"vnew row_sel_new 0 {waveform(vdd, False)}", f"vnew_b row_sel_b_new 0 {waveform(vdd, True)}",
             f"vother_1 other_1 0 {vdd:g}", "vother_2 other_2 0 0", f"vother_3 other_3 0 {vdd:g}"]
    lines += [".subckt read_driver data_b hit row_sel row_sel_b vdd vss", *read_driver(cell_text, scale), ".ends"]
    lines += [".subckt read_idle data_b hit row_sel row_sel_b vdd vss", *read_driver(cell_text, scale, IDLE), ".ends"]
    if source == "netlist":
        lines.append(f".include {NETLIST}")
    measures = []
    for index, sizes in enumerate(copies):
        mux = "column_mux"
        if source != "netlist":
            mux = f"column_mux_{index}"
            lines += mux_subckt(mux, source, sizes)
        line = f"data_b_{index}"
        lines += [f"xold_{index} {line} vdd row_sel_old row_sel_b_old vdd vss read_driver",
                  f"xnew_{index} {line} vss row_sel_new row_sel_b_new vdd vss read_driver",
                  f"xheld_{index} {line} vdd vss vdd vdd vss read_idle",
                  f"xclear_{index} {line} vss vss vdd vdd vss read_idle",
                  f"cwire_{index} {line} 0 {WIRE}f",
                  f"xmux_{index} {line} other_1 other_2 other_3 vss vss data_hit_{index} vdd vss {mux}",
                  f"cload_{index} data_hit_{index} 0 {LOAD}f"]
        measures += [f"meas tran data_b_up_{index} when v({line})={half:g} rise=1 from={SELECT[0]:g}n",
                     f"meas tran hit_down_{index} when v(data_hit_{index})={half:g} fall=1 from={SELECT[0]:g}n",
                     f"meas tran data_b_down_{index} when v({line})={half:g} fall=1 from={SELECT[1]:g}n",
                     f"meas tran hit_up_{index} when v(data_hit_{index})={half:g} rise=1 from={SELECT[1]:g}n",
                     f"meas tran start_{index} find v(data_hit_{index}) at={SELECT[0] - 0.1:g}n",
                     f"meas tran low_{index} find v(data_hit_{index}) at={SELECT[1] - 0.1:g}n",
                     f"meas tran high_{index} find v(data_hit_{index}) at={STOP - 0.1:g}n"]
    lines += [".control", f"tran 10p {STOP:g}n", *measures, f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def read(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) > 1:
        raise StudyError(f"{name} printed more than once")
    if not found:
        raise StudyError(f"{name} missing")
    if not re.fullmatch(NUMBER, found[0]):
        raise StudyError(f"{name}: cannot read '{found[0]}'")
    return float(found[0])


def paths(text, count, vdd):
    if END_MARK not in text.split():
        raise StudyError("ngspice output ends before the measures")
    result = []
    for index in range(count):
        value = {name: read(text, f"{name}_{index}")
                 for name in ("data_b_up", "hit_down", "data_b_down", "hit_up", "start", "low", "high")}
        for name, target in (("start", vdd), ("low", 0.0), ("high", vdd)):
            if abs(value[name] - target) > SETTLED * vdd:
                raise StudyError(f"copy {index}: data_hit is {value[name]:.3g} V at the end of {name}, "
                                 f"not within {SETTLED:g} vdd of {target:g} V")
        new = (SELECT[0] + EDGE / 2) * 1e-9
        old = (SELECT[1] + EDGE / 2) * 1e-9
        result.append(ReadPath(data_b_rise=(value["data_b_up"] - new) * 1e9,
                            data_b_fall=(value["data_b_down"] - old) * 1e9,
                            hit_fall=(value["hit_down"] - value["data_b_up"]) * 1e9,
                            hit_rise=(value["hit_up"] - value["data_b_down"]) * 1e9))
    return result


# The fastest worst path, then of those within the tolerance of it the
# smallest width, then the faster.
def choose(results, tolerance=TOLERANCE):
    if not results:
        raise StudyError("no sizes to choose from")
    best = min(path.worst() for path in results.values())
    near = [sizes for sizes, path in results.items() if path.worst() <= best * (1 + tolerance)]
    return min(near, key=lambda sizes: (sizes.width(), results[sizes].worst()))


# RUNS

def library():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"model library {path} not found")
    return path


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "output.txt", "w") as output:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / "output.txt").read_text()
    if result.returncode != 0:
        raise StudyError(f"{folder.name}: ngspice exit {result.returncode}")
    return text


def run_batches(folder, jobs, cell_text, source):
    def one(job):
        name, corner, point, scale, copies = job
        text = ngspice(folder / name, deck(corner, point, scale, copies, cell_text, library(), source))
        try:
            return dict(zip(copies, paths(text, len(copies), point[1])))
        except StudyError as problem:
            raise StudyError(f"{name}: {problem}") from problem

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def sweep(all_corners, cell_text, circuit, scales):
    candidates = [Sizes(pass_n, pass_p, out_n, out_p) for pass_n, pass_p in PASS for out_n, out_p in OUTPUT]
    jobs = []
    for scale in scales:
        for start in range(0, len(candidates), BATCH):
            jobs.append((f"sweep_x{scale}_{start // BATCH}", DESIGN_CORNER, all_corners[DESIGN_CORNER], scale,
                         candidates[start:start + BATCH]))
    results = {scale: {} for scale in scales}
    for job, found in zip(jobs, run_batches(OUT / "sweep", jobs, cell_text, circuit)):
        results[job[3]].update(found)
    return results


def corner_runs(all_corners, cell_text, source, sizes):
    jobs = [(f"{corner}_x{scale}", corner, point, scale, [sizes])
            for corner, point in all_corners.items() for scale in SCALES]
    found = run_batches(OUT / ("netlist" if source == "netlist" else "chosen"), jobs, cell_text, source)
    return {(job[1], job[3]): result[sizes] for job, result in zip(jobs, found)}


# REPORT

def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "xschem", "study"],
                             capture_output=True, text=True).stdout.strip()
    return f"{head}, {'with uncommitted changes' if changed else 'as committed'}"


def report_sweep(results, report):
    for scale, found in results.items():
        chosen = choose(found)
        fastest = min(found, key=lambda sizes: found[sizes].worst())
        report(f"SWEEP at {DESIGN_CORNER}, read devices x{scale}, {len(found)} sizes")
        for title, sizes in (("fastest", fastest), ("chosen", chosen)):
            path = found[sizes]
            report(f"  {title:8s}{sizes.label():34s}worst {path.worst():.3f} ns, width {sizes.width():.2f} um")
        ranked = sorted(found, key=lambda sizes: found[sizes].worst())
        for sizes in ranked[:8]:
            report(f"    {sizes.label():34s}{found[sizes].worst():.3f} ns")
        report("")


def report_corners(measured, shares, report):
    report(f"{'corner':12s}{'scale':>6s}{'decoder':>9s}{'data_b up':>11s}{'hit down':>10s}"
           f"{'data_b down':>13s}{'hit up':>8s}{'path':>8s}{'total':>8s}")
    for (corner, scale), path in measured.items():
        total = shares[corner] + path.worst()
        report(f"{corner:12s}{'x' + str(scale):>6s}{shares[corner]:9.3f}{path.data_b_rise:11.3f}"
               f"{path.hit_fall:10.3f}{path.data_b_fall:13.3f}{path.hit_rise:8.3f}{path.worst():8.3f}{total:8.3f}")


def main():
    parser = argparse.ArgumentParser(description="Read path study of column_mux.")
    parser.add_argument("--netlist", action="store_true",
                        help="run the built column_mux netlist at every corner instead of sweeping sizes")
    arguments = parser.parse_args()
    lines = []
    for folder in ("netlist",) if arguments.netlist else ("sweep", "chosen"):
        shutil.rmtree(OUT / folder, ignore_errors=True)

    def report(text):
        print(text, flush=True)
        lines.append(text)

    subprocess.run(["make", "-C", str(ROOT), str(CELL.relative_to(ROOT))]
                   + ([str(NETLIST.relative_to(ROOT))] if arguments.netlist else []),
                   check=True, stdout=subprocess.DEVNULL)
    try:
        all_corners = corners(LIMITS.read_text())
        shares = decoder_share(SIZING.read_text(), all_corners)
        cell_text = CELL.read_text()
        circuit = schematic.read_devices(str(DEVICES))
        report(f"column_mux read path study at {commit()}")
        report(f"{WIRE} fF on data_b, {LOAD} fF on data_hit, row lines {EDGE:g} ns rail to rail")
        report("")
        if arguments.netlist:
            netlist_ports(NETLIST.read_text())
            measured = corner_runs(all_corners, cell_text, "netlist", None)
        else:
            results = sweep(all_corners, cell_text, circuit, [DESIGN_SCALE])
            report_sweep(results, report)
            chosen = choose(results[DESIGN_SCALE])
            report(f"CHOSEN at read devices x{DESIGN_SCALE}: {chosen.label()}")
            measured = corner_runs(all_corners, cell_text, circuit, chosen)
        report_corners(measured, shares, report)
    except (StudyError, schematic.DrawingError) as problem:
        raise SystemExit(f"mux study: {problem}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ("netlist.txt" if arguments.netlist else "sweep.txt")).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
