#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import hand
import measure
import netlist
from measure import FAILED, MeasureError, Outcome

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUT = ROOT / "build" / "study" / "monoflop"
EXTRACTED = ROOT / "build" / "study" / "monoflop_extracted"
REFERENCE_RUN = ROOT / "build" / "study" / "monoflop_reference"
DRIVE = ROOT / "tests" / "fixtures" / "monoflop_drive_tt.txt"
SPAD = ROOT / "build" / "netlist" / "spad_model.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.0, 1.4)
TEMPERATURES = (-40, 125)
CAPS = ("low", "high")
GRID = [(process, vdd, temp, cap) for process in PROCESSES for vdd in SUPPLIES
        for temp in TEMPERATURES for cap in CAPS]
REFERENCE = ("tt", 1.2, 27, "nom")

VARIANTS = ("differential", "first_load", "inverter", "half_reference")
DIFFERENTIAL = ("differential", "first_load", "half_reference")
FIRST_GUESS = {"inverter": (5.2, 5.6), "half_reference": (5.2, 5.6)}
WIDTH_GRID = 0.005

EVENT = 50
STOP = 600
WORKERS = 4

CROSSING = """meas tran t_cross when v(xcell.ramp)=v(vref_dead) fall=1 from=${event}n
let upper = ${vdd} - (${vdd} - vref)/4
let lower = ${vdd} - 3*(${vdd} - vref)/4
meas tran t_upper when v(xcell.ramp)=$$&upper fall=1 from=t_busy
meas tran t_lower when v(xcell.ramp)=$$&lower fall=1 from=t_busy
meas tran i_ramp avg @m.xcell.${sink}.msky130_fd_pr__nfet_01v8_lvt[id] from=t_upper to=t_lower
meas tran vbias_ramp avg v(vbias_dead) from=t_upper to=t_lower"""


class RunFailure(Exception):
    pass


@dataclass
class Source:
    kind: str
    folder: Path
    sink: str = "xmt4"


SCHEMATIC = Source("schematic", OUT)


def models():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/continuous"


def name(variant, point, width, held=None):
    process, vdd, temp, cap = point
    suffix = "" if held is None else "_held"
    return f"{variant}_{process}_{vdd:.1f}V_{temp}C_{cap}_w{width:.3f}{suffix}".replace("-", "m")


def deck(variant, point, width, held=None, source=SCHEMATIC):
    process, vdd, temp, cap = point
    values = dict(
        variant=variant, process=process, vdd=vdd, temp=temp, cap=cap, wcap=width,
        kind=source.kind, sink=source.sink,
        models=models(), netlist=source.folder / "netlist" / f"{variant}.spice", spad=SPAD,
        event=EVENT, event_rise=EVENT + 0.1, event_fall=EVENT + 1, event_end=EVENT + 1.1,
        stop=STOP, settle=STOP - 2, half=vdd / 2, low=0.1 * vdd, crossing="",
        mirror="vbias_dead", held="")
    if held is not None:
        values.update(mirror="vbias_mirror", held=f"vheld vbias_dead 0 {held:.6f}")
    if variant in DIFFERENTIAL:
        values["crossing"] = Template(CROSSING).substitute(values)
    return Template((HERE / "bench.sp").read_text()).substitute(values)


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with open(folder / "output.txt", "w") as output, open(folder / "error.txt", "w") as error:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=error)
    if result.returncode != 0:
        raise RunFailure(f"{folder.name}: ngspice exit {result.returncode}")
    return (folder / "output.txt").read_text()


def simulate(variant, point, width, held=None, source=SCHEMATIC):
    folder = source.folder / "runs" / name(variant, point, width, held)
    output = ngspice(folder, deck(variant, point, width, held, source))
    extra = measure.TIMES + (measure.CROSSING if variant in DIFFERENTIAL else ())
    try:
        values = measure.parse(output, STOP * 1e-9, extra)
        return values, measure.classify(values, point[1])
    except MeasureError as problem:
        raise RunFailure(f"{folder.name}: {problem}") from problem


def threshold(point):
    process, vdd, temp, _ = point
    folder = OUT / "threshold" / f"{process}_{vdd:.1f}V_{temp}C".replace("-", "m")
    values = dict(process=process, vdd=vdd, temp=temp, models=models(), **netlist.INVERTER)
    output = ngspice(folder, Template((HERE / "threshold.sp").read_text()).substitute(values))
    try:
        return measure.threshold(output, vdd)
    except MeasureError as problem:
        raise RunFailure(f"{folder.name}: {problem}") from problem


def netlists(folder=OUT):
    targets = ["build/netlist/readout_cell.spice", "build/netlist/bias_mirror.spice"]
    subprocess.run(["make", "-C", str(ROOT), *targets, str(SPAD.relative_to(ROOT))], check=True,
                   stdout=subprocess.DEVNULL)
    cell, bias = [(ROOT / target).read_text() for target in targets]
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    for variant in VARIANTS:
        cell_text, bias_text = netlist.build(variant, cell, bias)
        (folder / "netlist" / f"{variant}.spice").write_text(cell_text + bias_text)
    return netlist.Subckt(cell, "readout_cell"), netlist.Subckt(bias, "bias_mirror")


def commit(*folders):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", *folders],
                             capture_output=True, text=True).stdout.strip()
    return head, "with uncommitted changes" if changed else "as committed"


def schematic(cell, bias, report):
    head, state = commit("xschem")
    report(f"SCHEMATIC at {head}, xschem/ {state}")
    for subckt, names in ((cell, ("XCcap", "XMt4", "XMc1", "XMc2", "XMc3", "XMc4", "XMc6")),
                          (bias, ("XMpd", "XMpm", "XMnr"))):
        for name in names:
            card = subckt.find(name)
            report(f"  {subckt.name:14s}{name:8s}W = {card.parameter('W'):g} um, L = {card.parameter('L'):g} um")
    report("")


def centre(variant, target, guess):
    def evaluate(width):
        _, outcome = simulate(variant, REFERENCE, width)
        if not outcome.ok:
            raise RunFailure(f"{variant} at W = {width}: {outcome}")
        return outcome.dead
    return measure.centre(evaluate, target, *guess, grid=WIDTH_GRID)


# REPORT
def label(point):
    if point is None:
        return "-"
    process, vdd, temp, cap = point
    return f"{process} {vdd:.1f} V {temp} C {cap}"


def hand_check(cell, values, report):
    hand.released_by_busy(cell)
    vdd = REFERENCE[1]
    drive = hand.Drive(DRIVE.read_text())
    if drive.vdd != vdd:
        raise SystemExit(f"{relative(DRIVE)} is for {drive.vdd} V, not {vdd} V")
    spad = hand.spad_model(SPAD.read_text())
    parameters = (models() / "parameters_cap_nom.spice").read_text()
    width, length = cell.find("XCcap").parameter("W"), cell.find("XCcap").parameter("L")
    capacitor = hand.mim(parameters, width, length)
    devices = hand.timing_node(cell)
    figures, steps = hand.estimate(cell, spad, drive, capacitor)
    simulated = hand.simulated(values)
    outside = hand.misses(figures, simulated)

    rows = [(f"MiM {width:g} x {length:g} um, kit parameters", capacitor, "fF")]
    rows += [(text, value, "fF") for text, value in devices]
    rows += [
        ("timing node, hand", capacitor + sum(value for _, value in devices), "fF"),
        ("vref_dead, hand", hand.DIVIDER * vdd, "V"),
        ("ramp, hand, at 1.0 uA", figures["ramp"], "ns"),
    ]
    report("HAND ESTIMATE, differential as drawn, tt 1.2 V 27 C, MiM nominal")
    report(f"  drain currents from {relative(DRIVE)}")
    for text, value, unit in rows:
        digits = 3 if unit in ("V", "uA", "") else 1
        report(f"  {text:40s}{value:8.{digits}f} {unit}".rstrip())
    report(f"  {'stage':26s}{'drivers':22s}{'load fF':>8s}{'swing V':>9s}{'ns':>7s}")
    for phase, path in steps.items():
        for step in path:
            report(f"  {phase + ' ' + step.node + ' ' + step.edge:26s}{' '.join(step.drivers):22s}"
                   f"{step.load:8.1f}{step.swing:9.2f}{step.delay:7.3f}")
            if step.detail:
                report(f"    {step.detail}")
    report(f"  {'phase':26s}{'hand ns':>10s}{'simulated':>10s}{'ratio':>8s}   bound 1/{hand.BOUND:g} to {hand.BOUND:g}")
    for phase in ("start", "ramp", "comparator", "rearm", "dead"):
        mark = "outside" if phase in outside else ("" if phase in hand.CHECKED else "not checked")
        report(f"  {phase:26s}{figures[phase]:10.2f}{simulated[phase]:10.2f}"
               f"{figures[phase] / simulated[phase]:8.2f}   {mark}".rstrip())


def comparison(cell, values, held_values, held, report):
    for run in (values, held_values):
        missing = [key for key in measure.CROSSING if run[key] is FAILED]
        if missing:
            raise SystemExit(f"reference point: {', '.join(missing)} failed")
    hand_check(cell, values, report)
    vdd = REFERENCE[1]

    def implied(run):
        slope = (vdd - run["vref"]) / 2 / (run["t_lower"] - run["t_upper"])
        return run["i_ramp"] / slope * 1e15

    rows = [
        ("vref_dead, simulated", values["vref"], "V"),
        ("vbias_dead before the event", values["vbias"], "V"),
        ("vbias_dead peak after the event", values["vbias_peak"], "V"),
        ("vbias_dead, middle half of the ramp", values["vbias_ramp"], "V"),
        ("Mt4 current, middle half of the ramp", values["i_ramp"] * 1e6, "uA"),
        ("timing node implied by that slope", implied(values), "fF"),
        ("vbias_dead, held", held_values["vbias_ramp"], "V"),
        ("dead time, held", held.dead, "ns"),
        ("ramp, held", hand.phases(held_values)["ramp"], "ns"),
        ("Mt4 current, middle half, held", held_values["i_ramp"] * 1e6, "uA"),
        ("timing node implied, held", implied(held_values), "fF"),
    ]
    for text, value, unit in rows:
        digits = 3 if unit in ("V", "uA", "") else 1
        report(f"  {text:40s}{value:8.{digits}f} {unit}".rstrip())
    report("")


def thresholds(report):
    corners = [REFERENCE] + [(process, vdd, temp, "nom") for process in PROCESSES
                             for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(corners, pool.map(threshold, corners)))
    size = netlist.INVERTER
    report(f"INVERTER THRESHOLD, V, pfet {size['wp']}/{size['lp']} um, nfet {size['wn']}/{size['ln']} um")
    report(f"  tt 1.2 V 27 C: {found[REFERENCE]:.3f}")
    columns = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
    report(f"  {'process':8s}" + "".join(f"{f'{vdd:.1f} V {temp} C':>14s}" for vdd, temp in columns))
    for process in PROCESSES:
        row = "".join(f"{found[(process, vdd, temp, 'nom')]:14.3f}" for vdd, temp in columns)
        report(f"  {process:8s}{row}")
    report("")


def tables(results, widths, centred, searches, report):
    report("CAP CENTRING at tt 1.2 V 27 C, MiM nominal, square MiM of side W")
    for variant, tried in searches.items():
        steps = ", ".join(f"W = {width:.3f} um: {dead:.2f} ns" for width, dead in tried)
        report(f"  {variant}: {steps}")
    report("")

    heading = f"  {'process':8s}{'vdd':>5s}{'temp':>6s}{'MiM':>6s}"
    report("DEAD TIME, ns")
    report(heading + "".join(f"{variant:>16s}" for variant in VARIANTS))
    for point in GRID:
        process, vdd, temp, cap = point
        row = "".join(f"{str(results[variant][point][1]):>16s}" for variant in VARIANTS)
        report(f"  {process:8s}{vdd:5.1f}{temp:6d}{cap:>6s}{row}")
    report("")

    report("RAMP WHEN TRIP_B FALLS, mV from vref_dead (differential variants) or from vdd/2 (inverter)")
    report(heading + "".join(f"{variant:>16s}" for variant in VARIANTS))
    for point in GRID:
        process, vdd, temp, cap = point
        cells = []
        for variant in VARIANTS:
            values = results[variant][point][0]
            level = None if values is None else values["ramp_trip"]
            if level is None or level is FAILED:
                cells.append("-")
            else:
                base = values["vref"] if variant in DIFFERENTIAL else vdd / 2
                cells.append(f"{(level - base) * 1e3:.0f}")
        report(f"  {process:8s}{vdd:5.1f}{temp:6d}{cap:>6s}" + "".join(f"{cell:>16s}" for cell in cells))
    report("")

    report(f"SUMMARY over {len(GRID)} points, limits {measure.DEAD_MIN} to {measure.DEAD_MAX} ns")
    report(f"  {'variant':16s}{'W um':>7s}{'tt ns':>7s}{'min ns':>8s}{'max ns':>8s}{'max/min':>9s}"
           f"{'failed':>8s}{'outside':>9s}   least / greatest point")
    for variant in VARIANTS:
        summary = measure.summarize((point, outcome) for point, (_, outcome) in results[variant].items())
        least = "-" if summary.least is None else f"{summary.least:.1f}"
        greatest = "-" if summary.greatest is None else f"{summary.greatest:.1f}"
        ratio = "inf" if math.isinf(summary.ratio) else f"{summary.ratio:.2f}"
        report(f"  {variant:16s}{widths[variant]:7.3f}{centred[variant]:7.1f}{least:>8s}{greatest:>8s}"
               f"{ratio:>9s}{summary.failures:8d}{summary.outside:9d}"
               f"   {label(summary.least_point)} / {label(summary.greatest_point)}")
    report("")


# EXTRACTED
def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def relative(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def extracted_netlists(folder):
    paths = [folder / f"{cell}.spice" for cell in ("readout_cell", "bias_mirror")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"extracted netlist not found: {', '.join(missing)}")
    cell, bias = [path.read_text() for path in paths]
    layout = netlist.extracted(cell, bias)
    resistors, capacitors = netlist.parasitics(netlist.Subckt(bias, "bias_mirror"))
    (EXTRACTED / "netlist").mkdir(parents=True, exist_ok=True)
    (EXTRACTED / "netlist" / "differential.spice").write_text(cell + bias)
    return paths, layout, (resistors, capacitors)


def reporter():
    lines = []
    lock = threading.Lock()

    def report(text):
        with lock:
            lines.append(text)
            print(text, flush=True)

    return lines, report


def extracted_grid(folder):
    EXTRACTED.mkdir(parents=True, exist_ok=True)
    lines, report = reporter()
    failures = []

    paths, layout, bias_parasitics = extracted_netlists(folder)
    source = Source("extracted", EXTRACTED, layout.sink)
    head, _ = commit()
    report(f"EXTRACTED netlists from {relative(folder)}, study run at HEAD {head}")
    report(f"  {paths[0].name:20s}sha256 {digest(paths[0])}  {layout.devices} devices, "
           f"{layout.resistors} resistors, {layout.capacitors} capacitors")
    report(f"  {paths[1].name:20s}sha256 {digest(paths[1])}  "
           f"{bias_parasitics[0]} resistors, {bias_parasitics[1]} capacitors")
    report(f"  timing MiM      W = {layout.mim_width:g} um, L = {layout.mim_length:g} um")
    report(f"  ramp sink       {layout.sink}, W = {layout.sink_width:g} um, L = {layout.sink_length:g} um")
    report("")

    def point(item):
        try:
            return simulate("differential", item, layout.mim_width, source=source)
        except RunFailure as problem:
            with lock:
                failures.append(str(problem))
            return None, Outcome("run failed")

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {item: pool.submit(point, item) for item in [REFERENCE] + GRID}
        results = {item: job.result() for item, job in jobs.items()}

    report("DEAD TIME, differential as drawn, extracted, ns unless marked")
    report(f"  {'process':8s}{'vdd':>5s}{'temp':>6s}{'MiM':>6s}{'dead':>8s}{'start':>8s}{'ramp':>8s}"
           f"{'comp':>8s}{'rearm':>8s}{'trip mV':>9s}{'sink uA':>9s}")
    for item in [REFERENCE] + GRID:
        process, vdd, temp, cap = item
        values, outcome = results[item]
        steps = ["-"] * 4
        level = current = "-"
        if values is not None:
            try:
                steps = [f"{value:.1f}" for value in hand.phases(values).values()]
            except MeasureError:
                pass
            if values["ramp_trip"] is not FAILED:
                level = f"{(values['ramp_trip'] - values['vref']) * 1e3:.0f}"
            if values["i_ramp"] is not FAILED:
                current = f"{values['i_ramp'] * 1e6:.3f}"
        if item == REFERENCE:
            note = "reference, not in the grid"
        else:
            note = "outside" if not outcome.ok or measure.outside(outcome.dead) else ""
        report(f"  {process:8s}{vdd:5.1f}{temp:6d}{cap:>6s}{str(outcome):>8s}"
               + "".join(f"{step:>8s}" for step in steps)
               + f"{level:>9s}{current:>9s}   {note}".rstrip())
    report("  start is event to busy, ramp is busy to the crossing of vref_dead, comp is the crossing")
    report("  to trip_b, rearm is trip_b to the anode at 0.1 vdd; trip mV is the ramp when trip_b falls,")
    report("  from vref_dead; sink uA is the sink current over the middle half of the ramp")
    report("")

    summary = measure.summarize((item, results[item][1]) for item in GRID)
    ratio = "inf" if math.isinf(summary.ratio) else f"{summary.ratio:.2f}"
    report(f"SUMMARY over {summary.count} points, limits {measure.DEAD_MIN} to {measure.DEAD_MAX} ns")
    if summary.least is not None:
        report(f"  min {summary.least:.2f} ns at {label(summary.least_point)}")
        report(f"  max {summary.greatest:.2f} ns at {label(summary.greatest_point)}")
    report(f"  max/min {ratio}, failed {summary.failures}, outside {summary.outside}")
    for item in GRID:
        outcome = results[item][1]
        if not outcome.ok or measure.outside(outcome.dead):
            report(f"  MISS {label(item)}: {outcome}")
    report("")

    for problem in failures:
        report(f"RUN FAILED {problem}")
    (EXTRACTED / "results.txt").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


# REFERENCE
def reference(path):
    cell, _ = netlists(REFERENCE_RUN)
    width = cell.find("XCcap").parameter("W")
    source = Source("schematic", REFERENCE_RUN)
    values, outcome = simulate("differential", REFERENCE, width, source=source)
    if not outcome.ok:
        raise SystemExit(f"reference point: {outcome}")
    failed = [key for key, value in values.items() if value is FAILED]
    if failed:
        raise SystemExit(f"reference point: {', '.join(failed)} failed")
    head, circuit = commit("xschem", "benches/spad_model.sch")
    _, study = commit("study/monoflop")
    process, vdd, temp, cap = REFERENCE
    lines = [
        f"# Measures of the monoflop reference point, differential trip as drawn (MiM {width:g} um),",
        f"# schematic netlists, {process} {vdd} V {temp} C, MiM {cap}, in seconds, volts and amperes.",
        f"# Generated by python3 study/monoflop/run.py --reference {relative(path)}",
        f"# at commit {head}, xschem/ and benches/spad_model.sch {circuit}, study/monoflop/ {study}.",
        "# Do not edit; rerun the generator after changing the cell or the bench.",
    ]
    lines += [f"{key} = {value:.6e}" for key, value in values.items()]
    lines.append(measure.END_MARK)
    path.write_text("\n".join(lines) + "\n")
    print(f"dead time {outcome}, written to {relative(path)}\n")
    hand_check(cell, values, reporter()[1])
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", metavar="FOLDER", type=Path,
                        help="run only the drawn design on the extracted readout_cell.spice and "
                             "bias_mirror.spice in FOLDER")
    parser.add_argument("--reference", metavar="FILE", type=Path,
                        help="run only the drawn design at tt 1.2 V 27 C and write its measures to FILE")
    options = parser.parse_args(arguments)
    if options.reference is not None:
        return reference(options.reference)
    if options.extracted is not None:
        return extracted_grid(options.extracted)
    return study()


def study():
    OUT.mkdir(parents=True, exist_ok=True)
    lines, report = reporter()
    failures = []

    cell, bias = netlists()
    schematic(cell, bias, report)
    drawn = cell.find("XCcap").parameter("W")
    if cell.find("XCcap").parameter("L") != drawn:
        raise SystemExit("the study assumes a square timing MiM")
    reference_values, reference = simulate("differential", REFERENCE, drawn)
    if not reference.ok:
        raise SystemExit(f"reference point: {reference}")
    held_values, held = simulate("differential", REFERENCE, drawn, held=reference_values["vbias"])
    if not held.ok:
        raise SystemExit(f"reference point, vbias_dead held: {held}")
    comparison(cell, reference_values, held_values, held, report)
    thresholds(report)

    widths = {"differential": drawn}
    searches = {}
    guesses = dict(FIRST_GUESS, first_load=(drawn, drawn + 0.2))
    centring = [variant for variant in VARIANTS if variant != "differential"]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {variant: pool.submit(centre, variant, reference.dead, guesses[variant]) for variant in centring}
        for variant, job in jobs.items():
            widths[variant], searches[variant] = job.result()
    centred = {"differential": reference.dead}
    centred.update({variant: tried[-1][1] for variant, tried in searches.items()})

    def point(variant, item):
        try:
            return simulate(variant, item, widths[variant])
        except RunFailure as problem:
            with lock:
                failures.append(str(problem))
            return None, Outcome("run failed")

    results = {variant: {} for variant in VARIANTS}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {(variant, item): pool.submit(point, variant, item) for variant in VARIANTS for item in GRID}
        for (variant, item), job in jobs.items():
            results[variant][item] = job.result()
    tables(results, widths, centred, searches, report)

    for problem in failures:
        report(f"RUN FAILED {problem}")
    (OUT / "results.txt").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
