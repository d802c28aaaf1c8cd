import math
import re
import tomllib
from dataclasses import dataclass

END_MARK = "spad_study_end"

FIGURES = ("event_to_hit_ns", "dead_time_ns", "idle_current_ua", "reset_clears_hit",
           "event_in_reset_ignored", "anode_drop_mv", "set_pulse_ns", "second_event_ignored",
           "afterpulse_dead_time_ns", "late_event_to_hit_ns")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


class Failed:
    """A figure that ngspice could not measure, because the waveform never
    crossed a level it waits for. The row of that figure fails."""

    def __init__(self, measures):
        self.measures = tuple(measures)

    def __repr__(self):
        return "FAILED"

    def __str__(self):
        return "failed"


def parse(text):
    if END_MARK not in text.split():
        raise MeasureError("ngspice output ends before the figures")
    failed = re.findall(r"^\s*meas \w+ (\w+)\s.*failed!\s*$", text, re.MULTILINE)
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
        if len(found) > 1:
            raise MeasureError(f"{name} printed more than once")
        if not found:
            # A figure computed from a failed measure is not printed at all.
            # Without a failed measure its absence means a broken deck.
            if not failed:
                raise MeasureError(f"{name} missing")
            values[name] = Failed(failed)
            continue
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise MeasureError(f"{name}: cannot read '{found[0]}'")
        values[name] = float(found[0])
    return values


# ROWS
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    corners: tuple = None
    unit: str = ""

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def holds(self, value):
        if isinstance(value, Failed):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def margin(self, value):
        """Distance to the nearer limit as a fraction of that limit, negative
        outside, so that rows in other units compare. A flag has no distance,
        so a flag that holds has an infinite margin."""
        if isinstance(value, Failed):
            return -math.inf
        if self.unit == "flag":
            return math.inf if self.holds(value) else -math.inf
        distances = []
        if self.minimum is not None:
            distances.append((value - self.minimum) / abs(self.minimum))
        if self.maximum is not None:
            distances.append((self.maximum - value) / abs(self.maximum))
        return min(distances)

    def limits(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}".rstrip()
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}".rstrip()
        return f"at most {self.maximum:g} {self.unit}".rstrip()


def rows(*paths, bench="pixel"):
    """Rows of the bench that hold at each corner, from the specification and
    the configuration. Mismatch rows are left out, because the study runs one
    fixed sample of each corner."""
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as problem:
                raise MeasureError(f"{path}: {problem}") from problem
        for spec in data.get("spec", []):
            figure = spec.get("figure", "")
            if not figure.startswith(bench + ".") or "samples" in spec:
                continue
            name = figure.split(".", 1)[1]
            if name not in FIGURES:
                raise MeasureError(f"{path}: row {spec.get('name')} reads {figure}, which the bench does not print")
            if "min" not in spec and "max" not in spec:
                raise MeasureError(f"{path}: row {spec.get('name')} has no limit")
            corners = tuple(spec["corners"]) if "corners" in spec else None
            found.append(Row(spec["name"], name, spec.get("min"), spec.get("max"), corners, spec.get("unit", "")))
    if not found:
        raise MeasureError(f"no {bench} rows in {', '.join(map(str, paths))}")
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def corners(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typical"), entry.get("cap", "typical")))
        except KeyError as missing:
            raise MeasureError(f"{path}: corner {entry.get('name')} lacks {missing}") from missing
    if not found:
        raise MeasureError(f"{path}: no corners")
    return found


# JUDGEMENT
@dataclass(frozen=True)
class Miss:
    row: Row
    corner: str
    value: object

    def __str__(self):
        shown = self.value if isinstance(self.value, Failed) else f"{self.value:.4g}"
        return f"{self.row.name} {shown} at {self.corner}"


def misses(results, table, excused=()):
    """Every row that fails, over results given as {corner: figures}. A
    (row, corner) pair in excused fails with the nominal model already and is
    not counted."""
    found = []
    for corner, values in results.items():
        for row in table:
            if not row.applies(corner) or (row.name, corner) in excused:
                continue
            if not row.holds(values[row.figure]):
                found.append(Miss(row, corner, values[row.figure]))
    return found


def tightest(results, table, excused=()):
    """The row and corner with the least margin, as (margin, row, corner)."""
    best = None
    for corner, values in results.items():
        for row in table:
            if not row.applies(corner) or (row.name, corner) in excused:
                continue
            margin = row.margin(values[row.figure])
            if best is None or margin < best[0]:
                best = (margin, row, corner)
    if best is None:
        raise MeasureError("no row applies to the results")
    return best


def bracket(points, nominal):
    """Edges of the passing run around the nominal value. points is a list of
    (value, passed) sorted by value, and nominal must be among them and pass.
    Returns ((last pass, first fail) below, (last pass, first fail) above),
    where a first fail of None means that the grid ends inside the range."""
    values = [value for value, _ in points]
    if values != sorted(values) or len(set(values)) != len(values):
        raise MeasureError("grid values must rise strictly")
    if nominal not in values:
        raise MeasureError(f"nominal value {nominal:g} is not on the grid")
    start = values.index(nominal)
    if not points[start][1]:
        raise MeasureError(f"nominal value {nominal:g} fails")
    return _edge(points, start, -1), _edge(points, start, 1)


def _edge(points, index, step):
    while 0 <= index + step < len(points) and points[index + step][1]:
        index += step
    if not 0 <= index + step < len(points):
        return points[index][0], None
    return points[index][0], points[index + step][0]


def bisect(evaluate, good, bad, resolution, count=8, geometric=False):
    """Narrows the edge between a passing value good and a failing value bad
    until they are within resolution (a ratio if geometric). Returns the last
    passing value, the first failing one and every (value, passed) tried."""
    def close():
        if geometric:
            return max(good, bad) / min(good, bad) <= resolution
        return abs(bad - good) <= resolution

    tried = []
    for _ in range(count):
        if close():
            return good, bad, tried
        middle = math.sqrt(good * bad) if geometric else (good + bad) / 2
        passed = evaluate(middle)
        tried.append((middle, passed))
        if passed:
            good = middle
        else:
            bad = middle
    if close():
        return good, bad, tried
    raise MeasureError(f"edge not within {resolution:g} after {count} runs")
