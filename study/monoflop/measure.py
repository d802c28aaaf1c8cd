import math
import re
from dataclasses import dataclass

DEAD_MIN = 32.5
DEAD_MAX = 67.5
END_MARK = "monoflop_end"

REQUIRED = ("t_event", "spad_peak", "busy_end", "vref", "vbias", "vbias_peak", "t_end")
TIMES = ("t_busy", "t_trip", "t_rearm", "ramp_trip")
CROSSING = ("t_cross", "t_upper", "t_lower", "i_ramp", "vbias_ramp")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


class Failed:
    def __repr__(self):
        return "FAILED"


FAILED = Failed()


def read(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    failed = re.findall(rf"^\s*meas \w+ {name}\s.*failed!\s*$", text, re.MULTILINE)
    if len(found) + len(failed) > 1:
        raise MeasureError(f"{name} reported more than once")
    if failed:
        return FAILED
    if not found:
        raise MeasureError(f"{name} missing")
    if not re.fullmatch(NUMBER, found[0]):
        raise MeasureError(f"{name}: cannot read '{found[0]}'")
    return float(found[0])


def finished(text):
    if END_MARK not in text.split():
        raise MeasureError("ngspice output ends before the measures")


def parse(text, stop, extra=TIMES):
    finished(text)
    values = {name: read(text, name) for name in REQUIRED + tuple(extra)}
    for name in REQUIRED:
        if values[name] is FAILED:
            raise MeasureError(f"{name} failed")
    if abs(values["t_end"] - stop) > 1e-3 * stop:
        raise MeasureError(f"transient stopped at {values['t_end']:.4g} s, not {stop:.4g} s")
    return values


def threshold(text, vdd):
    finished(text)
    value = read(text, "threshold")
    if value is FAILED or not 0 < value < vdd:
        raise MeasureError(f"no inverter threshold inside 0 to {vdd} V")
    return value


@dataclass
class Outcome:
    status: str
    dead: float = None

    @property
    def ok(self):
        return self.status == "ok"

    def __str__(self):
        return f"{self.dead:.1f}" if self.ok else self.status


def classify(values, vdd):
    half = vdd / 2
    if values["spad_peak"] < half:
        return Outcome("no event")
    rearm = values["t_rearm"]
    if rearm is FAILED:
        return Outcome("no trip" if values["busy_end"] > half else "no re-arm")
    if values["busy_end"] > half:
        return Outcome("set again")
    dead = (rearm - values["t_event"]) * 1e9
    if not dead > 0:
        raise MeasureError(f"dead time {dead:.4g} ns is not positive")
    return Outcome("ok", dead)


def outside(dead):
    return not DEAD_MIN <= dead <= DEAD_MAX


@dataclass
class Summary:
    count: int
    failures: int
    least: float
    least_point: object
    greatest: float
    greatest_point: object
    ratio: float
    outside: int


def summarize(points):
    points = list(points)
    if not points:
        raise MeasureError("no points to summarize")
    good = [(key, outcome.dead) for key, outcome in points if outcome.ok]
    failures = len(points) - len(good)
    if not good:
        return Summary(len(points), failures, None, None, None, None, math.inf, len(points))
    least_point, least = min(good, key=lambda item: item[1])
    greatest_point, greatest = max(good, key=lambda item: item[1])
    ratio = greatest / least if failures == 0 else math.inf
    misses = failures + sum(outside(dead) for _, dead in good)
    return Summary(len(points), failures, least, least_point, greatest, greatest_point, ratio, misses)


def centre(evaluate, target, first, second, grid, tolerance=0.1, count=6):
    """Secant search for the argument, on the given grid, whose dead time is
    within tolerance of target. Returns it and every (argument, dead time) tried."""
    tried = []
    argument = first
    while len(tried) < count:
        argument = round(round(argument / grid) * grid, 6)
        if any(argument == previous for previous, _ in tried):
            raise MeasureError(f"search repeats {argument} before reaching {target:.2f} ns")
        tried.append((argument, evaluate(argument)))
        if abs(tried[-1][1] - target) <= tolerance:
            return argument, tried
        if len(tried) == 1:
            argument = second
            continue
        (x0, y0), (x1, y1) = tried[-2], tried[-1]
        if y1 == y0:
            raise MeasureError("search stalled, equal dead times at two arguments")
        argument = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
    raise MeasureError(f"no dead time within {tolerance} ns of {target:.2f} ns in {count} runs")
