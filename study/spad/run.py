#!/usr/bin/env python3
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
from measure import MeasureError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUT = ROOT / "build" / "study" / "spad"
LIMITS = ROOT / "signoff" / "readout_column.limits.toml"
CONFIG = ROOT / "signoff" / "readout_column.toml"
BENCH = ROOT / "build" / "netlist" / "pixel.spice"
SCHEMATIC = ROOT / "build" / "netlist"
CELLS = ("readout_cell", "bias_mirror")

QUANTITIES = ("cj", "vov", "rav")
NOMINAL = {"cj": 150e-15, "vov": 1.0, "rav": 2000.0}
GRIDS = {
    "cj": [25e-15, 50e-15, 100e-15, 150e-15, 200e-15, 300e-15, 400e-15, 550e-15],
    "vov": [0.6, 0.7, 0.8, 0.9, 1.0, 1.05, 1.1, 1.2],
    "rav": [500.0, 1000.0, 2000.0, 4000.0, 8000.0, 16000.0, 32000.0],
}
# resolution of an edge, and whether it is a ratio
RESOLUTION = {"cj": (1.05, True), "vov": (0.01, False), "rav": (1.05, True)}
BOX_RESOLUTION = 0.05
UNITS = {"cj": ("fF", 1e15), "vov": ("V", 1.0), "rav": ("kOhm", 1e-3)}
WORKERS = 2
JOBS = [WORKERS]

# The sign-off command runs ngspice with these settings, and without them the
# nominal figures differ from signoff sim in the third digit at ss_cold.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class RunFailure(Exception):
    pass


def shown(quantity, value):
    unit, scale = UNITS[quantity]
    return f"{value * scale:.4g} {unit}"


def label(point):
    return f"cj {point['cj'] * 1e15:.4g} fF, vov {point['vov']:.4g} V, rav {point['rav'] * 1e-3:.4g} kOhm"


# DECK
def kit():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def header(corner):
    combined = kit()
    res = "nom" if corner.res == "typical" else corner.res
    cap = "nom" if corner.cap == "typical" else corner.cap
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{corner.res}__cap_{corner.cap}.spice", f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise SystemExit(f"kit files not found for {corner.name}: {', '.join(missing)}")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [".option seed=1 num_threads=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


def replace_once(text, pattern, replacement, what, flags=0):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | flags)
    if count != 1:
        raise MeasureError(f"pixel bench: {what} found {count} times, expected once")
    return result


def bench_body(text):
    """The netlisted pixel bench without its models, supply and cells, with
    the SPAD parameters and the study's end mark in place."""
    for cell in CELLS:
        text = replace_once(text, rf"^\.subckt {cell} .*?^\.ends\n", "", f"subcircuit {cell}", re.DOTALL)
    text = replace_once(text, r"^\.lib .*\n", "", "model library line")
    text = replace_once(text, r"^\.param vdd\s*=.*\n", "", "supply parameter")
    text = replace_once(text, r"^(xspad \S+ \S+ \S+ spad_model)\s*$", r"\1 cj={spad_cj} vov={spad_vov} rav={spad_rav}",
                        "SPAD instance")
    # The bench fires its afterpulse where the anode falls through 0.9 V, the
    # trigger level of the 1.0 V model. The study moves it with the excess bias.
    text = replace_once(text, r"^(meas tran t_armed when v\(spad\)=)0\.9( )", r"\g<1>ARMED\2", "armed level")
    text = replace_once(text, r"^\.endc\s*$", f"echo {measure.END_MARK}\n.endc", "end of the control block")
    return text


def digest(paths):
    value = hashlib.sha256()
    for path in paths:
        value.update(Path(path).read_bytes())
    return value.hexdigest()[:16]


def deck(corner, point, cells, body):
    lines = [f"* SPAD study, {corner.name}, {label(point)}", header(corner)]
    lines.append(f"* cells sha256 {digest(cells)}")
    lines += [f".include {path}" for path in cells]
    lines.append(f".param spad_cj={point['cj']:.6g} spad_vov={point['vov']:.6g} spad_rav={point['rav']:.6g}")
    armed = f"v(spad)={point['vov'] - 0.1:.6g} "
    return "\n".join(lines) + "\n" + body.replace("v(spad)=ARMED ", armed)


# RUNS
class Runner:
    def __init__(self, kind, cells, table, corner_list):
        self.kind = kind
        self.cells = cells
        self.table = table
        self.corners = {corner.name: corner for corner in corner_list}
        self.body = bench_body(BENCH.read_text())
        self.cache = {}
        self.lock = threading.Lock()
        self.count = 0
        self.reused = 0
        # one pool for every run, so that no more than the given number run at once
        self.pool = ThreadPoolExecutor(JOBS[0])

    def folder(self, corner, point):
        name = f"{corner}_cj{point['cj'] * 1e15:.4g}f_vov{point['vov']:.4g}_rav{point['rav']:.5g}"
        return OUT / self.kind / "runs" / name.replace("-", "m")

    def figures(self, corner, point):
        key = (corner, tuple(round(point[quantity], 18) for quantity in QUANTITIES))
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        folder = self.folder(corner, point)
        folder.mkdir(parents=True, exist_ok=True)
        text = deck(self.corners[corner], point, self.cells, self.body)
        # A folder whose deck is the same text, cell digest included, and whose
        # run ended cleanly is read again instead of being run again.
        done = folder / "status.txt"
        again = not (done.is_file() and done.read_text() == "0\n" and (folder / "deck.sp").read_text() == text)
        if again:
            done.unlink(missing_ok=True)
            (folder / "deck.sp").write_text(text)
            (folder / ".spiceinit").write_text(SPICEINIT)
            with open(folder / "output.txt", "w") as output, open(folder / "error.txt", "w") as error:
                result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=error)
            if result.returncode != 0:
                raise RunFailure(f"{folder.name}: ngspice exit {result.returncode}")
        try:
            values = measure.parse((folder / "output.txt").read_text())
        except MeasureError as problem:
            raise RunFailure(f"{folder.name}: {problem}") from problem
        if again:
            done.write_text("0\n")
        with self.lock:
            self.cache[key] = values
            self.count += again
            self.reused += not again
        return values

    def at(self, point, corners):
        return self.many([point], corners)[0]

    def many(self, points, corners):
        jobs = [{corner: self.pool.submit(self.figures, corner, point) for corner in corners} for point in points]
        return [{corner: job.result() for corner, job in found.items()} for found in jobs]


def netlists():
    targets = [BENCH] + [SCHEMATIC / f"{cell}.spice" for cell in CELLS]
    subprocess.run(["make", "-C", str(ROOT), *[str(path.relative_to(ROOT)) for path in targets]], check=True,
                   stdout=subprocess.DEVNULL)
    return [SCHEMATIC / f"{cell}.spice" for cell in CELLS]


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "xschem", "benches", "study/spad"],
                             capture_output=True, text=True).stdout.strip()
    return head, "with uncommitted changes" if changed else "as committed"


def reporter(path):
    lines = []
    lock = threading.Lock()

    def report(text=""):
        with lock:
            lines.append(text)
            print(text, flush=True)
            path.write_text("\n".join(lines) + "\n")

    return report


def shrunk(quantity, end, scale):
    """The value the fraction scale of the way from nominal to end, on a log
    scale for the quantities that the grid steps in ratios."""
    nominal = NOMINAL[quantity]
    if RESOLUTION[quantity][1]:
        return nominal * (end / nominal) ** scale
    return nominal + (end - nominal) * scale


def beyond(quantity, start, inside, passes):
    """Steps along the grid outward from start, which holds, away from
    inside. Returns the last value that holds and the first that misses,
    which is None if every one holds."""
    outward = sorted((value for value in GRIDS[quantity] if (value - start) * (start - inside) > 0),
                     key=lambda value: abs(value - start))
    for value in outward:
        if not passes(value):
            return start, value
        start = value
    return start, None


def with_value(quantity, value):
    point = dict(NOMINAL)
    point[quantity] = value
    return point


def figure_table(report, runner, results, excused=()):
    names = list(results)
    width = max(12, max(len(name) for name in names) + 2)
    report(f"  {'figure':28s}" + "".join(f"{name:>{width}s}" for name in names))
    for figure in measure.FIGURES:
        cells = []
        for name in names:
            value = results[name][figure]
            cells.append(str(value) if isinstance(value, measure.Failed) else f"{value:.4g}")
        report(f"  {figure:28s}" + "".join(f"{cell:>{width}s}" for cell in cells))
    for miss in measure.misses(results, runner.table, excused):
        report(f"  MISS {miss}")


# SCHEMATIC STUDY
def study():
    OUT.mkdir(parents=True, exist_ok=True)
    report = reporter(OUT / "results.txt")
    cells = netlists()
    table = measure.rows(LIMITS, CONFIG)
    corner_list = measure.corners(LIMITS)
    names = [corner.name for corner in corner_list]
    runner = Runner("schematic", cells, table, corner_list)
    head, state = commit()
    report(f"SPAD STUDY on the schematic netlists at {head}, xschem/, benches/ and study/spad/ {state}")
    report(f"  rows: {', '.join(f'{row.name} ({row.figure}, {row.limits()})' for row in table)}")
    report("")

    nominal = runner.at(NOMINAL, names)
    excused = {(miss.row.name, miss.corner) for miss in measure.misses(nominal, table)}
    report(f"NOMINAL MODEL, {label(NOMINAL)}")
    figure_table(report, runner, nominal)
    if excused:
        report("  rows that miss with the nominal model are left out of the range below")
    report("")

    def passes(point, corners):
        return not measure.misses(runner.at(point, corners), table, excused)

    ends = {}
    for quantity in QUANTITIES:
        grid = GRIDS[quantity]
        report(f"SWEEP {quantity}, others nominal")
        points = []
        swept = runner.many([with_value(quantity, value) for value in grid], names)
        for value, results in zip(grid, swept):
            found = measure.misses(results, table, excused)
            margin, row, corner = measure.tightest(results, table, excused)
            shown_misses = "; ".join(map(str, found)) if found else "holds"
            report(f"  {shown(quantity, value):>12s}  {shown_misses}"
                   + ("" if found else f", least margin {margin:.1%} on {row.name} at {corner}"))
            points.append((value, not found))
        below, above = measure.bracket(points, NOMINAL[quantity])

        edges = {}
        for side, (good, bad) in (("low", below), ("high", above)):
            if bad is None:
                edges[side] = {"good": good, "bad": None, "binding": [], "grid_end": True}
                report(f"  {side} end: the grid ends inside the range at {shown(quantity, good)}")
                continue
            failing = measure.misses(runner.at(with_value(quantity, bad), names), table, excused)
            binding = sorted({miss.corner for miss in failing})
            resolution, geometric = RESOLUTION[quantity]
            good, bad, tried = measure.bisect(lambda value: passes(with_value(quantity, value), binding),
                                              good, bad, resolution, geometric=geometric)
            for value, passed in tried:
                report(f"  bisect {side} at {', '.join(binding)}: {shown(quantity, value)} "
                       f"{'holds' if passed else 'misses'}")
            confirmed = runner.at(with_value(quantity, good), names)
            confirm_misses = measure.misses(confirmed, table, excused)
            last = measure.misses(runner.at(with_value(quantity, bad), binding), table, excused)
            binding = sorted({miss.corner for miss in last})
            margin, row, corner = measure.tightest(confirmed, table, excused)
            edges[side] = {"good": good, "bad": bad, "binding": binding, "grid_end": False,
                           "misses": [str(miss) for miss in last],
                           "confirmed": not confirm_misses}
            report(f"  {side} end {shown(quantity, good)}: least margin {margin:.1%} on {row.name} "
                   f"at {corner}; at {shown(quantity, bad)}: {'; '.join(map(str, last))}")
            for miss in confirm_misses:
                report(f"  NOT CONFIRMED at {shown(quantity, good)}: {miss}")
        ends[quantity] = edges
        report("")

    (OUT / "ends.json").write_text(json.dumps({"commit": head, "ends": ends,
                                               "excused": sorted(map(list, excused))}, indent=1) + "\n")

    def box(scale, corners):
        """The eight corners of the box whose ends lie the fraction scale of
        the way from the nominal model to the ends found above, each with
        its misses at the given corners."""
        sides = [(cj, vov, rav) for cj in ("low", "high") for vov in ("low", "high") for rav in ("low", "high")]
        points = [{quantity: shrunk(quantity, ends[quantity][side]["good"], scale)
                   for quantity, side in zip(QUANTITIES, combination)} for combination in sides]
        return [(combination, point, measure.misses(results, table, excused))
                for combination, point, results in zip(sides, points, runner.many(points, corners))]

    def show(found):
        for combination, point, misses in found:
            report(f"  {' '.join(f'{side:4s}' for side in combination)}  {label(point)}: "
                   f"{'; '.join(map(str, misses)) if misses else 'holds'}")

    report("BOX CORNERS at the ends, every corner")
    full = box(1.0, names)
    show(full)
    binding = sorted({miss.corner for _, _, misses in full for miss in misses})
    scale = 1.0
    if binding:
        good, bad, tried = measure.bisect(lambda value: not any(misses for _, _, misses in box(value, binding)),
                                          0.0, 1.0, BOX_RESOLUTION)
        for value, passed in tried:
            report(f"  bisect box scale at {', '.join(binding)}: {value:.4g} {'holds' if passed else 'misses'}")
        scale = good
        report("")
        report(f"BOX CORNERS at scale {scale:.4g} of the way to the ends, every corner")
        show(box(scale, names))
    report("")
    report("SUPPORTED BOX")
    for quantity in QUANTITIES:
        low = shrunk(quantity, ends[quantity]["low"]["good"], scale)
        high = shrunk(quantity, ends[quantity]["high"]["good"], scale)
        report(f"  {quantity:4s}{shown(quantity, low):>14s} to {shown(quantity, high)}")
    report("")
    report(f"{runner.count} ngspice runs, {runner.reused} read again from earlier runs of the same deck")
    return 0


# EXTRACTED CHECK
# An extracted run takes minutes, so each end is searched again only at the
# corners that missed just past the schematic's end, and more coarsely.
EXTRACTED_RESOLUTION = {"cj": (1.1, True), "vov": (0.02, False), "rav": (1.1, True)}


def extracted(folder):
    paths = [folder.resolve() / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"extracted netlist not found: {', '.join(missing)}")
    source = OUT / "ends.json"
    if not source.is_file():
        raise SystemExit(f"{source} not found; run the schematic study first")
    ends = json.loads(source.read_text())["ends"]
    netlists()
    table = measure.rows(LIMITS, CONFIG)
    corner_list = measure.corners(LIMITS)
    runner = Runner("extracted", paths, table, corner_list)
    report = reporter(OUT / "extracted.txt")
    head, state = commit()
    report(f"SPAD STUDY, ENDS ON THE EXTRACTED NETLISTS in {folder}, at {head}, xschem/, benches/ and "
           f"study/spad/ {state}")
    report("")

    binding = sorted({corner for edges in ends.values() for edge in edges.values() for corner in edge["binding"]})
    nominal = runner.at(NOMINAL, binding)
    excused = {(miss.row.name, miss.corner) for miss in measure.misses(nominal, table)}
    report(f"NOMINAL MODEL at the binding corners, {label(NOMINAL)}")
    figure_table(report, runner, nominal)
    report("")

    def search(quantity, side, edge):
        lines = []
        corners = edge["binding"]
        lines.append(f"{quantity} {side} end on the schematic: {shown(quantity, edge['good'])} holds, "
                     f"{shown(quantity, edge['bad'])} misses, at {', '.join(corners)}")

        def passes(value):
            results = runner.at(with_value(quantity, value), corners)
            found = measure.misses(results, table, excused)
            lines.append(f"  extracted at {shown(quantity, value)}: {'; '.join(map(str, found)) if found else 'holds'}")
            return not found

        good, bad = edge["good"], edge["bad"]
        if not passes(good):
            good, bad = NOMINAL[quantity], good
        elif passes(bad):
            good, bad = beyond(quantity, bad, good, passes)
        if bad is None:
            lines.append(f"  extracted: the grid ends inside the range at {shown(quantity, good)}")
            return lines, (good, None)
        resolution, geometric = EXTRACTED_RESOLUTION[quantity]
        good, bad, _ = measure.bisect(passes, good, bad, resolution, geometric=geometric)
        results = runner.many([with_value(quantity, good), with_value(quantity, bad)], corners)
        margin, row, corner = measure.tightest(results[0], table, excused)
        lines.append(f"  extracted end {shown(quantity, good)}: least margin {margin:.1%} on {row.name} "
                     f"at {corner}; at {shown(quantity, bad)}: "
                     f"{'; '.join(map(str, measure.misses(results[1], table, excused)))}")
        comparison = {f"{corner} end": values for corner, values in results[0].items()}
        comparison.update({f"{corner} past": values for corner, values in results[1].items()})
        figure_table(lines.append, runner, comparison, excused)
        return lines, (good, bad)

    # Each end's search runs one ngspice job at a time, so two ends are
    # searched side by side.
    searched = [(quantity, side, edge) for quantity, edges in ends.items() for side, edge in edges.items()
                if not edge["grid_end"]]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(search, *item) for item in searched]
        found_ends = {}
        for (quantity, side, _), job in zip(searched, jobs):
            lines, found_ends[f"{quantity} {side}"] = job.result()
            for line in lines:
                report(line)
            report("")

    (OUT / "extracted_ends.json").write_text(json.dumps({"commit": head, "ends": found_ends,
                                                         "excused": sorted(map(list, excused))}, indent=1) + "\n")
    report("ENDS, schematic and extracted")
    for quantity, edges in ends.items():
        for side, edge in edges.items():
            key = f"{quantity} {side}"
            if key in found_ends:
                report(f"  {key:10s}{shown(quantity, edge['good']):>14s}{shown(quantity, found_ends[key][0]):>14s}")
    report(f"{runner.count} ngspice runs, {runner.reused} read again from earlier runs of the same deck")
    return 0


# EXTRACTED BOX
# The box corner of the largest junction, the lowest excess bias and the
# slowest avalanche binds event to hit at ss_cold on the schematic, so the
# shrink search runs that one point there. The box found is then run at the
# corners named, each box corner once.
def extracted_box(folder, corners):
    paths = [folder.resolve() / f"{cell}.spice" for cell in CELLS]
    source = OUT / "extracted_ends.json"
    if not source.is_file():
        raise SystemExit(f"{source} not found; run the study with --extracted first")
    data = json.loads(source.read_text())
    excused = {tuple(pair) for pair in data["excused"]}
    ends = {quantity: {} for quantity in QUANTITIES}
    schematic = json.loads((OUT / "ends.json").read_text())["ends"]
    for quantity in QUANTITIES:
        for side in ("low", "high"):
            key = f"{quantity} {side}"
            ends[quantity][side] = data["ends"][key][0] if key in data["ends"] else schematic[quantity][side]["good"]
    netlists()
    table = measure.rows(LIMITS, CONFIG)
    runner = Runner("extracted", paths, table, measure.corners(LIMITS))
    report = reporter(OUT / "extracted_box.txt")
    head, state = commit()
    report(f"SPAD STUDY, BOX ON THE EXTRACTED NETLISTS in {folder}, at {head}, {state}")
    report("  ends: " + ", ".join(f"{quantity} {shown(quantity, ends[quantity]['low'])} to "
                                  f"{shown(quantity, ends[quantity]['high'])}" for quantity in QUANTITIES))

    worst = ("high", "low", "high")

    # Only the three ends of the binding box corner move in, and the other
    # three stay where the one-at-a-time search put them.
    def point(scale, sides):
        return {quantity: shrunk(quantity, ends[quantity][side], scale if side == bound else 1.0)
                for quantity, side, bound in zip(QUANTITIES, sides, worst)}

    def passes(scale):
        found = measure.misses(runner.at(point(scale, worst), ["ss_cold"]), table, excused)
        report(f"  scale {scale:.4g}, {label(point(scale, worst))} at ss_cold: "
               f"{'; '.join(map(str, found)) if found else 'holds'}")
        return not found

    scale = 1.0
    if not passes(1.0):
        scale, _, _ = measure.bisect(passes, 0.0, 1.0, BOX_RESOLUTION)
    report("")
    report(f"BOX CORNERS, the high cj, low vov and high rav ends at scale {scale:.4g}, at {', '.join(corners)}")
    sides = [(cj, vov, rav) for cj in ("low", "high") for vov in ("low", "high") for rav in ("low", "high")]
    points = [point(scale, combination) for combination in sides]
    for combination, value, results in zip(sides, points, runner.many(points, corners)):
        found = measure.misses(results, table, excused)
        report(f"  {' '.join(f'{side:4s}' for side in combination)}  {label(value)}: "
               f"{'; '.join(map(str, found)) if found else 'holds'}")
    report("")
    report(f"{runner.count} ngspice runs, {runner.reused} read again from earlier runs of the same deck")
    return 0


# SINGLE POINTS
def points(folder, values, corners):
    """Runs the given points (cj in fF, vov in V, rav in kOhm) at the given
    corners and reports every miss."""
    if folder is None:
        kind, paths = "schematic", netlists()
    else:
        kind, paths = "extracted", [folder.resolve() / f"{cell}.spice" for cell in CELLS]
        netlists()
    table = measure.rows(LIMITS, CONFIG)
    runner = Runner(kind, paths, table, measure.corners(LIMITS))
    report = reporter(OUT / f"points_{kind}.txt")
    head, state = commit()
    report(f"SPAD STUDY, SINGLE POINTS on the {kind} netlists, at {head}, {state}")
    chosen = [{"cj": cj * 1e-15, "vov": vov, "rav": rav * 1e3} for cj, vov, rav in values]
    for point, results in zip(chosen, runner.many(chosen, corners)):
        found = measure.misses(results, table)
        report(f"  {label(point)}: {'; '.join(map(str, found)) if found else 'holds'}")
        figure_table(report, runner, results)
    report(f"{runner.count} ngspice runs, {runner.reused} read again from earlier runs of the same deck")
    return 0


# CELL VARIANTS
def edited(text, changes):
    """The readout_cell netlist with device parameters changed, each change
    as (instance, key, value). An instance that is missing or repeated, or a
    key it lacks, stops the study."""
    lines = text.splitlines()
    for instance, key, value in changes:
        starts = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(starts) != 1:
            raise MeasureError(f"readout_cell: {len(starts)} instances named {instance}")
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        card = "\n".join(lines[starts[0]:end])
        card, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", card)
        if count != 1:
            raise MeasureError(f"{instance}: parameter {key} found {count} times")
        lines[starts[0]:end] = card.split("\n")
    return "\n".join(lines) + "\n"


def variant(changes, quantity, side):
    source = OUT / "ends.json"
    if not source.is_file():
        raise SystemExit(f"{source} not found; run the schematic study first")
    edge = json.loads(source.read_text())["ends"][quantity][side]
    if edge["grid_end"]:
        raise SystemExit(f"the {side} end of {quantity} lies beyond the grid")
    cells = netlists()
    name = "_".join(f"{instance}_{key}{value}" for instance, key, value in changes).lower()
    folder = OUT / "variants" / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "readout_cell.spice"
    cell.write_text(edited(cells[0].read_text(), changes))
    table = measure.rows(LIMITS, CONFIG)
    corner_list = measure.corners(LIMITS)
    names = [corner.name for corner in corner_list]
    runner = Runner(f"variants/{name}", [cell, cells[1]], table, corner_list)
    report = reporter(folder / "results.txt")
    head, state = commit()
    changed = ", ".join(f"{instance} {key}={value}" for instance, key, value in changes)
    report(f"SPAD STUDY, readout_cell schematic with {changed}, {quantity} {side} end, at {head}, {state}")
    nominal = runner.at(NOMINAL, names)
    excused = {(miss.row.name, miss.corner) for miss in measure.misses(nominal, table)}
    report(f"NOMINAL MODEL, {label(NOMINAL)}")
    figure_table(report, runner, nominal)
    report("")

    corners = edge["binding"]

    def passes(value):
        found = measure.misses(runner.at(with_value(quantity, value), corners), table, excused)
        report(f"  at {shown(quantity, value)}, {', '.join(corners)}: {'; '.join(map(str, found)) if found else 'holds'}")
        return not found

    good = edge["good"]
    if not passes(good):
        raise SystemExit(f"the variant misses at the drawn cell's end {shown(quantity, good)}")
    if passes(edge["bad"]):
        good, bad = beyond(quantity, edge["bad"], good, passes)
    else:
        bad = edge["bad"]
    resolution, geometric = RESOLUTION[quantity]
    if bad is not None:
        good, bad, _ = measure.bisect(passes, good, bad, resolution, geometric=geometric)

    # A stronger device can move the end until another corner binds, so the
    # search goes on with that corner until the end holds at every corner.
    while True:
        confirmed = measure.misses(runner.at(with_value(quantity, good), names), table, excused)
        if not confirmed:
            break
        report(f"  at {shown(quantity, good)}, every corner: {'; '.join(map(str, confirmed))}")
        corners = sorted(set(corners) | {miss.corner for miss in confirmed})
        if not passes(edge["good"]):
            raise SystemExit(f"the variant misses at the drawn cell's end {shown(quantity, edge['good'])}")
        good, bad, _ = measure.bisect(passes, edge["good"], good, resolution, geometric=geometric)
    if bad is None:
        report(f"{quantity} {side} end with {changed}: the grid ends inside the range at {shown(quantity, good)}")
    else:
        past = measure.misses(runner.at(with_value(quantity, bad), corners), table, excused)
        report(f"{quantity} {side} end with {changed}: {shown(quantity, good)} (drawn cell "
               f"{shown(quantity, edge['good'])}), at {shown(quantity, bad)}: {'; '.join(map(str, past))}")
    report(f"{runner.count} ngspice runs, {runner.reused} read again from earlier runs of the same deck")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", metavar="FOLDER", type=Path,
                        help="run the ends found on the schematic with readout_cell.spice and bias_mirror.spice "
                             "from FOLDER")
    parser.add_argument("--variant", metavar="INSTANCE:KEY=VALUE", action="append", default=[],
                        help="change a device of the readout_cell schematic netlist, with --edge")
    parser.add_argument("--edge", nargs=2, metavar=("QUANTITY", "SIDE"),
                        help="search one end again on the variant, at the corners that bound it")
    parser.add_argument("--box", metavar="CORNER", action="append", default=[],
                        help="with --extracted, search the box there and run its corners at CORNER")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--point", metavar="CJ,VOV,RAV", action="append", default=[],
                        help="run one point, cj in fF, vov in V and rav in kOhm, at each --corner")
    parser.add_argument("--corner", action="append", default=[], help="a locked corner for --point")
    options = parser.parse_args(arguments)
    JOBS[0] = options.jobs
    try:
        if options.point:
            if not options.corner:
                parser.error("--point needs --corner")
            values = []
            for text in options.point:
                try:
                    values.append(tuple(float(part) for part in text.split(",")))
                except ValueError:
                    parser.error(f"cannot read the point '{text}'")
                if len(values[-1]) != 3:
                    parser.error(f"a point has three values, not '{text}'")
            return points(options.extracted, values, options.corner)
        if options.box:
            if options.extracted is None:
                parser.error("--box needs --extracted")
            return extracted_box(options.extracted, options.box)
        if options.variant:
            if options.edge is None or options.edge[0] not in QUANTITIES or options.edge[1] not in ("low", "high"):
                parser.error("--variant needs --edge QUANTITY low|high")
            changes = []
            for text in options.variant:
                match = re.fullmatch(r"(\w+):(\w+)=(\S+)", text)
                if not match:
                    parser.error(f"cannot read the variant '{text}'")
                changes.append(match.groups())
            return variant(changes, *options.edge)
        if options.extracted is not None:
            return extracted(options.extracted)
        return study()
    except (RunFailure, MeasureError) as problem:
        print(f"STUDY FAILED: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
