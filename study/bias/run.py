#!/usr/bin/env python3
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import bench
import candidates
import measure
import pixel
from bench import Setup

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUT = ROOT / "build" / "study" / "bias"
WORKERS = 2
FIGURES = ("t_event", "t_rearm", "vbias_before", "vref_before", "vbias_peak", "vbias_least",
           "vref_least", "vbias_trip", "vref_trip", "vbias_end", "vref_end")


class RunFailure(Exception):
    pass


def netlists():
    targets = [f"build/netlist/{cell}.spice" for cell in ("readout_cell", "bias_mirror", "spad_model", "bias_column",
                                                          "vref_divider", "pixel")]
    subprocess.run(["make", "-C", str(ROOT), *targets], check=True, stdout=subprocess.DEVNULL)
    return {Path(target).stem: ROOT / target for target in targets}


def simulate_pixel(setup, folder):
    source = ROOT / "build" / "netlist" / "pixel.spice"
    try:
        text = pixel.deck(source.read_text(), setup.corner, setup.cell, setup.bias, setup.includes, setup.mirror,
                          setup.measures)
    except pixel.PixelError as problem:
        raise RunFailure(f"{setup.name}: {problem}") from problem
    (folder / "deck.sp").write_text(text)
    with open(folder / "output.txt", "w") as output, open(folder / "error.txt", "w") as error:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=error)
    if result.returncode != 0:
        raise RunFailure(f"{setup.name}: ngspice exit {result.returncode}")
    output = (folder / "output.txt").read_text()
    try:
        if bench.END_MARK not in output.split():
            raise measure.MeasureError("ngspice output ends before the measures")
        return {name: measure.read(output, name) for name in pixel.FIGURES + tuple(setup.figures)}
    except measure.MeasureError as problem:
        raise RunFailure(f"{setup.name}: {problem}") from problem


def simulate(setup):
    folder = OUT / "runs" / setup.name
    folder.mkdir(parents=True, exist_ok=True)
    if setup.scenario == "pixel":
        return simulate_pixel(setup, folder)
    text, stop = bench.deck(setup)
    (folder / "deck.sp").write_text(text)
    with open(folder / "output.txt", "w") as output, open(folder / "error.txt", "w") as error:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=error)
    if result.returncode != 0:
        raise RunFailure(f"{setup.name}: ngspice exit {result.returncode}")
    if setup.scenario == "current":
        return current_figures(setup, folder, stop)
    names = FIGURES + (("t_event_others", "t_rearm_others") if setup.others and setup.scenario != "alone" else ())
    if setup.scenario == "powerup":
        names += ("vbias_wait", "vref_wait") + tuple(f"{node}_{time}us" for time in bench.SAMPLES
                                                     for node in ("vbias", "vref"))
    names += tuple(setup.figures)
    try:
        values = measure.parse((folder / "output.txt").read_text(), stop, names)
    except measure.MeasureError as problem:
        raise RunFailure(f"{setup.name}: {problem}") from problem
    for key, target, start in (("dead", "t_rearm", "t_event"), ("others_dead", "t_rearm_others", "t_event_others")):
        if target in values:
            rearm, event = values[target], values[start]
            values[key] = None if rearm is None or event is None else (rearm - event) * 1e9
    return values


def current_figures(setup, folder, stop):
    try:
        return measure.parse((folder / "output.txt").read_text(), stop, ("vdd_current",) + tuple(setup.figures))
    except measure.MeasureError as problem:
        raise RunFailure(f"{setup.name}: {problem}") from problem


def run_all(setups, report):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [(setup, pool.submit(simulate, setup)) for setup in setups]
        results = {}
        for setup, future in futures:
            try:
                results[setup.name] = future.result()
            except RunFailure as problem:
                results[setup.name] = None
                report(f"FAILED {problem}")
    return results


def number(value, digits=1, scale=1):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def table(title, setups, results, report):
    report(title)
    report(f"  {'run':44s}{'dead ns':>9s}{'others':>8s}{'vbias mV':>10s}{'peak':>7s}{'trip':>7s}"
           f"{'vref mV':>9s}{'least':>7s}{'trip':>7s}")
    for setup in setups:
        values = results.get(setup.name)
        if values is None:
            report(f"  {setup.name:44s}   run failed")
            continue
        base_b, base_r = values["vbias_before"], values["vref_before"]

        def step(value, base):
            return None if value is None or base is None else value - base
        report(f"  {setup.name:44s}{number(values['dead']):>9s}{number(values.get('others_dead')):>8s}"
               f"{number(base_b, 1, 1e3):>10s}{number(step(values['vbias_peak'], base_b), 1, 1e3):>7s}"
               f"{number(step(values['vbias_trip'], base_b), 1, 1e3):>7s}"
               f"{number(base_r, 1, 1e3):>9s}{number(step(values['vref_least'], base_r), 1, 1e3):>7s}"
               f"{number(step(values['vref_trip'], base_r), 1, 1e3):>7s}")
        if setup.scenario == "powerup":
            samples = [(time, values[f"vbias_{time}us"], values[f"vref_{time}us"]) for time in bench.SAMPLES]
            samples.append((bench.WAIT / 1000, values["vbias_wait"], values["vref_wait"]))
            report(f"  {'':44s}vbias, vref in mV at " + ", ".join(
                f"{time:g} us {number(vbias, 1, 1e3)} {number(vref, 1, 1e3)}" for time, vbias, vref in samples))
    report("")


def pixel_table(title, setups, results, report):
    report(title)
    short = ("hit ns", "dead ns", "idle uA", "reset", "in reset", "drop mV", "set ns", "second", "after ns")
    report(f"  {'run':36s}" + "".join(f"{text:>9s}" for text in short))
    for setup in setups:
        values = results.get(setup.name)
        if values is None:
            report(f"  {setup.name:36s}   run failed")
            continue
        extra = "".join(f"  {name} {number(values[name], 4)}" for name in setup.figures)
        report(f"  {setup.name:36s}" + "".join(f"{number(values[name], 2):>9s}" for name in pixel.FIGURES) + extra)
    report("")


def scaling_table(setups, results, report):
    report("SUPPLY CHARGE from 45 to 150 ns, pC, and the m = 15 instance's share against one cell")
    by_corner = {}
    for setup in setups:
        values = results.get(setup.name)
        by_corner.setdefault(setup.corner.name, {})[setup.others] = None if values is None else values["supply_charge"]
    for corner, charges in by_corner.items():
        alone, one, fifteen = (charges.get(count) for count in (0, 1, 15))
        if None in (alone, one, fifteen) or one == alone:
            report(f"  {corner:14s}run failed or no charge per cell")
            continue
        ratio = (fifteen - alone) / (one - alone)
        report(f"  {corner:14s}{-alone * 1e12:8.3f}{-one * 1e12:8.3f}{-fifteen * 1e12:8.3f}   ratio {ratio:.3f}")
    report("")


def kick_table(setups, results, report):
    report("KICK CHARGE of one cell, fC into the gate (negative pushes the bias node up)")
    report(f"  {'corner':14s}{'gate':6s}{'C fF':>8s}{'on':>8s}{'to trip':>9s}{'off':>8s}")
    for setup in setups:
        values = results.get(setup.name)
        if values is None:
            report(f"  {setup.corner.name:14s}run failed")
            continue
        for gate in ("ramp", "tail", "ref"):
            step = values[f"q_step_{gate}"]
            capacitance = None if step is None else step / 1e-3
            report(f"  {setup.corner.name:14s}{gate:6s}{number(capacitance, 1, 1e15):>8s}"
                   f"{number(values[f'q_on_{gate}'], 2, 1e15):>8s}{number(values[f'q_trip_{gate}'], 2, 1e15):>9s}"
                   f"{number(values[f'q_off_{gate}'], 2, 1e15):>8s}")
    report("")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("experiments", nargs="*", default=list(candidates.EXPERIMENTS))
    parser.add_argument("--corners", default="")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.experiments if name not in candidates.EXPERIMENTS]
    if unknown:
        raise SystemExit(f"unknown experiment {', '.join(unknown)}")

    files = netlists()
    table_of_corners = bench.corners()
    chosen = [name for name in arguments.corners.split(",") if name] or list(table_of_corners)
    missing = [name for name in chosen if name not in table_of_corners]
    if missing:
        raise SystemExit(f"unknown corner {', '.join(missing)}")
    OUT.mkdir(parents=True, exist_ok=True)
    log = open(OUT / "report.txt", "a")

    def report(line):
        print(line, flush=True)
        log.write(line + "\n")
        log.flush()

    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "study", "xschem", "benches"],
                             capture_output=True, text=True).stdout.strip()
    report(f"RUN at {head}, study/, xschem/ and benches/ {'with uncommitted changes' if changed else 'as committed'}, "
           f"corners {', '.join(chosen)}")
    report("")
    for name in arguments.experiments:
        experiment = candidates.EXPERIMENTS[name]
        setups = experiment(files, [table_of_corners[corner] for corner in chosen], OUT / "netlist")
        results = run_all(setups, report)
        if name == "kick":
            kick_table(setups, results, report)
        if name == "scaling":
            scaling_table(setups, results, report)
        if setups and setups[0].scenario == "current":
            report(f"{name.upper()} at {head}: {experiment.__doc__.strip()}")
            for setup in setups:
                values = results.get(setup.name)
                if values is None:
                    report(f"  {setup.name:36s}run failed")
                    continue
                report(f"  {setup.name:36s}" + "".join(f"{key} {number(value, 3, 1e6)} uA  "
                                                        for key, value in values.items()).rstrip())
            report("")
            continue
        pixels = [setup for setup in setups if setup.scenario == "pixel"]
        others = [setup for setup in setups if setup.scenario != "pixel"]
        title = f"{name.upper()} at {head}: {experiment.__doc__.strip()}"
        if pixels:
            pixel_table(title, pixels, results, report)
        if not others:
            continue
        table(title, others, results, report)


if __name__ == "__main__":
    sys.exit(main())
