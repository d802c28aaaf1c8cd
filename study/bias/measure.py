import re

from bench import END_MARK

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read(text, name):
    """A figure printed as `name = number`. A measure that ngspice reports as
    failed gives None, and a figure that is missing, repeated or not a
    number raises."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    failed = re.findall(rf"^\s*meas \w+ {name}\s.*failed!\s*$", text, re.MULTILINE)
    if len(found) + len(failed) > 1:
        raise MeasureError(f"{name} reported more than once")
    if failed:
        return None
    if not found:
        raise MeasureError(f"{name} missing")
    if not re.fullmatch(NUMBER, found[0]):
        raise MeasureError(f"{name}: cannot read '{found[0]}'")
    return float(found[0])


def parse(text, stop, names):
    if END_MARK not in text.split():
        raise MeasureError("ngspice output ends before the measures")
    end = read(text, "t_end")
    if end is None or abs(end - stop) > 1e-3 * stop + 1e-15:
        raise MeasureError(f"transient stopped at {end} s, not {stop:.4g} s")
    return {name: read(text, name) for name in names}
