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
READ_DRIVER = HERE / "read_driver.devices"
DEVICES = ROOT / "xschem" / "draw" / "column_mux.devices"
NETLIST = ROOT / "build" / "netlist" / "column_mux.spice"

READ_PORTS = ("data_b", "hit_read", "row_sel", "row_sel_b", "vdd", "vss")
MUX_PORTS = ("data_b_0", "data_b_1", "data_b_2", "data_b_3", "col_sel_0", "col_sel_1", "data_hit", "vdd", "vss")
DESIGN_SCALE = 1
SCALES = (1.5, 2)         # read devices at the design corner only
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

SENSE = [(wn, wp) for wn in (2.52, 3.36, 5.04) for wp in (0.42, 0.84)]
GATE = [(wn, wp) for wn in (0.42, 0.84) for wp in (1.68, 2.52)]
JOIN = [(wn, wp) for wn in (5.04, 6.72) for wp in (0.84, 1.68)]
STAGES = {"Msense": ("sense_n", "sense_p"), "Mgate": ("gate_n", "gate_p"), "Mjoin": ("join_n", "join_p")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    sense_n: float
    sense_p: float
    gate_n: float
    gate_p: float
    join_n: float
    join_p: float

    # Four sense inverters, four NAND2 and the NAND4
    def width(self):
        return 4 * (self.sense_n + self.sense_p) + 8 * (self.gate_n + self.gate_p) + 4 * (self.join_n + self.join_p)

    def label(self):
        return (f"sense {self.sense_n:g}/{self.sense_p:g}, gate {self.gate_n:g}/{self.gate_p:g}, "
                f"join {self.join_n:g}/{self.join_p:g}")

    def width_of(self, name):
        for prefix, (nfet, pfet) in STAGES.items():
            if name.startswith(prefix):
                return getattr(self, nfet if name[len(prefix) + 1:].startswith("n") else pfet)
        return None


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

def kit_card(device, width=None, count=1, nets=None):
    length = float(device.parameters["L"])
    width = float(device.parameters["W"]) if width is None else width
    nets = nets or {}
    pins = " ".join(nets.get(device.nets[pin], device.nets[pin]) for pin in ("D", "G", "S", "B"))
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"X{device.name} {pins} sky130_fd_pr__{device.model} L={length:g} W={width:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} "
            f"nrd={DIFFUSION / width:.4g} nrs={DIFFUSION / width:.4g} sa=0 sb=0 sd=0 mult=1 m={count}")


# The read devices scaled in width by factor, count in parallel, with
# hit_read renamed hit for the deck.
def read_driver(circuit, factor, count=1):
    ports = tuple(port for port, _ in circuit.ports)
    if ports != READ_PORTS:
        raise StudyError(f"read driver ports are {' '.join(ports)}, expected {' '.join(READ_PORTS)}")
    if not circuit.devices:
        raise StudyError("read driver has no devices")
    return [kit_card(device, float(device.parameters["W"]) * factor, count, {"hit_read": "hit"})
            for device in circuit.devices.values()]


def mux_subckt(name, circuit, sizes):
    ports = [port for port, _ in circuit.ports]
    if tuple(ports) != MUX_PORTS:
        raise StudyError(f"column_mux ports are {' '.join(ports)}, expected {' '.join(MUX_PORTS)}")
    cards = [kit_card(device, None if sizes is None else sizes.width_of(device.name))
             for device in circuit.devices.values()]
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


def deck(corner, point, scale, copies, driver, library, source):
    process, vdd, temp = point
    half = vdd / 2
    lines = [f"* column_mux read path, {corner}, read devices x{scale}",
             f".lib {library} {process}", f".temp {temp:g}", ".option num_threads=1",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vold row_sel_old 0 {waveform(vdd, True)}", f"vold_b row_sel_b_old 0 {waveform(vdd, False)}",
             f"vnew row_sel_new 0 {waveform(vdd, False)}", f"vnew_b row_sel_b_new 0 {waveform(vdd, True)}",
             f"vother_1 other_1 0 {vdd:g}", "vother_2 other_2 0 0", f"vother_3 other_3 0 {vdd:g}"]
    lines += [".subckt read_driver data_b hit row_sel row_sel_b vdd vss", *read_driver(driver, scale), ".ends"]
    lines += [".subckt read_idle data_b hit row_sel row_sel_b vdd vss", *read_driver(driver, scale, IDLE), ".ends"]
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


def run_batches(folder, jobs, driver, source):
    def one(job):
        name, corner, point, scale, copies = job
        text = ngspice(folder / name, deck(corner, point, scale, copies, driver, library(), source))
        try:
            return dict(zip(copies, paths(text, len(copies), point[1])))
        except StudyError as problem:
            raise StudyError(f"{name}: {problem}") from problem

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def sweep(all_corners, driver, circuit, scales):
    candidates = [Sizes(*sense, *gate, *join) for sense in SENSE for gate in GATE for join in JOIN]
    jobs = []
    for scale in scales:
        for start in range(0, len(candidates), BATCH):
            jobs.append((f"sweep_x{scale:g}_{start // BATCH}", DESIGN_CORNER, all_corners[DESIGN_CORNER], scale,
                         candidates[start:start + BATCH]))
    results = {scale: {} for scale in scales}
    for job, found in zip(jobs, run_batches(OUT / "sweep", jobs, driver, circuit)):
        results[job[3]].update(found)
    return results


def corner_runs(all_corners, driver, source, sizes):
    jobs = [(f"{corner}_x{DESIGN_SCALE:g}", corner, point, DESIGN_SCALE, [sizes])
            for corner, point in all_corners.items()]
    jobs += [(f"{DESIGN_CORNER}_x{scale:g}", DESIGN_CORNER, all_corners[DESIGN_CORNER], scale, [sizes])
             for scale in SCALES]
    found = run_batches(OUT / ("netlist" if source == "netlist" else "chosen"), jobs, driver, source)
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
            report(f"  {title:8s}{sizes.label():50s}worst {path.worst():.3f} ns, width {sizes.width():.2f} um")
        ranked = sorted(found, key=lambda sizes: found[sizes].worst())
        for sizes in ranked[:8]:
            report(f"    {sizes.label():50s}{found[sizes].worst():.3f} ns")
        report("")


def report_corners(measured, shares, report):
    report(f"{'corner':12s}{'scale':>6s}{'decoder':>9s}{'data_b up':>11s}{'hit down':>10s}"
           f"{'data_b down':>13s}{'hit up':>8s}{'path':>8s}{'total':>8s}")
    for (corner, scale), path in measured.items():
        total = shares[corner] + path.worst()
        report(f"{corner:12s}{f'x{scale:g}':>6s}{shares[corner]:9.3f}{path.data_b_rise:11.3f}"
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

    if arguments.netlist:
        subprocess.run(["make", "-C", str(ROOT), str(NETLIST.relative_to(ROOT))], check=True, stdout=subprocess.DEVNULL)
    try:
        all_corners = corners(LIMITS.read_text())
        shares = decoder_share(SIZING.read_text(), all_corners)
        driver = schematic.read_devices(str(READ_DRIVER))
        circuit = schematic.read_devices(str(DEVICES))
        report(f"column_mux read path study at {commit()}")
        report(f"{WIRE} fF on data_b, {LOAD} fF on data_hit, row lines {EDGE:g} ns rail to rail")
        report("")
        if arguments.netlist:
            netlist_ports(NETLIST.read_text())
            measured = corner_runs(all_corners, driver, "netlist", None)
        else:
            results = sweep(all_corners, driver, circuit, [DESIGN_SCALE])
            report_sweep(results, report)
            chosen = choose(results[DESIGN_SCALE])
            report(f"CHOSEN at read devices x{DESIGN_SCALE}: {chosen.label()}")
            measured = corner_runs(all_corners, driver, circuit, chosen)
        report_corners(measured, shares, report)
    except (StudyError, schematic.DrawingError) as problem:
        raise SystemExit(f"mux study: {problem}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ("netlist.txt" if arguments.netlist else "sweep.txt")).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
